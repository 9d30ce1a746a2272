power: idle supply power of the whole channel, from a transient
* The channel idle (no signal, sel_lo low, threshold above the baseline) from its operating point for 10 us;
* benches/measure.py averages v(vdd) * i(vdd) over 5..10 us and prints p_mw and idd_ua. A transient, not
* the .op alone, so that a point that only looks settled would show as drift.
* The channel under test, its detector and supply (dut.spice).
.include dut.spice
xlev vhi vlo vth sel_lo 0 levels vth_v={vdd}
.control
set wr_singlescale
set wr_vecnames
save v(vdd) i(vvdd) i(v.xdet.vleak)
op
let ileak_na = i(v.xdet.vleak)*1e9
print ileak_na
tran 10n 10u 0 20n
let isupply = -i(vvdd)
wrdata power.dat v(vdd) isupply
.endc
