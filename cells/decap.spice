* decap: the digital supply's decoupling in the pixel (design review R21; the supply bench)
* Ports: VDDD VSSD. Top plate on VDDD, bottom on VSSD.
.subckt decap VDDD VSSD
* 50 x 50 um cap_mim_m3_1, 5.0 pF (2 fF/um^2 on (w+0.15)(l+0.15)): the gate drive's ~55 fC at a sel_lo edge
* droops it ~11 mV, against ~0.2 V on the grid alone; a MIM, so no channel or well ties VSSD or VDDD to the
* substrate (VSSA), as a MOS capacitor's would
xcd VDDD VSSD sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mult=1
.ends decap
