CELLS := ota_core cmfb bootswitch sampler bias clkgen
# Every script in layout/ but the shared helpers draws one block
DRAWN := $(filter-out draw,$(basename $(notdir $(wildcard layout/*.tcl))))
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
# Sign-off runs with the drawn blocks extracted, two ngspice runs at a time
STEP_CORNERS := typical slow_cold slow_hot fast_cold fast_hot
EXTRACTED := four blocks extracted (make plots)

plots: netlists logic layout layout-plot
	signoff sim signoff/gensa.toml step --corner typical,slow_cold,slow_hot,fast_cold,fast_hot --samples 0 -j 2 --out build/plots/step
	signoff sim signoff/gensa.toml loop sfdr wake --corner typical --samples 0 -j 2 --out build/plots/typical
	$(PYTHON) scripts/plot_step.py doc/settling_corners.png \
	  $(foreach corner,$(STEP_CORNERS),$(corner)=build/plots/step/spec/step/$(corner)/step.txt) \
	  --title "step bench, last 1 V step at five corners, $(EXTRACTED)"
	$(PYTHON) scripts/plot_loop.py build/plots/typical/spec/loop/typical/loop_dm.txt doc/loop_gain.png \
	  --title "loop bench, typical, differential hold loop, $(EXTRACTED)"
	$(PYTHON) scripts/plot_spectrum.py build/plots/typical/spec/sfdr/typical/sfdr.txt doc/spectrum.png --corner typical \
	  --title "sfdr bench, typical, 4.84375 MHz tone, $(EXTRACTED)"
	$(PYTHON) scripts/plot_wake.py build/plots/typical/spec/wake/typical/wake_51n doc/wake_ramp.png --corner typical \
	  --title "wake bench, typical, pd released at 51 ns, $(EXTRACTED)"
	$(PYTHON) scripts/plot_topology.py cells/ota_core.cir doc/ota_core_topology.png \
	  --title "ota_core as built in cells/ota_core.cir: outp half of the two-stage Miller OTA"

# CROSSINGS
# Shortest bench of each block at the crossings of the corners, outside CI
.PHONY: crossings
JOBS ?= 2
crossings: netlists logic
	$(PYTHON) scripts/crossings.py -j $(JOBS)

# LAYOUT RULES
.PHONY: rules
rules: $(DRAWN:%=build/layout/%.gds)
	@for cell in $(DRAWN); do echo "$$cell:"; $(PYTHON) -m measure.layout_rules build/layout/$$cell.gds $$cell || exit 1; done

# LAYOUT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout layout-plot
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1
	@test -s $@ || { echo "magic wrote no GDS, see build/layout/$*.log"; exit 1; }

layout-plot: doc/ota_core_layout.png doc/drawn_blocks.png

doc/drawn_blocks.png: $(DRAWN:%=build/layout/%.gds) scripts/plot_layouts.py
	$(PYTHON) scripts/plot_layouts.py $@ $(DRAWN:%=build/layout/%.gds)

doc/ota_core_layout.png: build/layout/ota_core.gds
	$(PYTHON) -c "import sys, os, klayout.lay as lay; v = lay.LayoutView(); v.load_layout(sys.argv[1], 0); \
	  v.load_layer_props(os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp')); \
	  v.max_hier(); v.zoom_fit(); v.save_image(sys.argv[2], 900, 720)" $< $@

# REAL-NUMBER MODEL PARAMETERS
.PHONY: model-parameters
model-parameters: netlists logic layout
	signoff sim signoff/gensa.toml model --corner typical --samples 0 --out build/model
	$(PYTHON) benches/model.py --write-parameters build/model/spec/model/typical model/typical_parameters.txt

# SEQUENCER BENCH AND FLOW
.PHONY: seq flow
seq:
	signoff sim signoff/gensa.toml seq --out build/seq

flow:
	signoff sim signoff/gensa.toml flow --out build/flow

# TESTS
test: netlists logic
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
