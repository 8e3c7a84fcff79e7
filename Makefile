KIT := sky130
KITS := sky130 sg13g2
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
# the tree's own package, not the one the venv was installed from, so that a patched copy runs its patch
GINPIX := PYTHONPATH=$(CURDIR) $(BIN)/python -m ginpix
PDK_ROOT ?= /opt/pdk
XSCHEMRC_sky130 := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEMRC_sg13g2 := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PDK_sky130 := sky130A
PDK_sg13g2 := ihp-sg13g2
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= /opt/eda/bin/python3

# xschem wants a .xschem folder in HOME, so batch runs get a HOME of their own
XSCHEM_HOME := $(CURDIR)/build/xschem-home
XSCHEM = HOME=$(XSCHEM_HOME) PDK_ROOT=$(PDK_ROOT) PDK=$(PDK_$(1)) xschem -n -s -q -x --rcfile $(XSCHEMRC_$(1))

SIGNOFF_CORNERS := typical,slow_hot,fast_cold
TABLE_KITS := sky130 sg13g2
BENCHES := $(basename $(notdir $(wildcard xschem/benches/*.sch)))

.PHONY: all venv render netlist benches layout lef check-layout test check-extracted-gain handcheck char mc-long crossings edges input-resistance check-input-resistance extraction-study tables check-tables opcheck benchmark-tables check-noise-prediction size check-sizes benchmark-size input-study check-input-study crossings-sg13g2 cace datasheet check-datasheet model check-model pending clean

all: size benches layout
	for kit in $(KITS); do $(GINPIX) table --kit $$kit || exit 1; done

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q -e ".[test]"
	touch $@

venv: $(VENV)/.installed

render: venv
	for kit in $(KITS); do $(GINPIX) render --kit $$kit || exit 1; done

$(XSCHEM_HOME)/.xschem:
	mkdir -p $@

# netlist/<kit>/rccm.spice is netlisted from the schematic, never rendered apart from it
netlist: render $(XSCHEM_HOME)/.xschem
	$(foreach kit,$(KITS),$(call netlist_of,$(kit)))

define netlist_of
mkdir -p build/netlist/$(1)
$(call XSCHEM,$(1)) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/netlist/$(1) -N rccm.spice xschem/$(1)/rccm.sch
sed -e '1s|^\*\* sch_path: .*/xschem/|** sch_path: xschem/|' \
    -e '1a ** Netlisted by xschem from the schematic (make netlist); edit sizes/$(1).json, not this file' \
    build/netlist/$(1)/rccm.spice > netlist/$(1)/rccm.spice

endef

# the benches are drawn once and netlisted for each kit; our own SG13G2 runs want the kit's .spiceinit beside each deck
benches: netlist
	$(foreach kit,$(KITS),$(call benches_of,$(kit)))
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/benches/sg13g2/.spiceinit

define benches_of
mkdir -p build/benches/$(1)
for bench in $(BENCHES); do \
  $(call XSCHEM,$(1)) --tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem/$(1)" \
    -o $(CURDIR)/build/benches/$(1) -N $$bench.spice xschem/benches/$$bench.sch || exit 1; \
done

endef

layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) mag/$(KIT)/rccm.tcl < /dev/null
	test -s build/gds/rccm.gds

# the committed LEF is a copy of the built one, and signoff compares the two
lef: layout
	mkdir -p lef/$(KIT)
	cp build/lef/rccm.lef lef/$(KIT)/rccm.lef

# checks the layout last built, so a fault's build can come first
check-layout:
	$(PYTHON_EXE) layout/check_layout.py build/gds/rccm.gds

# the dc gain on the R/C extraction within 0.3 % of the schematic's, on the views last built
check-extracted-gain:
	mkdir -p build/gainmatch
	signoff sim signoff/rccm_$(KIT).toml dc --schematic --samples 0 --out build/gainmatch/schematic > build/gainmatch/schematic.log
	signoff sim signoff/rccm_$(KIT).toml dc --samples 0 --out build/gainmatch/extracted > build/gainmatch/extracted.log
	$(GINPIX).gainmatch build/gainmatch/schematic/spec/values.csv build/gainmatch/extracted/spec/values.csv

# the engine's noise prediction, made afresh from the sizes, against the noise bench on the schematic
check-noise-prediction: benches venv
	mkdir -p build/noisecheck
	signoff sim signoff/rccm_$(KIT).toml noise --schematic --samples 0 --out build/noisecheck/run > build/noisecheck/run.log
	$(GINPIX).noisecheck build/noisecheck/run/spec/values.csv --kit $(KIT)

# the gain over the input range, our input beside the paper's diode input, on both kits: the figures of the
# note "The gain over the input range", over the committed page
input-study: venv
	$(GINPIX).study --out doc/input_range_figures.md --work build/study/input_range --jobs 4

# the same run beside the committed page: its held figures must hold and the page must not have changed
check-input-study: venv
	mkdir -p build/study
	$(GINPIX).study --out build/study/input_range_figures.md --work build/study/input_range --jobs 4
	cmp -s build/study/input_range_figures.md doc/input_range_figures.md || \
	  { diff doc/input_range_figures.md build/study/input_range_figures.md; \
	    echo "FAIL input study: doc/input_range_figures.md differs from a fresh run (make input-study)"; exit 1; }

# the note "Input resistance": rin_kohm of the ac bench at every point of the last sign-off runs of both kits,
# beside the engine's 1/gm1 on the committed sizes
INPUT_RESISTANCE_RUNS := --run sky130=build/signoff/rccm_sky130 --run sg13g2=build/signoff/rccm_sg13g2
input-resistance: venv
	$(GINPIX).inputres $(INPUT_RESISTANCE_RUNS) --out doc/input_resistance.md

# the same page from the sign-off runs just made, beside the committed one: every point within the bound of the
# engine, and the page unchanged
check-input-resistance: venv
	mkdir -p build/inputres
	$(GINPIX).inputres $(INPUT_RESISTANCE_RUNS) --out build/inputres/input_resistance.md
	cmp -s build/inputres/input_resistance.md doc/input_resistance.md || \
	  { diff doc/input_resistance.md build/inputres/input_resistance.md; \
	    echo "FAIL input resistance: doc/input_resistance.md differs from the sign-off runs (make input-resistance)"; exit 1; }

# sizes/<kit>.json from the tables: the search and every prediction, over the committed file
size: venv
	for kit in $(TABLE_KITS); do $(GINPIX) size --kit $$kit || exit 1; done

# the sizes made afresh beside the committed ones, one kit a job, then compared entry by entry
check-sizes: venv
	mkdir -p build/sizes
	for kit in $(TABLE_KITS); do \
	  ( $(GINPIX) size --kit $$kit --out build/sizes/$$kit.json > build/sizes/$$kit.log 2>&1; \
	    echo $$? > build/sizes/$$kit.status ) & \
	done; wait
	for kit in $(TABLE_KITS); do \
	  if [ "$$(cat build/sizes/$$kit.status)" != 0 ]; then cat build/sizes/$$kit.log; echo "FAIL sizes of $$kit: ginpix size failed"; exit 1; fi; \
	  $(GINPIX) compare-sizes --kit $$kit build/sizes/$$kit.json || exit 1; \
	done

# time and peak memory of sizing each kit from the committed tables, outside CI
benchmark-size: venv
	$(BIN)/python scripts/benchmark_size.py $(TABLE_KITS)

# bw, rout, thd at 50 nA, noise, the input resistance at 5 uA, the settling of the step's falling edge and the rise
# after the start-up from dark against hand relations and a second simulation, on the schematic
handcheck: benches venv
	mkdir -p build/handcheck
	signoff sim char/sky130/handcheck.toml ac rout thd noise step startup handcheck --schematic --samples 0 --corner $(SIGNOFF_CORNERS) --out build/handcheck/run > build/handcheck/run.log
	$(GINPIX).handcheck build/handcheck/run --corner $(SIGNOFF_CORNERS)

# the first-cut note's unit operating points, bare-mirror Monte Carlo and loop operating points, outside CI
char: benches venv
	mkdir -p build/char
	signoff sim char/sky130/char.toml unit mirror op compliance --schematic --out build/char/firstcut > build/char/firstcut.log
	$(GINPIX).firstcut build/char/firstcut --samples 100

test: benches layout model
	$(BIN)/python -m pytest -q
	signoff run signoff/rccm_sky130.toml
	$(GINPIX) predict --kit sky130 --values build/signoff/rccm_sky130/spec/values.csv --report build/signoff/rccm_sky130/report.json
	signoff run signoff/rccm_sg13g2.toml
	$(GINPIX) predict --kit sg13g2 --values build/signoff/rccm_sg13g2/spec/values.csv
	$(MAKE) -s check-input-resistance
	$(MAKE) -s cace
	$(MAKE) -s check-model
	$(MAKE) -s check-datasheet
	$(MAKE) -s check-extracted-gain
	$(MAKE) -s check-noise-prediction
	$(MAKE) -s handcheck
	$(MAKE) -s check-input-study
	$(MAKE) -s check-tables
	$(MAKE) -s opcheck
	$(MAKE) -s check-sizes

# CACE on the schematic of both kits and on its own R/C extraction of the SKY130 layout, each held against the
# sign-off's figures of the same netlist: SG13G2 and the SKY130 extraction against the sign-off runs just made,
# the SKY130 schematic against signoff sim of the same benches. Every run goes first, then the checks.
CACE = HOME=$(XSCHEM_HOME) PDK_ROOT=$(PDK_ROOT) PYTHONPATH=$(CURDIR) $(BIN)/cace
CACE_FLAGS := --max-runs 1 -j 2 --no-progress-bar --parallel-parameters 1
CACE_BENCHES := ac thd rout compliance noise range step startup
CACE_SKY130_SCHEMATIC := build/cace/sky130/signoff/dc/spec/values.csv,build/cace/sky130/signoff/benches/spec/values.csv
cace: benches layout venv $(XSCHEM_HOME)/.xschem
	for kit in $(KITS); do $(GINPIX) cace --kit $$kit || exit 1; done
	rm -rf build/cace/sky130/runs build/cace/sg13g2/runs build/cace/sky130/signoff build/cace/*/netlist build/cace/*/report.json
	status=0; \
	$(CACE) cace/sky130/rccm.yaml --source schematic --run-path build/cace/sky130/runs/schematic $(CACE_FLAGS) > build/cace/sky130/schematic.log 2>&1 || status=1; \
	$(CACE) cace/sky130/rccm.yaml --source rcx --run-path build/cace/sky130/runs/rcx $(CACE_FLAGS) > build/cace/sky130/rcx.log 2>&1 || status=1; \
	$(CACE) cace/sg13g2/rccm.yaml --source schematic --run-path build/cace/sg13g2/runs/schematic $(CACE_FLAGS) > build/cace/sg13g2/schematic.log 2>&1 || status=1; \
	signoff sim signoff/rccm_sky130.toml dc --schematic --samples 30 --out build/cace/sky130/signoff/dc > build/cace/sky130/signoff-dc.log 2>&1; \
	signoff sim signoff/rccm_sky130.toml $(CACE_BENCHES) --schematic --samples 0 --out build/cace/sky130/signoff/benches > build/cace/sky130/signoff-benches.log 2>&1; \
	$(GINPIX).cacecheck --kit sky130 --date $$(date +%F) --report build/cace/sky130/report.json \
	  --run schematic=build/cace/sky130/runs/schematic,$(CACE_SKY130_SCHEMATIC) \
	  --command "schematic=cace cace/sky130/rccm.yaml --source schematic" \
	  --against "schematic=signoff sim signoff/rccm_sky130.toml (the same benches) --schematic" \
	  --run rcx=build/cace/sky130/runs/rcx,build/signoff/rccm_sky130/spec/values.csv \
	  --command "rcx=cace cace/sky130/rccm.yaml --source rcx" \
	  --against "rcx=signoff run signoff/rccm_sky130.toml" || status=1; \
	$(GINPIX).cacecheck --kit sg13g2 --date $$(date +%F) --report build/cace/sg13g2/report.json \
	  --run schematic=build/cace/sg13g2/runs/schematic,build/signoff/rccm_sg13g2/spec/values.csv \
	  --command "schematic=cace cace/sg13g2/rccm.yaml --source schematic" \
	  --against "schematic=signoff run signoff/rccm_sg13g2.toml" || status=1; \
	exit $$status

# doc/datasheet_<kit>.md and its plots from the last sign-off and CACE runs, over the committed pages
datasheet: venv
	for kit in $(KITS); do \
	  $(GINPIX) datasheet --kit $$kit --run build/signoff/rccm_$$kit --cace build/cace/$$kit/report.json \
	    --out doc/datasheet_$$kit.md --plots doc/datasheet_$$kit || exit 1; \
	done

# the same pages from the runs just made, beside the committed ones, dates left out
check-datasheet: venv
	for kit in $(KITS); do \
	  $(GINPIX) datasheet --kit $$kit --run build/signoff/rccm_$$kit --cace build/cace/$$kit/report.json \
	    --out build/datasheet/datasheet_$$kit.md --plots build/datasheet/datasheet_$$kit || exit 1; \
	  $(GINPIX).datasheet --compare doc/datasheet_$$kit.md build/datasheet/datasheet_$$kit.md || exit 1; \
	done

# the Verilog-A model: va/<kit>/rccm.lib from the sizes, over the committed files, and va/rccm.va compiled by OpenVAF
model: venv
	for kit in $(KITS); do $(GINPIX).model --kit $$kit --write || exit 1; done
	$(GINPIX).model --compile

# the dc, ac, compliance and range benches on the model at the sign-off corners, against the sign-off runs just made
check-model: model benches
	status=0; \
	for kit in $(KITS); do \
	  $(GINPIX).model --kit $$kit --report build/model/$$kit/report.json || status=1; \
	done; exit $$status

# gm/ID tables and Pelgrom fits of both kits, from ngspice sweeps, over the committed ones
tables: venv
	for kit in $(TABLE_KITS); do $(GINPIX) tables --kit $$kit || exit 1; done

# the tables rebuilt beside the committed ones and compared value by value
check-tables: venv
	for kit in $(TABLE_KITS); do \
	  $(GINPIX) tables --kit $$kit --out build/tables/$$kit/rebuilt --work build/tables/$$kit/runs || exit 1; \
	  $(GINPIX) compare-tables --kit $$kit build/tables/$$kit/rebuilt || exit 1; \
	done

# the tables against ngspice operating points off the grid, and the Pelgrom fit against 30 pairs
opcheck: venv
	for kit in $(TABLE_KITS); do $(GINPIX).opcheck --kit $$kit || exit 1; done

# build time, peak memory and model loads of the table build, outside CI
benchmark-tables: venv
	$(BIN)/python scripts/benchmark_tables.py $(TABLE_KITS)

# 300 mismatch seeds a corner on the dc bench, outside CI: SKY130 on the R/C extraction, SG13G2 on the schematic
mc-long: benches layout
	signoff sim signoff/rccm_sky130.toml dc --samples 300 --out build/mc-long/sky130
	signoff sim signoff/rccm_sg13g2.toml dc --schematic --samples 300 --out build/mc-long/sg13g2

# the step bench from 50 nA to 1 uA and from 1 uA to 15 uA, and the start-up bench at 50 nA, from dark and
# with I_REF before VDD, at the sign-off corners of both kits, outside CI; both kits run before a miss fails
edges: benches layout
	status=0; \
	signoff sim signoff/studies/rccm_sky130_edges.toml step startup --samples 0 --out build/edges/sky130 || status=1; \
	signoff sim signoff/studies/rccm_sg13g2_edges.toml step startup --schematic --samples 0 --out build/edges/sg13g2 || status=1; \
	exit $$status

# every bench once at the crossing corners on the R/C extraction, then the dc and thd benches with 30 seeds
# The mismatch runs set no input current, so the thd bench runs them at its default of 50 nA.
CROSSINGS := ss_cold,ss_cold_low_vdd,ff_hot_low_vdd,ss_rc_low,ff_rc_high
crossings: benches layout
	signoff sim signoff/studies/rccm_sky130_crossings.toml $(BENCHES) --corner $(CROSSINGS) --samples 0 --out build/crossings/nominal
	signoff sim signoff/studies/rccm_sky130_crossings.toml dc thd --corner $(CROSSINGS) --samples 30 --out build/crossings/mismatch

# the SG13G2 schematic at its crossing corners: every bench once, then the dc bench with 30 seeds
# A missed row makes signoff sim exit 1, so both passes run before the target fails.
crossings-sg13g2: benches
	status=0; \
	signoff sim signoff/studies/rccm_sg13g2_crossings.toml $(BENCHES) --schematic --corner $(CROSSINGS) --samples 0 --out build/crossings-sg13g2/nominal || status=1; \
	signoff sim signoff/studies/rccm_sg13g2_crossings.toml dc --schematic --corner $(CROSSINGS) --samples 30 --out build/crossings-sg13g2/mismatch || status=1; \
	exit $$status

# the dc bench at the sign-off corners on the schematic and on the capacitance-only extraction
extraction-study: benches layout
	signoff sim signoff/rccm_sky130.toml dc --schematic --samples 0 --out build/studies/schematic_dc
	signoff sim signoff/studies/rccm_sky130_c.toml dc --samples 30 --out build/studies/c_dc

pending:
	@cat signoff/pending

clean:
	rm -rf build
