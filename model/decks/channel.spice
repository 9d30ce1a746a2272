model channel: the .noise spectrum at `out` and a noise-free 1 fC pulse of the whole channel
* The channel as benches/dut.spice places it (top level from cells/channel.spice, 1 pF / 1 nA detector,
* the tester's levels with vth at vdd so the discriminator stays idle, as benches/noise.spice has it):
*   op     v(in), v(out), v(hit) and the leakage, into op.txt (the operating point the block decks force);
*   noise  v(out) from 100 Hz to 1 GHz, 20 points a decade, into noise.dat (no per-device summary);
*   tran   a 1 fC current pulse (0.2 uA for 4.5 ns plus two 0.5 ns edges) drawn out of `in` at 2 us,
*          v(out) into pulse.dat: the transistors' peak gain.
* model/decks.py fills the @...@ fields; the cells come from signoff's netlist of this corner.
.include @HEADER@
.include @NETLIST@
.include @TOP@
.include @BENCHES@/detector.spice
.include @BENCHES@/fixture.spice
* Starting points for the operating point (benches/nodeset.py).
.include @BENCHES@/nodeset.spice
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
xch vdda 0 vddd 0 in out hit vth vhi vlo sel_lo channel
xdet in det detector
vdet det 0 dc 0
chit hit 0 2f
xlev vhi vlo vth sel_lo 0 levels vth_v={vdd}
ipulse in 0 dc 0 ac 1 pulse(0 0.2u 2u 0.5n 0.5n 4.5n 1)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ileak_na = i(v.xdet.vleak)*1e9
let vin_op = v(in)
let vout_op = v(out)
let hit_op = v(hit)
let vdd_op = v(vdda)
let vddd_op = v(vddd)
echo "ileak_na = $&ileak_na" > op.txt
echo "vin = $&vin_op" >> op.txt
echo "vout = $&vout_op" >> op.txt
echo "hit = $&hit_op" >> op.txt
echo "vdd = $&vdd_op" >> op.txt
echo "vddd = $&vddd_op" >> op.txt
noise v(out) ipulse dec 20 100 1g
setplot noise1
wrdata noise.dat onoise_spectrum
tran 1n 6u 0 2n
wrdata pulse.dat v(out)
echo "t0 = 2e-6" > pulse.txt
echo "charge = 1e-15" >> pulse.txt
.endc
.end
