PYTHON ?= /usr/bin/python3
VENV := .venv
BIN := $(VENV)/bin

need = $(if $(shell command -v $(1) 2>/dev/null),,$(error $(1) is not on PATH, see Tools in README.md))

.PHONY: library stress-layouts test extract char entries corners block power signoff stress cases check lef views clean

# Stress cases that synthesise; t_dffr stands in signoff/pending as a miss.
STRESS := t_buf_x8 t_cambit t_dff t_inv_x4 t_keeper t_latbit t_or8 t_orp8

$(BIN)/ulpmemtest: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q -e ".[test]"
	touch $@

library: $(BIN)/ulpmemtest
	$(BIN)/ulpmemtest synth --all --solver cpsat --stats build/synth_cpsat.json
	$(BIN)/ulpmemtest synth --all --solver z3 --stats build/synth_z3.json

# The tests judge what the build wrote (layouts of both solvers, energy and droop of char,
# the second simulation of every internal_power entry, the energy of block f10) rather than
# solving or simulating again.
test: char stress-layouts power entries
	$(BIN)/pytest -q tests

# EXTRACTION
# Our cells and the kit cells that the energy bench sets beside them.
KIT_CELLS := sg13g2_inv_1 sg13g2_inv_4 sg13g2_nor2_1 sg13g2_buf_8 sg13g2_or4_1 sg13g2_and4_1 \
  sg13g2_dfrbpq_1 sg13g2_tiehi sg13g2_tielo sg13g2_dlhq_1 sg13g2_ebufn_2

extract: library
	$(call need,signoff)
	signoff extract signoff/ulm.toml
	signoff extract signoff/ulm_mem.toml
	signoff extract signoff/ulm.toml $(KIT_CELLS)

# CHARACTERISATION
# One ngspice session per corner, both corners at once, on the netlists of signoff extract,
# with the energy bench and the droop of the dynamic nodes.
char: extract
	$(BIN)/ulpmemtest char --corner tt --corner ss

# INTERNAL POWER ENTRIES
# Every internal_power entry of both corners simulated again in plain ngspice decks, one
# process per corner, in about three minutes on two cores. tests/test_power_entries.py holds
# the committed Liberty files to the figures.
entries: char
	$(BIN)/python benches/power/entries.py tt ss

# OTHER CORNERS
# Liberty, energy and droop at ff, sf and fs, never part of make check, which runs only
# the spec rows of those corners.
corners: extract
	$(BIN)/ulpmemtest char --corner ff --corner sf --corner fs --out build/corners

# BLOCK F10
# The routed block of signoff/ulm.toml, placed and routed on the library just built.
block: char
	$(BIN)/ulpmemtest block f10

# Energy per cycle of block f10 by OpenSTA's report_power and by ngspice, about three minutes
# of one core; tests/test_f10_power.py judges the two.
power: block
	$(BIN)/python benches/block/power.py f10 tt

# BLOCK CASES
# Definitions of tests/cases/block through the whole block command and signoff routed,
# each in its own build/block/NAME.
BLOCK_CASES := maj5 key7

cases: block
	$(call need,signoff)
	for name in $(BLOCK_CASES); do \
	  $(BIN)/ulpmemtest block tests/cases/block/$$name.toml || exit 1; \
	  signoff run signoff/ulm_blocks.toml -D block=$$name --only routed || exit 1; \
	done

# Only a last line of SIGNOFF PASS signs the library off.
signoff: block
	$(call need,signoff)
	signoff run signoff/ulm.toml
	signoff run signoff/ulm.toml -D solver=z3 -D lefdir=build/lef/z3 --only drc,lvs,abutment
	signoff run signoff/ulm_corners.toml --only spec
	signoff run signoff/ulm_mem.toml
	signoff run signoff/ulm_mem.toml -D solver=z3 -D lefdir=build/lef/z3 --only drc,lvs,abutment

stress-layouts: $(BIN)/ulpmemtest
	$(BIN)/ulpmemtest synth $(STRESS) --root tests/cases/stress --out build/stress --solver cpsat \
	  --stats build/stress/synth_cpsat.json
	$(BIN)/ulpmemtest synth $(STRESS) --root tests/cases/stress --out build/stress --solver z3 \
	  --stats build/stress/synth_z3.json

stress: stress-layouts
	$(call need,signoff)
	signoff run signoff/ulm_stress.toml --only drc,lvs,lef,abutment
	signoff run signoff/ulm_stress.toml -D solver=z3 -D lefdir=build/stress/lef/z3 --only drc,lvs,abutment

check: test signoff stress cases
	@echo "Energy tables: build/reports/energy_tt_1p20V_25C.md and build/reports/energy_ss_1p20V_125C.md"
	@echo "Lowest clock rate from droop: build/reports/droop.md"
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# LEF
# Commit the rebuilt abstracts after a layout change.
lef: library
	cp build/lef/*.lef lef/

# Commit the rebuilt Liberty files, models and char reports after a change to a cell.
# The planted internal_power fault is a patch on lib/, so it is written again here.
views: char
	mkdir -p lib
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/reports/*.md reports/
	$(BIN)/python scripts/fault_internal_power.py > tests/faults/internal_power_halved.patch

clean:
	rm -rf build

# REPORTS
# The stress runs go on past the listed misses, which their statistics mark.
# The report goes to a scratch file first, so that a refused Liberty file leaves the old one in place.
reports/synth.md: library lib/ulm_tt_1p20V_25C.lib lib/ulm_ss_1p08V_125C.lib
	-$(BIN)/ulpmemtest synth --all --root tests/cases/stress --out build/stress --solver cpsat --stats build/synth_stress_cpsat.json
	-$(BIN)/ulpmemtest synth --all --root tests/cases/stress --out build/stress --solver z3 --stats build/synth_stress_z3.json
	$(BIN)/python scripts/synth_report.py build/synth_cpsat.json build/synth_z3.json \
	  build/synth_stress_cpsat.json build/synth_stress_z3.json lib/ulm_tt_1p20V_25C.lib lib/ulm_ss_1p08V_125C.lib \
	  "$(RUN)" > build/synth.md
	mv build/synth.md $@
