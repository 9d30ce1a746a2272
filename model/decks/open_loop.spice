model open loop: the amplifier's two-port between `in` and `out`, everything but the feedback in place
* The CSA biased by the bias cell, and on its two nodes all that the channel hangs there apart from the
* feedback network: the detector (1 pF, 1 nA), the injector with the tester's levels, the discriminator
* (vth at vdd, as in the noise run) with hit's load, and the estimated wire loads (cells/wireloads.spice).
* `in` and `out` are held by sources at the channel's operating point (op.txt of the channel deck), so every
* device sits where it sits in the closed loop. Two AC runs give the admittance parameters
*   y11 = i_in/v_in, y21 = i_out/v_in (v_out = 0);  y12 = i_in/v_out, y22 = i_out/v_out (v_in = 0),
* the currents flowing from the sources into the circuit (minus ngspice's source current).
* model/decks.py fills the @...@ fields; the cells come from signoff's netlist of this corner.
.include @HEADER@
.include @NETLIST@
.include @WIRELOADS@
.include @BENCHES@/detector.spice
.include @BENCHES@/fixture.spice
* Starting points for the bias block (benches/nodeset.py --bias).
.include @BENCHES@/nodeset_bias.spice
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
xbias vdda 0 vbp vcasp vcasn vbd pre bias
xcsa vdda 0 in out vbp vcasp vcasn pre csa
xinj vddd 0 0 in vhi vlo sel_lo injector
xdisc vdda 0 vddd 0 out vth hit vbd disc
xwire in out vbp vcasp vcasn vbd hit sel_lo 0 0 wireloads
xdet in det detector
vdet det 0 dc 0
xlev vhi vlo vth sel_lo 0 levels vth_v={vdd}
chit hit 0 2f
vpin in 0 dc @VIN@ ac 1
vpout out 0 dc @VOUT@ ac 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let iout_ua = -i(vpout)*1e6
let hit_op = v(hit)
echo "iout_ua = $&iout_ua" > open_op.txt
echo "hit = $&hit_op" >> open_op.txt
ac dec 40 100 1g
let y11_re = real(-i(vpin))
let y11_im = imag(-i(vpin))
let y21_re = real(-i(vpout))
let y21_im = imag(-i(vpout))
wrdata open_in.dat y11_re y11_im y21_re y21_im
alter @vpin[acmag] = 0
alter @vpout[acmag] = 1
ac dec 40 100 1g
let y12_re = real(-i(vpin))
let y12_im = imag(-i(vpin))
let y22_re = real(-i(vpout))
let y22_im = imag(-i(vpout))
wrdata open_out.dat y12_re y12_im y22_re y22_im
.endc
.end
