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
block and the discriminator are simulated from their hand-written SPICE (schematic). The Python model, the
sequencer's flow and the datasheet are still to come (signoff/pending).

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
routes between blocks, which no layout draws yet); the benches include it. Layouts: docs/layout_csa.png,
docs/layout_feedback.png, docs/injector_layout.png (made by layout/png.py and layout/injector_png.py).

## Results

From `signoff run signoff/channel.toml` on 2026-12-25 (the last whole run before this commit), on the
schematics (hand-written SPICE with junction areas and estimated wire loads; nothing extracted yet). Corners:
tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, res and cap high), ff_hot (1.98 V, 85 C, res and cap low).

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| ENC at 1 pF, 1 nA (noise.enc_e) | <= 250 e- (stretch 150) | 177 | 161 | 193 | schematic |
| peak charge gain (pulse.gain_mv_fc) | >= 30 mV/fC | 53.5 | 48.6 | 57.0 | schematic |
| peaking time (pulse.peaking_ns) | 80..400 ns | 178 | 228 | 139 | schematic |
| linearity 0.5..8 fC (linearity.inl_pct) | <= 2 % | 0.05 | 0.05 | 0.16 | schematic |
| injector against current pulse at 2 fC (inject.gain_error_pct) | <= 5 % | 0.03 | 0.17 | 0.03 | schematic |
| loop phase margin, 1 pF detector (loop.pm_deg) | >= 55 deg | 80.1 | 79.6 | 82.2 | schematic |
| idle power (power.p_mw) | <= 0.6 mW at tt | 0.268 | | | schematic |
| whole channel with the sequencer, miscounts (channel.miscounts) | 0 | 0 | 0 | 0 | schematic |
| the same with mismatch, 10 fixed-seed samples | 0 at tt | 0 (all 10) | | | schematic |
| start-up settling (startup.settle_us) | <= 20 us | 0 | 0 | 0 | schematic |
| reference current after start-up (startup.ibias_ua) | >= 1 uA | 5.03 | 3.50 | 7.13 | schematic |
| sequencer bench failures / unknown outputs after reset (seqsim) | 0 / 0 | 0 / 0 | | | RTL, Icarus |
| feedback noise against 4kT Re Z (rcheck, project row) | within 2 % | -0.0002 | -0.0003 | -0.0002 | schematic |
| start-up current once alive (startup.isu_na, project row) | < 1 nA | 0.007 | 0.005 | 0.017 | schematic |
| rebound under the next injection (channel.peak_spread_pct, project row) | <= 1 % | 0.001 | 0.014 | 0.0001 | schematic |
| threshold range 0.5 and 3 fC, wrong decisions (threshold.range_miss, project row) | 0 | 0 | 0 | 0 | schematic |
| discriminator hysteresis (disc.hyst_mv, worst of 3 levels, project row) | 5..10 mV | 6.4..8.3 | 6.1..7.7 | 5.7..8.3 | schematic |
| discriminator delay (disc.tpd_ns, worst of 3 levels, project row) | <= 100 ns | 37.9 | 56.2 | 35.7 | schematic |

Not met or not built (the whole list is signoff/pending, which CI prints): the stretch ENC of 150 e- (missed
at every corner), the model's agreement row, the sequencer's routed flow and its four slacks, the drawn CSA,
feedback and injector with their extracted rows, the crossings record and the datasheet.

## Set-up and use

The project needs the `signoff` command (the project's sign-off, installed on the machine) besides ngspice 45,
Icarus Verilog, Magic, Netgen, KLayout and the sky130A kit under $PDK_ROOT. Only a last line `SIGNOFF PASS` is signed off; `SIGNOFF
OPEN` means that everything that failed is on the pending list.

On a fresh machine, from the project's root:

    bash .ci/setup && make channel    # the main job: the whole channel at typical, printing the hit counts
    bash .ci/run                      # the tests: set-up, then `make test`

`make test` is the test command: the drawn blocks (`make layout`), the unit tests of the benches' measurement
code (`python3 -m pytest -q tests`), then `signoff run` whole on every configuration in signoff/: channel.toml
(every row of the specification on the channel) and csa.toml, feedback.toml, injector.toml (each drawn block's
DRC, LVS and one row of its own). While designing, run one bench at one corner: `signoff sim
signoff/channel.toml BENCH --corner tt`. `make seqsim` runs the sequencer's own bench in Icarus; `make
nodesets` regenerates the benches' operating-point starting points after a circuit change; `make crossings`
runs the crossings of the ranges that CI leaves out and writes docs/crossings.md.

## Layout of the repository

- cells/: one block a file (bias, csa, feedback, injector, disc), the top level channel.spice and wireloads.spice.
- layout/: csa.tcl, feedback.tcl, injector.tcl (Magic, run by `make layout` into build/layout/CELL.gds, never
  committed) and the scripts of the layout pictures.
- benches/: plain ngspice decks, one a bench; dut.spice (the channel under test as the whole-channel benches
  place it); detector.spice (1 pF, 1 nA diode with eg = xti = 0) and
  fixture.spice (tester levels and threshold through their source impedances); measure.py turns each deck's
  data into its figures; nodeset*.spice are generated starting points for operating points (nodeset.py);
  dispersion.spice (the threshold in electrons at one vth, per mismatch sample); csa_gain.spice and
  injector.spice (the drawn blocks' own rows); crossings.toml and crossings.py (`make crossings`).
- rtl/: tm_sequencer.sv, the d_cosim wrapper tm_cosim.sv, the self-checking bench tb_tm_sequencer.sv.
- signoff/: channel.toml (cells, layouts, benches, project rows, faults), the locked channel.limits.toml, the
  drawn blocks' csa.toml, feedback.toml and injector.toml, and pending.
- tests/: unit tests of the measurement code; cases/ (a d_cosim smoke deck); faults/ (planted test bugs).
- docs/: review.md (the design review's findings and the runs that show them), failures.md (design failures
  met, their causes and fixes), crossings.md (generated by `make crossings`), the layout pictures. doc/design_review.rst: cases of the second review of the plan.
