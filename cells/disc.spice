* disc: continuous-time discriminator with hysteresis (first cut)
* hit is high while in > vth. PMOS input pair with a cross-coupled (positive-feedback) NMOS load for
* the hysteresis, a mirror gain stage to a single-ended node, and an inverter on hit.
* Bias: vbd is the gate of a PMOS unit (pfet_01v8 w=4 l=2, source at VDD) carrying 5 uA; every current
* here is a ratio of that unit: reference 1 + 1, tail 3, gain stage 1 = 6 units, ~30 uA idle at tt.
* The tail is mirrored through an NMOS to a wide low-Vt PMOS diode: at a high vth the tail is left with
* ~0.1 V of V_SD at ss_cold, where the lvt copy keeps more current than a unit copy (74% against 66% at
* 0.1 V). Against a tail of three unit copies on vbd (tried: 18 uA in all) this costs 10 uA and buys,
* at ss_cold, tpd 77 ns instead of 94 ns at vth = 0.95 V (bench disc's step) and 100 ns instead of
* 118 ns at 0.9 V for a plain step to vth + 10 mV.
* Pair bodies are at VDD (not at the common source): the body effect raises the pair's V_SG at a low
* input common mode, which keeps the pair saturated over the load's V_GS down to vth ~0.3 V at ff_hot,
* and it vanishes at a high common mode where the headroom is short.
.subckt disc VDD VSS in vth hit vbd
* ---- bias: unit copy -> NMOS reference -> wide lvt PMOS reference for the tail
* unit copy of the bias PMOS (same w, l): 5 uA, one unit
xb1 nb vbd VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07 mult=1
* NMOS diode for the unit current; l=2 for an accurate 1:1 copy
xb2 nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07 mult=1
* its 1:1 copy, sinking one unit from the lvt PMOS diode
xb3 pb nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07 mult=1
* lvt PMOS diode, W/L = 40 at 5 uA, near weak inversion: its copies keep ~75% of their current at
* V_SD = 0.1 V and ~85..90% at 0.2 V (DC sweep, three corners)
xb4 pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.007 nrs=0.007 mult=1
* ---- tail: three copies of xb4 (separate instances, 15 uA), drain at the pair's common source s
xt1 s pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.007 nrs=0.007 mult=1
xt2 s pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.007 nrs=0.007 mult=1
xt3 s pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.007 nrs=0.007 mult=1
* ---- input pair: lvt for headroom at ss_cold; W*L = 30 um^2 each for matching (offset sigma 3.1 mV in
* 30 mismatch samples at tt: this kit's lvt PMOS Vt mismatch dominates);
* l=0.75: shorter loses the hysteresis to drain-induced barrier lowering, longer costs V_SG at the top;
* w=40 keeps the gate load on the CSA output at 41..68 fF (AC runs, three corners). Separate instances.
xp1 a in s VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.75 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.007 nrs=0.007 mult=1
xp2 b vth s VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.75 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.007 nrs=0.007 mult=1
* ---- load: diodes xl3, xl4 and cross-coupled xl5, xl6 in the width ratio 8/7 (8 and 7 fingers of 1.75 um
* when drawn): 5.7..8.3 mV of hysteresis at vth 0.35..0.9 V at the three corners. nfet_01v8 rather than
* lvt for its smaller Vt mismatch; W*L = 9..10 um^2 trades the hysteresis spread under mismatch against
* the delay that their gate load costs; W/L ~16 keeps V_GS low, so the pair keeps its V_SD at a low vth.
xl3 a a VSS VSS sky130_fd_pr__nfet_01v8 w=12.25 l=0.75 nf=1 ad=3.55 as=3.55 pd=25.08 ps=25.08 nrd=0.024 nrs=0.024 mult=1
xl4 b b VSS VSS sky130_fd_pr__nfet_01v8 w=12.25 l=0.75 nf=1 ad=3.55 as=3.55 pd=25.08 ps=25.08 nrd=0.024 nrs=0.024 mult=1
xl5 b a VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=0.75 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0.021 nrs=0.021 mult=1
xl6 a b VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=0.75 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0.021 nrs=0.021 mult=1
* ---- gain stage: each side mirrors its diode at 1/3 (the full 15 uA tail -> 5 uA, one unit), small to
* keep the load nodes light; PMOS mirror xg9/xg10 turns it single-ended at o, which swings rail to rail
xg7 c a VSS VSS sky130_fd_pr__nfet_01v8 w=4.1 l=0.75 nf=1 ad=1.19 as=1.19 pd=8.78 ps=8.78 nrd=0.071 nrs=0.071 mult=1
xg8 o b VSS VSS sky130_fd_pr__nfet_01v8 w=4.1 l=0.75 nf=1 ad=1.19 as=1.19 pd=8.78 ps=8.78 nrd=0.071 nrs=0.071 mult=1
* PMOS mirror at 5 uA: l=1 for output resistance, w=8 so V_SG stays below VDD - 0.4 V at ss_cold
xg9 c c VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 mult=1
xg10 o c VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 mult=1
* ---- output inverter: sizes of sky130_fd_sc_hd inv_1 (0.65/1.0 um at minimum l) for the ~5 fF load;
* hit edges 1.7 ns rise, 0.9 ns fall (10-90%, tt), set by the 5 uA slew of o; o rests at a rail, so
* the inverter draws no idle current
xin hit o VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 nrd=0.45 nrs=0.45 mult=1
xip hit o VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 mult=1
.ends disc
