disc bench: switching points, hysteresis, delay and idle current of the discriminator at three thresholds
* For each threshold level (0.35, 0.6, 0.9 V) one transient: `in` rests 50 mV below vth (idle current
* taken there), ramps up to vth + 50 mV and back at 2.5 mV/us (switching points from hit at vdd/2), then
* steps in 1 ns to vth + 20 mV for the delay, which runs from `in` crossing vth + 10 mV to hit at vdd/2
* (the step is the brief's accepted variant: ~16 mV beyond the rising trip point, which sits near
* vth + hyst/2).
* Figures per level: offset_mv = (rising + falling point)/2 - vth, hyst_mv = rising - falling,
* tpd_ns, idd_ua (the disc's own supply). Each level runs in a fresh plot, so a failed measure leaves
* nothing behind: the figures built on it are not computed and not printed.
* ---- supplies: the disc alone on vdd (its idle current), the bias fixture on its own source
vdd vdd 0 {vdd}
vddf vddf 0 {vdd}
* ---- fixture: vbd from a diode-connected PMOS unit (w=4 l=2) fed by 5 uA to ground
xfu vbd vbd vddf vddf sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07 mult=1
ifu vbd 0 dc 5u
* ---- threshold: bench level through 10 kOhm with 1 pF to ground
.param lev=0.6
vlev lev 0 dc {lev}
rth lev vth 10k
cth vth 0 1p
* ---- input: source through 1 kOhm, 2 pF standing for the CSA's load
* 0..10 us at lev-50 mV (idle); 10..50 us ramp up to lev+50 mV (2.5 mV/us); hold;
* 55..95 us ramp down to lev-50 mV; 100 us step (1 ns edge) to lev+20 mV for the delay; back at 104 us.
vsrc src 0 pwl(0 {lev-0.05} 10u {lev-0.05} 50u {lev+0.05} 55u {lev+0.05} 95u {lev-0.05}
+ 100u {lev-0.05} 100.001u {lev+0.02} 104u {lev+0.02} 104.001u {lev-0.05} 110u {lev-0.05})
rin src in 1k
cin in 0 2p
* ---- the discriminator, its output loaded by a sky130_fd_sc_hd-sized input
xdut vdd 0 in vth hit vbd disc
chit hit 0 5f
.control
set num_threads=1
* meas output goes to /dev/null: only the four figures below are printed, once per level.
* Time step at most 2 ns: with 20 ns the delay read ~10% short (checked against 0.5 ns).
foreach lv 0.35 0.6 0.9
  alterparam lev = $lv
  reset
  tran 2n 110u 0 2n
  meas tran vsup avg v(vdd) from=1u to=10u > /dev/null
  let vhalf = vsup/2
  let v10 = $lv + 0.01
  meas tran tup when v(hit)=$&vhalf rise=1 from=10u to=55u > /dev/null
  meas tran vup find v(in) at=tup > /dev/null
  meas tran thup find v(vth) at=tup > /dev/null
  meas tran tdn when v(hit)=$&vhalf fall=1 from=55u to=100u > /dev/null
  meas tran vdn find v(in) at=tdn > /dev/null
  meas tran thdn find v(vth) at=tdn > /dev/null
  meas tran tin when v(in)=$&v10 rise=1 from=100u to=104u > /dev/null
  meas tran thit when v(hit)=$&vhalf rise=1 from=100u to=104u > /dev/null
  meas tran iidle avg i(vdd) from=5u to=10u > /dev/null
  let offset_mv = ((vup+vdn)/2 - (thup+thdn)/2)*1000
  let hyst_mv = (vup-vdn)*1000
  let tpd_ns = (thit-tin)*1e9
  let idd_ua = -iidle*1e6
  echo "level: vth at $lv V"
  print offset_mv
  print hyst_mv
  print tpd_ns
  print idd_ua
end
.endc
.end
