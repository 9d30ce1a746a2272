startup: the channel's start-up from a dead supply, dips and the core's PMOS gate held at the supply (design review R12, R14, R18)
* The channel top level (cells/channel.spice) with its five blocks and wire loads, the detector (1 pF, 1 nA)
* and the tester's levels, as benches/dut.spice places them, but fed from a supply waveform instead of a
* DC source and with no starting point: every run is `tran ... uic` from all nodes at 0 V, no .op.
*   run 1: supplies ramp from 0 to {vdd} (VDDA) and {vddd} (VDDD) in 10 us;   run 2: ramp in 1 ms
*          (the 10 ms ramp is benches/startup_slow.spice);
*   run 3: 10 us ramp, then at 1.4 ms a dip to 0.6 V (0.5 us edges, 2 us at 0.6 V) and back;
*   run 4: the same dip down to 0 V: the reference dies and the start-up acts again;
*   run 5: 10 us ramp, then at constant supply a bench switch (a kit PMOS from the supply) holds the core's
*          PMOS gate xbias.vpl at the supply for 1 us from 1.4 ms: the reference is disturbed (it is not stopped).
* The dips and the kill come after the bias block's bypass has let the filters act (runs 1 and 2 print when
* it opened, open_us after the ramp's end; the bypass holds a few n*Ut/s of the slowest ramp held after any
* ramp, doc/design.md). Steps of 100 ns at most.
* Each run prints
*   settle_us = the later of the two settling times below, from the supply's last rise through 90 % of {vdd}
*               (runs 1..4) or from the release of the bench switch (run 5); 0 if both were already settled:
*               the reference current's last exit from +-2 % of its value at the end of the run, and the
*               CSA output's (the baseline's) last exit from +-2 mV of its value at the end of the run;
*   ibias_ua  = the reference current at the end of the run;
*   isu_na    = the current the start-up draws at the end of the run (its mean over the last 9 us: the
*               read-out copies ring by +-0.5 nA from one time step to the next, which the mean cancels);
*   and, to show that the run ends settled, drift_mv: the baseline at the end less the baseline 100 us
*   earlier (runs 3, 4, 5) or 300 us earlier (runs 1 and 2, across the bypass's opening).
* Run 1 also prints iref_ua, vbp, vcasp, vcasn, vbd, out at its end, and vns_mv (Rb's drop: a false point of
* the behavioural resistor would show as volts here instead of ~80 mV).
* Read-out: the reference current is the current in Rb (xbias.xrb0..xrb15, 16 equal strings from xbias.ns
* to VSS); the start-up draws all its current through xbias.xrsu (VDD -> xbias.vsu) and, for its injector
* MST, xbias.xrst (xbias.sst -> VSS). The deck copies each of those node voltages with a unity VCVS across
* an identical kit resistor (same l and substrate, hence the same behavioural value at the corner) and
* reads the copy's current in a 0 V source (Rb's copy is one string: its current times 16). Every measure
* has a name of its own in each run, so a failed one is an error that voids the run instead of leaving an
* old value.
.include ../cells/channel.spice
.include detector.spice
.include fixture.spice
.param tramp=10u tdip=1 tedge=0.5u vdip=0.6 tkill=1
* VDDA and VDDD ramp and dip together, each to its own level (vdip scaled by vddd/vdd on VDDD).
vsup vdda 0 pwl(0 0 {tramp} {vdd} {tdip} {vdd} {tdip+tedge} {vdip} {tdip+tedge+2u} {vdip} {tdip+2*tedge+2u} {vdd})
vsupd vddd 0 pwl(0 0 {tramp} {vddd} {tdip} {vddd} {tdip+tedge} {vdip*vddd/vdd} {tdip+tedge+2u} {vdip*vddd/vdd}
+ {tdip+2*tedge+2u} {vddd})
xch vdda 0 vddd 0 in out hit vth vhi vlo sel_lo channel
xdet in det detector
vdet det 0 dc 0
chit hit 0 2f
xlev vhi vlo vth sel_lo 0 levels vth_v=1.3
* ---- bench switch of run 5: a kit PMOS from the supply onto the core's PMOS gate, its gate driven through
* 1 kOhm; at the supply (off) except for 1 us from tkill
xkill xch.xbias.vpl kg vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=1
vkill kd 0 pwl(0 {vdd} {tkill} {vdd} {tkill+10n} 0 {tkill+1u} 0 {tkill+1u+10n} {vdd})
rkill kd kg 1k
* ---- read-out copies ----
erb rbt 0 xch.xbias.ns 0 1
vrb rbt rbt2 0
xrbcopy rbt2 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=32 mult=1
esu1 sut 0 vdda 0 1
esu2 sub 0 xch.xbias.vsu 0 1
vsu sut sut2 0
xsucopy sut2 sub 0 sky130_fd_pr__res_xhigh_po_0p35 l=340 mult=1
est stt 0 xch.xbias.sst 0 1
vst stt stt2 0
xstcopy stt2 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=3.4 mult=1
.control
set num_threads=1
save v(vdda) v(xch.xbias.byp) i(vrb) i(vsu) i(vst) v(out) v(xch.vbp) v(xch.vcasp) v(xch.vcasn) v(xch.vbd) v(xch.xbias.ns)
* ---------------- run 1: 10 us ramp ----------------
tran 20n 1.6m 0 100n uic
let iref = 16*i(vrb)*1e6
let isu = (i(vsu) + i(vst))*1e9
let vend = v(vdda)[length(v(vdda))-1]
let v90 = 0.9*vend
meas tran t90_r1 when v(vdda)=$&v90 rise=last
meas tran ifin_r1 find iref at=1.599m
meas tran bfin_r1 find v(out) at=1.599m
meas tran bold_r1 find v(out) at=1.299m
let ierr = abs(iref - ifin_r1) - 0.02*ifin_r1
let berr = abs(v(out) - bfin_r1) - 2e-3
meas tran tseti_r1 when ierr=0 cross=last
meas tran tsetb_r1 when berr=0 cross=last
meas tran isu_r1 avg isu from=1.59m to=1.599m
let vhalf = 0.5*vend
meas tran topen_r1 when v(xch.xbias.byp)=$&vhalf fall=last
let tset = (tseti_r1 + tsetb_r1 + abs(tseti_r1 - tsetb_r1))/2
let ds = (tset - t90_r1)*1e6
let settle_us = (ds + abs(ds))/2
let ibias_ua = ifin_r1
let isu_na = isu_r1
let drift_mv = (bfin_r1 - bold_r1)*1e3
let open_us = (topen_r1 - 10u)*1e6
print settle_us
print ibias_ua
print isu_na
print drift_mv
print open_us
let iref_ua = ifin_r1
meas tran vbp_r1 find v(xch.vbp) at=299u
meas tran vcasp_r1 find v(xch.vcasp) at=299u
meas tran vcasn_r1 find v(xch.vcasn) at=299u
meas tran vbd_r1 find v(xch.vbd) at=299u
meas tran vns_r1 find v(xch.xbias.ns) at=299u
let vns_mv = vns_r1*1e3
print iref_ua
echo "vbp = $&vbp_r1"
echo "vcasp = $&vcasp_r1"
echo "vcasn = $&vcasn_r1"
echo "vbd = $&vbd_r1"
echo "out = $&bfin_r1"
print vns_mv
* ---------------- run 2: 1 ms ramp ----------------
alterparam tramp=1m
alterparam tdip=1
alterparam vdip=0.6
alterparam tkill=1
reset
tran 50n 2.4m 0 100n uic
let iref = 16*i(vrb)*1e6
let isu = (i(vsu) + i(vst))*1e9
let vend = v(vdda)[length(v(vdda))-1]
let v90 = 0.9*vend
meas tran t90_r2 when v(vdda)=$&v90 rise=last
meas tran ifin_r2 find iref at=2.399m
meas tran bfin_r2 find v(out) at=2.399m
meas tran bold_r2 find v(out) at=2.099m
let ierr = abs(iref - ifin_r2) - 0.02*ifin_r2
let berr = abs(v(out) - bfin_r2) - 2e-3
meas tran tseti_r2 when ierr=0 cross=last
meas tran tsetb_r2 when berr=0 cross=last
meas tran isu_r2 avg isu from=2.39m to=2.399m
let vhalf = 0.5*vend
meas tran topen_r2 when v(xch.xbias.byp)=$&vhalf fall=last
let tset = (tseti_r2 + tsetb_r2 + abs(tseti_r2 - tsetb_r2))/2
let ds = (tset - t90_r2)*1e6
let settle_us = (ds + abs(ds))/2
let ibias_ua = ifin_r2
let isu_na = isu_r2
let drift_mv = (bfin_r2 - bold_r2)*1e3
let open_us = (topen_r2 - 1m)*1e6
print settle_us
print ibias_ua
print isu_na
print drift_mv
print open_us
* ---------------- run 3: dip to 0.6 V at 1.4 ms ----------------
alterparam tramp=10u
alterparam tdip=1.4m
alterparam vdip=0.6
alterparam tkill=1
reset
tran 20n 1.65m 0 100n uic
let iref = 16*i(vrb)*1e6
let isu = (i(vsu) + i(vst))*1e9
let vend = v(vdda)[length(v(vdda))-1]
let v90 = 0.9*vend
meas tran t90_r3 when v(vdda)=$&v90 rise=last
meas tran ifin_r3 find iref at=1.649m
meas tran bfin_r3 find v(out) at=1.649m
meas tran bold_r3 find v(out) at=1.549m
let ierr = abs(iref - ifin_r3) - 0.02*ifin_r3
let berr = abs(v(out) - bfin_r3) - 2e-3
meas tran tseti_r3 when ierr=0 cross=last
meas tran tsetb_r3 when berr=0 cross=last
meas tran isu_r3 avg isu from=1.64m to=1.649m
let tset = (tseti_r3 + tsetb_r3 + abs(tseti_r3 - tsetb_r3))/2
let ds = (tset - t90_r3)*1e6
let settle_us = (ds + abs(ds))/2
let ibias_ua = ifin_r3
let isu_na = isu_r3
let drift_mv = (bfin_r3 - bold_r3)*1e3
print settle_us
print ibias_ua
print isu_na
print drift_mv
* ---------------- run 4: dip to 0 V at 1.4 ms ----------------
alterparam tramp=10u
alterparam tdip=1.4m
alterparam vdip=0
alterparam tkill=1
reset
tran 20n 1.65m 0 100n uic
let iref = 16*i(vrb)*1e6
let isu = (i(vsu) + i(vst))*1e9
let vend = v(vdda)[length(v(vdda))-1]
let v90 = 0.9*vend
meas tran t90_r4 when v(vdda)=$&v90 rise=last
meas tran ifin_r4 find iref at=1.649m
meas tran bfin_r4 find v(out) at=1.649m
meas tran bold_r4 find v(out) at=1.549m
let ierr = abs(iref - ifin_r4) - 0.02*ifin_r4
let berr = abs(v(out) - bfin_r4) - 2e-3
meas tran tseti_r4 when ierr=0 cross=last
meas tran tsetb_r4 when berr=0 cross=last
meas tran isu_r4 avg isu from=1.64m to=1.649m
let tset = (tseti_r4 + tsetb_r4 + abs(tseti_r4 - tsetb_r4))/2
let ds = (tset - t90_r4)*1e6
let settle_us = (ds + abs(ds))/2
let ibias_ua = ifin_r4
let isu_na = isu_r4
let drift_mv = (bfin_r4 - bold_r4)*1e3
print settle_us
print ibias_ua
print isu_na
print drift_mv
* ---------------- run 5: reference killed for 1 us at 1.4 ms ----------------
alterparam tramp=10u
alterparam tdip=1
alterparam vdip=0.6
alterparam tkill=1.4m
reset
tran 20n 1.65m 0 100n uic
let iref = 16*i(vrb)*1e6
let isu = (i(vsu) + i(vst))*1e9
meas tran ifin_r5 find iref at=1.649m
meas tran bfin_r5 find v(out) at=1.649m
meas tran bold_r5 find v(out) at=1.549m
let ierr = abs(iref - ifin_r5) - 0.02*ifin_r5
let berr = abs(v(out) - bfin_r5) - 2e-3
meas tran tseti_r5 when ierr=0 cross=last
meas tran tsetb_r5 when berr=0 cross=last
meas tran isu_r5 avg isu from=1.64m to=1.649m
let tset = (tseti_r5 + tsetb_r5 + abs(tseti_r5 - tsetb_r5))/2
let ds = (tset - 1.40101e-3)*1e6
let settle_us = (ds + abs(ds))/2
let ibias_ua = ifin_r5
let isu_na = isu_r5
let drift_mv = (bfin_r5 - bold_r5)*1e3
print settle_us
print ibias_ua
print isu_na
print drift_mv
.endc
