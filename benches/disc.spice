disc bench: switching points, hysteresis, delay, idle current and kick into vth of the discriminator
* One transient from one operating point (time step at most 2 ns: with 20 ns the delay read ~10 % short)
* runs the threshold levels 0.35, 0.6 and 0.9 V one after another, 46 us each (one operating point a level
* made one mismatch sample in 15 go through gmin stepping, where a bias resistor's body printed an error).
* In each level's 46 us: `in` rests 20 mV below vth (idle current taken there), ramps up to
* vth + 20 mV and back at 2.5 mV/us (switching points where hit crosses vddd/2; with mismatch they lie
* within +-10 mV of vth), drops to vth - 50 mV, then steps in 1 ns to vth + 20 mV for the delay, which runs
* from `in` crossing vth + 10 mV to hit at vddd/2 (the step ends ~16 mV beyond the rising trip point, which
* sits near vth + hyst/2).
* Figures per level: offset_mv = (rising + falling point)/2 - vth, hyst_mv = rising - falling,
* tpd_ns, idd_ua (the disc's front end, VDDA), and the kick into the shared threshold line (design review R17):
* kick_fc, the magnitude of the net charge that flows through the disc's vth pin from 50 ns before to
* 200 ns after the rising decision on the ramp, where the input moves by only 0.6 mV, so it is the
* decision's own kick (the line's 10 kOhm and 1 pF settle in 10 ns); and vth_bump_mv, the largest
* excursion of the pin's voltage from the level then. Each level's measures are destroyed after its figures
* are printed, so a failed measure in the next level leaves no old value behind: the figures built on it
* are not computed and not printed.
* ---- supplies: the disc's front end alone on vdda (its idle current), its output stage on vddd, the bias
* block on its own source
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vddf vddf 0 {vdd}
* ---- the bias block gives vbd (design review R15): the discriminator runs on the unit current Iref of the
* corner (3.5 uA at ss_cold, 7.1 at ff_hot), as in the channel. Its other outputs are loaded by the CSA
* (through its own channel instance's nodes, not needed here): they are left open, which vbd does not see.
xbias vddf 0 vbp vcasp vcasn vbd pre bias
* Starting points for the bias block's operating point (benches/nodeset.py --bias).
.include nodeset_bias.spice
* ---- threshold: bench level through 10 kOhm with 1 pF to ground, read through a 0 V source at the pin;
* l1, l2, l3 for 0..46, 46..92 and 92..138 us, each step in 1 ns
.param l1=0.35 l2=0.6 l3=0.9
vlev lev 0 pwl(0u {l1} 46u {l1} 46.001u {l2} 92u {l2} 92.001u {l3} 138u {l3})
rth lev vthl 10k
cth vthl 0 1p
vkick vthl vth dc 0
* ---- input: source through 1 kOhm, 2 pF standing for the CSA's load. In each level's 46 us:
* 0..4 us at lev-20 mV (idle); 4..20 us ramp up to lev+20 mV (2.5 mV/us); hold; 22..38 us ramp down to
* lev-20 mV; 38 us drop to lev-50 mV; 42 us step (1 ns edge) to lev+20 mV for the delay.
vsrc src 0 pwl(0u {l1-0.02} 4u {l1-0.02} 20u {l1+0.02} 22u {l1+0.02} 38u {l1-0.02} 38.001u {l1-0.05}
+ 42u {l1-0.05} 42.001u {l1+0.02} 46u {l1+0.02} 46.001u {l2-0.02} 50u {l2-0.02} 66u {l2+0.02}
+ 68u {l2+0.02} 84u {l2-0.02} 84.001u {l2-0.05} 88u {l2-0.05} 88.001u {l2+0.02} 92u {l2+0.02}
+ 92.001u {l3-0.02} 96u {l3-0.02} 112u {l3+0.02} 114u {l3+0.02} 130u {l3-0.02} 130.001u {l3-0.05}
+ 134u {l3-0.05} 134.001u {l3+0.02} 138u {l3+0.02})
rin src in 1k
cin in 0 2p
* ---- the discriminator, its output loaded by a sky130_fd_sc_hd-sized input
xdut vdda 0 vddd 0 in vth hit vbd disc
* A starting point for its operating point (hit low, in 20 mV below vth): each node is the parabola in the
* supply through this discriminator's operating points at ss_cold, tt and ff_hot (dv = vdd - 1.8 V), s and h
* relative to the first level, o, hb and pb to the supply. With h typed at 0.62 V from the first
* discriminator (it sits 0.51 V above the level in this one), 7 of 30 mismatch samples went through gmin
* stepping and in one a bias resistor's body printed an error (doc/failures.md).
.param dv={vdd-1.8}
.nodeset v(xdut.s)={l1+0.6554-0.6242*dv+0.2793*dv*dv} v(xdut.h)={l1+0.5134-0.7294*dv+0.5926*dv*dv}
.nodeset v(xdut.a)={0.6397-0.1094*dv+0.2006*dv*dv} v(xdut.b)={0.6182-0.1222*dv+0.1728*dv*dv}
.nodeset v(xdut.c)={0.4103+0.9164*dv-0.3318*dv*dv} v(xdut.o)={vdd-0.1643-0.3272*dv-0.0123*dv*dv}
.nodeset v(xdut.nb)={0.7042-0.0853*dv+0.2330*dv*dv} v(xdut.pb)={vdd-0.4928+0.9414*dv-0.4090*dv*dv}
.nodeset v(hit)=0 v(xdut.hb)={vddd}
chit hit 0 5f
.control
set num_threads=1
tran 1n 138u 0 2n
* meas output goes to /dev/null: only the figures below are printed, once per level.
compose levels values 0.35 0.6 0.9
let k = 0
repeat 3
  let lv = levels[k]
  let t0 = k*46e-6
  let tv1 = t0 + 1u
  let tv4 = t0 + 4u
  let tv2 = t0 + 2u
  let tv22 = t0 + 22u
  let tv38 = t0 + 38u
  let tv42 = t0 + 42u
  let tv46 = t0 + 46u
  meas tran vsup avg v(vddd) from=$&tv1 to=$&tv4 > /dev/null
  let vhalf = vsup/2
  let v10 = lv + 0.01
  meas tran tup when v(hit)=$&vhalf rise=1 from=$&tv4 to=$&tv22 > /dev/null
  meas tran vup find v(in) at=$&tup > /dev/null
  meas tran thup find v(vth) at=$&tup > /dev/null
  meas tran tdn when v(hit)=$&vhalf fall=1 from=$&tv22 to=$&tv38 > /dev/null
  meas tran vdn find v(in) at=$&tdn > /dev/null
  meas tran thdn find v(vth) at=$&tdn > /dev/null
  meas tran tin when v(in)=$&v10 rise=1 from=$&tv42 to=$&tv46 > /dev/null
  meas tran thit when v(hit)=$&vhalf rise=1 from=$&tv42 to=$&tv46 > /dev/null
  meas tran iidle avg i(vdda) from=$&tv2 to=$&tv4 > /dev/null
  let tk0 = tup - 50n
  let tk1 = tup + 200n
  meas tran qkick integ i(vkick) from=$&tk0 to=$&tk1 > /dev/null
  meas tran vthmax max v(vth) from=$&tk0 to=$&tk1 > /dev/null
  meas tran vthmin min v(vth) from=$&tk0 to=$&tk1 > /dev/null
  let offset_mv = ((vup+vdn)/2 - (thup+thdn)/2)*1000
  let hyst_mv = (vup-vdn)*1000
  let tpd_ns = (thit-tin)*1e9
  let idd_ua = -iidle*1e6
  let kick_fc = abs(qkick)*1e15
  let vth_bump_mv = max(abs(vthmax - lv), abs(vthmin - lv))*1000
  echo "level: vth at $&lv V"
  print offset_mv
  print hyst_mv
  print tpd_ns
  print idd_ua
  print kick_fc
  print vth_bump_mv
  unlet offset_mv hyst_mv tpd_ns idd_ua kick_fc vth_bump_mv vup vdn thup thdn tin thit iidle qkick vthmax vthmin tup tdn vsup
  let k = k + 1
end
.endc
.end
