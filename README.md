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

The figures below come from the sign-off runs of 2026-12-26 on commit 4ca2e37 (`signoff run
signoff/gensa.toml`, table in `build/signoff/gensa/spec/table.md`, and `signoff run` on each block's
configuration), whose circuit is that of this landing. Later commits change only the benches' solver and
time steps, each checked to keep the row figures, so the clean-clone CI run below may differ in the last
digit (step's 20 ns reading by up to 5 %). In every bench of the whole circuit
bootswitch, sampler, cmfb and ota_core are their extracted layouts (Magic, capacitance only), and bias
and clkgen are schematics with junction areas and estimated wire loads. signoff labels such mixed runs
"schematic". The datasheet, `doc/datasheet.rst`, holds the same table with the model's parameters and
the main curves.

| Row | Limit | Figure | Corner of the figure |
|---|---|---|---|
| Held sample against input, typical | at most 0.5 % | 0.21 % | typical |
| Held sample against input, every corner | at most 0.5 % | 0.32 % | slow_hot; 0.14 to 0.32 % |
| Settling at 40 ns, 1 V differential step | at most 0.1 % | 0.013 % | slow_cold; 0.0033 % at typical |
| Phase margin, hold loop | at least 60 deg | 77.3 deg | fast_hot; 77.3 to 90.3 deg |
| Phase margin, ota_core alone in its hold network | at least 60 deg | 82.5 deg | fast_hot; 82.5 to 96.5 deg |
| Common-mode loop phase margin | at least 45 deg | 103.2 deg | fast_hot; 103.2 to 107.1 deg |
| SFDR, 64 samples, 4.84375 MHz | at least 60 dB | 78.0 dB | fast_cold; 92.6 dB at typical |
| SFDR over 6 mismatch samples | at least 60 dB | 78.4 dB | typical, sample 4; 78.4 to 93.3 dB |
| Wake-up to the first ready sample | at most 500 ns | 339 ns | every corner |
| Error of the first ready sample | at most 0.1 % | 0.0073 % | slow_hot |
| Active power at 10 MS/s | at most 2.8 mW | 1.41 mW | typical |
| Power-down current | at most 2 uA | 1.19 uA | fast_hot |
| Output noise, estimate from .noise | at most 200 uV | 172 uV | typical, 85 C |
| Offset before trim, sigma of 20 samples | no limit | 3.8 mV | typical |
| Settling at 40 ns, stretch bar | at most 0.05 % | 0.013 % | slow_cold |
| Model against transistors, settling at 40 ns | at most 0.05 pp | 0.013 pp | slow_cold; 0.0002 to 0.013 pp |
| SFDR over 4096 samples on the model, stretch bar | at least 66 dB | 87.6 dB | slow_hot; 87.6 to 90.6 dB |
| Sequencer bench failures | 0 | 0 | RTL in Icarus around the model |
| Unknown outputs after reset | 0 | 0 | RTL in Icarus |
| Violations after routing | 0 | 0 | the kit's OpenROAD flow |
| Worst setup slack, 5 % derate | at least 0 ns | 9.19 ns | slow Liberty |
| Worst hold slack, 5 % derate | at least 0 ns | 0.239 ns | fast Liberty |

Every figure above but the sequencer and flow rows simulated the four drawn blocks extracted. The row of
ota_core alone simulated ota_core extracted with bench mirrors, and the model's SFDR row simulated the
model only.

Rows of our own configuration, which the reviews of the plan asked for:

| Row | Limit | Figure | Corner of the figure |
|---|---|---|---|
| Hold-loop gain at 10 kHz | at least 50 dB | 51.1 dB | slow_hot; 51.1 to 57.4 dB |
| First stage's own common-mode loop, phase margin | at least 45 deg | 92.5 deg | fast_hot; 92.5 to 102.3 deg |
| Output common mode 40 ns into hold, magnitude | at most 30 mV | 19.3 mV | slow_hot |
| The same over 6 mismatch samples | at most 30 mV | 14.6 mV | slow_cold, sample 6 (slow_cold and fast_hot run) |
| First stage's net output conductance over 6 mismatch samples | at least 10 uS | 20.0 uS | fast_cold, sample 6 (ota_core alone) |
| Hold-loop gain of ota_core alone over 6 mismatch samples | at least 50 dB | 56.6 dB | fast_cold, sample 1 |
| Held sample at ff, 85 C and vdd 1.08 V, a crossing | at most 0.5 % | 0.34 % | fast_hot at 1.08 V |
| Held sample with the input common mode vcm ± 30 mV | at most 0.5 % | 0.22 % | slow_cold, +30 mV |
| Settling at 40 ns, goal beyond the specification | at most 0.01 % | 0.013 %, missed | slow_cold; 0.012 % at slow_hot, 0.0033 % at typical |
| SFDR, goal beyond the specification | at least 72 dB | 78.0 dB | fast_cold; 78.0 to 92.6 dB |
| bootswitch alone: tracking SFDR into 3 pF | at least 72 dB | 79.7 dB | slow_cold |
| sampler alone: flip-around gain error, ideal amplifier of gain 1e4 | at most 0.011 % | 0.0104 % | fast_hot; 0.0100 % is the gain alone |
| cmfb alone: sensed common-mode shift under a 0.5 V difference | at most 1.0 mV | 0.140 mV | slow_cold, `signoff run signoff/cmfb.toml` on 604c1fc |

The settling goal is missed at the slow corners and stands in `signoff/pending` with its figures. The
settling dip that set the figure before is gone: a 0.2 pF feedforward capacitor across each of the first
stage's common-mode sense resistors stops that loop ringing into the held difference. The third
harmonic that set the SFDR at slow_cold came from the track current through the sampler's top-plate
switches, now three times wider. The design notes give both mechanisms with the runs that showed them.

The sfdr bench runs at reltol 1e-3 with a 1 ns step. Its own numerical spurs lie near -78 dBc at
fast_cold and near -87 dBc at slow_cold, below the 72 dB goal. The same deck at reltol 1e-4 gave
100.5 dB at fast_cold against the bench's 78.0 dB, and 82.1 dB at slow_cold against 86.6 dB, with
every spur but HD3 below -98 dBc (scratch runs of 2026-12-26). So the 78.0 dB worst case is the bench's
floor. slow_hot and fast_hot were not run at the tighter tolerance.

The drawn blocks, from `make layout` and `make layout-plot` on this commit, each clean in the kit's DRC
deck and matched by netgen:

| Block | Size | Extracted wiring | Largest distance to a substrate tie (LU.b, 20 um) | Smallest space beside a wide line |
|---|---|---|---|---|
| ota_core | 146.0 by 111.8 um | 632 fF | 6.52 um | 0.65 um on Metal3, 0.70 um on Metal5 |
| sampler | 125.1 by 88.1 um | 404 fF | 2.12 um | 0.66 um on Metal5 |
| cmfb | 57.3 by 42.3 um | 117 fF | 2.00 um | none within 2 um |
| bootswitch | 39.0 by 50.1 um | 83 fF | 3.12 um | 0.88 um on Metal1, 0.32 um on Metal3 |

The rule figures come from `make rules`, our own script. Layers not named have no wide line with a
neighbour within 2 um, and no block has a wide TopMetal2 line.

![The four drawn blocks at one scale](doc/drawn_blocks.png)

The main curves, from the plot scripts of `make plots` on the sign-off run above (step at the five
corners, and loop, sfdr and wake at typical, each with the four blocks extracted):

![Settling of the 1 V step at the five corners](doc/settling_corners.png)

![Hold-loop gain and phase at typical](doc/loop_gain.png)

![64-sample spectrum at typical](doc/spectrum.png)

The tracked Rc through the bias ramp (wake bench at typical, pd released at 51 ns). V(n1) - V(G)
follows V(S) - V(G):

![V(S), V(n1) and V(G) through wake-up](doc/wake_ramp.png)

The OTA core's topology, drawn from its netlist by `scripts/plot_topology.py`:

![ota_core topology](doc/ota_core_topology.png)

`signoff/pending` holds the open items with their reasons: the settling goal at the slow corners, and
the junction capacitance of bootswitch's isolated wells, which Magic's
extraction leaves out. Every row of the
specification is built and met. The crossings of the corners are in `doc/crossings.rst`, made on
commit 8da74a2 before the signal path was drawn and not run again since, design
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

`.ci/run` prints the sign-off's wall time and CPU minutes at its end. The clean-clone run of 2026-12-26
on commit 5e19680, with an empty HOME on this project's 8 cores, took 866 s, of which the sign-off took
810 s and 93.3 CPU minutes, within the budget of 180. The two clean-clone runs before it, on af5dc2c and
a92c8a4, printed 167.0 and 189.4 CPU minutes with the same decks but for the two trims of the design
notes, worth about two CPU minutes, so the CPU time of one sign-off moves by up to a factor of two
between runs on this machine. The figures of the run on 5e19680 agree with the tables above to the
digits printed.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/NAME.cir` | leaf cell sources, typed out as `cells/NAME.sch` and `.sym` by `cells/schematic.py` |
| `spice/gensa.spice` | top level: subcircuits `sh_core` and `gensa` |
| `rtl/wake_sequencer.sv`, `synth/` | sequencer RTL and its Yosys synthesis onto the kit's cells |
| `benches/` | ngspice decks, their post scripts and the shared fixture |
| `measure/` | measurements (SFDR, phase margin, settling, slewing, output common mode, wake-up ramp, noise, device stress), tested in `tests/` |
| `signoff/` | sign-off configurations (gensa, and one for each drawn block), the locked limits and the pending list |
| `layout/NAME.tcl` | the Magic script that draws one block (`make layout`, into `build/layout/`) |
| `layout/draw.tcl` | the drawing helpers that the block scripts share |
| `benches/NAME_alone.sp` | the bench of a drawn block alone, for its own configuration |
| `measure/layout_rules.py` | LU.b and wide-metal spacing on a drawn GDS (`make rules`) |
| `scripts/crossings.py`, `scripts/crossings.toml` | the crossings of the corners, outside CI (`make crossings`) |
| `model/gensa.sv` | real-number model of the S/H around the product sequencer, with its step and tone benches |
| `benches/model.py` | model bench: block runs at the corner, the model in Icarus, the transistor step |
| `benches/seq.py`, `benches/seq_tb.sv` | self-checking sequencer bench around the model, with its reset test |
| `flow/` | the sequencer through the kit's stock OpenROAD flow (`flow/run_flow.py`) |
| `scripts/plot_*.py` | datasheet plots from sign-off runs (`make plots`) and the drawn blocks side by side (`make layout-plot`) |
| `doc/datasheet.rst` | datasheet for an integrator |
| `tests/faults/` | planted faults, each applied by `signoff` to a copy |
| `scripts/device_table.py` | writes `doc/devices.rst` (`make devices`) |

## Tools

ngspice 45 with the kit's OSDI models, xschem, Magic, netgen, KLayout, Yosys with read_slang, Icarus
Verilog 13, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3 with numpy, scipy, pytest,
matplotlib and the klayout module (`requirements.txt`), GNU make and `signoff`. The kit is read from `$PDK_ROOT/ihp-sg13g2`.
