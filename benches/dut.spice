* dut: the channel under test, as every whole-channel bench places it. The channel top level with its five
* blocks, the detector (1 pF, 1 nA) on `in`, the supply at the corner's {vdd}, and a standard cell's input
* (2 fF) on hit beside the wire load. Each bench adds the tester's levels (fixture.spice's `levels`) with its
* own settings, and its signal.
.include ../cells/channel.spice
.include detector.spice
.include fixture.spice
* A starting point for the operating point (benches/nodeset.py; doc/failures.md).
.include nodeset.spice
vvdd vdd 0 {vdd}
xch vdd 0 in out hit vth vhi vlo sel_lo channel
xdet in 0 detector
chit hit 0 2f
