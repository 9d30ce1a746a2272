# Design review: findings and the runs that show their fixes

One line for each finding R1..R12 of the design review of the plan, R13..R18 of the review of the first
cut and R20 of the review of the drawn core, with the bench or test that shows its fix and that run's result. Results are from `signoff run
signoff/channel.toml` in `bash .ci/run` on a clean clone on 2026-12-25, with the CSA, the feedback and the
injector simulated from their extracted layouts and the bias block and the discriminator from their
schematics, at tt / ss_cold / ff_hot unless a row names another run. The second review's cases are in
doc/design_review.rst.

| finding | fix in the design | shown by | result |
|---|---|---|---|
| R1 Rf's poly line makes the loop ring | feedback as 8 sections, each a 2.5 MOhm res_xhigh_po_0p35 segment bridged by its own 160 fF MIM (cells/feedback.spice) | loop (pm_deg), pulse (undershoot_pct) | met: phase margin 79.8 / 79.6 / 82.2 deg; undershoot 7.8 / 7.8 / 7.3 % (the drawn sections' node capacitance; 4.6 % on the first cut's schematic) |
| R2 bias noise through the load mirror | vbp and vcasp through 7.5 MOhm into a 52 x 52 um MIM (pole ~4 kHz), bypassed while the start-up acts; vcasn through 2.5 MOhm into 0.53 pF | noise (contributors by block, in the bench's post.log) | met: bias 2.3 / 2.5 / 2.1 % of the output noise power (< 5 %) |
| R3 xhigh_po is noiseless in ngspice | `set enable_noisy_r` in signoff's [spice] init | rcheck (rnoise_err_pct, project row rnoise) | met: -0.0003 / -0.0004 / -0.0003 % (on the drawn block too, signoff/feedback.toml) |
| R4 the loop is second order | r = tau_r / tau_f kept near 0.5 by CL = 1 pF (peaking 163..258 ns, phase margin 80 deg); the model closes the loop from the amplifier's and the segmented feedback's two-ports measured in AC (model/loop.py), not a CR-RC formula | loop, pulse; model (gain_error_pct, width_error_pct, row model_width); tests/test_model.py (r = 1: 0.546 Q/Cf at 1.21 tau_f; r = 1/4: 2Q/(e Cf) at tau_f/2) | met: the model's peak gain within 0.26 / 0.08 / 1.02 % of the transistors'; width_error_pct 8.4 / 8.6 / 8.3 % (4) |
| R5 the 1/f budget was too small | input device 20 x (7 / 1 um) = 140 um^2 in moderate inversion (cells/csa.spice) | noise (enc_e, contributors) | met 250: 174 / 160 / 188 e-, the CSA 65..73 % of the noise power; stretch 150 missed at every corner (pending: enc_stretch) |
| R6 the leakage diode follows temperature | detector diode with n = 1, eg = 0, xti = 0, cjo = 0 (benches/detector.spice) | every channel bench prints ileak_na | met: 1.0006 / 1.0006 / 1.0005 nA |
| R7 ngspice drops xhigh_po's TC | peaking 205 ns at tt; every xhigh_po scaled by the kit's body tc1 and tc2 in the crossings (benches/crossings.py) | `make crossings` (doc/crossings.md: ss_cold_tc, ff_hot_tc, on schematics) | peaking 293 ns at ss_cold_tc and 129 ns at ff_hot_tc (80..400); every row met there but startup_time at ss_cold_tc (44.5 us, as at ss_cold); disc delay 94.4 ns at ss_cold_tc |
| R8 a 10 fF MIM does not track a 2 pF one | Cf from the 160 fF bridge MIMs, CL one 22 x 22 um MIM | loop, pulse at ss_cold and ff_hot | met: peaking 258 / 163 ns, phase margin 79.6 / 82.2 deg |
| R9 test-mode changes leave tails in the window | SETTLE before the first injection, T_LOW_MIN 4 us, T_HIGH_MIN 1 us, window extended by the synchroniser's 2 cycles, err_hit_open, reset to IDLE (rtl/tm_sequencer.sv) | channel cases "level step then start" and "reset mid-window then start"; seqsim | met: miscounts 0 at every corner and in 10 mismatch samples; seqsim 0 failures |
| R10 leakage moves the baseline | vth set 60 mV over the baseline held from the run's own operating point with 1 nA on; the model prints the leakage term (leak_e_per_na: Rf over the gain), doc/dispersion.md puts it beside the mismatch term | channel at 1 nA; model (leak_e_per_na); `make dispersion` | channel met; 2394 / 3024 / 1936 e- a nA of leakage spread (4), against 198 e- of mismatch at tt |
| R11 the stock flow times only typical | CORNERS = slow fast with the kit's ss (-40 C, 1.60 V) and ff (-40 C, 1.95 V) Liberty, HOLD_SLACK_MARGIN 0.1 ns, the 5 % derate in the SDC that every step reads (flow/) | seqflow (violations and four slacks, rows logic_*) | met: 0 routed violations; setup / hold slack 1.01 / 0.91 ns slow, 5.29 / 0.09 ns fast (5) |
| R12 a start-up that stays on passes | current-sensing start-up: a copy of the reference NMOS against a weak PMOS that is on only while the reference is dead (cells/bias.spice) | startup (isu_na, project row startup_off), 10 us and 1 ms ramps and two dips; planted fault startup_sense_open | met: isu_na at most 0.017 nA (now 5 runs: two ramps, two dips, a kill); the planted fault fails startup_off |
| R13 the threshold spreads ~610 e- at one vth | bias: Rb as 16 strings of l = 32 um (179 um^2), the NMOS unit w=28 l=4, strong-inversion core mirror, MPD a 3 x 3 composite (cells/bias.spice); discriminator: 150 um^2 lvt pair into diode loads, hysteresis from a third input device steered by the output (cells/disc.spice) | dispersion (thr_e over 30 samples at one vth, project row threshold_spread); disc (hysteresis and delay in 30 samples, project rows disc_hysteresis_mismatch, disc_delay_mismatch) | met: 198 e- sigma (712 e- on the first cut; baseline 1.1 mV, gain 0.4 % sigma); over the 30 disc samples: hysteresis 5.6..7.9 mV, delay at most 59.6 ns (`signoff sim signoff/channel.toml disc --corner tt --samples 30`, after the disc bench's starting points were refitted; doc/failures.md) |
| R14 the CSA stays mis-biased after a dip | bypass switches in their own p-wells (no junction on the filtered nodes to the substrate) and a re-arm on the supply's return (cells/bias.spice; since R20 the slope detector closes the bypass on the return instead); settled means Iref within 2 % and the baseline within 2 mV | startup, runs 1..5 (settle_us, drift_mv) | dips and kill: 6.7..11.9 us at every corner (55.6 us with the first cut's switches, scratch); ramps at ss_cold 28.7 / 50.2 us against 20 (pending: startup_time) |
| R15 the disc bench runs on an ideal 5 uA | the disc bench places the bias block and takes vbd from it | disc at every corner | met: hysteresis 5.2..8.5 mV, delay at most 87 ns (ss_cold, vth 0.9 V) (3) |
| R16 the injector's break-before-make covers only the NMOS halves | each gate's chain NOR, PMOS phase, NMOS phase; each NOR waits for the other gate's NMOS phase (cells/injector.spice) | inject (crowbar_active_fc, crowbar_return_fc) | schematic: at most 5e-5 fC per edge; drawn: 0.08..0.11 fC per edge, moved through the far plate's wiring capacitance to the lines, not by both gates on |
| R17 the disc kicks charge into vth | diode loads on the pair's drains (no positive feedback there), the hysteresis device's gate on `in` | disc (kick_fc, project row disc_kick <= 0.5 fC) | met: 0.05 / 0.03 / 0.10 fC per decision (3) |
| R18 the start-up bench starts a private CSA | benches/startup.spice places cells/channel.spice with the detector and the fixture; a kill run holds the core's PMOS gate at the supply for 1 us | startup, run 5 | back, baseline included, in 7.3 / 11.9 / 10.0 us |
| R20 on the 1 ms ramp the bias filters open while the supply still rises | the bypass holds while the supply rises: a slope detector (0.98 pF into a diode, 29 copies against a string of vbd copies) holds byp through MPQ, and the timer runs only after it; a power-up pulse (the reference dead and 4..7 us after) closes a pre-charge switch across Rf in the CSA (nfet_01v8_lvt 0.42 / 0.15, drawn; pin pre) (cells/bias.spice, cells/csa.spice, doc/design.md) | startup, runs 1..5 (settle_us); precharge (iin_pa, project row precharge_leak); noise (contributors) | `signoff sim signoff/channel.toml startup --corner tt,ss_cold,ff_hot`: settle_us 0..9.6 / 0..11.9 / 0..10.0 us (1 ms ramp 0 at every corner; 50.2 us at ss_cold before); switch off 0.0013 / 0.0007 / 0.29 pA at `in`; its share of the noise power 2e-10 (tt, ff_hot). Not run: a whole sign-off run, the crossings |

(3) The discriminator's figures are from the clean-clone run at d7c5319 (the disc bench at every corner and in
30 samples, schematic bias and disc); an earlier clean-clone run had voided the disc bench on a starting-point
file that named nodes it does not have (fixed: benches/nodeset_bias.spice).

(4) `make plots` at commit 83f338e (the model bench at the three corners, extracted core); the whole run of
the rows table in doc/datasheet.md gives the same rows. (5) `signoff sim signoff/channel.toml seqflow`,
twice with the same figures.

On the plan itself (architecture, "The technique"): the closed-loop transfer written there as
-(1/Cf) / (tau_r tau_f s^2 + tau_f s + 1) lacks a factor tau_f: over the detector current the transfer is
Rf / (...) = (tau_f / Cf) / (...) (model/loop.py). Its peak values (0.546 Q/Cf at r = 1, 2Q/(e Cf) at r = 1/4) are right, and the model's tests
reproduce them.
