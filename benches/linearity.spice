linearity: peak output against charge from 0.5 to 8 fC, against the least-squares line
* Nine runs of a 5 ns current pulse (4.5 ns flat, 0.5 ns edges) drawn out of `in` at 2 us, of 0.5 fC and every
* 1 fC from 1 to 8 fC (1 fC steps, so that a bow above 4 fC is not read low; design review R28), each from the
* operating point. The deck writes each waveform; benches/measure.py takes each peak height above its baseline
* and prints inl_pct: the largest deviation from the least-squares line (with offset) over the line's value at
* 8 fC.
* The channel under test, its detector and supplies (dut.spice).
.include dut.spice
xlev vhi vlo vth sel_lo 0 levels vth_v={vdd}
ipulse in 0 dc 0 pulse(0 0.1u 2u 0.5n 0.5n 4.5n 1)
.control
set wr_singlescale
set wr_vecnames
save v(out) i(v.xdet.vleak)
op
let ileak_na = i(v.xdet.vleak)*1e9
print ileak_na
echo t0 = 2e-6 > linearity.txt
foreach fc 0.5 1 2 3 4 5 6 7 8
  let amp = $fc * 1e-15 / 5e-9
  set file = "lin_$fc"
  alter @ipulse[pulse] = [ 0 $&amp 2u 0.5n 0.5n 4.5n 1 ]
  tran 1n 6u 0 2n
  wrdata {$file}.dat v(out)
  echo charge_fc = $fc >> linearity.txt
end
.endc
