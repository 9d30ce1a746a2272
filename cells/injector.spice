* injector: the test-charge injector (architecture: blocks). Cinj's far plate is switched between the
* tester levels vhi and vlo by two transmission gates; sel_lo rising (far plate vhi -> vlo) draws
* Q = Cinj*(vhi - vlo) of electrons' sign out of the CSA input (the active edge); sel_lo falling
* puts it back (the return edge). A break-before-make generator (an inverter, two cross-coupled NOR
* gates and a two-inverter phase chain behind each) opens both halves of one gate before either half of
* the other closes, so the tester levels are never shorted together (design review R16).
* Ports: VDDD VSSD (its gate drive, on the digital supply: design review R21), VSSA (the substrate around it),
* cin (to the CSA input), vhi vlo (tester levels), sel_lo (from the sequencer).
* Every NMOS sits in a deep n-well whose p-well is VSSD (bodies on VSSD): its edges' body and wiring currents
* stay in the digital supply instead of the substrate, which is the analog return (the supply bench: 5.3 mV
* at the CSA output at tt with the bodies on the substrate). What of an edge's charge still leaves the
* digital supply (into the tester lines, the far plate or the substrate) rings that supply on its bond wires
* and the analog domain with it (doc/design.md, "The injector's edges and the analog domain"): the drawing
* keeps the phases away from those nets (layout/injector.tcl) and the NMOS halves small.
.subckt injector VDDD VSSD VSSA cin vhi vlo sel_lo
* Cinj: 2.09 x 2.09 um cap_mim_m3_1, 2 fF/um^2 on (w+0.15)(l+0.15) -> 10 fF; top plate (c0) on cin so
* the bottom plate's larger parasitic hangs on the driven far plate, not on the CSA input.
xcinj cin fp sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 mult=1
* Local inverter: selb = not sel_lo. Minimum-ish devices; 1.5x PMOS for a balanced threshold.
xi1p selb sel_lo VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 mult=1
xi1n selb sel_lo VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
* Break before make on both halves (design review R16). Each gate's two phases come one after the other
* from its own NOR: rlo -> plob (the PMOS phase) -> plo (the NMOS phase), and rhi -> phib -> phi. A gate
* therefore opens and closes PMOS first, NMOS last, and its NMOS phase is the last sign of it. Each NOR
* takes that last phase of the other gate: the vlo gate is asked for (rlo) only once phi has fallen, that
* is after phib has risen, so both halves of the vhi gate are open; and the other way round. The dead time
* is a NOR and an inverter (~80 ps at tt in the inject bench, first drawing) after the closing gate's
* NMOS phase has fallen below the NOR's threshold (~0.7 V), where that NMOS, its source at the tester
* level (0.8..1 V), is already off. With the PMOS phases one inverter behind the NMOS ones (the first
* cut), the order rested on the devices' thresholds at the tester levels. The inject bench reads the charge from vhi into vlo at
* each edge: within 5.2e-5 fC of zero (its noise floor) for the first cut at tt and ff_hot, within
* 1.4e-5 fC for this one at the three corners; the same cell with its NORs' cross inputs grounded (no break
* before make) reads 0.089 fC at the return edge. The drawn block reads 0.07..0.12 fC an edge over the
* three corners: not conduction but C times the step through the far plate's coupling to the line whose
* gate is open (0.51 fF to vhi, 0.44 fF to vlo extracted); at the 8 fC step 0.28..0.46 fC, the same
* couplings times the larger step (the bench with its crowbar step set to 8 fC, outside the repository).
* NOR A: rlo = NOR(selb, phi). NOR B: rhi = NOR(sel_lo, plo).
* Series PMOS at 2x width so each NOR's rising edge is not much slower than the inverter's.
xnap1 na1 selb VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 nrd=0.17 nrs=0.17 mult=1
xnap2 rlo phi na1 VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 nrd=0.17 nrs=0.17 mult=1
xnan1 rlo selb VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
xnan2 rlo phi VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
xnbp1 nb1 sel_lo VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 nrd=0.17 nrs=0.17 mult=1
xnbp2 rhi plo nb1 VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 nrd=0.17 nrs=0.17 mult=1
xnbn1 rhi sel_lo VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
xnbn2 rhi plo VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
* Phase chains: minimum-ish inverters, each loaded by one transmission-gate half, the next inverter or NOR
* input and its guarded wiring (2..7 fF extracted).
xi2p plob rlo VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 mult=1
xi2n plob rlo VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
xi3p plo plob VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 mult=1
xi3n plo plob VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
xi4p phib rhi VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 mult=1
xi4n phib rhi VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
xi5p phi phib VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 mult=1
xi5n phi phib VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
* Transmission gates: PMOS 1 / 0.15 um, NMOS lvt 0.42 / 0.15 um. On-resistance of a few kOhm against the
* ~15 fF far plate gives a few-ns RC, well inside the pulse's 100 ns rise; small so their own channel charge
* and overlap capacitance stay small beside Cinj. The NMOS half's gate charge was most of what each sel_lo
* edge moves into the tester lines (the supply bench at ss_cold with the drawing's phase couplings left
* out: 2.18 mV at w=1, 1.64 at w=0.5): the lvt device at the minimum width still conducts at ss_cold where
* both halves are weakest (levels 0.8..1 V; in the injector bench at ss_cold a 0.42 um standard-vt NMOS
* read 5.5 % on the first drawing, this one 0.016 %).
xtlon fp plo vlo VSSD sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
xtlop fp plob vlo VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 mult=1
xthin fp phi vhi VSSD sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
xthip fp phib vhi VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 mult=1
.ends injector
