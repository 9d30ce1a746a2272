# huaca-preamp: build and test entry points.
#   make            build what the benches need (the sequencer for ngspice's d_cosim)
#   make channel    the main job: the whole channel at typical, printing the hit counts
#   make test       the measurement code's unit tests, then the whole sign-off (last line: SIGNOFF ...)
#   make seqsim     the sequencer's own self-checking bench in Icarus
#   make seqflow    the sequencer through the stock OpenROAD flow on sky130hd (flow/seqflow.sh), slacks at slow and fast
#   make model      the model bench at the three CI corners (model/: .noise -> S-curve, width against ENC)
#   make scurve     rtl/tb_scurve.svh, the sequencer bench's S-curve, from the model bench at tt
#   make dispersion doc/dispersion.md: the untrimmed threshold dispersion (mismatch, leakage, ground) after make test
#   make scurves    doc/scurves.md: the model's S-curves at tt, ss_cold, ff_hot over the threshold range (0.5..3 fC)
#   make linearity  doc/linearity.md: the linearity measurement on a dense grid of charges, 0.25..16 fC
#   make plots      the datasheet's plots (doc/plots.py -> doc/plot_*.png, doc/plots.txt) from pulse, noise and model runs
#   make nodesets   regenerate the benches' operating-point starting points from channel runs at five corners
#   make crossings  the crossings of the ranges outside CI (benches/crossings.py -> doc/crossings.md)
#   make layout     the drawn blocks, from their Magic scripts (layout/CELL.tcl -> build/layout/CELL.gds)
#   make mim        the capacitance that Magic extracts beside a lone MIM of each drawn size (layout/mim_excess.py)

IVERILOG ?= iverilog
VVP      ?= vvp
PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIG   := signoff/channel.toml

RTL := rtl/tm_sequencer.sv

