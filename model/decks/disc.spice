model disc: where and how fast the discriminator fires on the channel's own pulses, noise-free
* The whole channel as in the channel deck, with vth @VTH_MV@ mV over the baseline of the channel deck's
* operating point (through the fixture's 10 kOhm and 1 pF), and a train of 5 ns current pulses drawn out of
* `in`, one every @SPACING_US@ us from 2 us, of charges a little below to well above the threshold
* (pulses.txt lists them). v(out) and v(hit) go to disc.dat: model/disc.py fits the discriminator's
* low-pass, trip point and delay to where hit rises and falls on these waveforms.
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
xlev vhi vlo vth sel_lo 0 levels vth_v=@VTH@
@PULSES@
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(hit) v(vth)
tran 1n @TSTOP_US@u 0 2n
wrdata disc.dat v(out) v(hit) v(vth)
.endc
.end
