PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
CELLS := bias_generator input_stage output_stage
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON ?= python3
XSCHEM := PDK=ihp-sg13g2 PDK_ROOT=$(PDK_ROOT) xschem -n -s -q -x --rcfile $(KIT)/libs.tech/xschem/xschemrc \
	--tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlists check test signoff crossings clean

all: netlists

netlists: $(NETLISTS)

# xschem can exit 0 without writing a netlist, so the result is checked
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(HOME)/.xschem build/netlist
	$(XSCHEM) -o $(CURDIR)/build/netlist -N $*.spice $<
	@grep -qi '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

test:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, the included limits files aside
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: netlists test
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

signoff: netlists
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config -v || exit 1; \
	    cat build/signoff/$$name/spec/table.md || exit 1; \
	done

# outside CI: block benches and three amplifier benches at the six crossing corners, at most
# JOBS runs at once (up to 4)
JOBS ?= 4

crossings: netlists
	$(PYTHON) -m kerbuf.crossings run --jobs $(JOBS)

clean:
	rm -rf build
