CELLS := ota_core cmfb bootswitch sampler bias clkgen
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory'
PYTHON ?= python3
export TMPDIR := /tmp

.PHONY: all netlists schematics logic devices plots test clean

all: netlists logic layout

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
	  --title "wake bench, typical, pd released at 51 ns, extracted ota_core (make plots)"

# CROSSINGS
# Shortest bench of each block at the crossings of the corners, outside CI
.PHONY: crossings
JOBS ?= 2
crossings: netlists logic
	$(PYTHON) scripts/crossings.py -j $(JOBS)

# LAYOUT RULES
.PHONY: rules
rules: build/layout/ota_core.gds
	$(PYTHON) -m measure.layout_rules $< ota_core

# LAYOUT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout layout-plot
layout: build/layout/ota_core.gds

build/layout/ota_core.gds: layout/ota_core.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota_core.tcl > build/layout/ota_core.log 2>&1
	@test -s $@ || { echo "magic wrote no GDS, see build/layout/ota_core.log"; exit 1; }

layout-plot: doc/ota_core_layout.png

doc/ota_core_layout.png: build/layout/ota_core.gds
	$(PYTHON) -c "import sys, os, klayout.lay as lay; v = lay.LayoutView(); v.load_layout(sys.argv[1], 0); \
	  v.load_layer_props(os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp')); \
	  v.max_hier(); v.zoom_fit(); v.save_image(sys.argv[2], 900, 720)" $< $@

# TESTS
test: netlists logic
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
