# montile build

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
BUILD := build
CELLS := pfd chargepump loopfilter regulator ring divider sampler buffer
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
XSCHEM_HOME := $(abspath $(BUILD)/xschem-home)

.PHONY: all netlists spiceinit test loop signoff clean

all: netlists spiceinit

# Netlist each leaf as a top level, which signoff reads as its subcircuit
netlists: $(NETLISTS)

$(BUILD)/netlist/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/asap7/*.sym)
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o $(abspath $(@D)) $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# Give standalone ngspice runs the kit's compact model
spiceinit: $(BUILD)/spice/.spiceinit

$(BUILD)/spice/.spiceinit: spice/spiceinit.in
	@mkdir -p $(@D)
	sed 's|@PDK_ROOT@|$(PDK_ROOT)|' $< > $@

clean:
	rm -rf $(BUILD)
