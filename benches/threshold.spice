threshold: the discriminator's threshold range in charge, at both ends, on the whole channel
* The range that the tester may set is 0.5 fC to 3 fC above the baseline (second review, case 2): at the top,
* ss_cold's baseline of ~0.7 V plus 3 fC keeps the discriminator's input pair inside its common-mode range.
* 1. From the operating point, a 1 fC pulse with the threshold out of the way gives the baseline and the gain.
* 2. For each end Qt of the range, vth = baseline + Qt * gain (through 10 kOhm and 1 pF), then one transient
*    with 0.7*Qt at 2 us (must not fire) and 1.3*Qt at 8 us (must fire), as 5 ns current pulses.
* benches/measure.py reads hit around each pulse and prints range_miss, the number of wrong decisions.
* The channel under test, its detector and supplies (dut.spice).
.include dut.spice
xlev vhi vlo vth sel_lo 0 levels vth_v={vdd}
ibelow in 0 dc 0 pulse(0 0.2u 2u 0.5n 0.5n 4.5n 1)
iabove in 0 dc 0 pulse(0 0 8u 0.5n 0.5n 4.5n 1)
.control
set wr_singlescale
set wr_vecnames
save v(out) v(hit) v(vddd) i(v.xdet.vleak)
op
let ileak_na = i(v.xdet.vleak)*1e9
print ileak_na
tran 1n 6u 0 2n
meas tran base avg v(out) from=1.8u to=2u
meas tran top max v(out) from=2u to=4u
let gain = (top - base)/1e-15
let vddd_now = v(vddd)[0]
echo vddd = $&vddd_now > threshold.txt
foreach qt 0.5 3
  let vth_set = tran1.base + $qt * 1e-15 * tran1.gain
  let i_below = 0.7 * $qt * 1e-15 / 5e-9
  let i_above = 1.3 * $qt * 1e-15 / 5e-9
  alter @v.xlev.vst[dc] = $&vth_set
  alter @ibelow[pulse] = [ 0 $&i_below 2u 0.5n 0.5n 4.5n 1 ]
  alter @iabove[pulse] = [ 0 $&i_above 8u 0.5n 0.5n 4.5n 1 ]
  set file = "thr_$qt"
  echo qt_fc = $qt >> threshold.txt
  echo vth = $&vth_set >> threshold.txt
  tran 1n 12u 0 2n
  wrdata {$file}.dat v(out) v(hit)
end
.endc
