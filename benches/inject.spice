inject: gain through the test-charge injector at 2 fC against gain from a 2 fC current pulse
* 1. Cinj: an AC run (1 MHz) of a second injector with its gate to vlo closed (sel_lo high) and its cin held
*    at 0.65 V by a source: Cinj = |I(cin)| / (2 pi f * 1 V). (After extraction this is the extracted Cinj, with
*    Magic's second count of the MIM's plates in it: make mim, signoff/pending mim_excess.)
* 2. The level step: vlo is set to vhi - 2 fC / Cinj, so the injected charge is Cinj times the step.
* 3. One transient from the operating point: a 2 fC current pulse (5 ns) drawn out of `in` at 2 us, then
*    sel_lo rises at 8 us (1 ns edges through 100 Ohm) and the far plate falls from vhi to vlo (the active
*    edge); sel_lo falls at 13 us and the far plate goes back to vhi (the return edge).
* benches/measure.py takes each peak over its own baseline and prints gain_error_pct =
* |gain(injector) / gain(current pulse) - 1| * 100, beside cinj_ff and both gains.
* 4. The crowbar between the tester lines (design review R16). 0 V sources between the fixture and the
*    channel's vhi and vlo ports read what the injector draws: i(vihi) from the vhi line into the port,
*    i(vilo) out of the vlo port into the vlo line. Two more transients hold both lines at one level, vhi's
*    (same_hi) and then vlo's (same_lo): nothing can cross from one line to the other, and each gate switches
*    at the level it has in the main run, so the gates' own feedthrough and channel charge are the same.
*    measure.py integrates each port's current over each edge (5 ns ahead to 100 ns after). At the active
*    edge the vhi gate opens first; the charge in from vhi beyond same_hi's went on into vlo:
*    crowbar_active_fc. At the return edge the vlo gate opens first; the charge out into vlo beyond
*    same_lo's came from vhi: crowbar_return_fc. The rest moved the far plate: out into vlo less in from vhi
*    at the active edge, the other way round at the return edge (farplate_active_fc, farplate_return_fc:
*    about (Cinj + the far plate's parasitics) times the step). The injector's fast nodes hold less than
*    ngspice's default charge tolerance (1e-14 C), so its time step would skip over the edges: the
*    transients run with chgtol 1e-20 and reltol 1e-4.
* The channel under test, its detector and supplies (dut.spice).
.include dut.spice
xlev vhif vlof vth sel_lo 0 levels vth_v={vdd} sel_v={vddd} sel_t=8u sel_w=5u
vihi vhif vhi dc 0
vilo vlo vlof dc 0
ipulse in 0 dc 0 pulse(0 0.4u 2u 0.5n 0.5n 4.5n 1)
* The injector whose capacitance is measured: same cell, its cin on a source, its far plate on vlo.
xinjm vddd 0 0 cm vhim vlom selm injector
vcm cm 0 dc 0.65
vhim vhim 0 dc 1.0
vlom vlom 0 dc 0.8 ac 1
vselm selm 0 dc {vddd}
.control
set wr_singlescale
set wr_vecnames
* Times to 12 digits: the steps at the injector's edges can be shorter than wrdata's default 8.
set numdgt=12
save v(out) i(v.xdet.vleak) i(vcm) i(vihi) i(vilo)
ac lin 1 1meg 1meg
let cinj = abs(i(vcm))/(2*pi*1e6)
let cinj_ff = cinj*1e15
print cinj_ff
let vlo_new = 1.0 - 2e-15/cinj
* Kept as a variable too: vectors stay in the plot that made them.
set vlo_v = $&vlo_new
alter @v.xlev.vsl[dc] = $&vlo_new
echo t_pulse = 2e-6 > inject.txt
echo t_inject = 8e-6 >> inject.txt
echo t_return = 13.001e-6 >> inject.txt
echo charge = 2e-15 >> inject.txt
echo cinj_ff = $&cinj_ff >> inject.txt
echo vhi = 1.0 >> inject.txt
echo vlo = $&vlo_new >> inject.txt
op
let ileak_na = i(v.xdet.vleak)*1e9
print ileak_na
option chgtol=1e-20 reltol=1e-4
tran 1n 14u 0 2n
wrdata inject.dat v(out)
wrdata inject_ports.dat i(vihi) i(vilo)
* Both lines at vhi's level, then both at vlo's (the vhi source is a PWL: its level step is unused here).
alter @v.xlev.vsl[dc] = 1.0
tran 1n 13.2u 0 2n
wrdata inject_same_hi.dat i(vihi) i(vilo)
alter @v.xlev.vsl[dc] = $vlo_v
let same = vector(4)
let same[1] = $vlo_v
let same[2] = 1
let same[3] = $vlo_v
alter @v.xlev.vsh[pwl] = same
tran 1n 13.2u 0 2n
wrdata inject_same_lo.dat i(vihi) i(vilo)
.endc
