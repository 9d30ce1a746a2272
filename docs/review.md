# Design review: findings and the runs that show their fixes

One line for each finding R1..R12 of the design review of the plan, with the bench or test that shows its fix
and that run's result. Results are from `signoff run signoff/channel.toml` on 2026-12-25, on the schematics
(nothing is drawn or extracted yet), at tt / ss_cold / ff_hot unless a row says otherwise. The second review's
cases are in doc/design_review.rst.

| finding | fix in the design | shown by | result |
|---|---|---|---|
| R1 Rf's poly line makes the loop ring | feedback as 8 sections, each a 2.5 MOhm res_xhigh_po_0p35 segment bridged by its own 160 fF MIM (cells/feedback.spice) | loop (pm_deg), pulse (undershoot_pct) | met: phase margin 80.1 / 79.6 / 82.2 deg; undershoot 4.6 / 4.9 / 3.9 % |
| R2 bias noise through the load mirror | vbp and vcasp through 7.5 MOhm into a 52 x 52 um MIM (pole ~4 kHz), bypassed while the start-up acts; vcasn through 2.5 MOhm into 0.53 pF | noise (contributors by block, in the bench's post.log) | met: bias 3.0 / 3.2 / 2.8 % of the output noise power (< 5 %) |
| R3 xhigh_po is noiseless in ngspice | `set enable_noisy_r` in signoff's [spice] init | rcheck (rnoise_err_pct, project row rnoise) | met: -0.0002 / -0.0003 / -0.0002 % |
| R4 the loop is second order | r = tau_r / tau_f kept low by CL = 1 pF (peaking 139..228 ns, phase margin 80 deg); the model's known-answer test waits for the model | loop, pulse; model test | loop and pulse met; model not built yet (pending: model) |
| R5 the 1/f budget was too small | input device 20 x (7 / 1 um) = 140 um^2 in moderate inversion (cells/csa.spice) | noise (enc_e, contributors) | met 250: 177 / 161 / 193 e-, input device 67..77 % of the noise power; stretch 150 missed at every corner (pending: enc_stretch) |
| R6 the leakage diode follows temperature | detector diode with n = 1, eg = 0, xti = 0, cjo = 0 (benches/detector.spice) | every channel bench prints ileak_na | met: 1.0005 / 1.0006 / 1.0004 nA |
| R7 ngspice drops xhigh_po's TC | peaking centred at ~180 ns (178 ns at tt); Rf and Rb scaled by tc1 in the crossings | `make crossings` | not built yet (pending: crossings) |
| R8 a 10 fF MIM does not track a 2 pF one | Cf from the 160 fF bridge MIMs, CL one 22 x 22 um MIM | loop, pulse at ss_cold and ff_hot | met: peaking 228 / 139 ns, phase margin 79.6 / 82.2 deg |
| R9 test-mode changes leave tails in the window | SETTLE before the first injection, T_LOW_MIN 4 us, T_HIGH_MIN 1 us, window extended by the synchroniser's 2 cycles, err_hit_open, reset to IDLE (rtl/tm_sequencer.sv) | channel cases "level step then start" and "reset mid-window then start"; seqsim | met: miscounts 0 at every corner and in 10 mismatch samples; seqsim 0 failures |
| R10 leakage moves the baseline | vth set 60 mV over the baseline held from the run's own operating point with 1 nA on; the leakage term of the dispersion waits for the model | channel at 1 nA | channel met (baselines 0.657 / 0.696 / 0.630 V); model's dispersion not built yet |
| R11 the stock flow times only typical | CORNERS = slow fast with the kit's ss and ff Liberty, 5 % derate | seqflow | not built yet (pending: seqflow and the logic_* rows) |
| R12 a start-up that stays on passes | current-sensing start-up: a copy of the reference NMOS against a weak PMOS that is on only while the reference is dead (cells/bias.spice) | startup (isu_na, project row startup_off), 10 us and 1 ms ramps and two dips; planted fault startup_sense_open | met: isu_na at most 0.017 nA; the planted fault fails startup_off |
