supply: output excursion at the matrix's digital edges with no charge injected, each supply through its grid (R21)
* Floor plan: a matrix of 32 x 32 pixels at 150 um pitch (4.8 x 4.8 mm), its periphery (pads, sequencer, tester
* levels) along one edge, every column fed from there; the pixel under test is the last of its column. Each column
* carries four met5 lines (sky130_fd_pr__res_generic_m5: the kit's sheet resistance at each corner and
* temperature), VDDA and VSSA 40 um wide, VDDD and VSSD 15 um: 110 um of the pitch beside the bump pad. With every
* pixel of the column drawing the same current i, the far end sees r*P*i*N*(N+1)/2, about half the line carrying
* the column's whole current: each rail is half its line (2.4 mm: 60 squares for VDDA and VSSA, 160 for VDDD and
* VSSD) at 32 times the pixel's current. Each supply reaches the periphery on 4 pads of 2 mm bond wire (1 nH/mm,
* 0.05 Ohm/mm): 0.5 nH and 25 mOhm shared by 1024 pixels; the periphery's bus is counted in the pads. The board's
* decoupled supply is the ideal source. No decoupling but what the channel's blocks carry: none of the lines',
* wells' or board's capacitance.
* What stands for what (bench fixtures, never between the channel's blocks): the current that the pixel draws at
* each port is drawn again 31 times at the column's far end and 992 times at the pads (subcircuit grid), so every
* pixel's injector, bias and CSA switch and respond as this one does; sel_lo's driver (the sequencer's, on the
* digital supply) returns to VSSD at the pads, where every other pixel's sel_lo current is drawn too. The hits: a
* replica of the disc cell, biased by its own bias cell, fires while its twin stays idle, both on clean supplies
* and loaded as the pixel's hit; the grid carries 31 times (column) and 992 times (pads) the difference of their
* supply currents.
* Worst case: every pixel switches at once and in phase (sel_lo is one line; one bunch of a pulsed source hits
* every other pixel at one instant with 8 fC, the top of the linear range), at the far end of its column.
* The detector's far electrode is the bench ground (the sensor's bias); the tester levels and the threshold come
* from fixture.spice, referred to the bench ground. vhi = vlo = 1.0 V, so the injector moves no charge; vth sits
* 30 mV over the baseline of the operating point (about 0.5 fC, the bottom of the threshold range).
* Edges: sel_lo rises at 3 us (the active edge) and falls at 5 us (the return edge), 1 ns through 100 Ohm; the
* other pixels' outputs rise through their threshold at 7 us and fall back from 8 us (hits rise and fall).
* benches/measure.py (kind supply) prints excursion_mv, the largest |v(out) - baseline| from each edge to the
* next (baseline: the mean over the 1 us before the first edge), each rail's bounce at the pixel's port, the
* supplies left at the port (the grid's static drop), and each rail's static drop in two parts: the pads' (source to
* pad) and the column's (pad to the far pixel's port).
.include ../cells/channel.spice
.include detector.spice
.include fixture.spice
* A starting point for the operating point (benches/nodeset.py; doc/failures.md).
.include nodeset.spice

* One rail: bond wires to the pad, half the column's met5 line to the far pixel, a 0 V sense at the port;
* the other pixels of the column draw ncol-1 times the pixel's current at the far end, the rest of the
* matrix nmat-ncol times it at the pad.
.subckt grid src pad col px w=40 l=2400 ncol=32 nmat=1024
lbond src bw 0.5n
rbond bw pad 25m
rline pad col sky130_fd_pr__res_generic_m5 w={w} l={l}
vsense col px dc 0
fcol col 0 vsense {ncol-1}
fpad pad 0 vsense {nmat-ncol}
.ends grid

.param ncol=32 nmat=1024
vsrca src_vdda 0 {vdd}
vsrcd src_vddd 0 {vddd}
xgvdda src_vdda pad_vdda col_vdda px_vdda grid w=40
xgvssa 0 pad_vssa col_vssa px_vssa grid w=40
xgvddd src_vddd pad_vddd col_vddd px_vddd grid w=15
xgvssd 0 pad_vssd col_vssd px_vssd grid w=15
xch px_vdda px_vssa px_vddd px_vssd in out hit vth vhi vlo sel_lo channel
xdet in 0 detector
* the sequencer's synchroniser input in the periphery
chit hit pad_vssd 2f
* the tester's levels and threshold (on the bench ground); sel_lo from the sequencer in the periphery, its driver
* returning to VSSD at the pads, through a 0 V sense: every other pixel's sel_lo draws the same current there
xlev vhi vlo vth nc_sel 0 levels vhi_v=1.0 vlo_v=1.0 vth_v={vdd}
xseq nc_hi nc_lo nc_th sel_d pad_vssd levels sel_v={vddd} sel_t=3u sel_w=2u
vsel sel_d sel_lo dc 0
fsel pad_vssd 0 vsel {nmat-1}

