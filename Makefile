TCLSH ?= tclsh
NENMIX = $(TCLSH) bin/nenmix
PYTHON_EXE ?= $(firstword $(wildcard /opt/eda/bin/python3) python3)

.PHONY: all sizing tables netlist layout layoutcheck optest toptest ptattest signoff python test clean

all: signoff

# the tables take the unit finger of the first cut, from which the sizer starts
tables: build/tables/tables.txt
build/tables/tables.txt: design/first_cut.sizing.tcl nenmix/gmid.tcl nenmix/spice.tcl
	$(NENMIX) gmid -sizing design/first_cut.sizing.tcl

sizing: build/mixer.sizing.tcl
build/mixer.sizing.tcl build/mixer.prediction.tsv &: design/mixer.tcl design/first_cut.sizing.tcl build/tables/tables.txt nenmix/sizer.tcl nenmix/sizing.tcl nenmix/reference.tcl
	$(NENMIX) size

netlist: build/netlist/mixer_core.spice build/netlist/ptat_reference.spice build/netlist/mixer.spice
build/netlist/mixer_core.spice build/netlist/ptat_reference.spice build/netlist/mixer.spice &: build/mixer.sizing.tcl nenmix/netlist.tcl nenmix/layout.tcl nenmix/reference.tcl nenmix/top.tcl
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
	signoff extract signoff/mixer.toml ptat_reference
	$(NENMIX) ptattest -view extracted

signoff: netlist layout
	signoff run signoff/mixer.toml

python:
	$(PYTHON_EXE) -m pip install -q --disable-pip-version-check --no-cache-dir pytest==9.2.0 numpy==2.4.6 klayout==0.30.12

test: python
	PYTHON_EXE=$(PYTHON_EXE) tests/run

clean:
	rm -rf build
