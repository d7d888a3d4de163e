# ------------------------------------------------------------------
# Makefile   Coeda build, benches and sign-off
# ------------------------------------------------------------------

SHELL   := /bin/bash
# A bench run piped into tee must still fail the target when the run fails.
.SHELLFLAGS := -o pipefail -c
CONFIG  := signoff/coeda.toml
SIM     := signoff sim $(CONFIG)
SEQ     := build/seq/coeda_seq.spice
COSIM   := build/seq/coeda_seq.vvp
SEQ12   := build/seq12/coeda12_seq.spice
COSIM12 := build/seq12/coeda12_seq.vvp
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
LADDER  := build/layout/coeda_ladder.gds
OPAMP   := build/layout/coeda_opamp.gds
BIAS    := build/layout/coeda_bias.gds
DRV     := build/layout/coeda_drv.gds
TMUX    := build/layout/coeda_tmux.gds
MACRO   := build/layout/coeda.gds
BLOCKS  := $(LADDER) $(OPAMP) $(BIAS) $(DRV) $(TMUX) build/layout/coeda_seq.gds
JOINED  := build/layout/coeda_ladder_joined.spice build/layout/coeda_opamp_joined.spice \
           build/layout/coeda_drv_joined.spice build/layout/coeda_joined.spice
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
RUNS    := build/signoff
PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all seq seq12 gds layout core opamp bias drv tmux macro typ function_tt sweep_tt corners mc testmode model noise plots test check clean \
        typ12 refs12 corners12 mc12 testmode12 noise12 plots12

all: seq seq12 layout

# ------------------------------------------------------------------
# Sources to netlists
# ------------------------------------------------------------------

seq: $(SEQ) $(COSIM)

