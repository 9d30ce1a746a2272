* csa: the charge-sensitive amplifier that shapes in itself (architecture: the technique).
* Telescopic cascoded common source: NMOS input, NMOS cascode, PMOS cascode, PMOS current-source load,
* and CL to ground at the output. With the feedback network from out to in, the loop's own pole
* tau_r = CL*Ct/(gm*Cf) and the feedback's tau_f = Rf*Cf make the CR-RC response (R4).
* Ports: VDDA VSSA in out vbp vcasp vcasn (bias voltages from the bias block); pre (the bias block's
* power-up pulse: closes the pre-charge switch).
.subckt csa VDDA VSSA in out vbp vcasp vcasn pre
* Input: 20 copies of the bias block's reference NMOS unit (w=7 l=1) as 20 fingers, run at 20x the
* reference current (100 uA) so it sits at the reference's current density: gm = 20*gm_ref ~ 20*ln(K)/Rb
* tracks 1/Rb, hence 1/Rf (the technique). W*L = 140 um^2 lies inside the 100..200 um^2 that R5 gives for
* the balance of 1/f against white noise with the kit's flicker parameters (Ct ~ 1.8 pF with the detector);
* moderate inversion, gm/I ~ 18 at 100 uA. The noise bench lists it as 67..77 % of the output noise.
xmin n1 in VSSA VSSA sky130_fd_pr__nfet_01v8 w=140 l=1 nf=20 ad=21.0 as=23.1 pd=162.9 ps=179.2 nrd=0.002 nrs=0.002 mult=1
* NMOS cascode: l=1, not 0.5, for the open-loop gain (>= 70 dB, architecture): its r_o times its gm
* sets the resistance looking down from out, and at l=0.5 the extracted CSA read 69.77 dB at ss_cold.
* W/L = 80 as at w=40 l=0.5 (8 fingers of 10), so its V_GS at 100 uA stays near the input's.
xmcn out vcasn n1 VSSA sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=12.0 as=13.5 pd=93.2 ps=104.8 nrd=0.0035 nrs=0.0035 mult=1
* PMOS cascode: l=1 for the same reason (the resistance looking up); 16 fingers of 10, W/L = 160: its vdsat
* is 0.19 V at ss, 85 C, 1.62 V with res and cap low (0.26 V at W/L = 80), so the 8 fC peak leaves it
* saturated there (R28; .op, schematic). lvt (R24): with the standard
* flavour's V_SG (~1.3 V at ss_cold) its replica in the bias block ran out of headroom, vcasp sat at
* 0.1 V, the load's V_SD followed VDDA, and the baseline moved 5.5 mV over the top 10 % of a slow ramp.
xmcp out vcasp n2 VDDA sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=16 ad=24.0 as=25.5 pd=186.4 ps=198.0 nrd=0.0035 nrs=0.0035 mult=1
* Load: 20 fingers of w=8 l=2 on vbp (the bias block's MPE, twice its PMOS unit's W/L), 108 uA at tt. Long L
* and strong inversion (low gm/I) keep its current noise, which adds directly at the input, well below the
* input device's. Twice the unit's W/L (R28): vdsat 0.24 V at 85 C and 1.62 V with res and cap low, where
* the unit's 0.33 V and the cascode's left no room above an 8 fC peak.
xmld n2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=160 l=2 nf=20 ad=24.0 as=26.4 pd=183.0 ps=201.3 nrd=0.004 nrs=0.004 mult=1
* CL: the loop's dominant pole; a large MIM (area-dominated, +-12% over cap corners) so that the ratio
* CL/Cf tracks with the feedback's large bridge MIMs (R8).
xcl out VSSA sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=1
* Pre-charge switch (R20): out to in while pre is high at power-up, so `in` starts at the loop's own V_GS
* instead of charging through Rf into ~2 pF. lvt, minimum size: passes 0.6..0.7 V with its gate at 1.62 V
* (ss_cold), and off (V_GS = -0.6 V, pre at VSSA) it leaks fA (benches/precharge.spice) and adds no noise.
xmsw out pre in VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
.ends csa
