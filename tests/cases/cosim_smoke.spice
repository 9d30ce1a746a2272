cosim_smoke: tm_sequencer in ngspice through d_cosim (Icarus), hit made from sel_lo by an RC delay
* Proves the cosim path: clock, reset, start and the sequencer's settings go in through adc_bridges,
* sel_lo comes out through a dac_bridge, and an RC of ~100 ns delay turns every injection into a hit.
* n_inj = 3, t_high = 0 and t_low = 0 (the minimums, 50 and 200 cycles): expect count = 3, done = 1,
* err_hit_open = 0 and sel_lo high for 1000 ns.
* With `-D hit_hold` the hit is held high from time 0: every window opens on a high hit, so expect
* err_hit_open = 1, count = 0, done = 1.
* Run from the project root after building the .vvp:
*   iverilog -g2012 -o build/rtl/tm_cosim.vvp rtl/tm_cosim.sv rtl/tm_sequencer.sv
*   ngspice -b tests/cases/cosim_smoke.spice
*   ngspice -b -D hit_hold tests/cases/cosim_smoke.spice
* No kit models: ideal sources and bridges only (this is a test of the logic path, not of a block).

* The sequencer. Input list = i[33:0] = {clk, rst_n, start, hit, n_inj, t_high, t_low}, MSB first;
* output list = o[13:0] = {sel_lo, busy, done, err_hit_open, count}, MSB first (rtl/tm_cosim.sv).
.model tm d_cosim simulation="ivlng" sim_args=["build/rtl/tm_cosim.vvp"]
aseq [clk rst_n start hit
+     d0 d0 d0 d0 d0 d0 d0 d0 d1 d1
+     d0 d0 d0 d0 d0 d0 d0 d0 d0 d0
+     d0 d0 d0 d0 d0 d0 d0 d0 d0 d0]
+    [sel_lo busy done err c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] tm

* Bridges. Thresholds at mid-supply with no undefined band; 100 ps delays on every input bridge so
* the inputs keep their relative timing; 1 ns edges on the way out, like a logic gate's.
.model a2d adc_bridge in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p
.model d2a dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=1n t_fall=1n
.model d2u dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n

* Clock 50 MHz (rising edges at 10.5 ns + k*20 ns), reset released at 200 ns, start 400..500 ns
* (edges between clock edges). Constant bits as DC levels.
vclk clk_a 0 pulse(0 1.8 10n 1n 1n 9n 20n)
vrst rst_a 0 pwl(0 0 200n 0 201n 1.8)
vstart start_a 0 pwl(0 0 400n 0 401n 1.8 500n 1.8 501n 0)
vd0 d0_a 0 0
vd1 d1_a 0 1.8
ain [clk_a rst_a start_a d0_a d1_a] [clk rst_n start d0 d1] a2d

* The channel stand-in: sel_lo -> dac_bridge -> 14.4 kOhm, 10 pF (tau 144 ns, 0.9 V crossing after
* 100 ns) -> adc_bridge. vhold (0 V, or 1.8 V with -D hit_hold) holds the hit high through an ideal max.
asel [sel_lo] [sel_a] d2a
rdly sel_a hrc 14.4k
cdly hrc 0 10p
vhold hold 0 0
bhit hit_a 0 v=max(v(hrc), v(hold))
ahit [hit_a] [hit] a2d

* Outputs back to analog (1 = high, 0.5 = unknown) and count as a weighted sum of its bits.
aout [busy done err c9 c8 c7 c6 c5 c4 c3 c2 c1 c0]
+    [busy_u done_u err_u c9_u c8_u c7_u c6_u c5_u c4_u c3_u c2_u c1_u c0_u] d2u
bcnt cnt 0 v=v(c0_u)+2*v(c1_u)+4*v(c2_u)+8*v(c3_u)+16*v(c4_u)+32*v(c5_u)+64*v(c6_u)
+            +128*v(c7_u)+256*v(c8_u)+512*v(c9_u)

.control
set num_threads=1
if $?hit_hold
  alter vhold dc=1.8
end
save sel_a hit_a cnt busy_u done_u err_u
* SETTLE 4 us + 3 x (HIGH 1 us + LOW 4 us) from the start at 0.4 us: done at ~19.5 us.
tran 1n 22u
let last = length(time) - 1
let f_count = cnt[last]
let f_done = done_u[last]
let f_err = err_u[last]
let f_busy = busy_u[last]
echo "count = $&f_count"
echo "done = $&f_done"
echo "err_hit_open = $&f_err"
echo "busy = $&f_busy"
* sel_lo's first high time (T_HIGH_MIN = 50 cycles = 1000 ns).
meas tran thigh trig v(sel_a) val=0.9 rise=1 targ v(sel_a) val=0.9 fall=1
let t_high_ns = thigh*1e9
echo "t_high_ns = $&t_high_ns"
.endc
.end
