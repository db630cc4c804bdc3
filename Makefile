KIT ?= sky130
VENV ?= .venv
PYTHON := $(VENV)/bin/python
BUILD := build/$(KIT)
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

.PHONY: all run test netlist layout benches signoff pytest fit size clean

all: netlist layout benches

run: all signoff

test: pytest all signoff

netlist: $(BUILD)/els_sa.spice

$(PYTHON): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

$(BUILD)/els_sa.spice $(BUILD)/els_sa_sizes.tcl $(BUILD)/column16.spice $(BUILD)/column16_sizes.tcl $(BUILD)/bank.spice &: design/$(KIT)/els_sa.toml design/$(KIT)/column16.toml design/$(KIT)/bank.toml $(wildcard pukra/*.py) | $(PYTHON)
	$(PYTHON) -m pukra netlist $(KIT)

layout: $(BUILD)/els_sa.gds $(BUILD)/column16.gds

# magic exits cleanly when the generator stops on an error, so only the missing GDS tells
$(BUILD)/els_sa.gds: layout/$(KIT)/els_sa.tcl layout/$(KIT)/common.tcl $(BUILD)/els_sa_sizes.tcl
	rm -f $@
	cd $(BUILD) && SIZES=els_sa_sizes.tcl OUT=els_sa magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$(KIT)/els_sa.tcl </dev/null
	test -f $@ || { echo "layout: the generator wrote no $@" >&2; exit 1; }

$(BUILD)/column16.gds: layout/$(KIT)/column16.tcl layout/$(KIT)/common.tcl $(BUILD)/column16_sizes.tcl
	rm -f $@
	cd $(BUILD) && SIZES=column16_sizes.tcl OUT=column16 magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$(KIT)/column16.tcl </dev/null
	test -f $@ || { echo "layout: the generator wrote no $@" >&2; exit 1; }

benches: build/benches/latency.spice build/benches/offset.spice build/benches/static.spice build/benches/wake.spice build/benches/powerdown.spice \
	build/benches/energy.spice build/benches/kickback.spice

# bench decks; the cell symbols live beside the benches
build/benches/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	mkdir -p build/benches $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' -o build/benches $<

# the wiring report reads the netlist that signoff extracted, and compare its figures
signoff: all
	signoff run signoff/els_sa_$(KIT).toml
	$(PYTHON) -m pukra wiring build/signoff/els_sa_$(KIT)/netlists/els_sa.spice
	$(PYTHON) -m pukra compare $(KIT)

# Avt and the device tables of the kit, into kits/$(KIT)/ (committed; not part of run or test)
fit: | $(PYTHON)
	$(PYTHON) -m pukra fit $(KIT)

# the sizes of els_sa from the tables and the wiring of the last extraction (committed; not part of run or test)
size: | $(PYTHON)
	$(PYTHON) -m pukra size $(KIT)

pytest: | $(PYTHON)
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
