* dut: the channel under test, as every whole-channel bench places it. The channel top level with its five
* blocks, VDDA at the corner's {vdd} and VDDD at its {vddd}, both returns on the bench's ground, the detector
* (1 pF, 1 nA) from `in` to its own far electrode `det` (design review R21), and a standard cell's input
* (2 fF) on hit beside the wire load. Each bench adds the tester's levels (fixture.spice's `levels`) with its
* own settings, and its signal.
.include ../cells/channel.spice
.include detector.spice
.include fixture.spice
* A starting point for the operating point (benches/nodeset.py; doc/failures.md).
.include nodeset.spice
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
xch vdda 0 vddd 0 in out hit vth vhi vlo sel_lo channel
xdet in det detector
vdet det 0 dc 0
chit hit 0 2f
