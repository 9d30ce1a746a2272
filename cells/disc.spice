* disc: continuous-time discriminator with hysteresis (architecture: blocks; design review R13, R15, R17)
* hit is high while in > vth. A PMOS input pair into diode loads (a linear preamplifier, no positive
* feedback at its drains, so they move little and kick little into vth), a mirror gain stage to a
* single-ended node o, an inverter on hit, and a small current steered by the output into one of the
* pair's drains for the hysteresis.
* Hysteresis: Ih = 0.175*Iref goes into b while hit is high and into a while it is low; the pair must
* move that much current between its sides to flip, so hyst = 2*Ih/gm1, gm1 = (1.5*Iref)/(n*kT/q) for the
* pair in weak inversion: hyst ~ 0.23*n*kT/q, ~7 mV at 27 C, set by a current ratio and kT/q, not by a
* balance of load devices (the first cut's cross-coupled loads spread it 2.2 mV sigma in 30 samples).
* Bias: vbd is the gate of a PMOS unit (pfet_01v8 w=4 l=2, source at VDDA) carrying Iref (5 uA at tt,
* 3.5 ss_cold, 7.1 ff_hot) from the bias block; every current here is a ratio of it: reference 1 + 1,
* tail 3, gain stage 1, hysteresis 0.17: ~31 uA idle at tt. Supplies: the references and the tail draw on
* VDDA; the tail returns through the loads to VSSD, and the gain stage runs from VDDD to VSSD.
* Pair bodies at VDDA: the body effect raises the pair's V_SG at a low input common mode, which keeps the
* pair saturated over the loads' V_GS down to vth ~0.35 V, and vanishes at a high common mode.
.subckt disc VDDA VSSA VDDD VSSD in vth hit vbd
* ---- bias: unit copy -> NMOS reference -> wide lvt PMOS reference for the tail
* unit copy of the bias PMOS (same w, l): Iref, one unit
xb1 nb vbd VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07 mult=1
* NMOS diode for the unit current; l=2 for an accurate 1:1 copy
xb2 nb nb VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07 mult=1
* its 1:1 copy, sinking one unit from the lvt PMOS diode
xb3 pb nb VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07 mult=1
* lvt PMOS diode, W/L = 40 at Iref, near weak inversion: its copies keep ~75% of their current at
* V_SD = 0.1 V and ~85..90% at 0.2 V (a high vth at ss_cold leaves the tail that little)
xb4 pb pb VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.007 nrs=0.007 mult=1
* ---- tail: three copies of xb4 (separate instances, 3*Iref = 15 uA at tt), drain at the pair's source s
xt1 s pb VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.007 nrs=0.007 mult=1
xt2 s pb VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.007 nrs=0.007 mult=1
xt3 s pb VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.007 nrs=0.007 mult=1
* ---- input pair: lvt for headroom at ss_cold (V_SG ~0.6 V at -40 C; the pfet_01v8's ~1 V would not fit
* a 0.9 V input at 1.62 V). W*L = 150 um^2 each for matching: this kit's lvt PMOS gave 1.69 mV sigma of
* V_GS at 30 um^2 (40 samples at 5 uA), so ~0.76 mV here and ~1.07 mV across the pair; its offset is the
* disc's part of the threshold spread (R13). W/L = 67 at 7.5 uA: weak inversion, highest gm for the
* hysteresis ratio. Separate instances, one mismatch draw each.
xp1 a in s VDDA sky130_fd_pr__pfet_01v8_lvt w=100 l=1.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58 nrd=0.003 nrs=0.003 mult=1
xp2 b vth s VDDA sky130_fd_pr__pfet_01v8_lvt w=100 l=1.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58 nrd=0.003 nrs=0.003 mult=1
* ---- loads: NMOS diodes, W/L = 8 (moderate inversion, V_GS ~0.5 V at 7.5 uA), so that the pair keeps its
* V_SD at vth ~0.35 V; W*L = 72 um^2 each for matching (nfet_01v8: ~0.37 mV sigma there; their mismatch
* reaches the input times gm_load/gm_pair ~0.7). On VSSD with the gain stage's NMOS, in a deep n-well whose
* p-well is VSSD (design review R21): the tail reaches the analog return in neither state, so a decision moves
* no current in VSSA (the disc alone at tt, its input from 0.1 V under vth to 0.3 V over: 18 uA less in VSSA with
* the loads on VSSA; to 0.5 V over: 6 nA now), and neither VSSD's bounce nor these devices' channels reach the substrate;
* VSSD's bounce is common to both sides.
xl3 a a VSSD VSSD sky130_fd_pr__nfet_01v8 w=24 l=3 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0.012 nrs=0.012 mult=1
xl4 b b VSSD VSSD sky130_fd_pr__nfet_01v8 w=24 l=3 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0.012 nrs=0.012 mult=1
* ---- hysteresis: xp3, a small third device of the input pair (same s, gate on in), carries a fixed share
* of the tail at the trip point (W/L 6.2/1.5 against 100/1.5: Ih = 5.8 % of the tail; 5.5 left 4.94 mV at ss, -40 C with VDDD
* 1.98 V over VDDA 1.62 V (make crossings); 6.2 gives 5.15..9.39 mV over the corners and crossings); two minimum PMOS
* switches steer it into b while hit is high (hb low) and into a while hit is low. The pair must move Ih
* between its sides to flip, so hyst = 2*Ih/gm1 = 2*(Ih/I1)*(I1/gm1): a device ratio times I/gm of the pair,
* whatever the tail current is at that corner and vth. Its gate is on in, so its drain's steps kick the
* CSA output (1 pF), not the shared vth line.
xp3 h in s VDDA sky130_fd_pr__pfet_01v8_lvt w=6.2 l=1.5 nf=1 ad=1.8 as=1.8 pd=12.98 ps=12.98 nrd=0.047 nrs=0.047 mult=1
xha a hit h VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
xhb b hb h VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
* ---- gain stage: each side mirrors its diode 1:1 (the same device: 7.5 uA at rest at tt), l=3 so the
* copy's mismatch (~0.37 mV at 72 um^2) stays small beside the pair's; the first stage's gain is only
* gm1/gm_load ~ 1.4, so this stage's mismatch reaches the input nearly undivided
xg7 c a VSSD VSSD sky130_fd_pr__nfet_01v8 w=24 l=3 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0.012 nrs=0.012 mult=1
xg8 o b VSSD VSSD sky130_fd_pr__nfet_01v8 w=24 l=3 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0.012 nrs=0.012 mult=1
* PMOS mirror on VDDD turning it single-ended at o (which swings rail to rail): W*L = 96 um^2 each (pfet_01v8
* ~0.7 mV there, ~0.5 % of the current at gm/I ~ 7), w=16 so V_SG stays below VDDD - 0.4 V at ss_cold
xg9 c c VDDD VDDD sky130_fd_pr__pfet_01v8 w=16 l=6 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 mult=1
xg10 o c VDDD VDDD sky130_fd_pr__pfet_01v8 w=16 l=6 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 mult=1
* ---- output stage on VDDD/VSSD (design review R21): its edges' currents stay out of the analog return;
* NMOS in the loads' deep n-well (bodies on VSSD). o rests at a rail, so the inverters draw no idle current. hb, hit's
* complement for the hysteresis switch: minimum inverter; hit: sizes of sky130_fd_sc_hd inv_1 (0.65/1.0 um)
* for the ~5 fF load
xbn hb hit VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
xbp hb hit VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
xin hit o VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 nrd=0.45 nrs=0.45 mult=1
xip hit o VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 mult=1
.ends disc
