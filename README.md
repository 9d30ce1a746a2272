# huaca-preamp

The charge-sensitive readout channel of one pixel of an X-ray imaging sensor, on SKY130 (sky130A) at 1.8 V
(1.62..1.98 V, -40..85 C): a cascoded CSA that shapes in itself (CR-RC from its own loop pole and its Rf-Cf
feedback), an Rf-Cf network of eight compensated res_xhigh_po / MIM sections, a beta-multiplier bias with a
current-sensing start-up, a test-charge injector, a continuous-time discriminator with hysteresis, and a
SystemVerilog test-mode sequencer that fires injections and counts hits. The bias resistor Rb is the same
0.35 um res_xhigh_po as the feedback segments and the CSA's input device is 20 copies of the bias block's
reference NMOS at its current density, so gm tracks 1/Rb and the rise and decay time constants track.

The channel has an analog supply (VDDA, VSSA: the CSA, the feedback, the bias and the discriminator's input
pair; VSSA is also the substrate and the reference of `in`) and a digital one (VDDD, VSSD: the injector's gate
drive and the discriminator's decision and output stage, their NMOS in deep n-wells on VSSD, and a 5 pF MIM
decoupling them), so that the matrix's digital edges do not move the CSA input against the detector's far
electrode (design review R21). At power-up the bias block holds its filters' bypass closed while the supply
still rises (a slope detector, sized for ramps from 10 us to 10 ms: R24) and pulses `pre`, which closes a switch
across Rf in the CSA so that `in` does not charge through 20 MOhm (R20).

The CSA, the feedback network and the injector are drawn in Magic from the kit's device generators
(layout/, one script a block), pass DRC (KLayout and Magic) and LVS in their own sign-off configurations
(signoff/csa.toml, feedback.toml, injector.toml), and every bench simulates their extracted netlists; the bias
block, the discriminator and the decoupling MIM are simulated from their hand-written SPICE (schematic). A
Python model (model/) turns the channel's .noise spectrum into the tester's S-curve through the loop's own
two-ports and a discriminator fitted to transistor transients, and its width is held to the ENC (row
model_width). The sequencer goes through the stock OpenROAD flow on sky130hd at the kit's slow and fast Liberty
with a 5 % derate (flow/). doc/datasheet.md is the datasheet; doc/design_review.rst has every finding of the
design reviews with the run that shows its fix.

## Block diagram

```
     VDDA, VSSA (analog, 1.62..1.98 V)                                   VDDD, VSSD (digital, 1.62..1.98 V)
   bias (cells/bias.spice) --- vbp, vcasp, vcasn (RC-filtered) --- vbd ------------------+     decap: 5 pF MIM
     | pre (power-up pulse)       |                                                       |
     v          +--[R1||C1]--[R2||C2]-- ... --[R8||C8]--+  feedback (cells/feedback.spice) |
   pre-charge   |  8 x (2.5 MOhm xhigh_po || 160 fF MIM) |                                  v
 detector  -----+---in--[ CSA (cells/csa.spice): NMOS in, NMOS cascode, PMOS cascode, 1 pF CL ]--out--[ disc ]--hit--+
 1 pF, 1 nA     |                                                                      ^ vth                        |
 (bench, own    +--cin--[ injector (cells/injector.spice): 10 fF MIM, far plate vhi / vlo by TGs ]                    |
  far electrode)                                    ^ sel_lo                                                        |
                                                    +------------------ tm_sequencer (rtl/) <-----------------------+
                                                                         clk, start, n_inj, t_high, t_low -> count, done, err_hit_open
```

cells/channel.spice is the top level (ports VDDA VSSA VDDD VSSD in out hit vth vhi vlo sel_lo: the six blocks
and, from cells/wireloads.spice, estimated loads of the routes between blocks, which no layout draws yet); the
benches include it. Layouts: doc/layout_csa.png, doc/layout_feedback.png, doc/injector_layout.png (made by
layout/png.py and layout/injector_png.py).

