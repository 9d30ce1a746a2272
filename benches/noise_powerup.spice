noise_powerup: ENC at 1 pF and 1 nA from the operating point that a power-up leaves in the bias block
* The noise bench (noise_enc.spice) with its operating point started from the bias filters' bypass closed,
* byp at VDDA and nbyp at VSSA: where the hold leaves them as a ramp ends (design review R29).
.include noise_enc.spice
.nodeset v(xch.xbias.byp)={vdd} v(xch.xbias.nbyp)=0