* ---- the other pixels' hits: replica and idle twin on clean supplies, through 0 V senses at their ports
vcla cl_vdda 0 {vdd}
vcld cl_vddd 0 {vddd}
xbias cl_vdda 0 vbp vcasp vcasn vbd cl_pre bias
* Starting points for the replica's bias block (benches/nodeset.py --bias).
.include nodeset_bias.spice
vfa cl_vdda f_vdda dc 0
vfs 0 f_vssa dc 0
vfd cl_vddd f_vddd dc 0
vfe 0 f_vssd dc 0
via cl_vdda i_vdda dc 0
vis 0 i_vssa dc 0
vid cl_vddd i_vddd dc 0
vie 0 i_vssd dc 0
xfire f_vdda f_vssa f_vddd f_vssd fin rvth fhit vbd disc
xidle i_vdda i_vssa i_vddd i_vssd iin rvth ihit vbd disc
* Starting points for both, the channel's discriminator at rest (benches/nodeset.py --replicas).
.include nodeset_replicas.spice
* The replica's threshold lr over its bias's operating point; its inputs 30 mV under it.
.param lr=0.68
* each hit loaded as the pixel's (cells/wireloads.spice): wire (5 fF over its VSSD strip) and a standard cell's
* input (2 fF)
cfw fhit f_vssd 5f
cfc fhit f_vssd 2f
ciw ihit i_vssd 5f
cic ihit i_vssd 2f
* the other pixels' CSA outputs, through 10 kOhm: at rest 30 mV under the threshold (0.68 V, through 10 kOhm
* with 1 pF), up 0.5 V (8 fC, the top of the linear range) in 200 ns at 7 us, back in 500 ns from 8 us
vrth rth_s 0 dc {lr}
rrth rth_s rvth 10k
crth rvth 0 1p
vfin fin_s 0 pwl(0 0.65 7u 0.65 7.2u 1.15 8u 1.15 8.5u 0.65)
rfin fin_s fin 10k
viin iin_s 0 dc 0.65
riin iin_s iin 10k
* the difference of the replica's and the twin's currents, at the column's far end and at the pads
bca col_vdda 0 i={(ncol-1)}*(i(vfa)-i(via))
bcs col_vssa 0 i={(ncol-1)}*(i(vfs)-i(vis))
bcd col_vddd 0 i={(ncol-1)}*(i(vfd)-i(vid))
bce col_vssd 0 i={(ncol-1)}*(i(vfe)-i(vie))
bpa pad_vdda 0 i={(nmat-ncol)}*(i(vfa)-i(via))
bps pad_vssa 0 i={(nmat-ncol)}*(i(vfs)-i(vis))
bpd pad_vddd 0 i={(nmat-ncol)}*(i(vfd)-i(vid))
bpe pad_vssd 0 i={(nmat-ncol)}*(i(vfe)-i(vie))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(out) v(hit) v(px_vdda) v(px_vssa) v(px_vddd) v(px_vssd) v(fhit) v(sel_lo) i(v.xdet.vleak) v(pad_vdda) v(pad_vssa) v(pad_vddd) v(pad_vssd) v(src_vdda) v(src_vddd)
op
let ileak_na = i(v.xdet.vleak)*1e9
print ileak_na
let vth_set = v(out) + 0.03
alter @v.xlev.vst[dc] = $&vth_set
* the edges' mV on 1.8 V rails: reltol 1e-4 (the default's spikes read up to 15 % off)
option reltol=1e-4
tran 1n 11u 0 2n
wrdata supply.dat v(out) v(px_vdda) v(px_vssa) v(px_vddd) v(px_vssd) v(hit) v(fhit) v(sel_lo) v(pad_vdda) v(pad_vssa) v(pad_vddd) v(pad_vssd) v(src_vdda) v(src_vddd)
echo t_base = 2e-6 > supply.txt
echo edge = 3e-6 >> supply.txt
echo edge = 5e-6 >> supply.txt
echo edge = 7e-6 >> supply.txt
echo edge = 8e-6 >> supply.txt
echo t_end = 11e-6 >> supply.txt
.endc
