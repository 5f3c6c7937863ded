# dune-clamp build and test

export PDK = ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

# python3.11 where it is installed, else python3, which must then be 3.11
PYTHON3 ?= $(shell command -v python3.11 2>/dev/null || command -v python3 2>/dev/null || echo python3)
VENV := .venv
HDL21 := .venv-hdl21
PY := $(VENV)/bin/python
CELLS := rs4 mr4 rs4_trig
OWN_EXTRACTED := build/extracted_own/rs4_trig.spice
# a 1 ns edge on vdd fires rs4_trig's pulse trigger, so charge over swing is no pin capacitance there
NO_LIBERTY := rs4_trig

GDS := $(CELLS:%=build/gds/%.gds)
METAL := $(CELLS:%=build/metal/%.sp)
NETLISTS := $(CELLS:%=cells/%.spice)
VIEWS := $(CELLS:%=build/lef/%.lef) $(CELLS:%=build/verilog/%.v) $(CELLS:%=build/layout/%.txt)

.PHONY: all cells netlists gds views extracted-own lib commit-views test pytest ring signoff clean python

all: cells

# PYTHON
python:
	@$(PYTHON3) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))' 2>/dev/null \
	  || { echo "make: $(PYTHON3) is not Python 3.11; install python3.11 or set PYTHON3" >&2; exit 1; }
	@echo $(PYTHON3)

# VENVS
$(VENV)/.done: pyproject.toml | python
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q "klayout>=0.30" psutil matplotlib "pytest>=7"
	touch $@

# ihp-hdl21 lives apart because it pins its own hdl21 and pydantic
$(HDL21)/.done: | python
	$(PYTHON3) -m venv $(HDL21) && $(HDL21)/bin/pip install -q ihp-hdl21==7.0.0 \
	  || { echo "make: the Hdl21 venv could not be made; netlists come from duneclamp.spice"; rm -rf $(HDL21); }
	if [ -x $(HDL21)/bin/python ]; then touch $@; fi

# CELLS
cells: cells/template.json netlists gds views extracted-own

cells/template.json: duneclamp/template.py duneclamp/kit.py duneclamp/kitbands.py | $(VENV)/.done
	$(PY) -m duneclamp.template -o $@

# rs4_trig has a schematic only, so it stays out of CELLS and sign-off
netlists: $(NETLISTS) cells/rs4_trig.spice

cells/%.spice: cells/%.py duneclamp/cellparams.py duneclamp/spice.py | $(VENV)/.done $(HDL21)/.done
	if [ -x $(HDL21)/bin/python ]; then \
	  $(HDL21)/bin/python cells/$*.py -o $@; \
	else \
	  $(PY) -m duneclamp.spice $* -o $@; \
	fi

# mr4's and rs4_trig's generators take their resistor table and netlist writer from rs4's
cells/mr4.spice cells/rs4_trig.spice: cells/rs4.py

gds: $(GDS) $(METAL)

# the generator also writes the cell's metal network, from the kit's high interconnect values
build/gds/%.gds build/metal/%.sp: cells/%.stick cells/template.json duneclamp/stick.py duneclamp/metal.py duneclamp/kit.py duneclamp/files.py | $(VENV)/.done
	$(PY) -m duneclamp.stick $< -o build/gds/$*.gds --metal build/metal/$*.sp

views: $(VIEWS)

build/lef/%.lef build/verilog/%.v build/layout/%.txt: cells/%.stick build/gds/%.gds duneclamp/views/__init__.py
	$(PY) -m duneclamp.views $< --gds build/gds/$*.gds -o build

# OWN EXTRACTION
# signoff extract refuses a schematic with a diodevss_2kv, which Magic drops, so
# Magic matches the cell against its schematic without the diodes and the
# stick file's diodes are added to that netlist
extracted-own: $(OWN_EXTRACTED)

build/extracted_own/%.spice: cells/%.stick build/gds/%.gds build/metal/%.sp cells/%.spice duneclamp/ownextract.py duneclamp/metal.py | $(VENV)/.done
	$(PY) -m duneclamp.ownextract prepare $* --schematic cells/$*.spice --gds build/gds/$*.gds -o build/extract_own/$*
	signoff extract build/extract_own/$*/config.toml $*
	$(PY) -m duneclamp.ownextract join cells/$*.stick --magic build/extracted/$*.spice --metal build/metal/$*.sp -o $@

# LIBERTY
# signoff's extracted netlists, then pin capacitance in ngspice at every corner
# of the limits file; CORES caps the ngspice runs at once (default: every core)
lib: netlists gds views extracted-own | $(VENV)/.done
	signoff extract signoff/dune_clamp.toml
	$(PY) -m duneclamp.views.liberty signoff/dune_clamp.toml -o build/lib $(if $(CORES),--cores $(CORES)) \
	  $(foreach cell,$(NO_LIBERTY),--leave-out $(cell))

