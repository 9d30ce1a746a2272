Design review: cases from the second reading of the plan
========================================================

Cases found by reading the plan and the specification (nothing simulated then), each checked here by the
shortest simulation that shows it, and what the design does about it. The bench figures are from the
schematics (`signoff sim` or `signoff run` of signoff/channel.toml), not from a layout.

1. The next test pulse rides on the previous return edge's rebound
-------------------------------------------------------------------
With T_LOW_MIN = 1.5 us and slow silicon, the next injection would peak on the rebound of the previous
return edge, so every injection after the first would carry a few percent of extra height and the
threshold and gain read from the S-curve would be off, while every row passed.

Held for the plan. T_LOW_MIN is 200 cycles (4 us) in rtl/tm_sequencer.sv, and T_HIGH_MIN 50 cycles (1 us).
The channel bench runs every case at the minimum t_low and prints peak_spread_pct: the largest difference of
the 2nd..4th peak of a run of four 2.5 fC injections from the 1st. The project row return_rebound holds it
to 1 % at every corner; the schematic gives at most 0.014 % (ss_cold).

2. The discriminator's upper threshold range was never run
----------------------------------------------------------
The channel bench set vth only 60 mV above the baseline, so an input pair that stops working at high
common mode would pass every row and fail on the tester above a few fC.

Held for the plan. The threshold range is stated in charge: 0.5 to 3 fC above the baseline. The threshold
bench sets vth at both ends from the corner's own baseline and gain, and checks that 0.7x the threshold
charge stays quiet and 1.3x fires (project row threshold_range, every corner). The discriminator's pair is
pfet_01v8_lvt with its body at VDD; its own bench (disc) runs at vth 0.35, 0.6 and 0.9 V at every corner.
In scratch runs of the disc deck at more levels (not committed), the first cut's discriminator at ss_cold
switched within 100 ns up to about 0.97 V on the bench's +20 mV step (0.9 V on a plain 10 mV step). The
resized discriminator (design review R13) has not been run above 0.9 V; at 0.9 V its delay at ss_cold is
87 ns, and the threshold bench's 3 fC end holds at every corner and at the five crossings of doc/crossings.md.

3. Linearity is not run where the swing is largest and the headroom smallest
------------------------------------------------------------------------------
With slow transistors at -40 C and 1.62 V but MIMs and resistors low, the gain and so the 8 fC peak are
highest while the PMOS side has the least room; the CI corners pair slow transistors with high passives.

Run. `make crossings` (benches/crossings.py) runs the linearity bench at ss, -40 C, 1.62 V with res and cap
low (corner ss_cold_rclow of benches/crossings.toml): inl_pct 0.13 % (doc/crossings.md, drawn blocks
extracted), against 0.84 % at ss, 85 C, 1.62 V, the largest of the five crossings; the row allows 2 %.

4. A short t_high cuts the pulse before its peak on slow parts
----------------------------------------------------------------
With no floor on t_high, a short setting returns the far plate before the output peaks on a slow part,
and the threshold reads high with no error flag.

Held for the plan. The sequencer uses max(t_high, T_HIGH_MIN) with T_HIGH_MIN = 50 cycles (1 us: the 400 ns
peaking limit plus the discriminator's slowest delay); t_high = 0 means the minimum. The sequencer's own
bench (rtl/tb_tm_sequencer.sv, bench seqsim) measures sel_lo's high time at t_high = 0 (50 cycles) and
the channel bench runs every injection at t_high = 0.
