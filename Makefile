PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
JOBS ?= $(shell nproc)

OTA_SIZING := designs/ota/sizing.toml
TABLE_CUT := build/tables_ci
TABLE_CELLS := tests/cases/table_cells.txt

.PHONY: all venv size ota views signoff test clean sweeps proof mirror mc tables tables-ci area bench agree pictures feol

# The main job: size the OTA from the locked specification, build its views and layout, and sign it off.
all: venv size
	$(MAKE) views
	$(MAKE) signoff

venv: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e ".[test]"
	touch $@

# OTA VIEWS
# The build writes its own netlist, and the sign-off's rebuilt check holds the committed one equal to it.
build/ota/ota.spice: $(OTA_SIZING) src/linsize/netlist.py src/linsize/sizing.py src/linsize/kit.py src/linsize/cli.py | venv
	$(PY) -m linsize.cli netlist $(OTA_SIZING) $@

views: build/ota/ota.spice build/ota/ota.gds
	cp build/ota/ota.spice designs/ota/ota.spice
	cp build/ota/ota.lef designs/ota/ota.lef

build/ota/ota.tcl: $(OTA_SIZING) $(wildcard src/linsize/layout/*.py) src/linsize/sizing.py src/linsize/netlist.py src/linsize/kit.py src/linsize/cli.py | venv
	$(PY) -m linsize.cli layout $(OTA_SIZING) $@

build/ota/ota.gds: build/ota/ota.tcl
	cd build/ota && magic -dnull -noconsole -rcfile $(MAGICRC) ota.tcl > magic.log 2>&1 < /dev/null || { tail -n 30 magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -n 30 build/ota/magic.log; exit 1; }

ota: build/ota/ota.spice build/ota/ota.gds

# SIGN-OFF
CONFIGURATIONS := signoff/ota.toml signoff/mux.toml

signoff: ota
	@status=0; for configuration in $(CONFIGURATIONS); do \
	  signoff run $$configuration -j $(JOBS) || status=1; done; exit $$status

test: venv ota $(TABLE_CUT)/cut.json
	@status=0; $(PY) -m pytest -q || status=1; \
	$(PY) -m linsize.cli check build/ota/ota.gds || status=1; \
	$(PY) -m linsize.cli area-check $(OTA_SIZING) build/ota/ota.gds || status=1; \
	$(PY) -m linsize.cli proof -j $(JOBS) || status=1; \
	for configuration in $(CONFIGURATIONS); do signoff run $$configuration -j $(JOBS) || status=1; done; \
	$(PY) -m linsize.cli step-gbw build/signoff/ota/spec/values.csv || status=1; exit $$status

clean:
	rm -rf build

# ENGINE PROOF
# Ten sizings drawn with a fixed seed; the report goes to doc/engine_proof.md and the misses to signoff/pending.
proof: | venv
	$(PY) -m linsize.cli proof -j $(JOBS)

# FINGER SWEEPS
SWEEP_PROCESSES := tt sf fs
SWEEP_TEMPERATURES := -40 27 85

sweeps: | venv
	@for process in $(SWEEP_PROCESSES); do for temperature in $(SWEEP_TEMPERATURES); do \
	  folder=build/sweeps/$$process/$$temperature; mkdir -p $$folder; \
	  $(PY) -m linsize.cli models $$process $$folder/models.spice || exit 1; \
	  echo ".temp $$temperature" > $$folder/temperature.spice; \
	  printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > $$folder/.spiceinit; \
	  cp designs/ota/sweeps/fingers.sp $$folder/; \
	  (cd $$folder && SPICE_USERINIT_DIR=$$PWD ngspice -b fingers.sp > fingers.log 2>&1) || { tail $$folder/fingers.log; exit 1; }; \
	  if grep -qiE '^(error|fatal)|failed' $$folder/fingers.log; then grep -iE '^(error|fatal)|failed' $$folder/fingers.log | head; exit 1; fi; \
	  grep '^ROW' $$folder/fingers.log | sed "s/^ROW/$$process $$temperature/"; \
	done; done > build/sweeps/fingers.txt
	@cat build/sweeps/fingers.txt

# TAIL MIRROR
# I5/I6 of one finger pair against M5's VDS at fs and -40 C, where the tail has the least headroom.
mirror: | venv
	@folder=build/sweeps/mirror; mkdir -p $$folder; \
	$(PY) -m linsize.cli models fs $$folder/models.spice || exit 1; \
	echo ".temp -40" > $$folder/temperature.spice; \
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > $$folder/.spiceinit; \
	cp designs/ota/sweeps/mirror.sp $$folder/; \
	(cd $$folder && SPICE_USERINIT_DIR=$$PWD ngspice -b mirror.sp > mirror.log 2>&1) || { tail $$folder/mirror.log; exit 1; }; \
	if grep -qiE '^(error|fatal)|failed' $$folder/mirror.log; then grep -iE '^(error|fatal)|failed' $$folder/mirror.log | head; exit 1; fi; \
	echo "VDS (V), I5/I6 at L = 2 um, I5/I6 at L = 4 um"; grep '^ROW' $$folder/mirror.log | sed 's/^ROW //'

# MISMATCH
# 500 fixed-seed samples of the follower's offset on the extracted netlist; the report goes to doc/ota_mismatch.md.
mc: ota
	signoff sim signoff/ota.toml offset --samples 500 -j $(JOBS) --out build/mc > build/mc.log 2>&1 || { tail build/mc.log; exit 1; }
	$(PY) doc/mismatch_report.py build/mc $$(git rev-parse --short HEAD)

# DEVICE TABLES
# The whole grid serves size, bench and agree. The tests read a cut of it in a folder of its own: the cells that
# tests/cases/table_cells.txt lists and those of the committed sizing, with an index of them in place of axes.json.
tables: | venv
	$(PY) -m linsize.cli tables -j $(JOBS)

build/tables/axes.json: | venv
	$(PY) -m linsize.cli tables -j $(JOBS)

tables-ci: $(TABLE_CUT)/cut.json

$(TABLE_CUT)/cut.json: $(TABLE_CELLS) $(OTA_SIZING) src/linsize/tables.py | venv
	$(PY) -m linsize.cli tables -j $(JOBS) --folder $(TABLE_CUT) --cut $(TABLE_CELLS) --sizing $(OTA_SIZING)

# SIZING
# Writes designs/ota/sizing.toml on the budget that linsize.search sets; the study lives in
# build/size/study.db, so a stopped run resumes.
size: build/tables/axes.json | venv
	$(PY) -m linsize.cli size $(OTA_SIZING) -j $(JOBS)

# AREA MODEL
# Magic builds layouts of drawn sizings under build/area; the fit goes to designs/ota/area_model.json.
area: ota
	$(PY) -m linsize.cli area-fit -j $(JOBS)

# EVALUATOR SPEED
# A benchmark, never a test: the same 18 evaluations with the batch evaluator, with one deck a point and with the
# table model, and the table model on 16 sizings at every binding point.
bench: build/tables/axes.json | venv
	$(PY) -m linsize.cli bench

# TABLE MODEL AGAINST THE EVALUATOR
# The committed sizing and ten drawn sizings at every binding point; the report feeds doc/screen_report.py.
agree: build/tables/axes.json | venv
	$(PY) -m linsize.cli agree -j $(JOBS) --report build/agree/report.json

# LAYOUT REPORT
# Three sizings laid out by the writer of commit 43eb8e4 and by this tree's, each built, checked and run through
# the kit deck under build/layout_report. The report and its pictures go to doc/ota_layout.md.
pictures: | venv
	$(PY) doc/layout_report.py $$(git rev-parse --short HEAD)

# KIT DECK WITH ITS FRONT-END RULES
# The kit's older KLayout deck codes capm.10 only among its front-end rules, which it switches off. A copy in build
# with them on is run on the built OTA, as a study beside the sign-off.
FEOL_DECK := $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A.lydrc

feol: ota
	@mkdir -p build/feol; rm -f build/feol/report.xml
	sed 's/^FEOL *= *false/FEOL = true/' $(FEOL_DECK) > build/feol/sky130A_feol.lydrc
	@grep -q '^FEOL = true' build/feol/sky130A_feol.lydrc || { echo "the deck has no FEOL switch to turn on"; exit 1; }
	klayout -b -rd input=$(CURDIR)/build/ota/ota.gds -rd report=$(CURDIR)/build/feol/report.xml -r build/feol/sky130A_feol.lydrc \
	  > build/feol/klayout.log 2>&1 || { tail build/feol/klayout.log; exit 1; }
	$(PY) doc/feol_counts.py build/feol/report.xml
