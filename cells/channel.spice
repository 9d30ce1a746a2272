* channel: the readout channel's top level (architecture: block diagram). Not a listed cell; the benches
* .include it. Estimated wire loads on the blocks' ports come from wireloads.spice.
* Ports: VDDA VSSA (analog supply and return: CSA, feedback, bias, the discriminator's pair; VSSA is also the
* substrate), VDDD VSSD (digital: the injector's gate drive, the discriminator's loads, gain and output stages,
* the pixel's decoupling), in (detector / CSA input), out (CSA output), hit (to the sequencer), vth
* (threshold), vhi vlo (tester levels), sel_lo (from the sequencer).
.include bias.spice
.include csa.spice
.include feedback.spice
.include injector.spice
.include disc.spice
.include decap.spice
.include wireloads.spice
.subckt channel VDDA VSSA VDDD VSSD in out hit vth vhi vlo sel_lo
xbias VDDA VSSA vbp vcasp vcasn vbd pre bias
xcsa VDDA VSSA in out vbp vcasp vcasn pre csa
xfb in out VSSA feedback
xinj VDDD VSSD VSSA in vhi vlo sel_lo injector
xdisc VDDA VSSA VDDD VSSD out vth hit vbd disc
xdec VDDD VSSD decap
xwire in out vbp vcasp vcasn vbd hit sel_lo VSSA VSSD wireloads
.ends channel
