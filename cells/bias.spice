* bias: the channel's constant-gm reference (architecture: bias; design review R2, R12-R14, R20, R24, R27-R29).
* NMOS beta multiplier, K = 8, Rb of res_xhigh_po_0p35: Iref = 5.17 uA at tt (3.55 at ss_cold, 7.32 at
* ff_hot). Its NMOS unit (w=28 l=4: W/L = 7 as the CSA's input finger w=7 l=1) runs in moderate inversion
* and M2's units in weak inversion, so the unit's gm ~ ln(K)/Rb tracks 1/Rb. The CSA's input is 20 fingers
* at the unit's current density, its load 20 PMOS fingers of w=8 l=2 (twice the PMOS unit's W/L) on vbp.
* Ports: VDDA VSSA; vbp: gate voltage of that wide PMOS carrying Iref, RC-filtered (CSA load); vcasp,
* vcasn: the CSA's cascode gates, both RC-filtered; vbd: the PMOS unit's (w=4 l=2) gate voltage at Iref,
* unfiltered (discriminator's current sources and the start-up's copies; gates only); pre: high at
* power-up, closes the CSA's pre-charge switch.
* Supply current 5*Iref: core 2*Iref, vbd and vbe branches Iref each, vcasn and vcasp branches Iref/2
* each; the start-up draws leakage only once the reference is alive.
* Matching (design review R13): the pixel's threshold at one vth moves with the CSA's baseline, which is
* the input device's V_GS at the current that vbp sets, and with the gain. Each device below that sets
* that current carries its share of the baseline's spread: the baseline's shift for one sigma of its
* threshold (the kit's Pelgrom coefficients; Rb: its body mismatch), from .op runs of the channel at tt
* with that one device shifted. Sum of squares 0.84 mV (4.7 mV with the first cut's sizes, where Rb was
* 3.2 mV of it, M1 2.2, MP1 and MP2 1.5 each, MND 1.3, MPD 0.8); the CSA's own input device adds 0.29
* of it and its load 0.17. These figures predate the vbe branch (R28), where MNE and MPE took MND's and
* MPD's place in setting the load's current (MNE as MND, MPE at twice MPD's area; not run again).
* benches/dispersion.spice, 30 samples at tt: baseline 1.12 mV sigma (4.67 mV with the first cut's sizes),
* gain 0.40 % (1.8 %); the baseline's part of the threshold 146 e- (660 e-). Any change of the netlist
* redraws every sample, so a sigma of 30 samples moves by ~13 % from run to run.
.subckt bias VDDA VSSA vbp vcasp vcasn vbd pre
*
* ---------------- beta multiplier core ----------------
* M1: the reference NMOS unit, diode-connected; n1 is the gate of every NMOS copy. W*L = 112 um^2
* (sigma_Vt 0.31 mV): 0.53 mV of baseline per sigma, through Iref and through MND's (now MNE's) copy (it was 2.2 mV
* at w=7 l=1). W/L = 7 as the CSA's finger, so both sit at one current density.
xm1 n1 n1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=28 l=4 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 nrd=0.0104 nrs=0.0104 mult=1
* M2: K = 8 units as separate instances (one mismatch draw each), Iref/8 each (weak inversion);
* V_GS(M1) - V_GS(M2) = Iref*Rb sets Iref. Units equal to M1, so that K is the ratio of like devices
* (0.03 mV of baseline per unit's sigma).
xm2a m2d n1 ns VSSA sky130_fd_pr__nfet_01v8 w=28 l=4 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 nrd=0.0104 nrs=0.0104 mult=1
xm2b m2d n1 ns VSSA sky130_fd_pr__nfet_01v8 w=28 l=4 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 nrd=0.0104 nrs=0.0104 mult=1
xm2c m2d n1 ns VSSA sky130_fd_pr__nfet_01v8 w=28 l=4 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 nrd=0.0104 nrs=0.0104 mult=1
xm2d m2d n1 ns VSSA sky130_fd_pr__nfet_01v8 w=28 l=4 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 nrd=0.0104 nrs=0.0104 mult=1
xm2e m2d n1 ns VSSA sky130_fd_pr__nfet_01v8 w=28 l=4 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 nrd=0.0104 nrs=0.0104 mult=1
xm2f m2d n1 ns VSSA sky130_fd_pr__nfet_01v8 w=28 l=4 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 nrd=0.0104 nrs=0.0104 mult=1
xm2g m2d n1 ns VSSA sky130_fd_pr__nfet_01v8 w=28 l=4 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 nrd=0.0104 nrs=0.0104 mult=1
xm2h m2d n1 ns VSSA sky130_fd_pr__nfet_01v8 w=28 l=4 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 nrd=0.0104 nrs=0.0104 mult=1
* MC2: cascode on M2 (gate vcn), holds M2's V_DS at 0.15..0.26 V whatever VDDA is. Without it M2's
* drain follows VDDA and its DIBL moved Iref by 2.7 % between 0.92*VDDA and VDDA at ss_cold (the 1 ms ramp
* then settled 34 us after 90 %); with it, 0.5 %. W=8 (4x the replica's density) keeps V_GS low;
* V_DS 0.29 V at ss_cold against 0.05 V of saturation voltage.
xmc2 vpl vcn m2d VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0363 nrs=0.0363 mult=1
* Rb: 16 parallel strings of one l = 32 um segment at w = 0.35 um (Rf's width, so gm still tracks 1/Rf):
* 14.7 kOhm, 76 mV at tt (from V(ns)/Iref). 179 um^2 of body against 0.74 for the first cut's single
* l = 2.12 segment: mismatch 0.35 % sigma (5.4 %), 0.21 mV of baseline (3.2 mV). The heads are 0.1 % of
* a string (1.5 % of the short segment), so Rb's temperature and corner moves follow the body as Rf's do.
xrb0 ns VSSA VSSA sky130_fd_pr__res_xhigh_po_0p35 l=32 mult=1
xrb1 ns VSSA VSSA sky130_fd_pr__res_xhigh_po_0p35 l=32 mult=1
xrb2 ns VSSA VSSA sky130_fd_pr__res_xhigh_po_0p35 l=32 mult=1
xrb3 ns VSSA VSSA sky130_fd_pr__res_xhigh_po_0p35 l=32 mult=1
xrb4 ns VSSA VSSA sky130_fd_pr__res_xhigh_po_0p35 l=32 mult=1
xrb5 ns VSSA VSSA sky130_fd_pr__res_xhigh_po_0p35 l=32 mult=1
xrb6 ns VSSA VSSA sky130_fd_pr__res_xhigh_po_0p35 l=32 mult=1
xrb7 ns VSSA VSSA sky130_fd_pr__res_xhigh_po_0p35 l=32 mult=1
xrb8 ns VSSA VSSA sky130_fd_pr__res_xhigh_po_0p35 l=32 mult=1
xrb9 ns VSSA VSSA sky130_fd_pr__res_xhigh_po_0p35 l=32 mult=1
xrb10 ns VSSA VSSA sky130_fd_pr__res_xhigh_po_0p35 l=32 mult=1
xrb11 ns VSSA VSSA sky130_fd_pr__res_xhigh_po_0p35 l=32 mult=1
xrb12 ns VSSA VSSA sky130_fd_pr__res_xhigh_po_0p35 l=32 mult=1
xrb13 ns VSSA VSSA sky130_fd_pr__res_xhigh_po_0p35 l=32 mult=1
xrb14 ns VSSA VSSA sky130_fd_pr__res_xhigh_po_0p35 l=32 mult=1
xrb15 ns VSSA VSSA sky130_fd_pr__res_xhigh_po_0p35 l=32 mult=1
* MP1, MP2: the core's mirror in pfet_01v8_lvt, W/L = 0.5 (w=8 l=16): V_SG 1.10 V at tt, 1.12 at
* ss_cold, where vpl = 0.50 V still leaves MC2 0.29 V of V_DS (the pfet_01v8 unit's V_SG, 1.37 V at
* ss_cold, would leave 0.25 V for M2, Rb and MC2 together). Strong inversion (gm/I 3.8 /V against 6.2 at
* w=4 l=2) and 128 um^2 each: sigma_Vt 0.96 mV, 0.22 mV of baseline each (1.5 mV at w=4 l=2).
xmp1 n1 vpl VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 mult=1
xmp2 vpl vpl VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 mult=1
*
* ---------------- vbd: the PMOS unit's gate at Iref ----------------
* MND: NMOS unit copy on n1 pulls Iref through MPD (0.31 mV of baseline per sigma while vbd set the load).
xmnd vbd n1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=28 l=4 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 nrd=0.0104 nrs=0.0104 mult=1
* MPD: the pfet_01v8 unit (w=4 l=2) as a 3 x 3 composite, three strings of three units in series (W/L = 2
* as one unit, 72 um^2), diode-connected: vbd is the unit's gate voltage at Iref. The strings need 13 mV
* more V_SG than one unit at the same current (the units nearer vbd run with a source below VDDA; DC sweep,
* all three corners within 2 mV), so a copy of one unit carries ~1.05 * Iref (the load's 21.0 * I(M1)
* while vbd set it).
xmpda1 pda1 vbd VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1
xmpda2 pda2 vbd pda1 VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1
xmpda3 vbd vbd pda2 VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1
xmpdb1 pdb1 vbd VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1
xmpdb2 pdb2 vbd pdb1 VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1
xmpdb3 vbd vbd pdb2 VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1
xmpdc1 pdc1 vbd VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1
xmpdc2 pdc2 vbd pdc1 VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1
xmpdc3 vbd vbd pdc2 VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1
*
* ---------------- vbe: the CSA load's gate, a PMOS of twice the unit's W/L at Iref (R28) ----------------
* At the unit's W/L the load needed 0.33 V of V_SD at 85 C (BSIM vdsat; ss, 1.62 V, res and cap low), which
* with the PMOS cascode's left no room above an 8 fC peak; at twice the W/L, 0.24 V. vbd stays the unit's,
* so the discriminator and the start-up keep their currents.
* MNE: NMOS unit copy on n1, Iref through MPE (as MND).
xmne vbe n1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=28 l=4 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 nrd=0.0104 nrs=0.0104 mult=1
* MPE: w=8 l=2 as MPD's 3 x 3 composite (W/L = 4, 144 um^2), diode-connected: the load's 20 fingers of
* w=8 l=2 carry 20.3 / 20.9 / 21.3 * I(M1) at ss_cold / tt / ff_hot (.op, schematic). Outside the core's
* loop, so the 5 pF that the bypass hangs on vbe during start-up does not slow the reference.
xmpea1 pea1 vbe VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0363 nrs=0.0363 mult=1
xmpea2 pea2 vbe pea1 VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0363 nrs=0.0363 mult=1
xmpea3 vbe vbe pea2 VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0363 nrs=0.0363 mult=1
xmpeb1 peb1 vbe VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0363 nrs=0.0363 mult=1
xmpeb2 peb2 vbe peb1 VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0363 nrs=0.0363 mult=1
xmpeb3 vbe vbe peb2 VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0363 nrs=0.0363 mult=1
xmpec1 pec1 vbe VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0363 nrs=0.0363 mult=1
xmpec2 pec2 vbe pec1 VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0363 nrs=0.0363 mult=1
xmpec3 vbe vbe pec2 VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0363 nrs=0.0363 mult=1
*
* ---------------- vcn: NMOS cascode gate (self-biased low-voltage cascode, Iref/2) ----------------
* MP3: half an lvt core device, Iref/2 into the branch.
xmp3 vcn vpl VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1
* MN4: 1/40 replica of the CSA's NMOS cascode (w=80 l=1 at 20*Iref): same L, same density, same V_GS. Its
* mismatch (7.1 mV sigma at the first cut's w=1 l=0.5, about half that here by the area) moved the CSA's gain by 0.23 % per sigma through the input device's
* V_DS: the largest term of the gain's spread that is left.
xmn4 vcn vcn cx VSSA sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 mult=1
* MN5: W/L = 0.2 in triode under the same gate; its V_DS (0.14/0.20/0.26 V at ss_cold/tt/ff_hot) sets
* the CSA's input device's V_DS (0.16/0.21/0.27 V, .op of the channel): saturated, with the NMOS cascode
* saturated above it at the output's baseline. l=4 (3.2 um^2, sigma_Vt 2.4 mV): 0.11 % of gain per sigma;
* the first cut's w=0.5 l=2 (5.3 mV) moved it by 0.35 % per sigma (with the core resized, .op and a pulse).
xmn5 cx vcn VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.8 l=4 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625 mult=1
*
* ---------------- vcasp: PMOS cascode gate (self-biased low-voltage cascode, Iref/2) ----------------
* MN6: half an NMOS unit on n1, Iref/2 out of the branch.
xmn6 cpi n1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=14 l=4 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0.0207 nrs=0.0207 mult=1
* MP7: 1/40 replica of the CSA's PMOS cascode (w=160 l=1, lvt as it), well at VDDA as the CSA's.
xmp7 cpi cpi cy VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1
* MP8: W/L = 0.42 in triode; its V_SD is what the CSA's load gets: 0.23 / 0.32 / 0.42 V at ss_cold / tt /
* ff_hot, 1.65x the load's vdsat at each (.op, schematic). Less V_SD starves the load at ss_cold (at 1.3x,
* w=1.3: open-loop gain 71.6 dB against 74.9), more takes the room above the peak at 85 C (R28). lvt as MP7
* (R24): with MP7 alone in lvt, MP8's overdrive fell by the flavours' V_T difference, the load got more V_SD,
* the output less room, and the linearity row read 1.0 % (0.06 % before).
xmp8 cy cpi VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2.4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 mult=1
*
* ---------------- R2 filters: >= 5 MOhm into >= 5 pF on the load side (vbe -> vbp, cpi -> vcasp) ----------------
* 3 x l=340 segments (7.5 MOhm; 6.4 at res low) into a 52x52 um MIM (5.4 pF; 4.8 at cap low), bottom
* plate on VDDA, the load's source: pole 3.9 kHz at tt, 5.2 kHz at res/cap low.
xrp1 vbe rp1 VSSA sky130_fd_pr__res_xhigh_po_0p35 l=340 mult=1
xrp2 rp1 rp2 VSSA sky130_fd_pr__res_xhigh_po_0p35 l=340 mult=1
xrp3 rp2 vbp VSSA sky130_fd_pr__res_xhigh_po_0p35 l=340 mult=1
xcp vbp VDDA sky130_fd_pr__cap_mim_m3_1 w=52 l=52 mult=1
xrc1 cpi rc1 VSSA sky130_fd_pr__res_xhigh_po_0p35 l=340 mult=1
xrc2 rc1 rc2 VSSA sky130_fd_pr__res_xhigh_po_0p35 l=340 mult=1
xrc3 rc2 vcasp VSSA sky130_fd_pr__res_xhigh_po_0p35 l=340 mult=1
xcc vcasp VDDA sky130_fd_pr__cap_mim_m3_1 w=52 l=52 mult=1
* Bypass switches across the filter resistors, on while byp is high (start-up, the timer after it, and
* after a supply dip). NMOS, since they pass 0.11..0.70 V, which a PMOS with its gate at VSSA and its well
* at VDDA does not pass: with its source at 0.5 V a minimum lvt switch (w=0.42 l=0.35) measures 0.9 MOhm at tt and
* 190 MOhm at ss_cold (|V_T| 0.50 and 0.73 V with the body effect; .op). Each sits in its own p-well in a deep
* n-well on VDDA, its body tied to the filtered node: the filtered node then has no n+ junction to the
* substrate (R14). In a dip to 0.6 V the filter capacitors take vbp and vcasp to -0.7..-0.9 V; an n+
* junction there (the first cut's switches) clamped them at about -0.6 V, drained their charge, and left
* vbp 107 mV high after the dip, restored only through the 7.5 MOhm filter (40 us). The p-well's diode to
* the deep n-well points to VDDA and stays reverse-biased (the filtered nodes never rise above VDDA); its
* few fF beside 5.4 pF are not drawn here. Minimum size, little charge into the 5 pF.
xsbp vbe byp vbp vbp sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
xsbc cpi byp vcasp vcasp sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
*
* ---------------- R12 start-up: senses the reference current ----------------
* RSU: every start-up device draws from vsu through this segment (2.5 MOhm): it limits what the
* start-up takes while it acts, and its drop shows what it draws (benches/startup.spice reads it).
xrsu VDDA vsu VSSA sky130_fd_pr__res_xhigh_po_0p35 l=340 mult=1
* MS: w=7 l=1 (the CSA finger's size) on M1's gate: sinks ~Iref/2 when alive (1.6/2.6/4.0 uA at
* ss_cold/tt/ff_hot, saturated), nothing when dead.
xms sd n1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=7 l=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 mult=1
* MPU: the weak pull-up against MS (W/L = 0.42/8, and RSU in series), enabled while sdb is low.
xmpu sd sdb vsu vsu sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
* CSD: 53 fF from VDDA: sd follows every rise of the supply (power-up, end of a dip) while MS is off,
* so a dead reference always sees sd high; once alive, MS discharges it at once. No static current.
xcsd sd VDDA sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
* sdb, MPU's enable: MPS, a PMOS unit copy on vbd, pulls it up when the reference carries current;
* MDET pulls it to n1 while the reference is dead (V_GS = vbd - n1 is -0.38..+0.11 V when alive: off
* at every corner). Once alive both are off and sdb sits at vsu.
xmps sdb vbd vsu vsu sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1
xmdet sdb vbd n1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
* MST: while sd is high, pulls the core's PMOS gate vpl down (through RST, 25 kOhm: tens of uA at
* most), which turns on MP1 and the loop; off (V_GS = 0) once MS holds sd low.
xmst vpl sd sst VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 mult=1
* RST: MST's source resistor; its drop shows MST's current (benches/startup.spice reads it).
xrst sst VSSA VSSA sky130_fd_pr__res_xhigh_po_0p35 l=3.4 mult=1
* Bypass timer (R20, R24): the bypass holds while the reference is dead (MPC), while the supply still rises
* (MPQ, from the slope detector below) and then for the timer: MNB1-2 (two long copies on n1, 10..30 nA)
* discharge CB. At rest they hold byp at 0 V against MPC's off current (fA). doc/design.md: the sizing.
xmpc byp sdb vsu vsu sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
xmnb1 byp n1 nb VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
xmnb2 nb n1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
* CB: 0.82 pF to VDDA: the timer.
xcb byp VDDA sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=1
* Slope detector (R20, R24): a rise of VDDA at s drives CD*s through MD; MH pulls q down against the MQ
* string while its copy of CD*s beats it, and MPQ then holds byp at VDDA. Sized for the slowest ramp held,
* 0 to VDDA in 10 ms; the hold ends some n*Ut/s after the ramp (doc/design.md).
* CD: 0.98 pF from VDDA: 0.17..0.18 nA on a 10 ms ramp, hundreds of nA on a 10 us ramp or a dip's return.
xcd VDDA g sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=1
* MD: the diode that takes CD*s; after a ramp its current decays as 1/t (weak inversion).
xmd g g VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 mult=1
* MH: 96 fingers of MD's w=1, so a 10 ms ramp's copy beats the MQ string at every corner (29 held 2 ms).
xmh q g VSSA VSSA sky130_fd_pr__nfet_01v8 w=96 l=1 nf=96 ad=13.92 as=14.4 pd=123.8 ps=128.2 nrd=0.003 nrs=0.003 mult=1
* MQ1-10: q's pull-up, ten long PMOS copies on vbd in series: ~10..14 nA, half the five's (a PMOS copy on
* vbd spreads 1.4x over the corners, an NMOS one on n1 3.3x).
xmq1 q1 vbd VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
xmq2 q2 vbd q1 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
xmq3 q3 vbd q2 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
xmq4 q4 vbd q3 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
xmq5 q5 vbd q4 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
xmq6 q6 vbd q5 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
xmq7 q7 vbd q6 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
xmq8 q8 vbd q7 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
xmq9 q9 vbd q8 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
xmq10 q vbd q9 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
* MQI1, MQI2: q buffered to qh by two inverters, so MPQ's gate sits at a rail: q rises slowly at the end of
* the hold (the 1/t tail) and stops below VDDA, where an lvt MPQ on q itself still held byp at ff_hot (R24).
* Long first stage, for a small crowbar while q crosses; none at rest.
xmqi1p qn q VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
xmqi1n qn q VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
xmqi2p qh qn VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
xmqi2n qh qn VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
* MQS1P, MQS1N: qs, qh inverted, MPQ's source: VDDA while the supply rises, VSSA at rest, so that MPQ's off
* current (11..70 nA at ff_hot in mismatch) runs out of byp, not in (R29). lvt pull-up as MPQ; the long NMOS
* lets qs fall late in qh's edge, and byp loses 0.01..0.09 V as MPQ turns off (bias block alone).
xmqs1p qs qh VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 mult=1
xmqs1n qs qh VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
* MPQ: holds byp at qs (VDDA) while qh is low (the supply rising), against MNB's 10..30 nA. lvt: at ff, -40 C
* a pfet_01v8 here lost to MNB at VDDA ~0.65 V on the 10 ms ramp, and the bypass opened for good (R24).
xmpq byp qh qs VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
* MRG: once the bypass has opened it sinks 19..61 nA from g to VSSA through MRS: g to 0, MH off, no tail
* current through MQ, and a slow rise no longer closes the bypass; only a fast rise (a dip's return) does.
xmrg rg n1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
* MRS: MRG's switch, open while byp is high. MRG once drained g into byp: a follower to n1 - V_T from byp
* while byp was high, and at ff_hot MH's copy of it held q low long after a ramp (R24).
xmrs g nbyp rg VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
* MBP, MBN: nbyp, byp inverted; long, for a small crowbar while byp falls on the timer; none at rest.
xmbp nbyp byp VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
xmbn nbyp byp VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
*
* ---------------- pre-charge pulse (R20): high while the reference is dead and 4..7 us after ----------------
* pre closes the CSA's switch across Rf, so `in` does not charge through Rf into ~2 pF after a fast ramp
* (28.7 us at ss_cold without it). On a 1 ms ramp it ends at 0.86..1.04 V, long before 90 %, so the 17..23 mV
* step at `out` as the switch opens (Ileak*Rf) settles before the supply counts.
* CT: 0.59 pF to VSSA: the pulse's length with MTP.
xct tn VSSA sky130_fd_pr__cap_mim_m3_1 w=17 l=17 mult=1
* MTD: holds tn at 0 while sd is high (the reference dead, the start-up acting).
xmtd tn sd VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
* MTP: a long copy on vbd (104..142 nA) recharges tn to VDDA once the reference lives: 4..7 us to the trip.
xmtp tn vbd VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
* MIP, MIN: inverter tn -> pre, a sharp edge; at rest tn = VDDA and MIN holds pre at VSSA, no current.
xmip pre tn VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
xmin pre tn VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
*
* ---------------- vcasn filter (design review R2) ----------------
* The CSA's NMOS cascode sits on an input device with only ~0.2 V of V_DS, whose low intrinsic gain lets the
* cascode gate's noise through to the input (31 % of the output noise unfiltered, noise bench at tt). One
* feedback-sized segment (2.5 MOhm) into 0.53 pF puts the pole at ~120 kHz, below the shaper's band (its
* peak near 1 MHz) by ~18 dB. The charging current comes out of vcn, which also holds the core's cascode MC2:
* a 3.2 pF filter (8 us) sagged vcn long enough to keep Iref off its final value for 88 us at ss_cold; 0.53 pF
* (1.3 us) settles inside the start-up time without a bypass. Only the CSA takes the filtered node.
xrcn vcn vcasn VSSA sky130_fd_pr__res_xhigh_po_0p35 l=340 mult=1
xccn vcasn VSSA sky130_fd_pr__cap_mim_m3_1 w=16 l=16 mult=1
.ends bias