## Results

From `bash .ci/run` on a clean clone of commit aae9e84 on 2026-12-27 (empty HOME, CI=true, nothing beside the
clone; 81 min on this machine, `make crossings` running beside it for the first 28 min): `signoff run
signoff/channel.toml` measured every row at every corner and met them all (spec 36 of 36), threshold_spread
included (218.2 e- in this draw), caught the planted faults (3 of 3) and ended SIGNOFF PASS; csa.toml,
feedback.toml and injector.toml each ended SIGNOFF PASS. doc/datasheet.md has every row at every corner (its
table written from the same figures by doc/datasheet.py). View: "extracted" means the CSA, the feedback and the
injector simulated from their extracted layouts (Magic, capacitance) with the bias block, the discriminator and
the decoupling MIM from their schematics, which is what signoff/channel.toml simulates; signoff's report says
so, and its row lines read "on the schematic" for that reason. Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40
C, res and cap high), ff_hot (1.98 V, 85 C, res and cap low), VDDD equal to VDDA.

| row | limit | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|---|
| ENC at 1 pF, 1 nA (noise.enc_e) | <= 250 e- (stretch 150) | 176.9 | 162.5 | 190.8 | extracted |
| the same in 100 fixed-seed mismatch samples at ff_hot (project row enc_mismatch_hot) | <= 250 e- | | | 190.4..191.3 | extracted |
| the same from the state that a power-up leaves, byp at VDDA (noise_powerup, project row enc_powerup_hot) | <= 250 e- | | | 190.4..191.3 | extracted |
| peak charge gain (pulse.gain_mv_fc) | >= 30 mV/fC | 51.5 | 46.8 | 54.5 | extracted |
| peaking time (pulse.peaking_ns) | 80..400 ns | 206 | 258 | 164 | extracted |
| linearity 0.5 fC and 1..8 fC in 1 fC steps (linearity.inl_pct) | <= 2 % | 0.079 | 0.011 | 0.23 | extracted |
| injector against current pulse at 2 fC (inject.gain_error_pct) | <= 5 % | 0.005 | 0.065 | 0.005 | extracted |
| loop phase margin, 1 pF detector (loop.pm_deg) | >= 55 deg | 80.5 | 80.8 | 82.7 | extracted |
| idle power, both supplies (power.p_mw) | <= 0.6 mW at tt | 0.325 | | | extracted |
| model's S-curve width against the ENC (model.width_error_pct) | <= 15 % | 8.9 | 8.5 | 7.8 | model |
| whole channel with the sequencer, miscounts (channel.miscounts) | 0 | 0 | 0 | 0 | extracted |
| the same with mismatch, 10 fixed-seed samples | 0 at tt | 0 (all 10) | | | extracted |
| start-up settling, Iref and baseline, 5 runs (startup.settle_us) | <= 20 us | 0..8.9 | 0..12.4 | 0..9.7 | extracted |
| the same on a 10 ms ramp (startup_slow.settle_us, project row) | <= 20 us | 0 | 0 | 0 | extracted |
| bypass opening after the 10 ms ramp's end (startup_slow.open_us, project row) | >= 0 us | 386 | 479 | 203 | extracted |
| output excursion at the matrix's digital edges (supply.excursion_mv, project row) | <= 2.5 mV | 1.36 | 1.47 | 1.49 | extracted |
| pre-charge switch's leakage at `in` (precharge.iin_pa, project row) | <= 5 pA | 0.001 | 0.0007 | 0.29 | extracted |
| threshold spread at one vth, sigma of 30 samples (dispersion.thr_e, project row) | <= 250 e- | 218 | | | extracted |
| sequencer bench / unknown outputs after reset (seqsim) | 0 / 0 | 0 / 0 | | | RTL, Icarus |
| routed violations; setup / hold slack slow, fast (seqflow) | 0; >= 0 ns | 0; 1.01 / 0.91, 5.29 / 0.09 | | | routed, sky130hd |

