SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/palmac.toml

CELLS := palmac_array palmac_wdrv palmac_ota palmac_bias palmac_cmfb palmac_comp palmac_clkgen
NETLISTS := $(CELLS:%=build/netlist/%.spice)
SYMBOLS := $(CELLS:%=cells/%.sym)
PATTERNS := dot mc inl column fire supply settle zero fixed near
DECKS := $(PATTERNS:%=benches/%.sp)

CORNER ?= tt
VDD ?=
TEMP ?=
N ?= 30

.PHONY: all netlists symbols decks rtl seq flow column mc test draw layout plot plots model sweep model-runs sweep-model clean
.DELETE_ON_ERROR:

all: netlists decks rtl draw

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(HOME)/.xschem build/netlist
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

symbols: $(SYMBOLS)

# make_symbol keeps a symbol that exists, so the old one goes first
cells/%.sym: cells/%.sch
	@mkdir -p $(HOME)/.xschem
	rm -f $@
	xschem -q -x --rcfile $(XSCHEMRC) --command 'xschem make_symbol; exit' $<
	@test -s $@ || { echo "xschem made no symbol for $<" >&2; exit 1; }

decks: $(DECKS)

benches/supply.sp: benches/patterns/supply.pattern tools/bench.tcl tools/pattern.tcl
	tclsh tools/bench.tcl $< $@ supply

benches/%.sp: benches/patterns/%.pattern tools/bench.tcl tools/pattern.tcl
	tclsh tools/bench.tcl $< $@

rtl: build/palmac_seq.vvp build/palmac_model_tb.vvp

build/palmac_seq.vvp: rtl/palmac_seq.sv rtl/palmac_seq_cosim.sv
	@mkdir -p build
	iverilog -g2012 -o $@ -s palmac_seq_cosim $^

build/palmac_seq_tb.vvp: rtl/palmac_seq.sv tb/palmac_seq_tb.sv
	@mkdir -p build
	iverilog -g2012 -o $@ -s palmac_seq_tb $^

build/palmac_seq_cosim_tb.vvp: rtl/palmac_seq.sv rtl/palmac_seq_cosim.sv tb/palmac_seq_cosim_tb.sv
	@mkdir -p build
	iverilog -g2012 -o $@ -s palmac_seq_cosim_tb $^

build/palmac_model_tb.vvp: rtl/palmac_seq.sv rtl/palmac_seq_cosim.sv rtl/palmac_model.sv tb/palmac_model_tb.sv
	@mkdir -p build
	iverilog -g2012 -o $@ -s palmac_model_tb $^

# the sequencer bench around the model, which prints its failures
seq: build/palmac_model_tb.vvp
	vvp -n $<

# the sequencer through the stock OpenROAD flow into build/flow, then its
# worst slacks at the slow and fast corners and its routing violations
flow:
	tclsh flow/run.tcl

# corner names of the configuration; a bare process picks its corner
corner = $(strip $(or \
	$(if $(filter tt ss_cold ss_hot ff_hot,$(CORNER)),$(CORNER)), \
	$(if $(filter tt,$(CORNER)),tt), \
	$(if $(filter ss,$(CORNER)),$(if $(filter 85,$(TEMP)),ss_hot,ss_cold)), \
	$(if $(filter ff,$(CORNER)),ff_hot)))
at = $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

check-corner:
	@if [ -z "$(corner)" ]; then \
	  echo "no corner '$(CORNER)': use tt, ss, ff, ss_cold, ss_hot or ff_hot" >&2; exit 2; fi

