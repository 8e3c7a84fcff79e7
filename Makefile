KIT := sky130
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= /opt/eda/bin/python3

# xschem wants a .xschem folder in HOME, so batch runs get a HOME of their own
XSCHEM_HOME := $(CURDIR)/build/xschem-home
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC)

BENCHES := $(basename $(notdir $(wildcard xschem/benches/*.sch)))

.PHONY: all venv render netlist benches layout check-layout test signoff pending clean

all: layout
	$(BIN)/ginpix table --kit $(KIT)

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q -e ".[test]"
	touch $@

venv: $(VENV)/.installed

render: venv
	$(BIN)/ginpix render --kit $(KIT)

$(XSCHEM_HOME)/.xschem:
	mkdir -p $@

# netlist/<kit>/rccm.spice is netlisted from the schematic, never rendered apart from it
netlist: render $(XSCHEM_HOME)/.xschem
	mkdir -p build/netlist/$(KIT)
	$(XSCHEM) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/netlist/$(KIT) -N rccm.spice xschem/$(KIT)/rccm.sch
	sed '1s|^\*\* sch_path: .*/xschem/|** sch_path: xschem/|' build/netlist/$(KIT)/rccm.spice > netlist/$(KIT)/rccm.spice

benches: netlist
	mkdir -p build/benches/$(KIT)
	for bench in $(BENCHES); do \
	  $(XSCHEM) --tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem/$(KIT)" \
	    -o $(CURDIR)/build/benches/$(KIT) -N $$bench.spice xschem/benches/$$bench.sch || exit 1; \
	done

layout: netlist
	mkdir -p build/gds build/lef build/mag
	magic -dnull -noconsole -rcfile $(MAGICRC) mag/$(KIT)/rccm.tcl < /dev/null

check-layout: layout
	$(PYTHON_EXE) layout/check_layout.py build/gds/rccm.gds

test: benches layout
	$(BIN)/python -m pytest -q
	signoff run signoff/rccm_$(KIT).toml

pending:
	@cat signoff/pending

clean:
	rm -rf build
