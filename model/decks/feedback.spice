model feedback: the segmented feedback network's two-port between `in` and `out`, the cell alone
* The feedback cell (8 res_xhigh_po / MIM sections, their poly's capacitance to the substrate) with its two
* ends held at the channel's operating point (op.txt of the channel deck): the kit's resistor body depends
* on its node voltages. Two AC runs give y11, y21 (v_out = 0) and y12, y22 (v_in = 0), the currents flowing
* from the sources into the cell.
* model/decks.py fills the @...@ fields; the cell comes from signoff's netlist of this corner.
.include @HEADER@
.include @NETLIST@
xfb in out 0 feedback
vpin in 0 dc @VIN@ ac 1
vpout out 0 dc @VOUT@ ac 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let idc_na = -i(vpin)*1e9
echo "idc_na = $&idc_na" > feedback_op.txt
ac dec 40 100 1g
let y11_re = real(-i(vpin))
let y11_im = imag(-i(vpin))
let y21_re = real(-i(vpout))
let y21_im = imag(-i(vpout))
wrdata feedback_in.dat y11_re y11_im y21_re y21_im
alter @vpin[acmag] = 0
alter @vpout[acmag] = 1
ac dec 40 100 1g
let y12_re = real(-i(vpin))
let y12_im = imag(-i(vpin))
let y22_re = real(-i(vpout))
let y22_im = imag(-i(vpout))
wrdata feedback_out.dat y12_re y12_im y22_re y22_im
.endc
.end
