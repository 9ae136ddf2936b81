# VILKA build, benches and sign-off
PYTHON ?= python3
CORNER ?= tt
# extra deck parameters, e.g. PARAMS='--param band=8' for bench-ring_curve
PARAMS ?=
XSCHEM_FLAGS = -n -s -q -x --rcfile cells/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

CELLS = bias_beta pfd cp park_buf lpf ring_stage ck_split cml_div23 cml_div23_lp cml2cmos cmos2cml \
        cmos_div23 retime_ff clk_gate out_buf
NETLISTS = $(patsubst %,build/netlist/%.spice,$(CELLS))
BENCHES = bias pfd cp lpf ring ring_curve divider buffer ref_stop park vctrl_leak

.PHONY: all netlist test signoff lock lock-full model logic pump plots crossings clean $(addprefix bench-,$(BENCHES))

all: netlist rtl-synth

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/netlist/%.spice: cells/%.sch cells/xschemrc $(wildcard cells/devices/*.sym)
	@mkdir -p build/netlist "$${HOME:-/tmp}/.xschem"
	xschem $(XSCHEM_FLAGS) -o build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

$(addprefix bench-,$(BENCHES)): bench-%: netlist
	$(PYTHON) -m vilka.spice benches/$*.sp --corner $(CORNER) $(PARAMS)

pump: netlist
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m vilka.benches.pump

lock: netlist
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m vilka.benches.lock

# the lock bench and then the whole transistor deck through settling, into build/runs/lock-full-CORNER, outside CI
lock-full: netlist
	SIGNOFF_CORNER=$(CORNER) SIGNOFF_DIR=build/runs/lock-full-$(CORNER) $(PYTHON) -m vilka.benches.lock --full

model: netlist
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m vilka.benches.model

logic: netlist
	$(PYTHON) -m vilka.benches.logic

# each block's shortest bench and the loop model at the crossings of the specification's ranges, outside CI
CROSSING_JOBS ?= 2

crossings: netlist
	tools/crossings.sh $(CROSSING_JOBS)

# the documents' plots from the last runs (needs requirements-plots.txt): lock transient of make lock at tt,
# tuning curves and the ss phase noise of make model, and the routed controller where make flow left its GDS
plots:
	$(PYTHON) -m vilka.plots build/runs/lock-tt doc/lock_transient_tt.png
	$(PYTHON) -m vilka.plots doc/tuning_curves.png --tuning $(foreach c,tt ss ff,$(c)=build/runs/model-$(c)/fit/loop_params.json)
	$(PYTHON) -m vilka.plots doc/phase_noise_ss.png --phase-noise build/runs/model-ss/jitter.json
	@if test -s $(FLOW_GDS); then $(MAKE) --no-print-directory layout-plot; \
	  else echo "plots: no $(FLOW_GDS), so doc/controller_layout.png is left as it is"; fi

# controller RTL
RTL = $(sort $(wildcard rtl/*.sv))

.PHONY: rtl-lint rtl-synth rtl-reset-test flow layout-plot

rtl-lint:
	verilator --lint-only -Wall -Irtl --top-module vilka_ctrl $(RTL)

# abc can hang under a long TMPDIR
rtl-synth:
	@mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log \
	  -p 'read_slang -I rtl --top vilka_ctrl $(RTL); synth -top vilka_ctrl; tee -q -o build/rtl/stat.txt stat'
	@awk '$$2 == "cells" {print "cells = " $$1}' build/rtl/stat.txt | tail -1 > build/rtl/cells.txt
	@test -s build/rtl/cells.txt || { echo "rtl-synth: no cell count in build/rtl/stat.txt"; exit 1; }
	@cat build/rtl/cells.txt

rtl-reset-test:
	@command -v iverilog >/dev/null || { echo "rtl-reset-test: iverilog not found"; exit 1; }
	@mkdir -p build/rtl
	iverilog -g2012 -Irtl -s reset_test -o build/rtl/reset_test.vvp tb/reset_test.sv $(RTL)
	vvp -n build/rtl/reset_test.vvp > build/rtl/reset_test.log; status=$$?; cat build/rtl/reset_test.log; \
	  test $$status -eq 0 && grep -q "^reset test passed" build/rtl/reset_test.log

# controller through the stock ASAP7 flow into build/flow, and the routed block's picture
flow:
	$(PYTHON) -m vilka.benches.flow

FLOW_GDS = build/flow/work/results/asap7/vilka_ctrl/base/6_final.gds

layout-plot:
	@test -s $(FLOW_GDS) || { echo "layout-plot: no $(FLOW_GDS), run make flow first"; exit 1; }
	klayout -zz -r doc/controller_layout.py -rd gds=$(FLOW_GDS) -rd out=doc/controller_layout.png

test: netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run signoff/vilka.toml

clean:
	rm -rf build
