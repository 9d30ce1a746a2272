# huaca-preamp

The charge-sensitive readout channel of one pixel of an X-ray imaging sensor, on SKY130 (sky130A) at 1.8 V
(1.62..1.98 V, -40..85 C): a cascoded CSA that shapes in itself (CR-RC from its own loop pole and its Rf-Cf
feedback), an Rf-Cf network of eight compensated res_xhigh_po / MIM sections, a beta-multiplier bias with a
current-sensing start-up, a test-charge injector, a continuous-time discriminator with hysteresis, and a
SystemVerilog test-mode sequencer that fires injections and counts hits. The bias resistor Rb is the same
0.35 um res_xhigh_po as the feedback segments and the CSA's input device is 20 copies of the bias block's
reference NMOS at its current density, so gm tracks 1/Rb and the rise and decay time constants track.

The CSA, the feedback network and the injector are drawn in Magic from the kit's device generators
(layout/, one script a block), pass DRC (KLayout and Magic) and LVS in their own sign-off configurations
(signoff/csa.toml, feedback.toml, injector.toml), and every bench simulates their extracted netlists; the bias
block and the discriminator are simulated from their hand-written SPICE (schematic). A Python model (model/)
turns the channel's .noise spectrum into the tester's S-curve through the loop's own two-ports and a
discriminator fitted to transistor transients, and its width is held to the ENC (row model_width). The
sequencer goes through the stock OpenROAD flow on sky130hd at the kit's slow and fast Liberty with a 5 %
derate (flow/). doc/datasheet.md is the datasheet.

## Block diagram

```
                 VDD 1.62..1.98 V
   bias (cells/bias.spice) --- vbp, vcasp, vcasn (RC-filtered) --- vbd ----------------------+
                                  |                                                          |
                +--[R1||C1]--[R2||C2]-- ... --[R8||C8]--+  feedback (cells/feedback.spice)   |
                |  8 x (2.5 MOhm xhigh_po || 160 fF MIM) |                                   v
 detector  -----+---in--[ CSA (cells/csa.spice): NMOS in, NMOS cascode, PMOS cascode, 1 pF CL ]--out--[ disc ]--hit--+
 1 pF, 1 nA     |                                                                       ^ vth                      |
 (bench)        +--cin--[ injector (cells/injector.spice): 10 fF MIM, far plate vhi / vlo by TGs ]        |                      |
                                                    ^ sel_lo                                              |                      |
                                                    +------------------ tm_sequencer (rtl/) <------------+----------------------+
                                                                         clk, start, n_inj, t_high, t_low -> count, done, err_hit_open
```

cells/channel.spice is the top level (the five blocks and, from cells/wireloads.spice, estimated loads of the
routes between blocks, which no layout draws yet); the benches include it. Layouts: doc/layout_csa.png,
doc/layout_feedback.png, doc/injector_layout.png (made by layout/png.py and layout/injector_png.py).

## Results

From `bash .ci/run` on a clean clone of commit d7c5319 on 2026-12-25 (`signoff run signoff/channel.toml`:
SIGNOFF OPEN, every failure on the pending list; csa.toml, feedback.toml and injector.toml each SIGNOFF PASS).
doc/datasheet.md has every row at every corner (its table written from that run by doc/datasheet.py).
View: "extracted" means the CSA, the feedback and the injector simulated from their extracted layouts (Magic,
capacitance) with the bias block and the discriminator from their schematics, which is what
signoff/channel.toml simulates; signoff's report says so ("bias, disc: simulated from the SPICE netlist, with
no layout extracted"), and its row lines read "on the schematic" for that reason. Corners: tt (1.8 V, 27 C),
ss_cold (1.62 V, -40 C, res and cap high), ff_hot (1.98 V, 85 C, res and cap low).

