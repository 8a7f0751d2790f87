PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
CELLS := bias_generator input_stage output_stage
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON ?= python3
XSCHEM := PDK=ihp-sg13g2 PDK_ROOT=$(PDK_ROOT) xschem -n -s -q -x --rcfile $(KIT)/libs.tech/xschem/xschemrc \
	--tcl 'set top_is_subckt 1; set undo_type memory'

DRAWN := bias_generator input_stage output_stage
# the drawn stages' extractions with their parallel fingers merged, which the amplifier
# benches simulate (kerbuf/merge_fingers.py)
MERGED := bias_generator input_stage output_stage kerbuf
CONFIG_bias_generator := signoff/kerbuf_bias.toml
CONFIG_input_stage := signoff/kerbuf_input.toml
CONFIG_output_stage := signoff/kerbuf_output.toml
CONFIG_kerbuf := signoff/kerbuf_macro.toml
EXTRACT_kerbuf := -D merged=

.PHONY: all netlists layout merged rules check test signoff crossings compare curves clean

all: netlists layout merged

netlists: $(NETLISTS) build/netlist/kerbuf.spice

layout: $(DRAWN:%=build/gds/%.gds) build/gds/kerbuf.gds build/lef/kerbuf.lef

merged: $(MERGED:%=build/merged/%.spice)

# Magic stops at the first Tcl error without writing the GDS, so an old one is removed first
build/gds/%.gds: layout/%.tcl layout/place.tcl layout/add_extblock.py
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc $< </dev/null > build/gds/$*.log 2>&1
	@test -f $@ || { echo "magic wrote no $@; see build/gds/$*.log"; tail -5 build/gds/$*.log; exit 1; }
	$(PYTHON) layout/add_extblock.py $@

# the macro reads the three blocks' GDS, and its script writes the LEF too
build/gds/kerbuf.gds: $(DRAWN:%=build/gds/%.gds)

build/lef/kerbuf.lef: build/gds/kerbuf.gds
	@test -f $@ || { echo "magic wrote no $@; see build/gds/kerbuf.log"; exit 1; }

# signoff extract writes build/extracted/CELL.spice
build/merged/%.spice: build/gds/%.gds build/netlist/%.spice kerbuf/merge_fingers.py
	@mkdir -p build/merged
	signoff extract $(EXTRACT_$*) $(CONFIG_$*) $*
	$(PYTHON) -m kerbuf.merge_fingers build/extracted/$*.spice $@

rules: layout
	@for cell in $(DRAWN) kerbuf; do echo "== $$cell"; $(PYTHON) layout/check_rules.py build/gds/$$cell.gds || exit 1; done

doc/%_layout.png: build/gds/%.gds layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py $< $@ $(PICTURE_$*)

# the macro is long and flat
PICTURE_kerbuf := 1600 240

# xschem can exit 0 without writing a netlist, so the result is checked
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(HOME)/.xschem build/netlist
	$(XSCHEM) -o $(CURDIR)/build/netlist -N $*.spice $<
	@grep -qi '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# The macro's schematic for LVS: the leaf netlists and the top level without its estimated
# wire loads, which are ideal capacitors (and their continuation lines)
build/netlist/kerbuf.spice: $(NETLISTS) cells/kerbuf.spice
	@mkdir -p build/netlist
	{ echo "* kerbuf for LVS, written by make from the leaf netlists and cells/kerbuf.spice"; \
	  cat $(NETLISTS); \
	  awk '/^[cC]/ {skip = 1; next} /^\+/ && skip {next} {skip = 0; print}' cells/kerbuf.spice; } > $@

# outside CI: each netlist against the one built from the schematics of COMPARE_BASE, the
# last commit before the schematics were redrawn
COMPARE_BASE ?= 7bd0cd0

compare: netlists
	@rm -rf build/compare
	@mkdir -p build/compare
	@for cell in $(CELLS); do \
	    git show $(COMPARE_BASE):cells/$$cell.sch > build/compare/$$cell.sch || exit 1; \
	    $(XSCHEM) -o $(CURDIR)/build/compare -N $$cell.spice $(CURDIR)/build/compare/$$cell.sch || exit 1; \
	    grep -qi "^\.subckt $$cell " build/compare/$$cell.spice || { echo "no .subckt $$cell in build/compare"; exit 1; }; \
	done
	$(PYTHON) -m kerbuf.compare build/compare build/netlist $(CELLS)

test:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, the included limits files aside
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: netlists layout merged test rules
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

signoff: netlists layout merged
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config -v || exit 1; \
	    cat build/signoff/$$name/spec/table.md || exit 1; \
	done

# outside CI: block benches and six amplifier benches at the six crossing corners, at most
# JOBS runs at once (up to 4)
JOBS ?= 4

crossings: netlists layout merged
	$(PYTHON) -m kerbuf.crossings run --jobs $(JOBS)

# outside CI: the datasheet's typical curves, from signoff sim runs in build/curves
curves: netlists layout merged
	$(PYTHON) -m kerbuf.curves

clean:
	rm -rf build
