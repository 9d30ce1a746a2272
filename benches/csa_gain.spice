csa_gain: open-loop DC gain of the CSA, biased by the bias cell, with its own CL
* The CSA (drawn block: extracted when signoff/csa.toml or channel.toml lists its layout) is biased by the
* bias cell's vbp, vcasp, vcasn. A bench-only DC closure holds its operating point where the channel puts it:
* lfb (1 GH) from out to in closes the loop at DC and is open at 10 Hz, and cin (1 F) couples the test
* source into in. Only the bench uses these ideal elements. The output carries only the CSA's own CL (no
* feedback network, discriminator or wire load), so the figure is the amplifier's own.
* Prints gain_db at 10 Hz (the architecture plans >= 70 dB; meas prints it, and prints nothing if it fails) and
* the operating point of in, out and the cascodes' sources n1 and n2 (their headroom).
* Starting points: the bias block's (benches/nodeset.py --bias), and out at in's, where the closure holds it
* (without it the op at ss_cold passes through a gmin step where the bias cell's start-up resistor errs).
.include nodeset_bias.spice
.nodeset v(out)=0.636455
vvdda vdda 0 {vdd}
xbias vdda 0 vbp vcasp vcasn vbd pre bias
xcsa vdda 0 in out vbp vcasp vcasn pre csa
lfb out in 1g
cin src in 1
vsrc src 0 dc 0 ac 1
.control
set wr_singlescale
op
let vin_op = v(in)
let vout_op = v(out)
let vn1_op = v(xcsa.n1)
let vn2_op = v(xcsa.n2)
print vin_op vout_op vn1_op vn2_op
ac dec 10 1 100
meas ac gain_db find vdb(out) at=10
.endc
