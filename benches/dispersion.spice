dispersion: the threshold in electrons at one vth, with its parts, for one mismatch sample (design review R13)
* A tester sets one vth for every pixel. This bench holds vth at one bench value for every sample and finds
* where this sample's discriminator fires, in electrons at the CSA input:
*   vth = 0.717 V through 10 kOhm and 1 pF: the typical baseline (0.657 V with 1 nA of leakage, channel bench
*         at tt) plus 60 mV, about 1.1 fC, as the channel bench sets it; the same value for every sample.
* One transient from the operating point, with the detector's 1 nA on:
*   0..2 us     idle: the baseline is the mean of v(out) over 1.5..2 us;
*   2 us        a 0.5 fC current pulse (5 ns) drawn out of `in`: the gain is its peak over its baseline
*               (0.5 fC stays below the threshold of ~1.1 fC in every sample, so the discriminator is quiet);
*   6..30 us    an extra current drawn out of `in` ramps from 0 to 6 nA: the CSA output rises through Rf by
*               ~5 mV/us, slow beside the loop (tau_f ~ 0.2 us) and the discriminator (tens of ns); the trip
*               point is v(out) where hit first rises through vddd/2.
* Figures (each from measures that fail the run if they fail):
*   thr_e        = (trip - baseline) / gain, in electrons: this sample's threshold at the CSA input;
*   base_part_e  = (vth - baseline) / gain: the baseline's part;  disc_part_e = (trip - vth) / gain: the
*                  discriminator's part (its offset plus half its hysteresis);
*   baseline_mv, disc_offset_mv = trip - vth (at the trip), gain_mv_fc.
* The channel under test, its detector and supplies (dut.spice).
.include dut.spice
xlev vhi vlo vth sel_lo 0 levels vth_v=0.717
ipulse in 0 dc 0 pulse(0 0.1u 2u 0.5n 0.5n 4.5n 1)
iramp in 0 dc 0 pwl(0 0 6u 0 30u 6n)
.control
set num_threads=1
save v(out) v(hit) v(vth) v(vddd) i(v.xdet.vleak)
tran 5n 31u 0 10n
meas tran ileak avg i(v.xdet.vleak) from=1u to=2u
meas tran base avg v(out) from=1.5u to=2u
meas tran top max v(out) from=2u to=4u
meas tran vsup avg v(vddd) from=1u to=2u
let vhalf = vsup/2
meas tran ttrip when v(hit)=$&vhalf rise=1 from=6u to=30.5u
meas tran trip find v(out) at=ttrip
meas tran vthat find v(vth) at=ttrip
let ileak_na = ileak*1e9
let gain = (top - base)/0.5e-15
let gain_mv_fc = gain*1e-12
let volts_per_e = gain*1.602176634e-19
let thr_e = (trip - base)/volts_per_e
let base_part_e = (vthat - base)/volts_per_e
let disc_part_e = (trip - vthat)/volts_per_e
let baseline_mv = base*1e3
let disc_offset_mv = (trip - vthat)*1e3
print ileak_na
print gain_mv_fc
print baseline_mv
print disc_offset_mv
print base_part_e
print disc_part_e
print thr_e
.endc
