# montile build

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
BUILD := build
CELLS := bias pfd chargepump loopfilter regulator ring divider sampler buffer
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
XSCHEM_HOME := $(abspath $(BUILD)/xschem-home)

.PHONY: all setup netlists spiceinit unit modulator-test modulator-gate-test test loop loop-reference signoff plots clean

all: netlists spiceinit

# Install what the build and the benches use
setup:
	apt-get update -qq
	apt-get install -y -qq make rsync patch
	$(PYTHON) -m pip install -q -r requirements.txt

# Run every test beside the sign-off of each configuration whole. The tests take a few
# minutes of one core each, and sign-off's bench runs take far longer, so they share the start.
test: all
	$(MAKE) --no-print-directory -k -j 5 --output-sync=line unit modulator-test modulator-gate-test logic-test signoff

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

MODULATOR_RTL := rtl/sine_generator.sv rtl/mash11.sv rtl/modulator.sv

# Run the modulator testbench in Icarus and Verilator, then synthesise the modulator
modulator-test:
	@mkdir -p $(BUILD)/modulator
	iverilog -g2012 -Wall -Wno-timescale -o $(BUILD)/modulator/modulator_tb.vvp tb/modulator_tb.sv $(MODULATOR_RTL)
	vvp -n $(BUILD)/modulator/modulator_tb.vvp
	verilator --binary --timing -j 2 --top-module modulator_tb -Mdir $(BUILD)/modulator/verilator -o modulator_tb tb/modulator_tb.sv $(MODULATOR_RTL) > $(BUILD)/modulator/verilator.log
	$(BUILD)/modulator/verilator/modulator_tb +verilator+quiet
	yosys -q -l $(BUILD)/modulator/synth.log -p 'read_slang $(MODULATOR_RTL) --top modulator; synth -top modulator; check -assert'

# Rerun the testbench on the synthesised gates
modulator-gate-test:
	@mkdir -p $(BUILD)/modulator
	yosys -q -p 'read_slang $(MODULATOR_RTL) --top modulator; synth -top modulator -flatten; write_verilog -noattr $(BUILD)/modulator/modulator_synth.v'
	iverilog -g2012 -Wno-timescale -o $(BUILD)/modulator/modulator_gate_tb.vvp tb/modulator_tb.sv $(BUILD)/modulator/modulator_synth.v $$(yosys-config --datdir)/simcells.v
	vvp -n $(BUILD)/modulator/modulator_gate_tb.vvp

# Logic around the modulator
LOGIC_RTL := $(MODULATOR_RTL) rtl/feedback_counter.sv rtl/modulator_port.sv rtl/register_block.sv \
  rtl/band_search.sv rtl/lock_detector.sv rtl/threshold_counter.sv rtl/bandwidth_trim.sv \
  rtl/sequencer.sv rtl/montile_logic.sv

.PHONY: logic-test logic-reset logic-lint logic-synth

logic-test: logic-reset logic-lint logic-synth

# Run the reset test in Icarus, in RESET_DIR when a bench gives its own run folder
RESET_DIR ?= $(BUILD)/logic

logic-reset:
	@mkdir -p $(RESET_DIR)
	iverilog -g2012 -Wall -Wno-timescale -o $(RESET_DIR)/logic_reset_tb.vvp tb/logic_reset_tb.sv $(LOGIC_RTL)
	vvp -n $(RESET_DIR)/logic_reset_tb.vvp

# Lint the logic, unused bits aside
logic-lint:
	verilator --lint-only -Wall -Wno-UNUSEDSIGNAL --top-module montile_logic $(LOGIC_RTL)

# Synthesise the logic and refuse latches
logic-synth:
	@mkdir -p $(BUILD)/logic
	yosys -q -l $(BUILD)/logic/synth.log -p 'read_slang $(LOGIC_RTL) --top montile_logic; synth -top montile_logic; check -assert; select -assert-none t:$$_DLATCH* t:$$_SR_* t:$$dlatch t:$$sr'

# Place and route the logic with the stock OpenROAD flow
.PHONY: flow

flow:
	flow/run.sh $(BUILD)/flow/run

# Logic bench around the plant, and the calibration campaign with the recorded parameters
.PHONY: logic-bench logic-campaign

logic-bench:
	$(PYTHON) benches/logic.py

logic-campaign:
	@mkdir -p $(BUILD)/logic-campaign
	$(PYTHON) -c 'from montile.parameters import default_parameters; default_parameters().to_json("$(BUILD)/logic-campaign/parameters.json")'
	$(PYTHON) tb/logic/campaign.py --parameters $(BUILD)/logic-campaign/parameters.json --out $(BUILD)/logic-campaign/results.json --folder $(BUILD)/logic-campaign/run

# Lock the transistor loop at the typical corner, printing the bench's log as it grows
loop: all
	$(PYTHON) scripts/follow_bench.py signoff/montile.toml loop --corner tt_0v70_25c

# Write the datasheet and its plots from the build folder of a whole CI run, by default this clone's
.PHONY: datasheet

DATASHEET_BUILD ?= $(BUILD)/signoff/montile

datasheet:
	$(PYTHON) scripts/datasheet.py --build $(DATASHEET_BUILD)

# Draw the committed plots, which the datasheet's run gives
plots: datasheet

loop-reference: spiceinit
	$(PYTHON) benches/loop_reference.py

# Netlist each leaf as a top level, which signoff reads as its subcircuit
netlists: $(NETLISTS)

$(BUILD)/netlist/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/asap7/*.sym)
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o $(abspath $(@D)) $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

$(BUILD)/netlist/divider.spice: $(wildcard xschem/divider_*.sch xschem/divider_*.sym)

# Give standalone ngspice runs the kit's compact model
spiceinit: $(BUILD)/spice/.spiceinit

$(BUILD)/spice/.spiceinit: spice/spiceinit.in
	@mkdir -p $(@D)
	sed 's|@PDK_ROOT@|$(PDK_ROOT)|' $< > $@

clean:
	rm -rf $(BUILD)
