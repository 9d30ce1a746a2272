startup_slow: the channel's start-up on the slowest supply ramp held, 0 V to the supply in 10 ms (design review R24)
* The start-up bench's channel (cells/channel.spice, detector, tester levels; benches/startup.spice) from all
* nodes at 0 V, `tran ... uic`, no .op, with VDDA and VDDD ramped together from 0 to {vdd} and {vddd} in 10 ms:
* a regulator's soft start at the long end of its 1..10 ms range. The run goes on 1.5 ms past the ramp's end, so
* that the bias block's bypass opens (its filters take over) inside it.
* Prints, as the start-up bench does (its header has the read-out copies and the definitions):
*   settle_us = the later of the reference current's last exit from +-2 % and the baseline's last exit from
*               +-2 mV of their values at the end of the run, counted from the supply's rise through 90 %;
*               0 if both were already settled;
*   ibias_ua  = the reference current at the end of the run;
*   isu_na    = the start-up's current at the end (mean over the last 9 us);
*   drift_mv  = the baseline at the end less the baseline 300 us earlier (the bypass open in between);
*   open_us   = when the bypass opened (byp's fall through half the supply) after the ramp's end: negative
*               would be the filters let go while the supply still rose.
.include ../cells/channel.spice
.include detector.spice
.include fixture.spice
.param tramp=10m
vsup vdda 0 pwl(0 0 {tramp} {vdd})
vsupd vddd 0 pwl(0 0 {tramp} {vddd})
xch vdda 0 vddd 0 in out hit vth vhi vlo sel_lo channel
xdet in det detector
vdet det 0 dc 0
chit hit 0 2f
xlev vhi vlo vth sel_lo 0 levels vth_v=1.3
* ---- read-out copies (benches/startup.spice) ----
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
save v(vdda) i(vrb) i(vsu) i(vst) v(out) v(xch.xbias.byp)
* 200 ns steps at most: the ramp moves 32..40 uV a step
tran 200n 11.5m 0 200n uic
let iref = 16*i(vrb)*1e6
let isu = (i(vsu) + i(vst))*1e9
let vend = v(vdda)[length(v(vdda))-1]
let v90 = 0.9*vend
let vhalf = 0.5*vend
meas tran t90_s when v(vdda)=$&v90 rise=last
meas tran ifin_s find iref at=11.499m
meas tran bfin_s find v(out) at=11.499m
meas tran bold_s find v(out) at=11.199m
let ierr = abs(iref - ifin_s) - 0.02*ifin_s
let berr = abs(v(out) - bfin_s) - 2e-3
meas tran tseti_s when ierr=0 cross=last
meas tran tsetb_s when berr=0 cross=last
meas tran isu_s avg isu from=11.49m to=11.499m
meas tran topen_s when v(xch.xbias.byp)=$&vhalf fall=last
let tset = (tseti_s + tsetb_s + abs(tseti_s - tsetb_s))/2
let ds = (tset - t90_s)*1e6
let settle_us = (ds + abs(ds))/2
let ibias_ua = ifin_s
let isu_na = isu_s
let drift_mv = (bfin_s - bold_s)*1e3
let open_us = (topen_s - 10m)*1e6
print settle_us
print ibias_ua
print isu_na
print drift_mv
print open_us
.endc
