Design review: findings, fixes and the runs that show them
==========================================================

One line for each finding of the design reviews: R1..R12 (the plan), R13..R18 (the first cut in transistors),
R19..R22 (the drawn core, the model and the flow), R24..R26 (the start-up hold, the supplies apart and the
starting points), R27 and R29 (the bypass at rest), R28 (linearity at 85 C and 1.62 V), C1..C4 (the second reading of the plan) and N1, met while fixing R21. Severity:
*high*, a binding row or the tester's reading wrong in silicon; *medium*, a margin or a figure that a row did not
see; *low*, a bench or a record. Results are from ``bash .ci/run`` on a clean clone of aae9e84 on 2026-12-27 (empty HOME, CI=true, nothing beside the clone): ``signoff run signoff/channel.toml`` and the drawn blocks' configurations unless the line names another run; "extracted" means the
CSA, the feedback and the injector simulated from their extracted layouts with the bias block and the
discriminator from their schematics; figures at tt / ss_cold / ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 7 22 6 27 18 20

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - shown by
     - result
   * - R1
     - a plain 12..20 MOhm xhigh_po Rf is a poly line: 22..25 deg of phase margin, 60..77 % undershoot
     - high
     - 8 sections, each a 2.5 MOhm segment bridged by its own 160 fF MIM (cells/feedback.spice)
     - loop (pm_deg), pulse (undershoot_pct)
     - met: 80.5 / 80.8 / 82.7 deg; undershoot 7.7 / 7.5 / 7.2 %
   * - R2
     - bias noise through the load mirror adds 170..500 e-
     - high
     - vbp and vcasp through 7.5 MOhm into 5.4 pF, vcasn through 2.5 MOhm into 0.53 pF
     - noise (contributors by block)
     - met: bias 2.6 / 2.9 / 2.5 % of the output noise power (< 5 %)
   * - R3
     - xhigh_po is noiseless in ngspice: ENC ~27 % low
     - high
     - ``set enable_noisy_r`` in signoff's [spice] init
     - rcheck (row rnoise), also on the drawn feedback (signoff/feedback.toml)
     - met: -0.0003 (each corner) %
   * - R4
     - the loop is second order: a CR-RC model is ~35 % off in gain
     - high
     - r = tau_r/tau_f near 0.5 (CL 1 pF); the model closes the loop from AC two-ports (model/loop.py)
     - model (gain_error_pct, row model_width); tests/test_model.py (r = 1 and r = 1/4 known answers)
     - met: model gain within 0.26 / 0.08 / 1.00 % of the transistors'; width_error_pct 8.9 / 8.5 / 7.8 %
   * - R5
     - the plan's 1/f budget ~6x too small
     - medium
     - input device 20 x (7 / 1 um), 140 um^2 (cells/csa.spice)
     - noise (enc_e, contributors)
     - 250 met: 175 / 161 / 189 e-; stretch 150 missed (pending enc_stretch)
   * - R6
     - the leakage diode follows temperature: 1.8 uA at 85 C pins `out`
     - high
     - detector diode with n = 1, eg = 0, xti = 0, cjo = 0 (benches/detector.spice)
     - every channel bench prints ileak_na
     - met: 1.0006 / 1.0006 / 1.0005 nA
   * - R7
     - ngspice drops xhigh_po's temperature coefficient: tau_f spans +64/-40 %
     - medium
     - peaking centred near 200 ns; crossings with every xhigh_po scaled by the kit's tc1, tc2
     - ``make crossings`` (ss_cold_tc, ff_hot_tc, schematics; doc/crossings.md)
     - met at both: peaking 295 ns (ss_cold_tc) and 130 ns (ff_hot_tc), every row met there (``make crossings`` at a167b35, schematics)
   * - R8
     - a 10 fF MIM does not track a 2 pF one: r reaches 0.81
     - medium
     - Cf from the 160 fF bridges, CL one 22 x 22 um MIM
     - loop, pulse at ss_cold and ff_hot
     - met: peaking 258 ns (ss_cold) and 164 ns (ff_hot); phase margin 80.8 / 82.7 deg
   * - R9
     - test-mode changes leave tails in the counting window (count = n - 1)
     - high
     - SETTLE state, T_LOW_MIN 4 us, T_HIGH_MIN 1 us, window extended by the synchroniser, err_hit_open, reset to IDLE
     - channel ("level step then start", "reset mid-window then start"); seqsim
     - met: 0 miscounts at every corner and in 10 mismatch samples; seqsim 0 failures
   * - R10
     - leakage lifts the baseline ~20 mV a nA: ~2000 e- of threshold a nA
     - medium
     - vth set over the baseline with the leakage on; the model prints the leakage term (doc/dispersion.md); compensation is not in this channel
     - channel at 1 nA; model (leak_e_per_na)
     - channel met; 2413 / 3039 / 1952 e- a nA of leakage spread
   * - R11
     - the stock flow times typical only
     - medium
     - CORNERS = slow fast with the kit's ss and ff Liberty, HOLD_SLACK_MARGIN 0.1 ns, 5 % derate (flow/)
     - seqflow (rows logic_*)
     - met: 0 violations; setup / hold slack 1.01 / 0.91 ns slow, 5.29 / 0.09 ns fast
   * - R12
     - a start-up that stays on passes both start-up rows
     - medium
     - current-sensing start-up, off once the reference is alive; planted fault startup_sense_open
     - startup (isu_na, row startup_off) after every ramp, dip and the kill
     - met: isu_na at most 0.017 nA (startup and startup_slow); the planted fault fails startup_off
   * - R13
     - the threshold spreads ~610 e- rms across pixels at one vth
     - high
     - Rb as 16 long strings, larger matched copies, strong-inversion core mirror; 150 um^2 disc pair into diode loads
     - dispersion (row threshold_spread, 30 samples); disc (30 samples: rows disc_*_mismatch)
     - met in this draw: 218 e- sigma (712 on the first cut; 216 at b1fba22, 265 at 738d269, 233 at b7b57c6, 228 in 100 samples at 7cea15e: each netlist draws anew); hysteresis 5.40..8.46 mV, delay at most 59.2 ns
   * - R14
     - after a supply dip the CSA stays mis-biased for ~100 us while the start-up rows read 0
     - medium
     - bypass switches in their own p-wells; the bypass closed again on the supply's return (since R20 by the slope detector); "settled" means Iref within 2 % and the baseline within 2 mV
     - startup runs 3..5 (dips, kill)
     - met: dips and kill 6.6..12.4 us at every corner (now at 1.4 ms, after the bypass opens: R24)
   * - R15
     - the disc bench biases it from an ideal 5 uA
     - low
     - the disc bench takes vbd from the bias cell
     - disc at every corner
     - met: hysteresis 5.47..9.09 mV, delay at most 87.2 ns
   * - R16
     - the injector's break-before-make covers only the NMOS halves: a crowbar between the tester lines
     - low
     - each gate's chain NOR, PMOS phase, NMOS phase; each NOR waits for the other gate's NMOS phase
     - inject (crowbar_active_fc, crowbar_return_fc)
     - schematic at most 5e-5 fC an edge; drawn 0.07..0.12 fC an edge, through the far plate's wiring capacitance
   * - R17
     - the discriminator kicks ~6 fC into the shared vth line at each decision
     - medium
     - diode loads on the pair's drains; the hysteresis device's gate on `in`
     - disc (kick_fc, row disc_kick <= 0.5 fC)
     - met: at most 0.099 fC
   * - R18
     - the start-up bench starts a private copy of the CSA
     - medium
     - the start-up bench places cells/channel.spice
     - startup (all 5 runs)
     - met: the cells' own start-up (R20's line)
   * - R19
     - Magic counts each MIM's plates a second time beside the device: the extracted Cinj 10.63 fF against the silicon's ~10.04 fF, every tester figure ~5 % off
     - medium
     - none possible in the extraction (a tool fault, pending 'tool:' row mim_excess); the datasheet gives the tester the kit model's Cinj at each corner with the extraction's beside it; nothing subtracted from a netlist
     - ``make mim`` (layout/mim_excess.py) and tests/test_mim_excess.py; ``python3 -m model.mim_scale``
     - excess 0.55 fF (5.5 %) at 2.09 um, 7.45 fF (4.7 %) at 8.8 um, 43.1 fF (4.4 %) at 22 um; tester Cinj 10.04 / 12.15 / 8.19 fF; silicon gain +3.3 / +2.9 / +3.7 %, peaking -0.8 / -0.7 / -0.8 % against the extracted core (calculation)
   * - R20
     - on the 1 ms ramp the bias filters open while the supply still rises (50.2 us at ss_cold); on the 10 us ramp `in` charges through Rf (28.7 us)
     - high
     - the bypass holds while the supply still rises: a slope detector (0.98 pF MIM from VDDA into a diode, its 29x copy against a string of vbd copies) drives byp, and the timer runs only after it; a power-up pulse `pre` (the reference dead and 4..7 us after) closes a pre-charge switch across Rf in the CSA (nfet_01v8_lvt 0.42 / 0.15 um, drawn, pin pre); the dip re-arm of R14 is replaced by the slope detector (cells/bias.spice, cells/csa.spice, doc/design.md)
     - startup (5 runs: two ramps, two dips, the kill) at every corner and crossing; noise contributors; precharge (the switch's off current at `in`, project row precharge_leak <= 5 pA)
     - met: settle_us 0..8.9 / 0..12.4 / 0..9.7 us over the 5 runs, the 1 ms ramp 0 at every corner (50.2 us at ss_cold before); isu_na at most 0.017 nA; the switch off 0.0013 / 0.0007 / 0.29 pA at `in`; its share of the output noise power ~2e-10 at tt and ff_hot (the noise bench's contributors at tt and ff_hot, at commit 63ac03e); crossings: the 10 us and 1 ms ramps, dips and kill met at the nine crossings of ``make crossings`` at b7b57c6 (0..12.4 us; doc/crossings.md)
   * - R21
     - one VSS for the CSA input, the threshold and the digital returns: ~1.15 mV of ground bounce fires a pixel
     - high
     - VDDA/VSSA for the CSA, feedback, bias and the disc's front end, VDDD/VSSD for the injector's gate drive and the disc's output stage; the detector returned to its own far electrode in every bench
     - supply (row supply_excursion <= 2.5 mV, every corner)
     - met: 1.36 / 1.47 / 1.49 mV (50.2 mV at tt on the single-VSS channel of eb6db5e, a copy outside the repository); the discriminator's decision stage and the injector's NMOS in deep n-wells on VSSD, a 5 pF MIM on the digital supply, the injector redrawn with shielded phases (doc/failures.md); crossings: 0.99..1.69 mV at the seven crossings, the two with the supplies apart 1.37 / 1.53 mV (``make crossings`` at 738d269)
   * - R22
     - ff_cold_high voided: starting points that could not follow temperature
     - medium
     - every corner carries temp_c (and vddd); starting points follow supply and temperature (``make nodesets``)
     - ``make crossings`` (doc/crossings.md), every row at every crossing
     - met: ``make crossings`` at a167b35 measured every row at every crossing, ff_cold_high and ss_cold_vddd_high included (the supply bench's two discriminators got starting points of their own, doc/failures.md)
   * - R24
     - the slope detector let the bias filters open while a slow supply ramp still rose: at ss_cold, 0 to 1.62 V in 4 ms, byp fell at 3.35 ms (1.36 V), settle_us 165.6 us; in 10 ms 422 us (scratch)
     - high
     - the slope detector sized for 10 ms ramps (MH 96 fingers, ten MQ in series), MRG's sink switched off while byp is high (MRS, nbyp), q buffered to an lvt MPQ (MQI1-2); the CSA's PMOS cascode, MP7 and MP8 in pfet_01v8_lvt (the replica ran out of room at ss_cold and the baseline followed VDDA on a slow ramp); a bench of its own, benches/startup_slow.spice (0 to VDDA in 10 ms at every corner), with project rows startup_time_slow, startup_hold_slow and startup_off_slow; the start-up bench's dips and kill at 1.4 ms, after the bypass opens; the ramps run (10 us, 1 ms, 10 ms) stated in the datasheet
     - startup_slow and startup (5 runs) at every corner; ``make crossings``
     - met at every CI corner: the 10 ms ramp 0 / 0 / 0 us, the bypass opening 386 / 479 / 203 us after its end; the other runs 0..8.9 / 0..12.4 / 0..9.7 us; isu_na at most 0.017 nA; crossings (``make crossings`` at a167b35): the 10 ms ramp met at all nine, ss_cold_rclow included since MP8 was widened (R28; 88.9 us at 738d269), the bypass opening 60..545 us after its end
   * - R25
     - the records of the crossings and of the review table did not come from the circuit that landed: crossings.md from before the split and the start-up hold, placeholders in this table and in the README, the pending row crossings stale, the datasheet's port table putting the digital NMOS bodies on the substrate
     - low
     - ``make crossings`` at the released circuit (the supplies-apart crossings and the xhigh_po temperature-coefficient runs included, and the 10 ms ramp); every placeholder filled from named runs; the pending rows rewritten; the port table corrected (NMOS in deep n-wells on VSSD)
     - doc/crossings.md; ``grep -rn '@[A-Z0-9]*@' README.md doc/`` finds nothing
     - met: doc/crossings.md from ``make crossings`` at a167b35 (every row measured and met at the nine crossings and the two temperature-coefficient runs); no placeholder in README.md or doc/; signoff/pending rewritten; the port table corrected
   * - R26
     - the supply bench's floor plan (32 x 32 pixels at 150 um pitch, every column fed from one edge), every corner: the far pixel's VSSA ~11 mV over the bench ground at tt, ~7 mV of it along the column, ~800 e- of threshold from the near to the far pixel against ~215 e- rms of mismatch; the dispersion record stated mismatch and leakage only
     - medium
     - the supply bench prints each rail's static drop in the pads' part and the column's (vssa_pads_mv, vssa_column_mv; vdda, vddd, vssd the same); doc/dispersion.md states every term (mismatch at one vth, e- a nA of leakage, e- a mV of VSSA against the vth line's reference from the model's gain, the floor plan's near-to-far gradient and the pads' offset) and their sum over leakage and ground spreads; the datasheet states what a matrix's grid must hold; in a later design, a threshold referred to the pixel's own baseline
     - supply (the drops printed, no row); dispersion and model at tt (``make dispersion``)
     - stated, not judged: at tt 121.4 e- a mV (the model's 51.42 mV/fC); VSSA 3.73 mV at the pads (452 e-) and 7.70 mV along the column (935 e- near to far, 279 e- rms over the matrix) against 218 e- rms of mismatch in this draw; the ground term at or below the mismatch term needs at most 6.0 mV along a column; at ss_cold / ff_hot 4.57 / 10.70 mV along the column (609 / 1225 e-, the pulse bench's gain); doc/dispersion.md and the datasheet from the same run, extracted
   * - R27
     - the bypass rested closed in mismatch samples at ff_hot: ENC up to 496 e-
     - high
     - MPQ's off current out of byp at rest (R29; a keeper on byp first)
     - noise (row enc_mismatch_hot)
     - met: 190.4..191.3 e- in 100 samples at ff_hot
   * - R28
     - linearity 2.27..3.28 % at 85 C, 1.62 V (ss; ff 1.64..2.66 %)
     - high
     - the load at twice the unit's W/L from its own branch (vbe), the PMOS cascode twice as wide, MP8 w=1
     - crossings (row linearity_hot_low)
     - met: at most 1.52 % (ss_hot_low_rclow)
   * - R29
     - after a power-up the bypass stayed closed in 23 of 199 samples at ff_hot: ENC up to 599 e-
     - high
     - MPQ's source on qs, so its off current leaves byp; keeper removed
     - row enc_powerup_hot
     - met: 190.4..191.3 e-, 100 samples
   * - N1
     - found with the supply bench: the far pixel of a column sits with VSSA up to ~15 mV above the bench ground (the bench's floor plan, static; about a third of it at the pads, the rest along the column); against a threshold line referred to the periphery that is ~114..132 e- of threshold a mV, up to ~1800 e- at the far pixel
     - medium
     - none in the channel: a matrix matter. Referring vth to a column's VSSA takes out the pads' part only: the rise runs along the column, and the vth line carries no current. The remedy is a supply grid that holds VSSA's rise along a column and from the pads to what the datasheet states ("What a matrix's supply grid must hold", from R26's figures; VSSA fed from both ends of a column holds the largest rise to a quarter), and, in a later design, a threshold referred to the pixel's own baseline; stated in the datasheet's known limits
     - supply (vssa_port_mv, printed, no row)
     - not met in the channel: VSSA at the port 11.4 / 7.0 / 16.1 mV over the bench ground (1388 / 941 / 1846 e- of threshold at 121.4 / 133.5 / 114.5 e- a mV; R26)
   * - C1
     - the next test pulse rides on the previous return edge's rebound
     - medium
     - T_LOW_MIN 200 cycles (4 us), T_HIGH_MIN 50 cycles
     - channel (peak_spread_pct, row return_rebound <= 1 %)
     - met: at most 0.044 %
   * - C2
     - the discriminator's upper threshold range never run
     - medium
     - threshold range stated in charge, 0.5 to 3 fC over the baseline; lvt pair with its body at VDDA
     - threshold (row threshold_range); disc at vth 0.35, 0.6, 0.9 V
     - met: 0 wrong decisions at every corner and crossing
   * - C3
     - linearity not run where the swing is largest and the headroom smallest
     - medium
     - run at ss, -40 C, 1.62 V with res and cap low (crossing ss_cold_rclow)
     - ``make crossings``; ``make linearity`` (doc/linearity.md)
     - met at ss_cold_rclow: 0.07 % (``make crossings`` at a167b35); the lowest-supply hot crossings read the most, 1.52 % at ss_hot_low_rclow (R28); the dense grid (doc/linearity.md, ``make linearity`` at 4a6b476) stays within 2 % up to 10 fC there
   * - C4
     - a short t_high cuts the pulse before its peak on slow parts
     - low
     - the sequencer uses max(t_high, T_HIGH_MIN), T_HIGH_MIN = 50 cycles (1 us)
     - seqsim (sel_lo's high time at t_high = 0); channel (every injection at t_high = 0)
     - met

The plan's closed-loop transfer, written there as -(1/Cf) / (tau_r tau_f s^2 + tau_f s + 1), lacks a factor tau_f:
over the detector current it is Rf / (...) = (tau_f / Cf) / (...) (model/loop.py). Its peak values (0.546 Q/Cf at
r = 1, 2Q/(e Cf) at r = 1/4) are right, and the model's tests reproduce them.
