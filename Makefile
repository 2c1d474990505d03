CELLS := ota_core cmfb bootswitch sampler bias clkgen
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory'
PYTHON ?= python3
export TMPDIR := /tmp

.PHONY: all netlists schematics logic devices plots test clean

all: netlists logic

# SCHEMATICS
schematics: $(CELLS:%=cells/%.sch)

cells/%.sch cells/%.sym: cells/%.cir cells/schematic.py
	$(PYTHON) cells/schematic.py $<

# NETLISTS
netlists: $(CELLS:%=build/%.spice)

build/%.spice: cells/%.sch
	@mkdir -p build $(HOME)/.xschem
	$(XSCHEM) -o build -N $*.spice $<
	@test -s $@ && grep -q '^\*\*\.ends' $@ || { echo "xschem wrote no netlist for $*"; rm -f $@; exit 1; }

# LOGIC
logic: build/wake_sequencer.spice

build/wake_sequencer.spice: rtl/wake_sequencer.sv synth/wake_sequencer.tcl synth/spice_netlist.py
	@mkdir -p build
	yosys -q -c synth/wake_sequencer.tcl -- $@ > build/wake_sequencer.log

# DEVICE TABLE
devices:
	$(PYTHON) scripts/device_table.py --output doc/devices.rst

# PLOTS
plots: netlists logic
	signoff sim signoff/gensa.toml wake --corner typical
	$(PYTHON) scripts/plot_wake.py build/signoff/gensa.sim.wake/spec/wake/typical/wake_51n doc/wake_ramp.png \
	  --title "wake bench, typical, pd released at 51 ns, schematic (make plots)"

# TESTS
test: netlists logic
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
