# montile build

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
BUILD := build
CELLS := bias pfd chargepump loopfilter regulator ring divider sampler buffer
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
XSCHEM_HOME := $(abspath $(BUILD)/xschem-home)

.PHONY: all setup netlists spiceinit unit test loop loop-reference signoff plots clean

all: netlists spiceinit

# Install what the build and the benches use
setup:
	apt-get update -qq
	apt-get install -y -qq make rsync
	$(PYTHON) -m pip install -q -r requirements.txt

# Run every test, then sign off each configuration whole
test: all unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

# Lock the transistor loop at the typical corner
loop: all
	signoff sim signoff/montile.toml loop --corner tt_0v70_25c

loop-reference: spiceinit
	$(PYTHON) benches/loop_reference.py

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
