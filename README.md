# GENSA

GENSA is a duty-cycled, fully differential sample-and-hold for the baseband ADC of a low-power radio
receiver. It runs at 10 MS/s on IHP SG13G2 sg13_lv devices, from one supply of 1.08 to 1.32 V over -40 to
85 C. The held output must be within 0.1 % of its final value 40 ns after the hold edge, and the first
sample flagged ready after power-down must do so within 500 ns.

It is a flip-around S/H with bootstrapped switches around a two-stage Miller OTA. The OTA's nulling
resistor Rc is a PMOS in triode whose gate comes from a replica of the second stage, so the
compensation zero follows gm6 across corners and while the bias ramps up out of power-down.

```
              ph1 (bootstrapped)     ph1e                           ph2 (bootstrapped)
 inp --50R--[bootswitch]--botp--||Cs||--topp--+        +--[bootswitch]-- outp --+-- 1 pF
 inn --50R--[bootswitch]--botn--||Cs||--topn--+        +--[bootswitch]-- outn --+-- 1 pF
                                              |        |
                        vcm_in --[sampler]----+--[ota_core: PMOS pair, NMOS CS stage,
                                                          triode PMOS Rc, Cc, Rc replica]
                                                          ^ ctrl
                                                  [cmfb]--+<-- outp, outn, vcm
 clk --[clkgen]--> ph1, ph1e, ph2, reset           iref --[bias]--> mirrors, vcm_in, vctrl
 pd  --[wake_sequencer]--> bias_en, precharge, run, ready
```

## Results

The figures below come from the clean-clone `.ci/run` of 2026-12-25 on commit 83d411c, whose circuit and
benches are those of this landing. It signs off the whole circuit (`signoff run signoff/gensa.toml`,
table in `build/signoff/gensa/spec/table.md`) and the drawn core alone (`signoff/ota_core.toml`), and
both ended SIGNOFF PASS. In every bench of the whole circuit ota_core is its extracted layout (Magic,
capacitance only) and every other cell is its schematic, with junction areas and estimated wire loads.
signoff labels such mixed runs "schematic", so the column below says which part is drawn. The
datasheet, `doc/datasheet.rst`, holds the same table with the model's parameters and the main curves.

| Row | Limit | Figure | Corner of the figure | Netlist |
|---|---|---|---|---|
| Held sample against input, typical | at most 0.5 % | 0.22 % | typical | extracted ota_core |
| Held sample against input, every corner | at most 0.5 % | 0.33 % | slow_hot; 0.14 to 0.33 % | extracted ota_core |
| Settling at 40 ns, 1 V differential step | at most 0.1 % | 0.034 % | slow_cold; 0.019 % at typical | extracted ota_core |
| Phase margin, hold loop | at least 60 deg | 80.7 deg | fast_hot; 80.7 to 95.2 deg | extracted ota_core |
| Phase margin, ota_core alone in its hold network | at least 60 deg | 84.7 deg | fast_hot; 84.7 to 100.0 deg | extracted ota_core |
| Common-mode loop phase margin | at least 45 deg | 77.7 deg | fast_cold | extracted ota_core |
| SFDR, 64 samples, 4.84375 MHz | at least 60 dB | 65.7 dB | slow_cold; 73.8 dB at typical | extracted ota_core |
| SFDR over 6 mismatch samples | at least 60 dB | 74.3 dB | typical, sample 1; 74.3 to 79.5 dB | extracted ota_core |
| Wake-up to the first ready sample | at most 500 ns | 339 ns | every corner | extracted ota_core |
| Error of the first ready sample | at most 0.1 % | 0.0060 % | slow_hot | extracted ota_core |
| Active power at 10 MS/s | at most 2.8 mW | 1.41 mW | typical | extracted ota_core |
| Power-down current | at most 2 uA | 1.19 uA | fast_hot | extracted ota_core |
| Output noise, estimate from .noise | at most 200 uV | 173 uV | typical, 85 C | extracted ota_core |
| Offset before trim, sigma of 20 samples | no limit | 2.5 mV | typical | extracted ota_core |
| Settling at 40 ns, stretch bar | at most 0.05 % | 0.034 % | slow_cold | extracted ota_core |
| Model against transistors, settling at 40 ns | at most 0.05 pp | 0.034 pp | slow_cold; 0.004 to 0.034 pp | model and extracted ota_core |
| SFDR over 4096 samples on the model, stretch bar | at least 66 dB | 85.2 dB | slow_hot; 85.2 to 90.0 dB | model |
| Sequencer bench failures | 0 | 0 | RTL in Icarus around the model | model |
| Unknown outputs after reset | 0 | 0 | RTL in Icarus | model |
| Violations after routing | 0 | 0 | the kit's OpenROAD flow | sequencer layout |
| Worst setup slack, 5 % derate | at least 0 ns | 9.19 ns | slow Liberty | sequencer layout |
| Worst hold slack, 5 % derate | at least 0 ns | 0.239 ns | fast Liberty | sequencer layout |

Rows of our own configuration, which the review of the plan asked for:

