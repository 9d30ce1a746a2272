* noise_enc: the noise benches' channel, signal and analyses (benches/noise.spice, benches/noise_powerup.spice).
* .noise of v(out) from 100 Hz to 1 GHz (20 points a decade) with the whole channel biased by its own bias
* block, the detector's leakage making its shot noise, and the feedback's xhigh_po segments making thermal
* noise (enable_noisy_r in signoff's start-up file; shown by rcheck). Then a 1 fC pulse (0.2 uA for 4.5 ns
* plus two 0.5 ns edges) gives the peak charge gain. benches/measure.py integrates the output spectrum, divides
* by the gain (enc_e) and lists the largest contributors by block and device. byp_mv: the bias filters' bypass
* gate at the operating point (design review R27; its switches conduct from about 1.1 V).
* The channel under test, its detector and supplies (dut.spice).
.include dut.spice
xlev vhi vlo vth sel_lo 0 levels vth_v={vdd}
ipulse in 0 dc 0 ac 1 pulse(0 0.2u 2u 0.5n 0.5n 4.5n 1)
.control
set wr_singlescale
set wr_vecnames
op
let ileak_na = i(v.xdet.vleak)*1e9
print ileak_na
let byp_mv = v(xch.xbias.byp)*1e3
print byp_mv
noise v(out) ipulse dec 20 100 1g 1
setplot noise1
wrdata noise.dat all
tran 1n 6u 0 2n
wrdata noise_pulse.dat v(out)
echo t0 = 2e-6 > noise.txt
echo charge = 1e-15 >> noise.txt
.endc
