* channel: the readout channel's top level (architecture: block diagram). Not a listed cell; the benches
* .include it. Estimated wire loads on the blocks' ports come from wireloads.spice.
* Ports: VDD VSS, in (detector / CSA input), out (CSA output), hit (to the sequencer), vth (threshold),
* vhi vlo (tester levels), sel_lo (from the sequencer).
.include bias.spice
.include csa.spice
.include feedback.spice
.include injector.spice
.include disc.spice
.include wireloads.spice
.subckt channel VDD VSS in out hit vth vhi vlo sel_lo
xbias VDD VSS vbp vcasp vcasn vbd bias
xcsa VDD VSS in out vbp vcasp vcasn csa
xfb in out VSS feedback
xinj VDD VSS in vhi vlo sel_lo injector
xdisc VDD VSS out vth hit vbd disc
xwire in out vbp vcasp vcasn vbd hit sel_lo VSS wireloads
.ends channel
