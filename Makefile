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
PYTHON_EXE ?= /opt/eda/bin/python3
PLOT_PYTHON ?= /usr/bin/python3
LAYOUTS   := $(patsubst layout/%.py,build/gds/%.gds,$(filter-out layout/kit.py,$(wildcard layout/*.py)))

export TMPDIR := /tmp

.PHONY: all netlist layout column test signoff check crossings plots clean

all: netlist layout

# ---- Sequencer mapped to sg13g2_stdcell ------------------------------------
netlist: $(SEQUENCER)

build/sequencer/sequencer.json: rtl/sequencer.sv flow/synth.ys
	mkdir -p build/sequencer
	yosys -q -s flow/synth.ys

$(SEQUENCER): build/sequencer/sequencer.json tools/yosys_to_spice.py
	$(PYTHON) tools/yosys_to_spice.py $< $(STDCELL) $@

# ---- Layout drawn from the kit's PCells ----------------------------------------
layout: $(LAYOUTS)

build/gds/%.gds: layout/%.py layout/kit.py
	$(PYTHON_EXE) $< $@

build/gds/tile.gds: layout/bitcell.py layout/tap_row.py
build/gds/tap_row.gds: layout/bitcell.py
build/gds/array.gds: layout/bitcell.py layout/tap_row.py layout/wl_driver.py

# ---- Main job: the column at the typical corner ----------------------------
# The column is simulated on the drawn blocks' extraction, so it needs the layout.
column: netlist layout
	signoff sim $(CONFIG) column --corner tt

# ---- Tests and sign-off -----------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

# Every configuration runs, so that one failure still leaves the others
# reported. The array's testbench is one long transient at each temperature,
# so its configuration runs beside the others, and its report follows theirs.
BESIDE  := signoff/array.toml
IN_TURN := $(filter-out $(BESIDE),$(CONFIGS))

signoff: netlist layout
	@mkdir -p build; status=0; \
	signoff run $(BESIDE) > build/signoff_beside.log 2>&1 & beside=$$!; \
	for config in $(IN_TURN); do \
	  echo "==== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	wait $$beside || status=1; \
	echo "==== signoff run $(BESIDE)"; \
	cat build/signoff_beside.log; \
	exit $$status

check: netlist test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# ---- Outside CI ---------------------------------------------------------------
# Shortest testbench of each block at the corner crossings
crossings: netlist layout
	signoff run crossings/crossings.toml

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
