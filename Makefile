# huaca-preamp: build and test entry points.
#   make            build what the benches need (the sequencer for ngspice's d_cosim)
#   make channel    the main job: the whole channel at typical, printing the hit counts
#   make test       the measurement code's unit tests, then the whole sign-off (last line: SIGNOFF ...)
#   make seqsim     the sequencer's own self-checking bench in Icarus

IVERILOG ?= iverilog
VVP      ?= vvp
PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIG   := signoff/channel.toml

RTL := rtl/tm_sequencer.sv

all: rtl

rtl: build/rtl/tm_cosim.vvp

build/rtl/tm_cosim.vvp: rtl/tm_cosim.sv $(RTL)
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ rtl/tm_cosim.sv $(RTL)

build/rtl/tb_tm_sequencer.vvp: rtl/tb_tm_sequencer.sv $(RTL)
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ rtl/tb_tm_sequencer.sv $(RTL)

seqsim: build/rtl/tb_tm_sequencer.vvp
	$(VVP) -n $<

unit:
	$(PYTHON) -m pytest -q tests

channel: rtl
	$(SIGNOFF) sim $(CONFIG) channel --corner tt --samples 0
	@cat build/signoff/channel.sim.channel/spec/channel/tt/post.log

test: rtl unit
	$(SIGNOFF) run $(CONFIG)

.PHONY: all rtl seqsim unit channel test