# copy the rebuilt views over the committed ones
commit-views: views lib
	for cell in $(CELLS); do \
	  cp build/lef/$$cell.lef lef/; cp build/verilog/$$cell.v verilog/; cp build/layout/$$cell.txt layout/; \
	done
	mkdir -p lib && cp build/lib/*.lib lib/

# sweep time per point against bare ngspice runs of its decks, outside make test
.PHONY: sweep-benchmark
sweep-benchmark: netlists | $(VENV)/.done
	$(PY) -m duneclamp.sweepbench rs4 --temp 75,125 --corner typ,slow

# TESTS
pytest: | $(VENV)/.done $(HDL21)/.done
	$(PY) -m pytest -q -rx tests

# the kit's DRC deck on rows of its pad cells and ours
ring: gds
	$(PY) -m duneclamp.ring $(CELLS) -o build/ring

signoff: cells
	signoff run signoff/dune_clamp.toml

# lib/ is left to signoff's rebuilt check, which allows 1 % between ngspice runs
test: cells lib pytest ring avalanche
	git diff --stat --exit-code -- cells lef verilog layout
	signoff run signoff/dune_clamp.toml

clean:
	rm -rf build

# AVALANCHE
.PHONY: avalanche

# rs4 with the kit's npn13G2 and with a copy whose avalanche is zeroed, at hbt_bcs and res_bcs, 125 C, 1.32 V
avalanche: | $(VENV)/.done
	$(PY) -m duneclamp.avalanche rs4 -o build/avalanche/rs4.csv

# KIT CLAMP
.PHONY: kit-bench

# the kit's sg13g2_IOPadVdd on our benches: leakage at tt, TLP and power-up at every
# corner of the limits file; JOBS caps the ngspice runs at once (default 2)
kit-bench: | $(VENV)/.done
	$(PY) -m duneclamp.kitbench -o build/kit $(if $(JOBS),--jobs $(JOBS))

# ESD STUDY
.PHONY: esd-study

KIT_SOURCES := duneclamp/kitbench.py duneclamp/kitclamp.py duneclamp/kit.py duneclamp/files.py \
  duneclamp/corners.py duneclamp/ngspice.py \
  benches/kit.sp benches/kit_tlp.sp benches/kit_powerup.sp signoff/dune_clamp.limits.toml

build/kit/kit_figures.csv: $(KIT_SOURCES) | $(VENV)/.done
	$(MAKE) kit-bench

# rs4_trig's design grid on the clamp benches at every corner, one ngspice a core,
# written up in doc/esd_study.md beside the kit clamp
esd-study: build/kit/kit_figures.csv | $(VENV)/.done
	$(PY) -m duneclamp.esdstudy -o build/esd_study --doc doc/esd_study.md

# DATASHEET
.PHONY: datasheet

SIGNOFF_REPORT := build/signoff/dune_clamp/report.json
AVALANCHE_SOURCES := duneclamp/avalanche.py duneclamp/kit.py duneclamp/files.py duneclamp/ngspice.py \
  benches/avalanche.sp cells/rs4.spice

# doc/datasheet.md from signoff's report and values, the kit bench, the kit's LEF, the
# avalanche run and lib/dune_clamp_tt.lib; a stale signoff report is refused, not rerun
datasheet: build/kit/kit_figures.csv build/avalanche/rs4.csv | $(VENV)/.done $(SIGNOFF_REPORT)
	$(PY) -m duneclamp.datasheet -o doc/datasheet.md

# signoff empties its folder and takes minutes, so it runs here only when there is no report
$(SIGNOFF_REPORT):
	$(MAKE) signoff

build/avalanche/rs4.csv: $(AVALANCHE_SOURCES) | $(VENV)/.done
	$(MAKE) avalanche

# NPN FIGURES
.PHONY: npn-op

NPN_OP_SOURCES := benches/npn_op.sp benches/npn_op.py duneclamp/npnop.py duneclamp/pincap.py duneclamp/tlp.py duneclamp/files.py \
  duneclamp/corners.py duneclamp/ngspice.py

# beta, IS, alpha_F and alpha_R of one npn13G2 of Nx=1 from 1 pA to 1 mA at 25, 75 and 125 C,
# at hbt_typ, hbt_bcs and hbt_wcs, for the analytic model of the strings
npn-op: build/npn_op.csv

build/npn_op.csv: $(NPN_OP_SOURCES) | $(VENV)/.done
	$(PY) -m duneclamp.npnop -o build/npn_op
	$(PY) benches/npn_op.py build/npn_op -o $@
