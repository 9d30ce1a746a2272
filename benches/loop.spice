loop: phase margin of the CSA's feedback loop with the 1 pF detector, broken at the CSA output
* The channel's blocks wired as in cells/channel.spice, except that the CSA output (node a, the driver) and
* everything it drives (node b: the segmented feedback, the discriminator and the output wire load) meet
* through vt (0 V) with a current source it at b: Middlebrook's double injection, which keeps the loop closed
* at DC and loads each side with the other. Run 1: vt ac 1 (voltage injection); run 2: it ac 1 (current
* injection). benches/measure.py forms Tv = -v(a)/v(b), Ti = i(vt)/(1 - i(vt)) and
* T = (Tv*Ti - 1)/(Tv + Ti + 2), and prints pm_deg at |T| = 1 and ugf_mhz.
.include ../cells/bias.spice
.include ../cells/csa.spice
.include ../cells/feedback.spice
.include ../cells/injector.spice
.include ../cells/disc.spice
.include ../cells/wireloads.spice
.include detector.spice
.include fixture.spice
* A starting point for the operating point (benches/nodeset.py --blocks; doc/failures.md).
.include nodeset_blocks.spice
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
xbias vdda 0 vbp vcasp vcasn vbd pre bias
xcsa vdda 0 in a vbp vcasp vcasn pre csa
vt b a dc 0 ac 1
it 0 b dc 0 ac 0
xfb in b 0 feedback
xinj vddd 0 0 in vhi vlo sel_lo injector
xdisc vdda 0 vddd 0 b vth hit vbd disc
xwire in b vbp vcasp vcasn vbd hit sel_lo 0 0 wireloads
xdet in det detector
vdet det 0 dc 0
xlev vhi vlo vth sel_lo 0 levels vth_v={vdd}
chit hit 0 2f
.control
set wr_singlescale
set wr_vecnames
op
let ileak_na = i(v.xdet.vleak)*1e9
print ileak_na
print v(b)
ac dec 40 100 1g
let va_re = real(v(a))
let va_im = imag(v(a))
let vb_re = real(v(b))
let vb_im = imag(v(b))
wrdata loop_v.dat va_re va_im vb_re vb_im
alter @vt[acmag] = 0
alter @it[acmag] = 1
ac dec 40 100 1g
let it_re = real(i(vt))
let it_im = imag(i(vt))
wrdata loop_i.dat it_re it_im
.endc
