* injector: the test-charge injector (architecture: blocks). Cinj's far plate is switched between the
* tester levels vhi and vlo by two transmission gates; sel_lo rising (far plate vhi -> vlo) draws
* Q = Cinj*(vhi - vlo) of electrons' sign out of the CSA input (the active edge); sel_lo falling
* puts it back (the return edge). A break-before-make generator (an inverter and two cross-coupled NOR
* gates) opens one gate before the other closes, so the tester levels are never shorted together.
* Ports: VDD VSS cin (to the CSA input) vhi vlo (tester levels) sel_lo (from the sequencer).
.subckt injector VDD VSS cin vhi vlo sel_lo
* Cinj: 2.09 x 2.09 um cap_mim_m3_1, 2 fF/um^2 on (w+0.15)(l+0.15) -> 10 fF; top plate (c0) on cin so
* the bottom plate's larger parasitic hangs on the driven far plate, not on the CSA input.
xcinj cin fp sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 mult=1
* Local inverter: selb = not sel_lo. Minimum-ish devices; 1.5x PMOS for a balanced threshold.
xi1p selb sel_lo VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 mult=1
xi1n selb sel_lo VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
* NOR A: plo = NOR(selb, phi); high (far plate on vlo) only once phi has fallen.
* NOR B: phi = NOR(sel_lo, plo); high (far plate on vhi) only once plo has fallen.
* Series PMOS at 2x width so each NOR's rising edge is not much slower than the inverter's.
xnap1 na1 selb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 nrd=0.17 nrs=0.17 mult=1
xnap2 plo phi na1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 nrd=0.17 nrs=0.17 mult=1
xnan1 plo selb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
xnan2 plo phi VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
xnbp1 nb1 sel_lo VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 nrd=0.17 nrs=0.17 mult=1
xnbp2 phi plo nb1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 nrd=0.17 nrs=0.17 mult=1
xnbn1 phi sel_lo VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
xnbn2 phi plo VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
* Complements for the transmission gates' PMOS.
xi2p plob plo VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 mult=1
xi2n plob plo VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
xi3p phib phi VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 mult=1
xi3n phib phi VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=1
* Transmission gates: 1 um / 0.15 um pairs. On-resistance of a few kOhm against the ~15 fF far plate
* gives a few-ns RC, well inside the pulse's 100 ns rise; small so their own channel charge (~1 fC at most,
* dumped on the far plate, not the input) and overlap capacitance stay small beside Cinj.
xtlon fp plo vlo VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 mult=1
xtlop fp plob vlo VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 mult=1
xthin fp phi vhi VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 mult=1
xthip fp phib vhi VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 mult=1
.ends injector
