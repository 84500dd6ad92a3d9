SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
.DELETE_ON_ERROR:

TCLSH ?= tclsh
NENMIX = $(TCLSH) bin/nenmix
PYTHON_EXE ?= $(firstword $(wildcard /opt/eda/bin/python3) python3)
CELLS := $(shell sed -n 's/^cells *= *\[\(.*\)\]/\1/p' signoff/mixer.toml | tr -d '",')
FIRST_CUT := $(shell sed -n 's/^sizing  *//p' design/mixer.tcl)
HELD := $(shell sed -n 's/^hold  *//p' design/mixer.tcl)

# every step but the tables loads the whole package, so it is redone when any part changes
SOURCES := bin/nenmix $(wildcard nenmix/*.tcl)
TABLE_SOURCES := bin/nenmix nenmix/command.tcl nenmix/gmid.tcl nenmix/spice.tcl nenmix/sizing.tcl nenmix/progress.tcl
NETLISTS := $(CELLS:%=build/netlist/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)
JOINED := $(CELLS:%=build/joined/%.spice)
ANNOTATION := build/annotate/mixer.parasitics.tsv
SIGNOFF_INPUTS := signoff/mixer.toml signoff/mixer.limits.toml signoff/pending $(wildcard tests/faults/*.patch) \
	checks/layout_check.py Makefile

# bash's time prints one line a step with its wall time
timed = TIMEFORMAT='make: $(1) took %1R s of wall time'; time

.PHONY: all sizing tables netlist layout layoutcheck optest toptest ptattest joined annotate transienttimes sim compare signoff python test clean

all: signoff

# the tables take the unit finger of the first cut that design/mixer.tcl names
tables: build/tables/tables.txt
build/tables/tables.txt: design/mixer.tcl $(FIRST_CUT) $(TABLE_SOURCES)
	@$(call timed,tables) $(NENMIX) gmid -sizing $(FIRST_CUT)

sizing: build/mixer.sizing.tcl
build/mixer.sizing.tcl build/mixer.prediction.tsv build/mixer.prediction.schematic.tsv &: design/mixer.tcl $(FIRST_CUT) $(HELD) \
		design/mixer.parasitics.tsv \
		build/tables/tables.txt $(SOURCES)
	@$(call timed,sizing) $(NENMIX) size

netlist: $(NETLISTS)
$(NETLISTS) &: build/mixer.sizing.tcl $(SOURCES)
	@$(call timed,netlist) $(NENMIX) netlist

layout: $(GDS)
$(GDS) &: build/mixer.sizing.tcl $(SOURCES)
	@$(call timed,layout) $(NENMIX) layout

# both cells are checked even when the first fails
layoutcheck: build/layoutcheck.txt
build/layoutcheck.txt: build/gds/mixer_core.gds build/gds/mixer.gds checks/layout_check.py
	@$(call timed,layoutcheck) { status=0; \
	$(PYTHON_EXE) checks/layout_check.py build/gds/mixer_core.gds --rules ring || status=1; \
	$(PYTHON_EXE) checks/layout_check.py build/gds/mixer.gds --rules ring,shield || status=1; \
	exit $$status; } | tee $@

optest: build/optest/report.txt
build/optest/report.txt: $(NETLISTS) design/mixer.tcl signoff/pending $(SOURCES)
	@$(call timed,optest) $(NENMIX) optest

toptest: build/toptest/report.txt
build/toptest/report.txt: $(NETLISTS) design/mixer.tcl $(SOURCES)
	@$(call timed,toptest) $(NENMIX) toptest

# the reference on its schematic and on Magic's extraction through signoff
ptattest: build/ptattest/schematic/report.txt build/ptattest/extracted/report.txt
build/ptattest/schematic/report.txt: build/netlist/ptat_reference.spice build/tables/tables.txt signoff/pending $(SOURCES)
	@$(call timed,ptattest schematic) $(NENMIX) ptattest -view schematic
build/ptattest/extracted/report.txt: build/gds/ptat_reference.gds build/netlist/ptat_reference.spice build/tables/tables.txt \
		signoff/pending signoff/mixer.toml $(SOURCES)
	@$(call timed,ptattest extracted) { signoff extract signoff/mixer.toml -D extracted= ptat_reference && \
	$(NENMIX) ptattest -view extracted; }

# sign-off simulates build/joined; -D extracted= empties that setting, so that signoff
# extract writes Magic's netlist and not the joined one it would hand to sign-off
joined: $(JOINED)
$(JOINED) &: $(GDS) $(NETLISTS) signoff/mixer.toml $(SOURCES)
	@$(call timed,joined) { signoff extract signoff/mixer.toml -D extracted= $(CELLS) && \
	$(NENMIX) joinfingers -cell "$(CELLS)"; }

# the wiring capacitance that the sizer reads; make annotate sizes, draws, extracts and annotates
# again until the built file equals the committed one, at most three rounds
$(ANNOTATION): $(JOINED) build/mixer.sizing.tcl $(SOURCES)
	@$(call timed,annotation) $(NENMIX) annotate -o $@

annotate:
	+@$(call timed,annotate) $(NENMIX) annotate -rounds 3 -o $(ANNOTATION)

transienttimes: build/joined/times/report.txt
build/joined/times/report.txt: $(JOINED) $(NETLISTS) design/mixer.tcl $(SOURCES)
	@$(call timed,transienttimes) $(NENMIX) transienttimes | tee $@

# the checker against the gain bench at every run of the last sign-off, and the prediction against
# sign-off and against the benches alone on the schematic
compare: build/signoff.out build/sim/schematic.txt build/sim/headroom.txt
	@$(call timed,compare) $(NENMIX) compare

# both sign-off benches alone on the schematic at the five sign-off corners
SIM_JOBS ?= 3
build/sim/schematic.txt: $(NETLISTS) benches/conversion_gain.sp benches/supply_current.sp benches/models.spice $(SOURCES)
	@mkdir -p $(@D)
	@$(call timed,sim schematic) { $(NENMIX) sim -bench conversion_gain -corner all -jobs $(SIM_JOBS) && \
	$(NENMIX) sim -bench supply_current -corner all -jobs $(SIM_JOBS); } | tee $@

# the headroom bench at the sizer's corners, at the slow-hot crossing on the joined netlist, and
# there with an rf tone at the sizer's IIP3-test swing
build/sim/headroom.txt: $(NETLISTS) $(JOINED) build/mixer.prediction.schematic.tsv benches/headroom.sp \
		benches/conversion_gain.sp benches/models.spice $(SOURCES)
	@mkdir -p $(@D)
	@$(call timed,sim headroom) $(NENMIX) headroom -jobs $(SIM_JOBS) | tee $@

# one deck alone on the schematic: make sim BENCH=conversion_gain CORNER=ss_cold (or CORNER=all).
# It overwrites run folders that compare reads, so their list is removed and made again for compare.
BENCH ?= conversion_gain
CORNER ?= tt
sim: $(NETLISTS)
	@rm -f build/sim/schematic.txt build/sim/headroom.txt
	@$(call timed,sim $(BENCH) $(CORNER)) $(NENMIX) sim -bench $(BENCH) -corner $(CORNER) -jobs $(SIM_JOBS)

# the output is kept only when sign-off ends PASS or OPEN with exit status 0; MAKEFLAGS is
# emptied so that a fault's make in sign-off's copy takes none of this make's options (-B would remake the tables)
signoff: build/signoff.out
build/signoff.out: $(JOINED) $(ANNOTATION) $(GDS) $(NETLISTS) $(SIGNOFF_INPUTS) $(SOURCES)
	@$(call timed,signoff) env MAKEFLAGS= MAKELEVEL= signoff run signoff/mixer.toml $(SIGNOFF_FLAGS) | tee $@

python:
	$(PYTHON_EXE) -m pip install -q --disable-pip-version-check --no-cache-dir pytest==9.2.0 numpy==2.4.6 klayout==0.30.12

test: python
	PYTHON_EXE=$(PYTHON_EXE) tests/run

clean:
	rm -rf build
