linearity_full: peak output against charge from 0.25 to 16 fC, against the least-squares line over 0.5 to 8 fC
* The linearity bench's measurement (benches/linearity.spice) on a dense grid of charges that runs past the
* specified range, to show where the output leaves the line (the swing at the lowest supply). Each charge is
* one run of a 5 ns current pulse (4.5 ns flat, 0.5 ns edges) drawn out of `in` at 2 us, from the operating
* point. The deck writes each waveform; `benches/measure.py linearity_full` takes each peak height above its
* baseline as the linearity bench does and prints inl_pct over 0.5..8 fC (the row's figure, from the grid's
* points in that range), inl_grid_pct over the whole grid, each point's deviation from the 0.5..8 fC line and
* the highest charge up to which every point stays within 2 % of it.
* Outside CI: benches/records.toml holds this bench, `make linearity` runs it and benches/linearity_record.py
* writes doc/linearity.md.
* The channel under test, its detector and supplies (dut.spice).
.include dut.spice
xlev vhi vlo vth sel_lo 0 levels vth_v={vdd}
ipulse in 0 dc 0 pulse(0 0.1u 2u 0.5n 0.5n 4.5n 1)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) i(v.xdet.vleak)
op
let ileak_na = i(v.xdet.vleak)*1e9
print ileak_na
echo t0 = 2e-6 > linearity_full.txt
* 0.5 and 8 fC are on the grid: the ends of the specified range and of its line. 0.25 fC lies below it;
* above 8 fC the step is 1 fC, where the output runs into its swing limit.
foreach fc 0.25 0.5 0.75 1 1.5 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let amp = $fc * 1e-15 / 5e-9
  set file = "lin_$fc"
  alter @ipulse[pulse] = [ 0 $&amp 2u 0.5n 0.5n 4.5n 1 ]
  tran 1n 6u 0 2n
  wrdata {$file}.dat v(out)
  echo charge_fc = $fc >> linearity_full.txt
end
.endc
