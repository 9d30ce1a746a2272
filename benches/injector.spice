injector: charge into a held input per level step, against Cinj times the step (the injector alone)
* The block's own bench (signoff/injector.toml): the injector without the channel, its cin held at 0.65 V by
* a source (the CSA's input as a virtual ground), the tester levels and sel_lo from the fixture
* (fixture.spice: 1 kOhm with 10 pF, 1 ns edges through 100 Ohm).
* 1. Cinj: an AC run (1 MHz) of a second injector with its gate to vlo closed and its cin on a source:
*    Cinj = |I(cin)| / (2 pi f * 1 V), the capacitance between cin and the far plate, drawn wiring included.
* 2. For level steps of 0.5, 2 and 8 fC (vlo = 1.0 V - step / Cinj), one transient each: sel_lo rises at
*    1 us (the active edge, far plate vhi -> vlo) and falls at 2 us (the return edge). measure.py integrates
*    the current out of cin into its source over each edge (5 ns ahead to 200 ns after) and prints
*    charge_error_pct, the largest |charge / (Cinj * step) - 1| in % (a charge of the wrong sign reads 200 %).
*    A phase or sel_lo coupled into cin, or a far plate that does not reach the level, shows here.
* 3. At the 2 fC step, the charge from vhi into vlo at each edge, as the inject bench reads it (0 V sources
*    between the fixture and the ports; two more transients with both lines at vhi's and then at vlo's
*    level): crowbar_active_fc, crowbar_return_fc, farplate_active_fc, farplate_return_fc.
* The transients run with chgtol 1e-20 and reltol 1e-4: the block's nodes hold less than ngspice's default
* charge tolerance, so its time step would skip over the edges.
.include fixture.spice
vvddd vddd 0 {vddd}
xlev vhif vlof vth sel_lo 0 levels vth_v=0 sel_v={vddd} sel_t=1u sel_w=1u
vihi vhif vhi dc 0
vilo vlo vlof dc 0
xinj vddd 0 0 cin vhi vlo sel_lo injector
vcin cin 0 dc 0.65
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
save i(vcin) i(vihi) i(vilo) i(vcm)
ac lin 1 1meg 1meg
let cinj = abs(i(vcm))/(2*pi*1e6)
let cinj_ff = cinj*1e15
print cinj_ff
* Kept as a variable: vectors stay in the plot that made them.
set cinj_v = $&cinj
echo t_inject = 1e-6 > injector.txt
echo t_return = 2.001e-6 >> injector.txt
echo cinj_ff = $&cinj_ff >> injector.txt
echo vhi = 1.0 >> injector.txt
echo crowbar_step_fc = 2 >> injector.txt
option chgtol=1e-20 reltol=1e-4
foreach q 0.5 2 8
  let vlo_q = 1.0 - $q * 1e-15 / $cinj_v
  echo step_fc = $q >> injector.txt
  echo vlo = $&vlo_q >> injector.txt
  alter @v.xlev.vsl[dc] = $&vlo_q
  set vlo_v = $&vlo_q
  tran 1n 2.5u 0 2n
  wrdata injector_{$q}.dat i(vcin) i(vihi) i(vilo)
end
* The 2 fC step's references: both lines at vhi's level, then both at vlo's.
let vlo_2 = 1.0 - 2e-15 / $cinj_v
set vlo_v = $&vlo_2
alter @v.xlev.vsl[dc] = 1.0
tran 1n 2.5u 0 2n
wrdata injector_same_hi.dat i(vcin) i(vihi) i(vilo)
alter @v.xlev.vsl[dc] = $vlo_v
let same = vector(4)
let same[1] = $vlo_v
let same[2] = 1
let same[3] = $vlo_v
alter @v.xlev.vsh[pwl] = same
tran 1n 2.5u 0 2n
wrdata injector_same_lo.dat i(vcin) i(vihi) i(vilo)
.endc
