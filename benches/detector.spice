* detector: the bench model of one pixel's sensor (architecture: benches; design review R6).
* 1 pF of sensor capacitance and a leakage of 1 nA drawn out of `in`, made by a reverse-biased diode whose
* saturation current is the leakage: n = 1, eg = 0, xti = 0 hold it at its set value at every temperature,
* cjo = 0 adds no capacitance beyond cdet, and the diode's noise is the shot noise 2qI of the leakage.
* The 0 V source vleak carries the leakage; benches print it as ileak_na.
.subckt detector in VSS
cdet in VSS 1p
vleak in nl dc 0
dleak VSS nl dleak_model
.model dleak_model d (is=1n n=1 eg=0 xti=0 cjo=0 rs=0 bv=100)
.ends detector
