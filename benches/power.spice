power: idle supply power of the whole channel, from a transient
* The channel idle (no signal, sel_lo low, threshold above the baseline) from its operating point for 10 us;
* benches/measure.py averages v(vdda) * i(vdda) and v(vddd) * i(vddd) over 5..10 us and prints p_mw (both
* supplies), idd_ua (VDDA) and iddd_ua (VDDD). A transient, not the .op alone, so that a point that only looks
* settled would show as drift.
* The channel under test, its detector and supplies (dut.spice).
.include dut.spice
xlev vhi vlo vth sel_lo 0 levels vth_v={vdd} sel_v={vddd}
.control
set wr_singlescale
set wr_vecnames
save v(vdda) v(vddd) i(vvdda) i(vvddd) i(v.xdet.vleak)
op
let ileak_na = i(v.xdet.vleak)*1e9
print ileak_na
tran 10n 10u 0 20n
let isupply = -i(vvdda)
let isupply_d = -i(vvddd)
wrdata power.dat v(vdda) isupply v(vddd) isupply_d
.endc
