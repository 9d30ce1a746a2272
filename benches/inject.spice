inject: gain through the test-charge injector at 2 fC against gain from a 2 fC current pulse
* 1. Cinj: an AC run (1 MHz) of a second injector with its gate to vlo closed (sel_lo high) and its cin held
*    at 0.65 V by a source: Cinj = |I(cin)| / (2 pi f * 1 V). (After extraction this is the extracted Cinj.)
* 2. The level step: vlo is set to vhi - 2 fC / Cinj, so the injected charge is Cinj times the step.
* 3. One transient from the operating point: a 2 fC current pulse (5 ns) drawn out of `in` at 2 us, then
*    sel_lo rises at 8 us (1 ns edges through 100 Ohm) and the far plate falls from vhi to vlo.
* benches/measure.py takes each peak over its own baseline and prints gain_error_pct =
* |gain(injector) / gain(current pulse) - 1| * 100, beside cinj_ff and both gains.
* The channel under test, its detector and supply (dut.spice).
.include dut.spice
xlev vhi vlo vth sel_lo 0 levels vth_v={vdd} sel_v={vdd} sel_t=8u sel_w=10u
ipulse in 0 dc 0 pulse(0 0.4u 2u 0.5n 0.5n 4.5n 1)
* The injector whose capacitance is measured: same cell, its cin on a source, its far plate on vlo.
xinjm vdd 0 cm vhim vlom selm injector
vcm cm 0 dc 0.65
vhim vhim 0 dc 1.0
vlom vlom 0 dc 0.8 ac 1
vselm selm 0 dc {vdd}
.control
set wr_singlescale
set wr_vecnames
save v(out) i(v.xdet.vleak) i(vcm)
ac lin 1 1meg 1meg
let cinj = abs(i(vcm))/(2*pi*1e6)
let cinj_ff = cinj*1e15
print cinj_ff
let vlo_new = 1.0 - 2e-15/cinj
alter @v.xlev.vsl[dc] = $&vlo_new
echo t_pulse = 2e-6 > inject.txt
echo t_inject = 8e-6 >> inject.txt
echo charge = 2e-15 >> inject.txt
echo cinj_ff = $&cinj_ff >> inject.txt
echo vhi = 1.0 >> inject.txt
echo vlo = $&vlo_new >> inject.txt
op
let ileak_na = i(v.xdet.vleak)*1e9
print ileak_na
tran 1n 14u 0 2n
wrdata inject.dat v(out)
.endc
