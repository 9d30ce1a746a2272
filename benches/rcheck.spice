rcheck: the feedback network's thermal noise against 4kT*Re(Z) (design review R3)
* The whole feedback block (8 res_xhigh_po_0p35 segments) driven by a 1 nA bias from a
* current source (noiseless), its output end and substrate grounded. At 100 Hz, far below the
* network's poles, the noise density at the driven end must equal sqrt(4 k T Re(Z)) with Re(Z)
* from an AC run at the same point. Without `set enable_noisy_r` the kit's behavioural body
* makes no noise and the error reads about -95 %; a figure of 0 noise fails the row.
xdut a 0 0 feedback
ibias 0 a dc 1n ac 1
* The simulator's temperature, read back as a voltage, for 4kT.
btemp tk 0 v={temper+273.15}
rtk tk 0 1meg
.control
op
let tkel = v(tk)
let rdc_mohm = v(a)/1n/1e6
ac lin 1 100 100
let rez = real(v(a))
noise v(a) ibias lin 1 100 100 1
setplot noise1
let vn = onoise_spectrum
let vref = sqrt(4*1.380649e-23*op1.tkel*ac1.rez)
let rnoise_err_pct = (vn/vref - 1)*100
print op1.rdc_mohm
print vn
print vref
print rnoise_err_pct
.endc