# the table is printed whether or not a row was met, and signoff's status kept;
# --at adds the supply to the run folder's name, and --out holds one run
column: check-corner all
	@status=0; signoff sim $(CONFIG) column --corner $(corner) $(at) --out build/signoff/column-$(corner) || status=$$?; \
	cat build/signoff/column-$(corner)/spec/column/*/post.log && exit $$status

mc: check-corner all
	@status=0; signoff sim $(CONFIG) mc --corner $(corner) $(at) --samples $(N) --out build/signoff/mc-$(corner) || status=$$?; \
	tclsh tools/yield.tcl build/signoff/mc-$(corner)/spec/mc $(N) && exit $$status

test: build/palmac_seq_tb.vvp build/palmac_seq_cosim_tb.vvp build/palmac_model_tb.vvp
	tclsh tests/all.tcl

# long records at ss_cold: 32 zero-input cycles over 30 mismatch samples,
# then 60 cycles with weights fixed at +3 and -3; then the decisions 20 mV
# either side of each threshold over 30 samples at ss_cold and ss_hot. Tables
# and status kept, so a missed record ends the target with status 1. The
# model's records at the four corners come first.
sweep: all sweep-model
	@mkdir -p build/signoff; status=0; signoff sim benches/sweep.toml zero --corner ss_cold --samples 30 -j 8 --out build/signoff/sweep-zero | tee build/signoff/sweep-zero.log; \
	[ $${PIPESTATUS[0]} = 0 ] || status=1; \
	for run in build/signoff/sweep-zero/spec/zero/*/; do echo "$$(basename $$run) $$(grep -h '^drift_signed_mv' $$run/post.log)"; done; \
	signoff sim benches/sweep.toml fixed --corner ss_cold -j 1 --out build/signoff/sweep-fixed || status=$$?; \
	cat build/signoff/sweep-fixed/spec/fixed/*/post.log; \
	for corner in ss_cold ss_hot; do \
	  signoff sim benches/sweep.toml near --corner $$corner --samples 30 -j 8 --out build/signoff/sweep-near-$$corner || status=1; \
	  for run in build/signoff/sweep-near-$$corner/spec/near/*/; do echo "$$(basename $$run) $$(grep -h '^threshold_misses' $$run/post.log)"; done; \
	done; exit $$status

# the model bench at every corner, two at a time; its status is not the
# gate, because the records stop on a corner whose parameters were not printed
MODEL_RUNS ?=

model-runs: all
	@mkdir -p build/signoff; for pair in "tt ss_cold" "ss_hot ff_hot"; do \
	  for corner in $$pair; do \
	    echo "model bench at $$corner, log in build/signoff/model-$$corner.log"; \
	    rm -rf build/signoff/model-$$corner; \
	    signoff sim $(CONFIG) model --corner $$corner -j 1 --out build/signoff/model-$$corner > build/signoff/model-$$corner.log 2>&1 & \
	  done; wait; \
	done

# the model's long records at each corner's fitted parameters, read from the
# model runs in MODEL_RUNS, or from fresh runs in build/signoff without it
sweep-model: $(if $(MODEL_RUNS),,model-runs)
	@mkdir -p build/records; set -o pipefail; \
	tclsh tb/model_records.tcl $(or $(MODEL_RUNS),build/signoff) build/records | tee build/records/records.log

# the array is drawn from scratch each time, since Magic reuses device cells left in its folder
draw:
	rm -rf build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/palmac_array.tcl
	@test -s build/layout/palmac_array.gds || { echo "magic wrote no GDS for palmac_array" >&2; exit 1; }

layout: build/netlist/palmac_array.spice draw
	signoff run signoff/palmac_array.toml --only drc,lvs
	signoff extract signoff/palmac_array.toml palmac_array

# klayout's python module, which signoff's machines name in PYTHON_EXE
plot: draw
	$(PYTHON_EXE) tools/plot_array.py build/layout/palmac_array.gds doc/palmac_array.png

# the datasheet's plots, from the run folders of a whole signoff run unless RUNS
# names others; each plot takes its bench from the first folder that has it
RUNS ?= build/signoff/palmac
MC_CORNERS ?= ss_cold ss_hot

plots:
	tclsh tools/plots.tcl -mc "$(MC_CORNERS)" doc $(RUNS)

# the fit and the 32-cycle comparison at one corner, with signoff's status kept
model: check-corner all
	@status=0; signoff sim $(CONFIG) model --corner $(corner) $(at) --out build/signoff/model-$(corner) || status=$$?; \
	cat build/signoff/model-$(corner)/spec/model/*/command.log && exit $$status

clean:
	rm -rf build
