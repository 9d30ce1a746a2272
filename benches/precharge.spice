precharge: current drawn at `in` by the CSA block with its pre-charge switch off, at the channel's operating point
* The channel's blocks wired as in cells/channel.spice (as benches/loop.spice wires them), except that the
* CSA's in pin (node ci) meets the input net `in` (feedback, injector, detector, wire load) through vi (0 V).
* The bias block drives pre at rest (its inverter holds it at VSSA), so the switch from out to in is off
* (V_GS = -V(in)); vi's current is then all that the CSA block draws at `in`: the switch's channel and
* junction leakage and the input device's gate current. The loop holds in and out where the channel puts
* them: in at the input device's V_GS, out Ileak*Rf above it (1 nA through the feedback, ~20 mV).
* ngspice places gmin across every junction (1e-12 S by default, 0.6 pA at V(in) = 0.6 V, more than the
* junction itself); this deck sets gmin = 1e-15 S so that the figure is the devices' own.
* Prints iin_pa = |i(vi)| in pA, and in, out and pre at the operating point.
.include ../cells/bias.spice
.include ../cells/csa.spice
.include ../cells/feedback.spice
.include ../cells/injector.spice
.include ../cells/disc.spice
.include ../cells/wireloads.spice
.include detector.spice
.include fixture.spice
* A starting point for the operating point (benches/nodeset.py --blocks).
.include nodeset_blocks.spice
.option gmin=1e-15
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
xbias vdda 0 vbp vcasp vcasn vbd pre bias
xcsa vdda 0 ci out vbp vcasp vcasn pre csa
vi in ci dc 0
xfb in out 0 feedback
xinj vddd 0 0 in vhi vlo sel_lo injector
xdisc vdda 0 vddd 0 out vth hit vbd disc
xwire in out vbp vcasp vcasn vbd hit sel_lo 0 0 wireloads
xdet in det detector
vdet det 0 dc 0
xlev vhi vlo vth sel_lo 0 levels vth_v={vdd}
chit hit 0 2f
.control
op
let ileak_na = i(v.xdet.vleak)*1e9
let iin_pa = abs(i(vi))*1e12
let vin = v(in)
let vout = v(out)
let vpre = v(pre)
print ileak_na
print iin_pa
print vin vout vpre
.endc
