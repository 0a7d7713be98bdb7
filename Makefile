# ============================================================================
# Makefile  Build, simulate and sign off the GableColumn slice
# ============================================================================

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

PYTHON   ?= /usr/bin/python3
CONFIG   := signoff/gablecolumn.toml
CONFIGS  := $(CONFIG) $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))
KIT      := $(PDK_ROOT)/ihp-sg13g2
STDCELL  := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
SEQUENCER := build/sequencer/sequencer.spice
ROUTED    := build/sequencer/sequencer_routed.spice
FINAL     := build/flow/sequencer_orfs/results/ihp-sg13g2/sequencer/base
PYTHON_EXE ?= /opt/eda/bin/python3
PLOT_PYTHON ?= /usr/bin/python3
LAYOUTS   := $(patsubst layout/%.py,build/gds/%.gds,$(filter-out layout/kit.py,$(wildcard layout/*.py)))

export TMPDIR := /tmp

.PHONY: all netlist routed layout lef column test signoff check crossings bank plots clean

all: netlist routed layout

# ---- Sequencer mapped to sg13g2_stdcell ------------------------------------
netlist: $(SEQUENCER)

build/sequencer/sequencer.json: rtl/sequencer.sv flow/synth.ys
	mkdir -p build/sequencer
	yosys -q -s flow/synth.ys

$(SEQUENCER): build/sequencer/sequencer.json tools/yosys_to_spice.py
	$(PYTHON) tools/yosys_to_spice.py $< $(STDCELL) $@

# ---- Routed sequencer ---------------------------------------------------------
# The stock flow places and routes the sequencer, and its final netlist is
# written as SPICE with the wire capacitance of its own extraction on every
# net, and with any decap cell that it placed.
routed: $(ROUTED)

# A flow that stops after writing its final netlist leaves no netlist behind,
# so that the next make runs it again rather than simulate an unfinished one.
$(FINAL)/6_final.v: rtl/sequencer.sv $(wildcard flow/*.mk flow/*.sdc flow/*.tcl flow/*.py)
	mkdir -p build/sequencer
	$(PYTHON) flow/sequencer_flow.py > build/sequencer/flow.txt || { rm -f $@; exit 1; }

build/sequencer/sequencer_routed.json: $(FINAL)/6_final.v $(SEQUENCER)
	yosys -q -p "read_liberty -lib build/sequencer/stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib; \
	  read_verilog $<; hierarchy -check -top sequencer; write_json $@"

$(ROUTED): build/sequencer/sequencer_routed.json tools/yosys_to_spice.py
	$(PYTHON) tools/yosys_to_spice.py $< $(STDCELL) $@ --name sequencer_routed \
	  --ports-like build/sequencer/sequencer.json --spef $(FINAL)/6_final.spef --def $(FINAL)/6_final.def

# ---- Layout drawn from the kit's PCells ----------------------------------------
layout: $(LAYOUTS)

build/gds/%.gds: layout/%.py layout/kit.py
	$(PYTHON_EXE) $< $@

build/gds/tile.gds: layout/bitcell.py layout/tap_row.py
build/gds/tap_row.gds build/gds/precharge.gds build/gds/write_driver.gds build/gds/sense_amp.gds: layout/bitcell.py
build/gds/array.gds: layout/bitcell.py layout/tap_row.py layout/wl_driver.py
build/gds/column_drawn.gds: layout/bitcell.py layout/tap_row.py layout/wl_driver.py \
  layout/precharge.py layout/write_driver.py layout/sense_amp.py

# The LEF abstract is committed, and signoff checks it against the GDS.
lef: build/gds/column_drawn.gds
	$(PYTHON) tools/column_lef.py $< lef/column_drawn.lef

# ---- Main job: the column at the typical corner ----------------------------
# The column is simulated on the drawn blocks' extraction, so it needs the layout.
column: netlist layout
	signoff sim $(CONFIG) column --corner tt

# ---- Tests and sign-off -----------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

# Every configuration runs, so that one failure still leaves the others
# reported. The array's testbench is one long transient at each temperature,
# and the drawn column is one long extraction, so those two configurations
# run beside the others, and their reports follow theirs.
BESIDE  := signoff/array.toml signoff/column_drawn.toml
IN_TURN := $(filter-out $(BESIDE),$(CONFIGS))

signoff: netlist routed layout
	@mkdir -p build; status=0; pids=""; \
	for config in $(BESIDE); do \
	  signoff run $$config > build/signoff_$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for config in $(IN_TURN); do \
	  echo "==== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(BESIDE); do \
	  echo "==== signoff run $$config"; \
	  cat build/signoff_$$(basename $$config .toml).log; \
	done; \
	exit $$status

check: netlist routed test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# ---- Outside CI ---------------------------------------------------------------
# Shortest testbench of each block at the corner crossings
crossings: netlist layout
	signoff run crossings/crossings.toml

# The bank table of the datasheet, from runs of the slice at the points it
# names, scaled by the counts that tools/bank_table.py states
BANK_RUNS := build/bank

bank: netlist routed layout
	signoff sim $(CONFIG) bank_active --corner tt --at vdd=1.2 --at temp=25 --out $(BANK_RUNS)/bank_active_tt
	signoff sim $(CONFIG) bank_hold --corner tt --at vdd=1.2 --at temp=25 --out $(BANK_RUNS)/bank_hold_tt
	signoff sim $(CONFIG) bank_hold --corner ff --at vdd=1.32 --at temp=105 --out $(BANK_RUNS)/bank_hold_ff
	signoff sim signoff/column_drawn.toml pin_cap --corner tt --out $(BANK_RUNS)/pin_cap_tt
	signoff sim $(CONFIG) sequencer_flow --corner tt --out $(BANK_RUNS)/sequencer_flow
	$(PYTHON) tools/bank_table.py $(BANK_RUNS) \
	  $(BANK_RUNS)/sequencer_flow/spec/sequencer_flow/tt/sequencer_orfs build/gds

# Datasheet pictures, committed with their generators. Each picture's run
# goes under build/plots, and the column's waveforms are simulated again there.
PLOT_RUNS := build/plots
PLOT_JOBS := 3

plots: netlist layout
	$(PLOT_PYTHON) doc/plots/layout.py --gds build/gds --out doc/plots/layout.png
	signoff sim $(CONFIG) snm --corner ff --at vdd=1.08 --at temp=105 --samples 50 \
	  -j $(PLOT_JOBS) --out $(PLOT_RUNS)/snm_ff105
	$(PLOT_PYTHON) doc/plots/read_butterfly.py --run $(PLOT_RUNS)/snm_ff105 --out doc/plots/read_butterfly.png
	signoff sim $(CONFIG) column --corner ss --at temp=105 -j $(PLOT_JOBS) --out $(PLOT_RUNS)/column_ss105
	$(PLOT_PYTHON) doc/plots/read_waveform.py --run $(PLOT_RUNS)/column_ss105 \
	  --work $(PLOT_RUNS)/column_ss105_waves --out doc/plots/read_waveform.png
	signoff sim $(CONFIG) sa_offset --corner ff --at vdd=1.08 --at temp=105 --samples 50 \
	  -j $(PLOT_JOBS) --out $(PLOT_RUNS)/sa_offset_ff105
	$(PLOT_PYTHON) doc/plots/sa_offset.py --run $(PLOT_RUNS)/sa_offset_ff105 --out doc/plots/sa_offset.png

clean:
	rm -rf build
