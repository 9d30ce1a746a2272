* fixture: the tester's and the neighbours' side of the channel's ports, shared by the benches.
* Tester levels vhi and vlo come through 1 kOhm with 10 pF (a probe card's source); vhi may step by
* vhi_step at vhi_t (a level change while the sequencer is idle); the threshold through
* 10 kOhm with 1 pF; sel_lo through 100 Ohm from a logic source with 1 ns edges, low until sel_t and then
* high (at sel_v) for sel_w (the default never rises within a bench).
.subckt levels vhi vlo vth sel_lo VSS vhi_v=1.0 vlo_v=0.8 vth_v=1.3 sel_v=1.8 sel_t=1 sel_w=1 vhi_step=0 vhi_t=1
vsh sh VSS dc {vhi_v} pwl(0 {vhi_v} {vhi_t} {vhi_v} {vhi_t+10n} {vhi_v+vhi_step})
rsh sh vhi 1k
csh vhi VSS 10p
vsl sl VSS dc {vlo_v}
rsl sl vlo 1k
csl vlo VSS 10p
vst st VSS dc {vth_v}
rst st vth 10k
cst vth VSS 1p
vss0 ss VSS dc 0 pulse(0 {sel_v} {sel_t} 1n 1n {sel_w} 1)
rsel ss sel_lo 100
.ends levels
