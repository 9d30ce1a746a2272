* feedback: the CSA's Rf-Cf network as 8 compensated sections (design review R1, R8).
* Each section is one res_xhigh_po_0p35 segment bridged by its own cap_mim_m3_1. The segment's
* poly-to-substrate capacitance (0.106 fF/um^2, lumped by the kit at its two ends) is about 10 fF;
* the bridge is 16x that, so the chain behaves as a capacitive ladder above 1/(R*Cb) and its
* phase lag near 1/tau_f stays small. Effective Cf ~ 11 fF (160 fF / 8, less the ladder's loss to the
* substrate, a hand estimate);
* Rf = 8 x 2.5 MOhm = 20 MOhm.
* Ports: in (CSA input), out (CSA output), VSSA (substrate under the poly).
.subckt feedback in out VSSA
* l = 340 um at w = 0.35 um: 2000 ohm/sq over the kit's effective width 0.271 um -> 2.51 MOhm;
* same width as Rb of the bias, so Rf tracks 1/gm (architecture: the technique).
xr1 in n1 VSSA sky130_fd_pr__res_xhigh_po_0p35 l=340 mult=1
xr2 n1 n2 VSSA sky130_fd_pr__res_xhigh_po_0p35 l=340 mult=1
xr3 n2 n3 VSSA sky130_fd_pr__res_xhigh_po_0p35 l=340 mult=1
xr4 n3 n4 VSSA sky130_fd_pr__res_xhigh_po_0p35 l=340 mult=1
xr5 n4 n5 VSSA sky130_fd_pr__res_xhigh_po_0p35 l=340 mult=1
xr6 n5 n6 VSSA sky130_fd_pr__res_xhigh_po_0p35 l=340 mult=1
xr7 n6 n7 VSSA sky130_fd_pr__res_xhigh_po_0p35 l=340 mult=1
xr8 n7 out VSSA sky130_fd_pr__res_xhigh_po_0p35 l=340 mult=1
* Bridges: 8.8 x 8.8 um MIM, 2 fF/um^2 on (w+0.15)(l+0.15) -> 160 fF each. Area-dominated, so
* they track CL (also large MIMs) over the cap corners (R8). Top plate (c0) toward the output.
xc1 n1 in sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mult=1
xc2 n2 n1 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mult=1
xc3 n3 n2 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mult=1
xc4 n4 n3 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mult=1
xc5 n5 n4 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mult=1
xc6 n6 n5 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mult=1
xc7 n7 n6 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mult=1
xc8 out n7 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mult=1
.ends feedback
