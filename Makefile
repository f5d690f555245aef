# ============================================================================
# Makefile  build, simulate and test the CDC macro
# ============================================================================

PYTHON ?= python3
export TMPDIR ?= /tmp

.PHONY: all logic layout extract layout_png sim test unit signoff diagram datasheet_plots crossed solver model clean

all: logic layout extract

# ----------------------------------------------------------------------------
# Logic netlist
# ----------------------------------------------------------------------------

logic: build/logic/cdc_logic.spice build/logic/cdc_logic_mixed.spice build/logic/cdc_logic.vvp

build/logic/cdc_logic.spice: rtl/cdc_logic.sv rtl/synth.ys rtl/spice_netlist.py
	mkdir -p build/logic
	ln -sf $${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib build/logic/cells.lib
	yosys -q -l build/logic/synth.log -s rtl/synth.ys
	$(PYTHON) rtl/spice_netlist.py build/logic/cdc_logic_synth.v $@

# mixed-signal view for the whole-circuit benches: RTL in Icarus, kit-cell drivers
build/logic/cdc_logic_mixed.spice build/logic/cdc_logic_cosim.sv &: rtl/mixed_netlist.py rtl/spice_netlist.py
	mkdir -p build/logic
	$(PYTHON) rtl/mixed_netlist.py build/logic/cdc_logic.vvp build/logic/cdc_logic_mixed.spice build/logic/cdc_logic_cosim.sv

build/logic/cdc_logic.vvp: build/logic/cdc_logic_cosim.sv rtl/cell_models.sv rtl/cdc_logic.sv
	iverilog -g2012 -s cdc_logic_cosim -o $@ build/logic/cdc_logic_cosim.sv rtl/cell_models.sv rtl/cdc_logic.sv

# ----------------------------------------------------------------------------
# int1 layout
# ----------------------------------------------------------------------------

MAGICRC = $${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/magic/sky130A.magicrc

# always rebuilt, in a second, so a patched script never meets an old GDS
layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/int1.tcl < /dev/null > magic.log 2>&1
	test -s build/layout/int1.gds

# Magic writes every finger as a device of its own; the sign-off simulates
# the merged netlist, which signoff checks against the schematic and its own
# extraction. The extraction runs from a copy of int1.toml without the
# extracted key, which names the file that it is about to make.
extract: layout
	mkdir -p build/extracted
	sed '/^extracted/d' signoff/int1.toml > build/extracted/extract.toml
	signoff extract build/extracted/extract.toml int1
	$(PYTHON) scripts/merge_fingers.py build/extracted/int1.spice build/extracted/int1_merged.spice

layout_png: layout
	$${PYTHON_EXE:-python3} scripts/layout_png.py

# ----------------------------------------------------------------------------
# Converter at the typical corner
# ----------------------------------------------------------------------------

sim: logic extract
	signoff sim signoff/cdc.toml cdc_tt --corner tt --samples 0

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

# Both configurations always run, and the target fails if either does.
test: logic layout extract
	$(PYTHON) -m pytest -q tests
	signoff run signoff/int1.toml; int1=$$?; \
	signoff run signoff/cdc.toml; cdc=$$?; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	test $$int1 -eq 0 && test $$cdc -eq 0

unit: logic
	$(PYTHON) -m pytest -q tests

diagram:
	$(PYTHON) scripts/block_diagram.py

# datasheet curves from the model bench's records of the last sign-off run
datasheet_plots:
	$(PYTHON) scripts/datasheet_plots.py

# shortest block benches at crossed corners, outside CI
crossed: logic
	$(PYTHON) scripts/crossed_corners.py

# modulator mean under the sign-off and a tight solver setting, outside CI
solver: logic
	$(PYTHON) scripts/solver_check.py

# real-number model at the typical parameters of tests/cases, outside CI
model: logic
	$(PYTHON) -m cdc.model all tests/cases/model_typical.txt build/model

clean:
	rm -rf build
