channel: the whole channel with the sequencer in d_cosim (Icarus), counting hits
* Transistors for every analog block (cells/channel.spice), the detector with 1 nA of leakage, the tester
* levels through their source impedances, and rtl/tm_sequencer.sv running in Icarus through d_cosim
* (build/rtl/tm_cosim.vvp, made by `make rtl`). The sequencer's sel_lo reaches the injector through a
* dac_bridge with 1 ns edges and 100 Ohm; the discriminator's hit reaches the sequencer through an
* adc_bridge at vddd/2. Clock 50 MHz; n_inj = 4; t_high = t_low = 0 (the sequencer's minimums, 1 us and 4 us).
* vth is set 60 mV (about 1 fC) above the baseline of v(out) with the leakage on (design review R10): a bench
* track-and-hold follows v(out) from the operating point until 0.8 us and then holds it; vth = hold + 60 mV
* through 10 kOhm and 1 pF. (d_cosim's Icarus run can't be reused after an .op, so the one transient holds
* the operating point.) Cinj is about 10 fF, vlo = 0.96 V.
*   A  start at 1 us with vhi = 1.00 V: 4 injections of 0.4 fC, expect 0 hits.
*   B  vhi steps to 1.21 V at 25.5 us (a level step while idle: -2.1 fC into the input), start 200 ns later:
*      4 injections of 2.5 fC, expect 4 hits (R9: the SETTLE state absorbs the step's tail).
*   C  start at 50 us; reset at 54.5 us, inside the first window (an unmanaged return edge); start at
*      55 us: expect 4 hits (R9: reset to IDLE, SETTLE before the first injection).
* The deck writes the sequencer's outputs; benches/measure.py reads count and done at the end of each case
* and prints miscounts (the sum of |count - expected|, plus n_inj for a case that never finished), and
* peak_spread_pct: how far the 2nd..4th peaks of case B lie from the 1st (a return edge's rebound under the
* next injection at the minimum t_low).
* The channel under test, its detector and supplies (dut.spice).
.include dut.spice
xlev vhi vlo nc_vth nc_sel 0 levels vhi_v=1.0 vlo_v=0.96 vhi_step=0.21 vhi_t=25.5u

* The threshold: an ideal track-and-hold of the baseline (bench only), then 60 mV above it.
ebuf tr 0 out 0 1
shold tr hold hctl 0 hold_switch
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e15
vhctl hctl 0 pwl(0 1 0.8u 1 0.801u 0)
chold hold 0 1p
bvth st_th 0 v=v(hold)+0.06
rvth st_th vth 10k
cvth vth 0 1p

* The sequencer. Inputs i[33:0] = {clk, rst_n, start, hit, n_inj, t_high, t_low}, MSB first;
* outputs o[13:0] = {sel_lo, busy, done, err_hit_open, count}, MSB first (rtl/tm_cosim.sv).
.model tm d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tm_cosim.vvp"]
aseq [clk rst_n start dhit
+     d0 d0 d0 d0 d0 d0 d0 d1 d0 d0
+     d0 d0 d0 d0 d0 d0 d0 d0 d0 d0
+     d0 d0 d0 d0 d0 d0 d0 d0 d0 d0]
+    [dsel busy done err c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] tm

* Logic sources for the sequencer's inputs (clock edges at 10 ns + k*20 ns; other edges between them).
vclk clk_a 0 pulse(0 1 10n 1n 1n 9n 20n)
vrst rst_a 0 pwl(0 0 200n 0 201n 1 54.5u 1 54.501u 0 54.6u 0 54.601u 1)
vstart start_a 0 pwl(0 0 1u 0 1.001u 1 1.1u 1 1.101u 0 25.7u 0 25.701u 1 25.8u 1 25.801u 0
+                     50u 0 50.001u 1 50.1u 1 50.101u 0 55u 0 55.001u 1 55.1u 1 55.101u 0)
vd0 d0_a 0 0
vd1 d1_a 0 1
.model a2d_logic adc_bridge in_low=0.5 in_high=0.5 rise_delay=100p fall_delay=100p
ain [clk_a rst_a start_a d0_a d1_a] [clk rst_n start d0 d1] a2d_logic

* Into and out of the transistors: sel_lo (VDDD levels) with 1 ns edges through 100 Ohm; hit sampled at vddd/2.
.model d2a_sel dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n
asel [dsel] [sel_d] d2a_sel
rsel sel_d sel_lo 100
.model a2d_hit adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p
ahit [hit] [dhit] a2d_hit

* The outputs as 0/1 levels, and count as the weighted sum of its bits.
.model d2u dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n
aout [busy done err c9 c8 c7 c6 c5 c4 c3 c2 c1 c0]
+    [busy_u done_u err_u c9_u c8_u c7_u c6_u c5_u c4_u c3_u c2_u c1_u c0_u] d2u
bcnt cnt 0 v=v(c0_u)+2*v(c1_u)+4*v(c2_u)+8*v(c3_u)+16*v(c4_u)+32*v(c5_u)+64*v(c6_u)
+            +128*v(c7_u)+256*v(c8_u)+512*v(c9_u)
rcnt cnt 0 1meg

.control
set wr_singlescale
set wr_vecnames
save v(out) v(hold) v(vth) v(hit) v(sel_lo) v(cnt) v(done_u) v(err_u) v(busy_u) i(v.xdet.vleak)
tran 5n 80u 0 5n
meas tran ileak avg i(v.xdet.vleak) from=0.2u to=0.8u
meas tran baseline find v(hold) at=0.9u
meas tran vth_set find v(vth) at=0.9u
let ileak_na = ileak*1e9
print ileak_na
wrdata channel.dat v(cnt) v(done_u) v(err_u) v(out) v(hit) v(sel_lo)
echo n_inj = 4 > channel.txt
echo case_a_t = 25.3e-6 >> channel.txt
echo case_a_expect = 0 >> channel.txt
echo case_b_t = 49.9e-6 >> channel.txt
echo case_b_expect = 4 >> channel.txt
echo case_c_t = 79.8e-6 >> channel.txt
echo case_c_expect = 4 >> channel.txt
echo spread_from = 25.7e-6 >> channel.txt
echo spread_to = 49.9e-6 >> channel.txt
.endc