| Row | Limit | Figure | Corner of the figure |
|---|---|---|---|
| Hold-loop gain at 10 kHz | at least 50 dB | 51.3 dB | slow_hot; 51.3 to 57.5 dB |
| First stage's own common-mode loop, phase margin | at least 45 deg | 59.0 deg | slow_cold; 59.0 to 67.9 deg |
| Output common mode 40 ns into hold, magnitude | at most 30 mV | 15.7 mV | slow_hot |
| The same over 6 mismatch samples | at most 30 mV | 16.2 mV | slow_cold, sample 3 (slow_cold and fast_hot run) |
| First stage's net output conductance over 6 mismatch samples | at least 10 uS | 22.1 uS | fast_cold, sample 6 (ota_core alone) |
| Hold-loop gain of ota_core alone over 6 mismatch samples | at least 50 dB | 56.6 dB | fast_cold, sample 2 |
| Held sample at ff, 85 C and vdd 1.08 V, a crossing | at most 0.5 % | 0.34 % | fast_hot at 1.08 V |
| Held sample with the input common mode vcm ± 30 mV | at most 0.5 % | 0.24 % | slow_cold, +30 mV |

The drawn core, from `make layout` and `make layout-plot` on this commit: 146.0 by 111.8 um, clean in the
kit's DRC deck and matched by netgen. Our own rule script (`make rules`) measured the largest distance
from N+ outside a well to a substrate tie at 6.52 um (LU.b, 20 um) and the smallest space beside a wide
line at 0.65 um on Metal3 and 0.70 um on Metal5. Metal1, Metal2 and Metal4 have wide lines with no
neighbour within 2 um, and TopMetal2 has no wide line.

![ota_core layout](doc/ota_core_layout.png)

The main curves, from `make plots` on this circuit, which runs step at the five corners and loop, sfdr
and wake at typical, each with the extracted core:

![Settling of the 1 V step at the five corners](doc/settling_corners.png)

![Hold-loop gain and phase at typical](doc/loop_gain.png)

![64-sample spectrum at typical](doc/spectrum.png)

The tracked Rc through the bias ramp (wake bench at typical, pd released at 51 ns). V(n1) - V(G)
follows V(S) - V(G):

![V(S), V(n1) and V(G) through wake-up](doc/wake_ramp.png)

The OTA core's topology, drawn from its netlist by `scripts/plot_topology.py`:

![ota_core topology](doc/ota_core_topology.png)

`signoff/pending` holds the open items with their reasons: the settling tail that the model lacks, and
the isolated p-well that the bootstrapped switch will need once it is drawn. Every row of the
specification is built and met. The crossings of the corners are in `doc/crossings.rst`, design
failures and their fixes in `doc/design_notes.rst`, the review of the plan in `doc/design_review.rst`,
and the device thresholds in `doc/devices.rst`.

## Use

The main job, the step and sample benches at typical:

```
make all && signoff sim signoff/gensa.toml step sample --corner typical
```

The tests:

```
make test
```

The model's parameters at typical, the sequencer bench, the sequencer's flow, the datasheet plots and
the crossings of the corners:

```
make model-parameters
make seq
make flow
make plots
make crossings
```

`signoff` is the project's sign-off command and must be on the PATH. `.ci/run` builds everything,
runs the tests, then `signoff run` on each configuration in `signoff/`. Only a last line of
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

`.ci/run` on a clean clone with an empty HOME took 1353 s on the 8 cores of this project's machine (the
run above). Of that, the rows of gensa took 1066 s and its three planted faults 223 s.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/NAME.cir` | leaf cell sources, typed out as `cells/NAME.sch` and `.sym` by `cells/schematic.py` |
| `spice/gensa.spice` | top level: subcircuits `sh_core` and `gensa` |
| `rtl/wake_sequencer.sv`, `synth/` | sequencer RTL and its Yosys synthesis onto the kit's cells |
| `benches/` | ngspice decks, their post scripts and the shared fixture |
| `measure/` | measurements (SFDR, phase margin, settling, slewing, output common mode, wake-up ramp, noise, device stress), tested in `tests/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `layout/ota_core.tcl` | the Magic script that draws ota_core (`make layout`, into `build/layout/`) |
| `measure/layout_rules.py` | LU.b and wide-metal spacing on a drawn GDS (`make rules`) |
| `scripts/crossings.py`, `scripts/crossings.toml` | the crossings of the corners, outside CI (`make crossings`) |
| `model/gensa.sv` | real-number model of the S/H around the product sequencer, with its step and tone benches |
| `benches/model.py` | model bench: block runs at the corner, the model in Icarus, the transistor step |
| `benches/seq.py`, `benches/seq_tb.sv` | self-checking sequencer bench around the model, with its reset test |
| `flow/` | the sequencer through the kit's stock OpenROAD flow (`flow/run_flow.py`) |
| `scripts/plot_*.py` | datasheet plots from sign-off runs (`make plots`) |
| `doc/datasheet.rst` | datasheet for an integrator |
| `tests/faults/` | planted faults, each applied by `signoff` to a copy |
| `scripts/device_table.py` | writes `doc/devices.rst` (`make devices`) |

## Tools

ngspice 45 with the kit's OSDI models, xschem, Magic, netgen, KLayout, Yosys with read_slang, Icarus
Verilog 13, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3 with numpy, scipy, pytest,
matplotlib and the klayout module (`requirements.txt`), GNU make and `signoff`. The kit is read from `$PDK_ROOT/ihp-sg13g2`.
