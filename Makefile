# VILKA build, benches and sign-off
PYTHON ?= python3
CORNER ?= tt
# extra deck parameters, e.g. PARAMS='--param band=8' for bench-ring_curve
PARAMS ?=
XSCHEM_FLAGS = -n -s -q -x --rcfile cells/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

CELLS = bias_beta pfd cp lpf ring_stage ck_split cml_div23 cml_div23_lp cml2cmos cmos2cml \
        cmos_div23 retime_ff clk_gate out_buf
NETLISTS = $(patsubst %,build/netlist/%.spice,$(CELLS))
BENCHES = bias pfd cp lpf ring ring_curve divider buffer ref_stop

.PHONY: all netlist test signoff lock pump plots clean $(addprefix bench-,$(BENCHES))

all: netlist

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

# the lock transient of the last tt lock run, for the documents (needs requirements-plots.txt)
plots:
	$(PYTHON) -m vilka.plots build/runs/lock-tt/lock.dat doc/lock_transient_tt.png

test: netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run signoff/vilka.toml

clean:
	rm -rf build