| row | limit | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|---|
| ENC at 1 pF, 1 nA (noise.enc_e) | <= 250 e- (stretch 150) | 174 | 160 | 188 | extracted |
| peak charge gain (pulse.gain_mv_fc) | >= 30 mV/fC | 52.4 | 47.6 | 55.3 | extracted |
| peaking time (pulse.peaking_ns) | 80..400 ns | 205 | 258 | 163 | extracted |
| linearity 0.5..8 fC (linearity.inl_pct) | <= 2 % | 0.05 | 0.02 | 0.17 | extracted |
| injector against current pulse at 2 fC (inject.gain_error_pct) | <= 5 % | 0.03 | 0.30 | 0.02 | extracted |
| loop phase margin, 1 pF detector (loop.pm_deg) | >= 55 deg | 79.8 | 79.6 | 82.2 | extracted |
| idle power (power.p_mw) | <= 0.6 mW at tt | 0.314 | | | extracted |
| model's S-curve width against the ENC (model.width_error_pct) | <= 15 % | 8.4 | 8.6 | 8.3 | model |
| whole channel with the sequencer, miscounts (channel.miscounts) | 0 | 0 | 0 | 0 | extracted |
| the same with mismatch, 10 fixed-seed samples | 0 at tt | 0 (all 10) | | | extracted |
| start-up settling, Iref and baseline, 5 runs (startup.settle_us) | <= 20 us | 0..19.3 | 10.4..50.2 (missed) | 0..13.2 | extracted |
| threshold spread at one vth, sigma of 30 samples (dispersion.thr_e, project row) | <= 250 e- | 197 | | | extracted |
| sequencer bench / unknown outputs after reset (seqsim) | 0 / 0 | 0 / 0 | | | RTL, Icarus |
| routed violations; setup / hold slack slow, fast (seqflow) | 0; >= 0 ns | 0; 1.01 / 0.91, 5.29 / 0.09 | | | routed, sky130hd |

The model's figures: S-curve width 159.6 / 146.1 / 172.4 e- against the ENC of 174 / 160 / 188 e-; its pulse
gain within 0.3 / 0.1 / 1.0 % of the transistors'; the leakage term of the threshold dispersion 2394 / 3024 /
1936 e- per nA of leakage spread (doc/dispersion.md). The planted faults are caught: a logic slip
(logic_bench), a start-up sense left open (startup_off), CL drawn a tenth of its width (model_width, 16.8 %),
and a bridge MIM's plate left off `in` in the feedback's layout (LVS of signoff/feedback.toml).

Drawn blocks (signoff/csa.toml, feedback.toml, injector.toml; each SIGNOFF PASS): DRC clean in KLayout and
Magic, LVS matched; areas 2791 um^2 (CSA), 3848 um^2 (feedback), 196 um^2 (injector). The crossings of the
ranges that CI leaves out are in doc/crossings.md (`make crossings`), the records too long for CI in
doc/scurves.md and doc/linearity.md.

Not met (the whole list is signoff/pending, which CI prints): start-up settling at ss_cold once the CSA
baseline counts (R14); the stretch ENC of 150 e- (missed at every corner); at the crossing ff_cold_high the
channel benches are voided by an operating point's resistor-body error (doc/crossings.md).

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
benches' operating-point starting points after a circuit change; `make crossings` runs the crossings of the
ranges that CI leaves out and writes doc/crossings.md.

## Layout of the repository

- cells/: one block a file (bias, csa, feedback, injector, disc, decap), the top level channel.spice and wireloads.spice.
- layout/: csa.tcl, feedback.tcl, injector.tcl (Magic, run by `make layout` into build/layout/CELL.gds, never
  committed) and the scripts of the layout pictures.
- benches/: plain ngspice decks, one a bench; dut.spice (the channel under test as the whole-channel benches
  place it); detector.spice (1 pF, 1 nA diode with eg = xti = 0) and
  fixture.spice (tester levels and threshold through their source impedances); measure.py turns each deck's
  data into its figures; nodeset*.spice are generated starting points for operating points (nodeset.py);
  dispersion.spice (the threshold in electrons at one vth, per mismatch sample); csa_gain.spice and
  injector.spice (the drawn blocks' own rows); crossings.toml and crossings.py (`make crossings`).
- rtl/: tm_sequencer.sv, the d_cosim wrapper tm_cosim.sv, the self-checking bench tb_tm_sequencer.sv and its
  S-curve tb_scurve.svh (generated by `make scurve`).
- model/: the channel's model (loop.py the closed loop from two-ports, noise.py the seeded series with the
  .noise spectrum, disc.py the fitted discriminator, scurve.py the erf fit, run.py the `model` bench with its
  decks in model/decks/; dispersion.py and svh.py write doc/dispersion.md and rtl/tb_scurve.svh).
- flow/: seqflow.sh with config.mk, constraint.sdc and corner_slack.tcl (the sequencer through the stock
  flow) and reports.py (its figures).
- signoff/: channel.toml (cells, layouts, benches, project rows, faults), the locked channel.limits.toml, the
  drawn blocks' csa.toml, feedback.toml and injector.toml, and pending.
- tests/: unit tests of the measurement code, the model, the flow's report reader and the docs' generators;
  cases/ (a d_cosim smoke deck, flow report excerpts); faults/ (planted test bugs).
- doc/: datasheet.md (its rows table by datasheet.py, its plots by plots.py); generated records:
  dispersion.md, scurves.md, linearity.md;
  review.md (the design review's findings and the runs that show them), failures.md (design failures met,
  their causes and fixes), crossings.md (generated by `make crossings`), design_review.rst (cases of the
  second review of the plan), the layout pictures.
