TCLSH ?= tclsh
NENMIX = $(TCLSH) bin/nenmix
PYTHON_EXE ?= $(firstword $(wildcard /opt/eda/bin/python3) python3)
CELLS := $(shell sed -n 's/^cells *= *\[\(.*\)\]/\1/p' signoff/mixer.toml | tr -d '",')

.PHONY: all sizing tables netlist layout layoutcheck optest toptest ptattest joined transienttimes signoff python test clean

all: signoff

# the tables take the unit finger of the first cut, from which the sizer starts
tables: build/tables/tables.txt
build/tables/tables.txt: design/first_cut.sizing.tcl nenmix/gmid.tcl nenmix/spice.tcl
	$(NENMIX) gmid -sizing design/first_cut.sizing.tcl

sizing: build/mixer.sizing.tcl
build/mixer.sizing.tcl build/mixer.prediction.tsv &: design/mixer.tcl design/first_cut.sizing.tcl build/tables/tables.txt nenmix/sizer.tcl nenmix/sizing.tcl nenmix/reference.tcl
	$(NENMIX) size

netlist: build/netlist/mixer_core.spice build/netlist/ptat_reference.spice build/netlist/mixer.spice
build/netlist/mixer_core.spice build/netlist/ptat_reference.spice build/netlist/mixer.spice &: build/mixer.sizing.tcl nenmix/netlist.tcl nenmix/layout.tcl nenmix/reference.tcl nenmix/top.tcl \
		nenmix/reference_layout.tcl nenmix/top_layout.tcl
	$(NENMIX) netlist

layout: build/gds/mixer_core.gds build/gds/ptat_reference.gds build/gds/mixer.gds
build/gds/mixer_core.gds build/gds/ptat_reference.gds build/gds/mixer.gds &: build/mixer.sizing.tcl nenmix/layout.tcl nenmix/reference_layout.tcl nenmix/top_layout.tcl
	$(NENMIX) layout

# both cells are checked even when the first fails
layoutcheck: build/gds/mixer_core.gds build/gds/mixer.gds
	status=0; \
	$(PYTHON_EXE) checks/layout_check.py build/gds/mixer_core.gds --rules ring || status=1; \
	$(PYTHON_EXE) checks/layout_check.py build/gds/mixer.gds --rules ring,shield || status=1; \
	exit $$status

optest: build/netlist/mixer_core.spice build/netlist/ptat_reference.spice
	$(NENMIX) optest

toptest: build/netlist/mixer_core.spice build/netlist/ptat_reference.spice build/netlist/mixer.spice
	$(NENMIX) toptest

# the reference on its schematic and on Magic's extraction through signoff
ptattest: build/netlist/ptat_reference.spice build/gds/ptat_reference.gds build/tables/tables.txt
	$(NENMIX) ptattest -view schematic
	signoff extract signoff/mixer.toml -D extracted= ptat_reference
	$(NENMIX) ptattest -view extracted

# sign-off simulates build/joined; -D extracted= empties that setting, so that signoff
# extract writes Magic's netlist and not the joined one it would hand to sign-off
joined: netlist layout
	signoff extract signoff/mixer.toml -D extracted= $(CELLS)
	$(NENMIX) joinfingers -cell "$(CELLS)"

transienttimes: joined
	$(NENMIX) transienttimes

signoff: joined
	signoff run signoff/mixer.toml

python:
	$(PYTHON_EXE) -m pip install -q --disable-pip-version-check --no-cache-dir pytest==9.2.0 numpy==2.4.6 klayout==0.30.12

test: python
	PYTHON_EXE=$(PYTHON_EXE) tests/run

clean:
	rm -rf build
