# Loncaf build and checks. `make` builds from source and runs the top bench at
# the typical corner; `make test` runs the unit tests and the whole sign-off.

VENV := build/venv
PYTHON := $(VENV)/bin/python
# the command benches call python3, which must be the environment's
export PATH := $(abspath $(VENV))/bin:$(PATH)
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VVP := build/rtl/loncaf_seq.vvp
SEQ_CELLS := build/generated/loncaf_seq_cells.spice
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := loncaf_caps loncaf_ota loncaf_cf loncaf_bias loncaf_wake loncaf_vdet
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
REDUCED := $(DRAWN:%=build/reduced/%.spice)
OSDI := build/model/loncaf.osdi

.PHONY: all venv rtl generated layout reduced model top-tt unit signoff test crossings drift trim-step model-records plots clean

all: rtl generated layout reduced model top-tt

# Python steps and the command benches run from the project's own environment
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

rtl: $(VVP) $(SEQ_CELLS)

$(VVP): rtl/loncaf_seq.sv rtl/loncaf_seq_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ rtl/loncaf_seq_cosim.sv rtl/loncaf_seq.sv

# the sequencer as kit cells, for the supply bench
$(SEQ_CELLS): rtl/loncaf_seq.sv scripts/seq_synth.ys scripts/seq_cells.py $(VENV)/.done
	mkdir -p $(@D)
	cp $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib build/generated/cells_tt.lib
	TMPDIR=/tmp yosys -q -s scripts/seq_synth.ys -l build/generated/seq_synth.log
	$(PYTHON) scripts/seq_cells.py build/generated/loncaf_seq.json $(HD)/spice/sky130_fd_sc_hd.spice $@

# Verilog-A model, compiled for ngspice
model: $(OSDI)

$(OSDI): model/loncaf.va
	mkdir -p $(@D)
	openvaf $< -o $@

# drawn blocks, each from its own Magic script, run in build/layout. The script
# is named relative to that folder because Magic splits a path with spaces.
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	mkdir -p $(@D)
	rm -f $(@D)/$*.mag $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< > $*.log 2>&1 < /dev/null
	test -s $@

# The whole-circuit benches simulate each drawn block from signoff's extraction
# with its parallel units merged into multi-finger devices (scripts/merge_units.py).
reduced: $(REDUCED)

build/reduced/%.spice: build/layout/%.gds scripts/merge_units.py $(VENV)/.done
	mkdir -p $(@D)
	rm -f build/extracted/$*.spice
	$(SIGNOFF) extract signoff/loncaf_core.toml $*
	$(PYTHON) scripts/merge_units.py build/extracted/$*.spice $@

# committed generated netlists must equal what their generators type out now
generated: venv
	mkdir -p build/generated
	$(PYTHON) scripts/caps_netlist.py build/generated/loncaf_caps.spice
	diff -u ip/loncaf_caps.spice build/generated/loncaf_caps.spice

top-tt: rtl reduced model venv
	$(SIGNOFF) sim signoff/loncaf.toml top --corner tt

unit: venv
	$(PYTHON) -m pytest -q tests

signoff: rtl generated layout reduced model venv
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
		$(PYTHON) scripts/bench_times.py $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: unit signoff

# one-off runs at the range crossings, outside CI; results go to doc/crossings.md
crossings: rtl layout reduced venv
	$(SIGNOFF) sim benches/crossings.toml trim headroom thd wake power_on --samples 0

# trim pins stepped while running, at the five corners, outside CI; the table goes to the datasheet
trim-step: rtl layout reduced model venv
	$(SIGNOFF) sim signoff/loncaf.toml trim_step --samples 0 -j 3 --out build/runs/trim_step
	$(PYTHON) scripts/trim_step_table.py build/runs/trim_step

# records made with the model at tt, outside CI; results go to doc/model-records.md
model-records: rtl layout reduced model venv
	rm -rf build/records/model
	$(SIGNOFF) sim signoff/loncaf.toml model thd noise --corner tt -j 3 --out build/records/model
	$(PYTHON) scripts/model_records.py build/records/model tt

# the README's and the datasheet's curves, from the last `make test`
plots: venv
	$(PYTHON) scripts/plots.py build/signoff/loncaf

# f0 over 0 to 100 C at the code chosen at 27 C, outside CI; results go to doc/drift.md
drift: rtl layout reduced venv
	$(SIGNOFF) sim benches/drift.toml trim --samples 0 --out build/runs/drift
	$(PYTHON) scripts/drift_table.py build/runs/drift

clean:
	rm -rf build
