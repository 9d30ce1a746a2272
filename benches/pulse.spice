pulse: the CSA's response to a 2 fC current pulse from the 1 pF detector with 1 nA of leakage
* A 5 ns current pulse of 2 fC (0.4 uA for 4.5 ns flat plus two 0.5 ns edges) drawn out of `in` at 2 us.
* The deck writes v(out) and the pulse's time and charge; benches/measure.py gives gain_mv_fc (peak height
* over charge), peaking_ns (pulse start to peak) and undershoot_pct (deepest fall below the baseline after
* the peak, over the peak height). The threshold sits above the 2 fC peak so the discriminator stays idle.
* The channel under test, its detector and supplies (dut.spice).
.include dut.spice
xlev vhi vlo vth sel_lo 0 levels vth_v={vdd}
ipulse in 0 dc 0 pulse(0 0.4u 2u 0.5n 0.5n 4.5n 1)
.control
set wr_singlescale
set wr_vecnames
save v(out) v(in) i(v.xdet.vleak)
op
let ileak_na = i(v.xdet.vleak)*1e9
print ileak_na
print v(out)
tran 1n 6u 0 2n
wrdata pulse.dat v(out)
echo t0 = 2e-6 > pulse.txt
echo charge = 2e-15 >> pulse.txt
.endc
