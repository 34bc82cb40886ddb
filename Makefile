# Loncaf build and checks. `make` builds from source and runs the top bench at
# the typical corner; `make test` runs the unit tests and the whole sign-off.

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VVP := build/rtl/loncaf_seq.vvp
SEQ_CELLS := build/generated/loncaf_seq_cells.spice
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

.PHONY: all rtl generated top-tt unit signoff test crossings clean

all: rtl generated top-tt

rtl: $(VVP) $(SEQ_CELLS)

$(VVP): rtl/loncaf_seq.sv rtl/loncaf_seq_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ rtl/loncaf_seq_cosim.sv rtl/loncaf_seq.sv

# the sequencer as kit cells, for the supply bench
$(SEQ_CELLS): rtl/loncaf_seq.sv scripts/seq_synth.ys scripts/seq_cells.py
	mkdir -p $(@D)
	cp $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib build/generated/cells_tt.lib
	TMPDIR=/tmp yosys -q -s scripts/seq_synth.ys -l build/generated/seq_synth.log
	$(PYTHON) scripts/seq_cells.py build/generated/loncaf_seq.json $(HD)/spice/sky130_fd_sc_hd.spice $@

# committed generated netlists must equal what their generators type out now
generated:
	mkdir -p build/generated
	$(PYTHON) scripts/caps_netlist.py build/generated/loncaf_caps.spice
	diff -u ip/loncaf_caps.spice build/generated/loncaf_caps.spice

top-tt: rtl
	$(SIGNOFF) sim signoff/loncaf.toml top --corner tt

unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl generated
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
		$(PYTHON) scripts/bench_times.py $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: unit signoff

# one-off runs at the range crossings, outside CI; results go to doc/crossings.md
crossings: rtl
	for bench in trim headroom thd wake; do $(SIGNOFF) sim benches/crossings.toml $$bench --samples 0; done

clean:
	rm -rf build