The model's figures: S-curve width 161.1 / 148.7 / 175.9 e- against the ENC of 176.9 / 162.5 / 190.8 e-; its
pulse gain within 0.26 / 0.08 / 1.00 % of the transistors'. The untrimmed threshold dispersion's terms at tt
(doc/dispersion.md, the same run): 218 e- of mismatch in this draw (its 30-sample sigma moves by ~13 % with
every change of the netlist: 277, 242, 265, 233 and 218 e- in the last five draws), 2434 e- a nA of leakage
spread, 121.4 e- a mV of VSSA against the threshold line's reference, and in the supply bench's floor plan 935
e- from the near to the far pixel of a column; the datasheet says what a matrix's grid must hold.
The planted faults are caught: a logic slip (logic_bench), a start-up sense left open (startup_off), CL drawn a
tenth of its width (model_width), and a bridge MIM's plate left off `in` in the feedback's layout (LVS of
signoff/feedback.toml).

Drawn blocks (signoff/csa.toml, feedback.toml, injector.toml; each SIGNOFF PASS): DRC clean in KLayout and
Magic, LVS matched; areas 3057 um^2 (CSA, its load at twice the unit's W/L and its lvt PMOS cascode twice as
wide, R28), 3848 um^2 (feedback), 327 um^2 (injector). The crossings of the ranges that CI leaves out, the
supplies apart and the xhigh_po temperature coefficient among them, are in doc/crossings.md (`make crossings` at
a167b35): every row met at every crossing, the 10 ms ramp at ss_cold_rclow and linearity at 85 C and 1.62 V (row
linearity_hot_low, at most 1.52 %) included. The records too long for CI are from the circuit of b7b57c6:
doc/linearity.md (`make linearity` at 4a6b476), doc/scurves.md (`make scurves` at 4985e5b) and the datasheet's
plots (`make plots` at ebe45f6). a167b35 changed only the bias block's start-up network (R29), and the channel
at rest reads the same: gain, peaking, linearity and ENC at every crossing are the same at a167b35 as at
4a6b476.

