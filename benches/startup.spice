startup: the bias block's start-up from a dead supply, four supply waveforms (design review R12)
* bias plus a fixture that loads its ports as the blocks do, all from kit devices: the CSA's telescopic
* stack on vbp, vcasp, vcasn (load pfet 80/2 nf=20, PMOS cascode 40/0.5 nf=4, NMOS cascode 40/0.5 nf=4,
* input nfet 140/1 nf=20), a 2 pF MIM on out, the 20 MOhm path in -> out as 8 x res_xhigh_po_0p35 l=340
* with the feedback block's 160 fF bridge MIMs (without them the stack's loop oscillated in a private
* run and shook the cascode gates), a 1 pF MIM for the detector at in, and the discriminator's 7 PMOS
* units on vbd.
* No .op: every run is `tran ... uic` from all nodes at 0 V.
*   run 1: supply ramp 0 -> {vdd} in 10 us;   run 2: ramp in 1 ms;
*   run 3: 10 us ramp, then at 60 us a dip to 0.6 V (0.5 us edges, 2 us at 0.6 V) and back (at 0.6 V the
*          reference keeps 0.7 uA at tt, 0.04 at ss_cold, 1.9 at ff_hot, and recovers by itself);
*   run 4: the same dip down to 0 V: the reference dies and the start-up acts again (sd rises to ~0.8 V).
* Each run prints
*   settle_us = from the supply's last rise through 90 % of {vdd} to the last time the reference current
*               leaves the band of +-2 % around its value at the end of the run (0 if it was already in
*               the band for good when the supply reached 90 %);
*   ibias_ua  = the reference current at the end of the run;
*   isu_na    = the current the start-up draws at the end of the run.
* Run 1 also prints iref_ua, vbp, vcasp, vcasn, vbd at its end, and vns_mv (Rb's drop: a false point of
* the behavioural resistor would show as volts here instead of ~80 mV).
* Read-out: the reference current is the current in Rb (xbias.xrb, xbias.ns -> VSS); the start-up draws
* all its current through xbias.xrsu (VDD -> xbias.vsu) and, for its injector MST, xbias.xrst
* (xbias.sst -> VSS). The deck copies each of those node voltages with a unity VCVS across an identical
* kit resistor (same l and substrate, hence the same behavioural value at the corner) and reads the
* copy's current in a 0 V source. Every measure has a name of its own in each run, so a failed one is an
* error that voids the run instead of leaving an old value.
.param tramp=10u tdip=1 tedge=0.5u vdip=0.6
vsup vdd 0 pwl(0 0 {tramp} {vdd} {tdip} {vdd} {tdip+tedge} {vdip} {tdip+tedge+2u} {vdip} {tdip+2*tedge+2u} {vdd})
xbias vdd 0 vbp vcasp vcasn vbd bias
* ---- CSA stack ----
xld a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=20 ad=12.0 as=13.2 pd=103.0 ps=113.3 nrd=0.004 nrs=0.004 mult=1
xcp out vcasp a vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=6.0 as=7.5 pd=46.6 ps=58.2 nrd=0.007 nrs=0.007 mult=1
xcn out vcasn b 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=6.0 as=7.5 pd=46.6 ps=58.2 nrd=0.007 nrs=0.007 mult=1
xin b in 0 0 sky130_fd_pr__nfet_01v8 w=140 l=1 nf=20 ad=21.0 as=23.1 pd=162.9 ps=179.2 nrd=0.002 nrs=0.002 mult=1
* CL: 31.5 x 31.5 um MIM, 2 pF
xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 mult=1
* 20 MOhm from out to in: 8 segments, each bridged by a 160 fF MIM as in the feedback block
xrf1 in f1 0 sky130_fd_pr__res_xhigh_po_0p35 l=340 mult=1
xrf2 f1 f2 0 sky130_fd_pr__res_xhigh_po_0p35 l=340 mult=1
xrf3 f2 f3 0 sky130_fd_pr__res_xhigh_po_0p35 l=340 mult=1
xrf4 f3 f4 0 sky130_fd_pr__res_xhigh_po_0p35 l=340 mult=1
xrf5 f4 f5 0 sky130_fd_pr__res_xhigh_po_0p35 l=340 mult=1
xrf6 f5 f6 0 sky130_fd_pr__res_xhigh_po_0p35 l=340 mult=1
xrf7 f6 f7 0 sky130_fd_pr__res_xhigh_po_0p35 l=340 mult=1
xrf8 f7 out 0 sky130_fd_pr__res_xhigh_po_0p35 l=340 mult=1
xcf1 f1 in sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mult=1
xcf2 f2 f1 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mult=1
xcf3 f3 f2 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mult=1
xcf4 f4 f3 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mult=1
xcf5 f5 f4 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mult=1
xcf6 f6 f5 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mult=1
xcf7 f7 f6 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mult=1
xcf8 out f7 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mult=1
* detector capacitance at in: 22.2 x 22.2 um MIM, 1 pF
xcdet in 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1
* ---- discriminator's current sources: 7 PMOS units on vbd ----
xd1 dd vbd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1
xd2 dd vbd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1
xd3 dd vbd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1
xd4 dd vbd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1
xd5 dd vbd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1
xd6 dd vbd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1
xd7 dd vbd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1
vdd7 dd 0 0
* ---- read-out copies ----
erb rbt 0 xbias.ns 0 1
vrb rbt rbt2 0
xrbcopy rbt2 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.12 mult=1
esu1 sut 0 vdd 0 1
esu2 sub 0 xbias.vsu 0 1
vsu sut sut2 0
xsucopy sut2 sub 0 sky130_fd_pr__res_xhigh_po_0p35 l=340 mult=1
est stt 0 xbias.sst 0 1
vst stt stt2 0
xstcopy stt2 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=3.4 mult=1
.control
set num_threads=1
save v(vdd) i(vrb) i(vsu) i(vst) v(vbp) v(vcasp) v(vcasn) v(vbd) v(xbias.ns)
* ---------------- run 1 ----------------
tran 20n 200u uic
let iref = i(vrb)*1e6
let isu = (i(vsu) + i(vst))*1e9
let vend = v(vdd)[length(v(vdd))-1]
let v90 = 0.9*vend
meas tran t90_r1 when v(vdd)=$&v90 rise=last
meas tran ifin_r1 find iref at=199u
let ierr = abs(iref - ifin_r1) - 0.02*ifin_r1
meas tran tset_r1 when ierr=0 cross=last
meas tran isu_r1 find isu at=199u
let ds = (tset_r1 - t90_r1)*1e6
let settle_us = (ds + abs(ds))/2
let ibias_ua = ifin_r1
let isu_na = isu_r1
print settle_us
print ibias_ua
print isu_na
let iref_ua = ifin_r1
meas tran vbp_r1 find v(vbp) at=199u
meas tran vcasp_r1 find v(vcasp) at=199u
meas tran vcasn_r1 find v(vcasn) at=199u
meas tran vbd_r1 find v(vbd) at=199u
meas tran vns_r1 find v(xbias.ns) at=199u
let vns_mv = vns_r1*1e3
print iref_ua
echo "vbp = $&vbp_r1"
echo "vcasp = $&vcasp_r1"
echo "vcasn = $&vcasn_r1"
echo "vbd = $&vbd_r1"
print vns_mv
* ---------------- run 2 ----------------
alterparam tramp=1m
alterparam tdip=1
alterparam vdip=0.6
reset
tran 50n 1.1m uic
let iref = i(vrb)*1e6
let isu = (i(vsu) + i(vst))*1e9
let vend = v(vdd)[length(v(vdd))-1]
let v90 = 0.9*vend
meas tran t90_r2 when v(vdd)=$&v90 rise=last
meas tran ifin_r2 find iref at=1.099m
let ierr = abs(iref - ifin_r2) - 0.02*ifin_r2
meas tran tset_r2 when ierr=0 cross=last
meas tran isu_r2 find isu at=1.099m
let ds = (tset_r2 - t90_r2)*1e6
let settle_us = (ds + abs(ds))/2
let ibias_ua = ifin_r2
let isu_na = isu_r2
print settle_us
print ibias_ua
print isu_na
* ---------------- run 3 ----------------
alterparam tramp=10u
alterparam tdip=60u
alterparam vdip=0.6
reset
tran 20n 200u uic
let iref = i(vrb)*1e6
let isu = (i(vsu) + i(vst))*1e9
let vend = v(vdd)[length(v(vdd))-1]
let v90 = 0.9*vend
meas tran t90_r3 when v(vdd)=$&v90 rise=last
meas tran ifin_r3 find iref at=199u
let ierr = abs(iref - ifin_r3) - 0.02*ifin_r3
meas tran tset_r3 when ierr=0 cross=last
meas tran isu_r3 find isu at=199u
let ds = (tset_r3 - t90_r3)*1e6
let settle_us = (ds + abs(ds))/2
let ibias_ua = ifin_r3
let isu_na = isu_r3
print settle_us
print ibias_ua
print isu_na
* ---------------- run 4 ----------------
alterparam tramp=10u
alterparam tdip=60u
alterparam vdip=0
reset
tran 20n 200u uic
let iref = i(vrb)*1e6
let isu = (i(vsu) + i(vst))*1e9
let vend = v(vdd)[length(v(vdd))-1]
let v90 = 0.9*vend
meas tran t90_r4 when v(vdd)=$&v90 rise=last
meas tran ifin_r4 find iref at=199u
let ierr = abs(iref - ifin_r4) - 0.02*ifin_r4
meas tran tset_r4 when ierr=0 cross=last
meas tran isu_r4 find isu at=199u
let ds = (tset_r4 - t90_r4)*1e6
let settle_us = (ds + abs(ds))/2
let ibias_ua = ifin_r4
let isu_na = isu_r4
print settle_us
print ibias_ua
print isu_na
.endc