# Drawn blocks: one Magic script each, run from the project's root; each writes build/layout/CELL.gds.
# layout/draw.tcl holds the drawing words that the scripts share; layout/mim_excess.tcl is make mim's, not a block.
MAGIC   ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT  := $(patsubst layout/%.tcl,build/layout/%.gds,$(filter-out layout/draw.tcl layout/mim_excess.tcl,$(wildcard layout/*.tcl)))

all: rtl layout

# Every target that simulates builds what the simulations take first: the sequencer for d_cosim (rtl) and the
# drawn blocks (layout), whose extracted netlists signoff/channel.toml simulates (tests/test_makefile.py).

rtl: build/rtl/tm_cosim.vvp

build/rtl/tm_cosim.vvp: rtl/tm_cosim.sv $(RTL)
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ rtl/tm_cosim.sv $(RTL)

build/rtl/tb_tm_sequencer.vvp: rtl/tb_tm_sequencer.sv rtl/tb_scurve.svh $(RTL)
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ rtl/tb_tm_sequencer.sv $(RTL)

NODESET_RUNS := $(foreach c,tt ss_cold ff_hot tt_cold tt_hot,build/nodesets/spec/channel/$(c)/run.log)

nodesets: rtl layout
	$(SIGNOFF) sim benches/nodesets.toml channel --corner tt,ss_cold,ff_hot,tt_cold,tt_hot --samples 0 -j 5 --out build/nodesets
	$(PYTHON) benches/nodeset.py $(NODESET_RUNS) > benches/nodeset.spice
	$(PYTHON) benches/nodeset.py --blocks $(NODESET_RUNS) > benches/nodeset_blocks.spice
	$(PYTHON) benches/nodeset.py --bias $(NODESET_RUNS) > benches/nodeset_bias.spice
	$(PYTHON) benches/nodeset.py --replicas $(NODESET_RUNS) > benches/nodeset_replicas.spice

layout: $(LAYOUT)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/layout/$*.log 2>&1 || (tail -30 build/layout/$*.log; exit 1)
	test -s $@

# A lone generator MIM of each size the blocks draw, extracted as signoff extracts them, against the kit's model.
mim:
	MAGIC=$(MAGIC) $(PYTHON) layout/mim_excess.py build/mim

seqsim: build/rtl/tb_tm_sequencer.vvp
	$(VVP) -n $<

model: rtl layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt,ss_cold,ff_hot --samples 0

MODEL_TT := build/signoff/channel.sim.model/spec/model/tt/command.log

scurve: rtl layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0
	$(PYTHON) -m model.svh $(MODEL_TT) $$(git rev-parse --short HEAD) > build/tb_scurve.svh
	mv build/tb_scurve.svh rtl/tb_scurve.svh

# From the dispersion bench's 30 mismatch samples, the model and the supply bench at tt of a whole sign-off run (make test).
RUN ?= build/signoff/channel
dispersion:
	$(PYTHON) -m model.dispersion $(RUN) $$(git rev-parse --short HEAD) > build/dispersion.md
	mv build/dispersion.md doc/dispersion.md

seqflow:
	flow/seqflow.sh build/seqflow

# The model's S-curves over the threshold range, 0.5..3 fC over the baseline (project row threshold_range):
# the model bench at each corner and threshold into doc/scurves.md (model/scurves.py). The thresholds are
# fixed mV over the baseline, from 0.5 fC at ss_cold's gain (47.6 mV/fC) to 3 fC at ff_hot's (55.3 mV/fC),
# with CI's 60 mV. Runs that fail are recorded; the target exits non-zero after the record if signoff sim did.
SCURVE_CORNERS := tt,ss_cold,ff_hot
SCURVE_VTH_MV  := 24,60,95,130,166

scurves: rtl layout
	status=0; $(SIGNOFF) sim $(CONFIG) model --corner $(SCURVE_CORNERS) --samples 0 --at vth_mv=$(SCURVE_VTH_MV) -j 2 || status=$$?; \
	$(PYTHON) -m model.scurves build/signoff/channel.sim.model $$(git describe --always --dirty) $(SCURVE_CORNERS) $(SCURVE_VTH_MV) doc/scurves.md && exit $$status

# The linearity bench's measurement on a dense grid of charges, 0.25 to 16 fC (benches/linearity_full.spice),
# outside CI (benches/records.toml), at the CI corners and the crossing ss_cold_rclow of benches/crossings.toml;
# writes doc/linearity.md (benches/linearity_record.py), a failed corner recorded as failed.
LINEARITY_CORNERS := tt,ss_cold,ff_hot,ss_cold_rclow

linearity: rtl layout
	mkdir -p build
	-$(SIGNOFF) sim benches/records.toml linearity_full --corner $(LINEARITY_CORNERS) --samples 0 -j 2 --out build/linearity > build/linearity.log 2>&1
	$(PYTHON) benches/linearity_record.py build/linearity.log build/linearity $(LINEARITY_CORNERS) $$(git rev-parse --short HEAD)

plots: rtl layout
	$(SIGNOFF) sim $(CONFIG) pulse noise --corner tt,ss_cold,ff_hot --samples 0
	$(SIGNOFF) sim $(CONFIG) model --corner tt,ss_cold,ff_hot --samples 0
	$(PYTHON) doc/plots.py

unit:
	$(PYTHON) -m pytest -q tests

channel: rtl layout
	$(SIGNOFF) sim $(CONFIG) channel --corner tt --samples 0
	@cat build/signoff/channel.sim.channel/spec/channel/tt/post.log

# Every configuration in signoff/ (the channel, and one of kind analog for each drawn block), whole.
CONFIGS := $(CONFIG) $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))

test: rtl layout unit
	set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; $(SIGNOFF) run $$config; done

# The crossings of the ranges that CI leaves out, outside CI; writes doc/crossings.md, misses and failed
# runs included.
crossings: rtl layout
	$(PYTHON) benches/crossings.py -j 6

.PHONY: all rtl nodesets layout mim seqsim seqflow model scurve scurves linearity dispersion plots unit channel test crossings