# The routed sequencer with its extracted wire loads, and its gate-level
# netlist for the long test-mode run, from the OpenROAD flow in build/flow
$(SEQ): rtl/coeda_seq.sv $(wildcard flow/*)
	bash flow/run.sh
	mkdir -p build/seq
	cp build/flow/coeda_seq.spice $@
	cp build/flow/coeda_seq_lvs.spice build/seq/coeda_seq_lvs.spice
	cp build/flow/results/sky130hd/coeda_seq/base/6_final.v build/seq/coeda_seq.v

# The same routed block for d_cosim, in Icarus with the kit's cell models
$(COSIM): $(SEQ) tb/coeda_seq_cosim.sv
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s coeda_seq_cosim -o $@ tb/coeda_seq_cosim.sv \
	  build/seq/coeda_seq.v $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v

seq12: $(SEQ12) $(COSIM12)

# The 12-bit sequencer, routed in build/flow12
$(SEQ12): rtl/coeda_seq.sv rtl/coeda12_seq.sv $(wildcard flow/*)
	bash flow/run.sh coeda12_seq
	mkdir -p build/seq12
	cp build/flow12/coeda12_seq.spice $@
	cp build/flow12/coeda12_seq_lvs.spice build/seq12/coeda12_seq_lvs.spice
	cp build/flow12/results/sky130hd/coeda12_seq/base/6_final.v build/seq12/coeda12_seq.v

# Its d_cosim build takes a start code (+start=N), which forces the
# routed counter flops listed in a generated include.
$(COSIM12): $(SEQ12) tb/coeda12_seq_cosim.sv scripts/start_code.py
	$(PYTHON) scripts/start_code.py build/seq12/coeda12_seq.v build/seq12/coeda12_seq_start.vh
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -I build/seq12 -s coeda12_seq_cosim -o $@ \
	  tb/coeda12_seq_cosim.sv build/seq12/coeda12_seq.v \
	  $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v

gds: $(LADDER) $(OPAMP) $(BIAS) $(DRV) $(TMUX)

layout: gds $(MACRO) $(JOINED)

# The routed sequencer's GDS, as the flow wrote it with the netlist above
build/layout/coeda_seq.gds: $(SEQ)
	mkdir -p build/layout
	cp build/flow/results/sky130hd/coeda_seq/base/6_final.gds $@

# Magic exits with 0 when its script stops on an error, so the old GDS
# is removed first and the target fails unless a new one was written.
build/layout/%.gds: layout/%.tcl
	rm -f $@
	$(MAGIC) $< < /dev/null
	test -s $@

# The top level places the blocks as drawn and the sequencer as routed,
# at their pins' positions, and writes the macro's LEF beside its GDS.
build/layout/coeda_pins.tcl: $(BLOCKS) scripts/pins.py
	$(KLAYOUT_PYTHON) scripts/pins.py $@ $(BLOCKS)

$(MACRO): layout/coeda.tcl layout/draw.tcl build/layout/coeda_pins.tcl
	rm -f $@ build/layout/coeda.lef
	$(MAGIC) $< < /dev/null
	test -s $@ && test -s build/layout/coeda.lef

# The netlists that the whole-macro benches simulate: signoff's extraction
# of a drawn block, with each transistor's fingers joined into one device.
EXTRACT_CONFIG_coeda_ladder := signoff/core.toml
EXTRACT_CONFIG_coeda_opamp  := signoff/opamp.toml
EXTRACT_CONFIG_coeda_drv    := signoff/drv.toml
EXTRACT_CONFIG_coeda        := signoff/macro.toml

# The macro's configuration names the joined netlist as its extraction,
# which does not exist yet when it is made.
EXTRACT_FLAGS_coeda         := -D joined=

build/layout/%_joined.spice: build/layout/%.gds scripts/join_fingers.py
	rm -f build/extracted/$*.spice
	signoff extract $(EXTRACT_FLAGS_$*) $(EXTRACT_CONFIG_$*) $*
	$(PYTHON) scripts/join_fingers.py build/extracted/$*.spice $@

# ------------------------------------------------------------------
# Bench runs, through the sign-off command
# ------------------------------------------------------------------

typ: function_tt sweep_tt

function_tt: seq layout
	mkdir -p out
	$(SIM) function --corner tt | tee out/function_tt.log

# The tt sweep, which plots needs too.
sweep_tt: seq layout
	mkdir -p out
	$(SIM) sweep --corner tt --samples 0 | tee out/sweep_tt.log
	cp $(RUNS)/coeda.sim.sweep/spec/sweep/tt/sweep.csv out/sweep_tt.csv
	$(PYTHON) -m coeda.lin out/sweep_tt.csv

corners: seq layout
	mkdir -p out
	$(SIM) sweep --corner tt,ss,ff --samples 0 | tee out/sweep_corners.log
	for corner in tt ss ff; do \
	  cp $(RUNS)/coeda.sim.sweep/spec/sweep/$$corner/sweep.csv out/sweep_$$corner.csv; \
	done

# Mismatch outside CI: 300 samples at tt, 30 each at ss and ff
MC_SAMPLES := tt:300 ss:30 ff:30

mc: seq layout
	mkdir -p out
	for run in $(MC_SAMPLES); do \
	  corner=$${run%%:*}; samples=$${run##*:}; \
	  $(SIM) sweep --corner $$corner --samples $$samples --out build/mc-$$corner \
	    | tee out/mc_$$corner.log || exit 1; \
	  $(PYTHON) -m coeda.mcstats build/mc-$$corner/spec/sweep/$${corner}_sample_* | tee out/mc_$$corner.txt || exit 1; \
	done

testmode: seq layout
	mkdir -p out
	$(SIM) testmode --corner tt | tee out/testmode_tt.log
	cp $(RUNS)/coeda.sim.testmode/spec/testmode/tt/testmode.csv out/testmode_tt.csv

# The model's figures come from the Verilog-A model, with its parameters
# from block runs on transistors at the same corner.
model: seq layout
	mkdir -p out
	$(SIM) model --corner tt | tee out/model_tt.log
	cp $(RUNS)/coeda.sim.model/spec/model/tt/sine.csv out/sine.csv
	$(PYTHON) -m coeda.enob out/sine.csv

# ------------------------------------------------------------------
# 12-bit runs, through the sign-off command
# ------------------------------------------------------------------

SIM12 := signoff sim signoff/coeda12.toml

# CI reads both sides of every transition of bit 4 or above and the
# single-bit codes; these targets sweep all 4096 codes.
typ12: seq12 layout
	mkdir -p out
	$(SIM12) sweep12 --corner tt --samples 0 | tee out/sweep12_tt.log

# The network's references through 20 ohm, as the 8-bit's benches feed them
refs12: seq12 layout
	mkdir -p out
	COEDA12_SOURCE_OHMS=20 $(SIM12) sweep12 --corner tt --samples 0 | tee out/sweep12_tt_20ohm.log

corners12: seq12 layout
	mkdir -p out
	COEDA12_CODES=all $(SIM12) sweep12 --corner tt,ss,ff --samples 0 | tee out/sweep12_corners.log
	for corner in tt ss ff; do \
	  cp $(RUNS)/coeda12.sim.sweep12/spec/sweep12/$$corner/sweep12.csv out/sweep12_$$corner.csv; \
	done

mc12: seq12 layout
	mkdir -p out
	COEDA12_CODES=all $(SIM12) sweep12 --corner tt --samples 300 --out build/mc12-tt | tee out/mc12_tt.log
	$(PYTHON) -m coeda.mcstats --bits 12 build/mc12-tt/spec/sweep12/tt_sample_* | tee out/mc12_tt.txt

# All 4096 codes of the test at tt, in eight stretches of 512
testmode12: seq12 layout
	mkdir -p out
	for chunk in 0 1 2 3 4 5 6 7; do \
	  COEDA12_TESTMODE=chunk$$chunk $(SIM12) testmode12 --corner tt | tee out/testmode12_chunk$$chunk.log || exit 1; \
	  cp $(RUNS)/coeda12.sim.testmode12/spec/testmode12/tt/testmode12.csv out/testmode12_chunk$$chunk.csv || exit 1; \
	done

# The 12-bit's curves, from the sweep at three corners and the step at tt
plots12: corners12
	$(SIM12) step12 --corner tt | tee out/step12_tt.log
	cp $(RUNS)/coeda12.sim.step12/spec/step12/tt/step12.txt out/step12_tt.txt
	$(PYTHON) scripts/plots.py --bits 12

# Output noise at codes 0, 2048 and 4095, an estimate from .noise
noise12: seq12 layout
	mkdir -p out
	$(SIM12) noise12 --corner tt,ss | tee out/noise12.log

# Output noise at codes 0, 128 and 255, an estimate from .noise
noise: layout
	mkdir -p out
	$(SIM) noise --corner tt,ss | tee out/noise.log

# Every plotted run is at tt except the linearity, which takes all three corners.
PLOT_RUNS := wakeup:wakeup.txt wakezero:wakezero.txt step:step.txt stability:loop_0.48.txt

plots: corners testmode layout
	for run in $(PLOT_RUNS); do \
	  bench=$${run%%:*}; record=$${run##*:}; \
	  $(SIM) $$bench --corner tt | tee out/$${bench}_tt.log || exit 1; \
	  cp $(RUNS)/coeda.sim.$$bench/spec/$$bench/tt/$$record out/$${bench}_tt.txt || exit 1; \
	done
	$(PYTHON) scripts/plots.py
	for cell in coeda coeda_ladder coeda_opamp coeda_bias; do \
	  $(KLAYOUT_PYTHON) scripts/layout_png.py $$cell || exit 1; \
	done

# ------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

core: layout
	signoff run signoff/core.toml

opamp: layout
	signoff run signoff/opamp.toml

bias: layout
	signoff run signoff/bias.toml

drv: layout
	signoff run signoff/drv.toml

tmux: layout
	signoff run signoff/tmux.toml

macro: layout
	signoff run signoff/macro.toml

# On four cores or more the flow, the layouts and the tests build side
# by side, and the configurations run side by side, each on every core,
# since the blocks' DRC and LVS are single-threaded and fit beside the
# macro's benches. signoff/coeda.toml takes longest, so the others run at
# a lower priority. On fewer cores everything runs one after the other,
# so that no long bench shares its core and nears its time-out.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check:
	if [ "$$(nproc)" -ge 4 ]; then $(MAKE) -j4 seq seq12 layout test; else $(MAKE) seq seq12 layout test; fi
	cat signoff/pending
	status=0; pids=""; \
	for config in $(CONFIGS); do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  if [ "$$(nproc)" -ge 4 ] && [ $$config = $(CONFIG) ]; then \
	    signoff run $$config > $$log 2>&1 & pids="$$pids $$!"; \
	  elif [ "$$(nproc)" -ge 4 ]; then \
	    nice -n 5 signoff run $$config > $$log 2>&1 & pids="$$pids $$!"; \
	  else \
	    signoff run $$config > $$log 2>&1 || status=1; \
	  fi; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do tail -n 40 build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

clean:
	rm -rf build out
