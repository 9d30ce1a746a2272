* bias: the channel's constant-gm reference (architecture: bias; design review R2, R12).
* NMOS beta multiplier, K = 8, Rb of res_xhigh_po_0p35: Iref = 5.0 uA at tt (3.5 at ss_cold, 7.1 at
* ff_hot). Its NMOS unit (w=7 l=1) runs in moderate inversion and M2's units in weak inversion, so
* the unit's gm ~ ln(K)/Rb tracks 1/Rb. The CSA's input is 20 units at 20*Iref, its load 20 PMOS units
* (pfet_01v8 w=4 l=2) on vbp.
* Ports: VDD VSS; vbp: gate voltage of the PMOS unit carrying Iref, RC-filtered (CSA load); vcasp,
* vcasn: the CSA's cascode gates, both RC-filtered; vbd: the same gate voltage as vbp, unfiltered
* (discriminator's current sources; gates only).
* Supply current 20.2 uA at tt (13.6 ss_cold, 29.1 ff_hot): core 2*Iref, vbd branch Iref, vcasn and
* vcasp branches Iref/2 each; the start-up draws leakage only (< 20 pA) once the reference is alive.
* Simulated with benches/startup.spice and private fixtures of the CSA stack (ngspice, kit models).
.subckt bias VDD VSS vbp vcasp vcasn vbd
*
* ---------------- beta multiplier core ----------------
* M1: the reference NMOS unit, diode-connected; n1 is the gate of every NMOS copy.
xm1 n1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 mult=1
* M2: K = 8 units as separate instances (one mismatch draw each), Iref/8 each (weak inversion);
* V_GS(M1) - V_GS(M2) = Iref*Rb sets Iref.
xm2a m2d n1 ns VSS sky130_fd_pr__nfet_01v8 w=7 l=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 mult=1
xm2b m2d n1 ns VSS sky130_fd_pr__nfet_01v8 w=7 l=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 mult=1
xm2c m2d n1 ns VSS sky130_fd_pr__nfet_01v8 w=7 l=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 mult=1
xm2d m2d n1 ns VSS sky130_fd_pr__nfet_01v8 w=7 l=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 mult=1
xm2e m2d n1 ns VSS sky130_fd_pr__nfet_01v8 w=7 l=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 mult=1
xm2f m2d n1 ns VSS sky130_fd_pr__nfet_01v8 w=7 l=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 mult=1
xm2g m2d n1 ns VSS sky130_fd_pr__nfet_01v8 w=7 l=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 mult=1
xm2h m2d n1 ns VSS sky130_fd_pr__nfet_01v8 w=7 l=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 mult=1
* MC2: cascode on M2 (gate vcn), holds M2's V_DS at 0.14..0.24 V whatever VDD is. Without it M2's
* drain follows VDD and its DIBL moved Iref by 2.7 % between 0.92*VDD and VDD at ss_cold (the 1 ms ramp
* then settled 34 us after 90 %); with it, 0.5 %. W=8 (4x the replica's density) keeps V_GS low.
xmc2 vpl vcn m2d VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0363 nrs=0.0363 mult=1
* Rb: l = 2.12 um at w = 0.35 um (Rf's width): 15.4 kOhm, 78 mV at tt (from V(ns)/Iref).
xrb ns VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.12 mult=1
* MP1, MP2: the core's mirror in pfet_01v8_lvt (w=4 l=2): V_SG 0.78 V at tt (0.89 at ss_cold) against
* 1.28 (1.32) for the pfet_01v8 unit; vpl = 0.74 V at ss_cold leaves M2 and its cascode the headroom
* that vbd = 0.30 V would not.
xmp1 n1 vpl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1
xmp2 vpl vpl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1
*
* ---------------- vbd: the PMOS unit's gate at Iref ----------------
* MND: NMOS unit copy on n1 pulls Iref through MPD, the pfet_01v8 unit (w=4 l=2) diode-connected:
* vbd is the unit's own gate voltage at Iref. Outside the core's loop, so the 5 pF that the bypass
* hangs on vbd during start-up does not slow the reference.
xmnd vbd n1 VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 mult=1
xmpd vbd vbd VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1
*
* ---------------- vcn: NMOS cascode gate (self-biased low-voltage cascode, Iref/2) ----------------
* MP3: half an lvt core device, Iref/2 into the branch.
xmp3 vcn vpl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 mult=1
* MN4: 1/40 replica of the CSA's NMOS cascode (w=40 l=0.5 at 20*Iref): same density, same V_GS.
xmn4 vcn vcn cx VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 mult=1
* MN5: W/L = 1/4 in triode under the same gate; its V_DS (0.13/0.18/0.23 V at ss_cold/tt/ff_hot)
* is what the CSA's input device gets (0.16/0.20/0.25 V in the fixture): saturated, with the NMOS
* cascode saturated above it at the output's baseline.
xmn5 cx vcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 mult=1
*
* ---------------- vcasp: PMOS cascode gate (self-biased low-voltage cascode, Iref/2) ----------------
* MN6: half an NMOS unit on n1, Iref/2 out of the branch.
xmn6 cpi n1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=1 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.0829 nrs=0.0829 mult=1
* MP7: 1/40 replica of the CSA's PMOS cascode (w=40 l=0.5), well at VDD as the CSA's.
xmp7 cpi cpi cy VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 mult=1
* MP8: W/L = 0.21 in triode; its V_SD is what the CSA's load gets (0.20 V at ss_cold, just above the
* load's saturation voltage), so the output swings to VDD - 0.445 V at ss_cold with the load and the
* PMOS cascode saturated (output resistance >= 50 % of its peak, private fixture).
xmp8 cy cpi VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2.4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 mult=1
*
* ---------------- R2 filters: >= 5 MOhm into >= 5 pF on the load side ----------------
* 3 x l=340 segments (7.5 MOhm; 6.4 at res low) into a 52x52 um MIM (5.4 pF; 4.8 at cap low), bottom
* plate on VDD, the load's source: pole 3.9 kHz at tt, 5.2 kHz at res/cap low.
xrp1 vbd rp1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=340 mult=1
xrp2 rp1 rp2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=340 mult=1
xrp3 rp2 vbp VSS sky130_fd_pr__res_xhigh_po_0p35 l=340 mult=1
xcp vbp VDD sky130_fd_pr__cap_mim_m3_1 w=52 l=52 mult=1
xrc1 cpi rc1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=340 mult=1
xrc2 rc1 rc2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=340 mult=1
xrc3 rc2 vcasp VSS sky130_fd_pr__res_xhigh_po_0p35 l=340 mult=1
xcc vcasp VDD sky130_fd_pr__cap_mim_m3_1 w=52 l=52 mult=1
* Bypass switches across the filter resistors, on while byp is high (start-up active, and the timer
* after it). NMOS, since they pass 0.14..0.72 V; minimum size, little charge into the 5 pF.
xsbp vbd byp vbp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
xsbc cpi byp vcasp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
*
* ---------------- R12 start-up: senses the reference current ----------------
* RSU: every start-up device draws from vsu through this segment (2.5 MOhm): it limits what the
* start-up takes while it acts, and its drop shows what it draws (benches/startup.spice reads it).
xrsu VDD vsu VSS sky130_fd_pr__res_xhigh_po_0p35 l=340 mult=1
* MS: copy of the reference NMOS unit, gate on M1's gate: sinks ~Iref when alive, nothing when dead.
xms sd n1 VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 mult=1
* MPU: the weak pull-up against MS (W/L = 0.42/8, and RSU in series), enabled while sdb is low.
xmpu sd sdb vsu vsu sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
* CSD: 53 fF from VDD: sd follows every rise of the supply (power-up, end of a dip) while MS is off,
* so a dead reference always sees sd high; once alive, MS discharges it at once. No static current.
xcsd sd VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
* sdb, MPU's enable: MPS, a PMOS unit copy on vbd, pulls it up when the reference carries current;
* MDET pulls it to n1 while the reference is dead (V_GS = vbd - n1 is -0.38..+0.11 V when alive: off
* at every corner). Once alive both are off and sdb sits at vsu.
xmps sdb vbd vsu vsu sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1
xmdet sdb vbd n1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
* MST: while sd is high, pulls the core's PMOS gate vpl down (through RST, 25 kOhm: tens of uA at
* most), which turns on MP1 and the loop; off (V_GS = 0) once MS holds sd low.
xmst vpl sd sst VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 mult=1
* RST: MST's source resistor; its drop shows MST's current (benches/startup.spice reads it).
xrst sst VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.4 mult=1
* Bypass timer: MPC holds byp high while sdb is low; CB (1.46 pF to VDD) also lifts byp on every
* supply rise. Once alive, MNB1-2 (two long copies on n1, ~30 nA at tt) discharge CB: with the 10 us
* ramp the bypass opens ~37 us after the ramp began at tt (70 ss_cold, 22 ff_hot), after the CSA
* has left its start-up swing (its load's gate charge moves by ~0.2 pC when the load leaves triode:
* through the open filter that left vbp 12 mV low for ~100 us). At rest byp = 0, no current.
xmpc byp sdb vsu vsu sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
xmnb1 byp n1 nb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
xmnb2 nb n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
xcb byp VDD sky130_fd_pr__cap_mim_m3_1 w=27 l=27 mult=1
*
* ---------------- vcasn filter (design review R2) ----------------
* The CSA's NMOS cascode sits on an input device with only ~0.2 V of V_DS, whose low intrinsic gain lets the
* cascode gate's noise through to the input (31 % of the output noise unfiltered, noise bench at tt). One
* feedback-sized segment (2.5 MOhm) into 0.53 pF puts the pole at ~120 kHz, below the shaper's band (its
* peak near 1 MHz) by ~18 dB. The charging current comes out of vcn, which also holds the core's cascode MC2:
* a 3.2 pF filter (8 us) sagged vcn long enough to keep Iref off its final value for 88 us at ss_cold; 0.53 pF
* (1.3 us) settles inside the start-up time without a bypass. Only the CSA takes the filtered node.
xrcn vcn vcasn VSS sky130_fd_pr__res_xhigh_po_0p35 l=340 mult=1
xccn vcasn VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 mult=1
.ends bias