Open (the whole list is signoff/pending, which CI prints): the stretch ENC of 150 e- (missed at every
corner); Magic's second count of each MIM's plates in every extracted figure (a 'tool:' row; the tester's
Cinj in the datasheet is the kit model's, `make mim`).

## Set-up and use

The project needs the `signoff` command (the project's sign-off, installed on the machine) besides ngspice 45,
Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, Magic, Netgen, KLayout and the
sky130A kit under $PDK_ROOT; Python 3 with numpy and pytest (installed by .ci/setup), and matplotlib for
`make plots` only. Only a last line `SIGNOFF PASS` is signed off; `SIGNOFF
OPEN` means that everything that failed is on the pending list.

On a fresh machine, from the project's root:

    bash .ci/setup && make channel    # the main job: the whole channel at typical, printing the hit counts
    bash .ci/run                      # the tests: set-up, then `make test`

`make test` is the test command: the drawn blocks (`make layout`), the unit tests of the benches' measurement
code (`python3 -m pytest -q tests`), then `signoff run` whole on every configuration in signoff/: channel.toml
(every row of the specification on the channel) and csa.toml, feedback.toml, injector.toml (each drawn block's
DRC, LVS and one row of its own). While designing, run one bench at one corner: `signoff sim
signoff/channel.toml BENCH --corner tt`. `make seqsim` runs the sequencer's own bench in Icarus and `make
seqflow` its stock OpenROAD flow; `make model` the model bench at the three CI corners; `make scurve` writes
the sequencer bench's S-curve (rtl/tb_scurve.svh) from the model at tt; `make dispersion` writes
doc/dispersion.md and `python3 doc/datasheet.py build/signoff/channel COMMIT DATE` the datasheet's rows
table, both from a `make test` run; `make plots` the datasheet's plots; `make scurves` (doc/scurves.md: the
model's S-curves over the threshold range) and `make linearity` (doc/linearity.md: linearity on a dense
charge grid) write the records too long for CI; `make nodesets` regenerates the
benches' operating-point starting points after a circuit change (channel runs at the three CI corners and at
tt, 1.8 V, -40 and 85 C; each start follows the corner's vdd, vddd and temp_c); `make crossings` runs the
crossings of the ranges that CI leaves out and writes doc/crossings.md; `make mim` prints the capacitance that
Magic's extraction counts beside a lone MIM of each drawn size (design review R19). Every target that
simulates builds the sequencer and the drawn blocks first.

## Layout of the repository

- cells/: one block a file (bias, csa, feedback, injector, disc, decap), the top level channel.spice and
  wireloads.spice.
- layout/: csa.tcl, feedback.tcl, injector.tcl (Magic, run by `make layout` into build/layout/CELL.gds, never
  committed), draw.tcl (the drawing words they share), mim_excess.tcl and .py (`make mim`) and the scripts of
  the layout pictures.
- benches/: plain ngspice decks, one a bench; dut.spice (the channel under test as the whole-channel benches
  place it: VDDA from {vdd}, VDDD from {vddd}, the detector on its own far electrode); detector.spice (1 pF, 1
  nA diode with eg = xti = 0) and fixture.spice (tester levels and threshold through their source impedances);
  measure.py turns each deck's data into its figures; nodeset*.spice are generated starting points for operating
  points (nodeset.py, from the runs of nodesets.toml); noise.spice and noise_powerup.spice (ENC from those
  starting points and from the state that a power-up leaves in the bias block, on one body, noise_enc.spice);
  dispersion.spice (the threshold in electrons at one vth, per mismatch sample); supply.spice (the matrix's
  digital edges through the supplies' grid); startup.spice and startup_slow.spice (start-up from ramps of 10 us,
  1 ms and 10 ms, dips and the core's PMOS gate held at the supply for 1 us); precharge.spice (the pre-charge
  switch's leakage); csa_gain.spice and injector.spice (the drawn blocks' own rows); crossings.toml and
  crossings.py (`make crossings`); records.toml and linearity_full.spice (`make linearity`).
- rtl/: tm_sequencer.sv, the d_cosim wrapper tm_cosim.sv, the self-checking bench tb_tm_sequencer.sv and its
  S-curve tb_scurve.svh (generated by `make scurve`).
- model/: the channel's model (loop.py the closed loop from two-ports, noise.py the seeded series with the
  .noise spectrum, disc.py the fitted discriminator, scurve.py the erf fit, run.py the `model` bench with its
  decks in model/decks/; dispersion.py and svh.py write doc/dispersion.md and rtl/tb_scurve.svh; mim_scale.py
  the extraction's MIM excess in gain and peaking).
- flow/: seqflow.sh with config.mk, constraint.sdc and corner_slack.tcl (the sequencer through the stock
  flow) and reports.py (its figures).
- signoff/: channel.toml (cells, layouts, benches, project rows, faults), the locked channel.limits.toml, the
  drawn blocks' csa.toml, feedback.toml and injector.toml, and pending.
- tests/: unit tests of the measurement code, the model, the flow's report reader, the docs' generators, the
  starting points, make mim and the Makefile; cases/ (a d_cosim smoke deck, flow report excerpts); faults/
  (planted test bugs).
- doc/: datasheet.md (its rows table by datasheet.py, its plots by plots.py); design_review.rst (every finding
  of the design reviews, its fix and the run that shows it); design.md (derivations behind the sizes);
  failures.md (design failures met, their causes and fixes); generated records: crossings.md (`make
  crossings`), dispersion.md, scurves.md, linearity.md; the layout pictures.
