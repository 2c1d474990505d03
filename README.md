# GENSA

GENSA is a duty-cycled, fully differential sample-and-hold for the baseband ADC of a low-power radio
receiver. It runs at 10 MS/s on IHP SG13G2 sg13_lv devices, from one supply of 1.08 to 1.32 V over -40 to
85 C. The held output must be within 0.1 % of its final value 40 ns after the hold edge, and the first
sample flagged ready after power-down must do so within 500 ns. Two rate pins select 2.5, 5, 10 or
20 MS/s, with every bias current in proportion, so that the power follows the rate. Tied low they give
the circuit of the specification.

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
 pd, rate1, rate0 --[wake_sequencer]--> bias_en, precharge, run, ready, and half, quarter, double to bias
```

## Results

The figures below come from the clean-clone CI run of 2026-12-27 on commit 233682a (`.ci/run`, whose
`signoff run signoff/gensa.toml` leaves its table in `build/signoff/gensa/spec/table.md`, and `signoff
run` on each block's configuration). In every bench of the whole circuit all six analog blocks are their
extracted layouts (Magic, capacitance only): bias, clkgen, bootswitch, sampler, cmfb and ota_core. Only
the sequencer's kit cells and the bench's tie cells are netlists, and signoff labels such runs
"schematic". The rows of the specification are at 10 MS/s, with both rate pins low. The datasheet,
`doc/datasheet.rst`, holds the same tables with the model's parameters and the main curves.

| Row | Limit | Figure | Corner of the figure |
|---|---|---|---|
| Held sample against input, typical | at most 0.5 % | 0.21 % | typical |
| Held sample against input, every corner | at most 0.5 % | 0.31 % | slow_hot; 0.14 to 0.31 % |
| Settling at 40 ns, 1 V differential step | at most 0.1 % | 0.015 % | slow_cold; 0.0037 % at typical |
| Phase margin, hold loop | at least 60 deg | 77.6 deg | fast_hot; 77.6 to 90.8 deg |
| Phase margin, ota_core alone in its hold network | at least 60 deg | 82.5 deg | fast_hot; 82.5 to 96.5 deg |
| Common-mode loop phase margin | at least 45 deg | 102.8 deg | fast_hot; 102.8 to 107.9 deg |
| SFDR, 64 samples, 4.84375 MHz | at least 60 dB | 79.3 dB | slow_cold; 79.3 to 89.8 dB |
| SFDR over 6 mismatch samples | at least 60 dB | 84.3 dB | typical, sample 3; 84.3 to 94.1 dB |
| Wake-up to the first ready sample | at most 500 ns | 341 ns | slow_cold; 339 to 341 ns |
| Error of the first ready sample | at most 0.1 % | 0.0058 % | slow_hot |
| Active power at 10 MS/s | at most 2.8 mW | 1.33 mW | typical |
| Power-down current into vdd and iref | at most 2 uA | 1.54 uA | fast_hot |
| Output noise, estimate from .noise | at most 200 uV | 172 uV | typical, 85 C |
| Offset before trim, sigma of 20 samples | no limit | 3.3 mV | typical |
| Settling at 40 ns, stretch bar | at most 0.05 % | 0.015 % | slow_cold |
| Model against transistors, settling at 40 ns | at most 0.05 pp | 0.015 pp | slow_cold; 0.0003 to 0.015 pp |
| SFDR over 4096 samples on the model, stretch bar | at least 66 dB | 86.5 dB | slow_hot; 86.5 to 90.6 dB |
| Sequencer bench failures | 0 | 0 | RTL in Icarus around the model |
| Unknown outputs after reset | 0 | 0 | RTL in Icarus |
| Violations after routing | 0 | 0 | the kit's OpenROAD flow |
| Worst setup slack, 5 % derate | at least 0 ns | 3.80 ns | slow Liberty, clock at 20 MHz |
| Worst hold slack, 5 % derate | at least 0 ns | 0.212 ns | fast Liberty |

Every figure above but the sequencer and flow rows simulated the six drawn blocks extracted. The row of
ota_core alone simulated ota_core extracted with bench mirrors, and the model's SFDR row simulated the
model only.

Rows of our own configuration, which the reviews of the plan asked for:

| Row | Limit | Figure | Corner of the figure |
|---|---|---|---|
| Hold-loop gain at 10 kHz | at least 50 dB | 51.2 dB | slow_hot; 51.2 to 57.4 dB |
| First stage's own common-mode loop, phase margin | at least 45 deg | 93.2 deg | fast_hot; 93.2 to 106.2 deg |
| Output common mode 40 ns into hold, magnitude | at most 30 mV | 6.4 mV | fast_cold |
| The same over 6 mismatch samples | at most 30 mV | 10.2 mV | fast_hot, sample 6 (slow_cold and fast_hot run) |
| First stage's net output conductance over 6 mismatch samples | at least 10 uS | 20.0 uS | fast_cold, sample 6 (ota_core alone) |
| Hold-loop gain of ota_core alone over 6 mismatch samples | at least 50 dB | 56.6 dB | fast_cold, sample 1 |
| Held sample at ff, 85 C and vdd 1.08 V, a crossing | at most 0.5 % | 0.33 % | fast_hot at 1.08 V |
| Held sample with the input common mode vcm ± 30 mV | at most 0.5 % | 0.21 % | slow_cold, +30 mV |
| Settling at 40 ns, goal beyond the specification | at most 0.01 % | 0.015 %, missed | slow_cold; 0.014 % at slow_hot, 0.0037 % at typical |
| SFDR, goal beyond the specification | at least 72 dB | 79.3 dB | slow_cold; 79.3 to 89.8 dB |
| bootswitch alone: tracking SFDR into 3 pF | at least 72 dB | 79.7 dB | slow_cold |
| sampler alone: flip-around gain error, ideal amplifier of gain 1e4 | at most 0.011 % | 0.0104 % | fast_hot; 0.0100 % is the gain alone |
| cmfb alone: sensed common-mode shift under a 0.5 V difference | at most 1.0 mV | 0.140 mV | slow_cold, `signoff run signoff/cmfb.toml` on 604c1fc |
| bias alone: each mode's mirrored current against 2, 1/2 and 1/4 of the 10 MS/s current | at most 10 % | 9.3 % | slow_cold, 1.08 V, 2.5 MS/s; 6.1 % at fast_hot, 1.32 V |
| bias alone: vcmin of each mode against 10 MS/s | at most 5 mV | 0.23 mV | fast_hot, 1.32 V |
| clkgen alone: smallest gap between the phases at 20 MHz | at least 0.1 ns | 0.28 ns | fast_cold; 0.28 to 0.71 ns |
| clkgen alone: ph1e falling before ph1 | at least 0.05 ns | 0.22 ns | fast_cold |

Rows of each rate mode, at the corners that bound them in CI, from the same clean-clone run on 233682a
(the first stage's net conductance from its ota_core sign-off). The held output is read 0.4 of a period
after the hold edge (160, 80, 40 and 20 ns). The full table per mode, at every corner, is not built
yet (pending list, modes-table).

| Row | Limit | 2.5 MS/s | 5 MS/s | 10 MS/s | 20 MS/s |
|---|---|---|---|---|---|
| Settling at 0.4 of a period, slow_hot | at most 0.1 % | 0.0018 % | 0.0058 % | 0.014 % | 0.031 % |
| The same, 20 MS/s at typical and at slow_hot with vdd 1.2 V | at most 0.1 % | | | | 0.0088 % and 0.015 % |
| Phase margin, fast_hot and slow_hot | at least 60 deg | 91.9 and 95.4 deg | 84.3 and 88.5 deg | 77.6 and 82.0 deg | 72.6 and 77.3 deg |
| Hold-loop gain at 10 kHz, fast_hot and slow_hot | at least 50 dB | 50.8 and 49.4 dB, missed | 51.9 and 50.5 dB | 52.5 and 51.2 dB | 51.7 and 50.3 dB |
| First stage's net conductance, fast_cold, 6 mismatch samples (ota_core alone) | at least 10 uS | 10.3 uS | | 20.0 uS | |
| Active power, typical | at most 140 pJ a sample plus 70 uW | 0.392 mW, 0.93 of it | 0.711 mW, 0.92 | 1.33 mW, 0.90 | 2.45 mW, 0.85 |
| Energy a sample over the fixed part, typical (no limit of its own) | | 152 pJ | 140 pJ | 132 pJ | 122 pJ |
| Fixed part, the reference current, typical | at most 70 uW | 12.2 uW | 12.2 uW | 12.2 uW | 12.2 uW |

One run at typical, in the same sign-off, changes the rate from 10 to 2.5, 2.5 to 20 and 20 to 10 MS/s with a held 0.4 V
input. The first ready sample after each change is within 0.0075 % of the last sample of its mode
(at most 0.1 %), its common mode within 15.4 mV of vcm (at most 30 mV), and ready comes at most 0.70 of
its budget after the change (500 ns or five periods, whichever is longer). The hold-loop gain at
2.5 MS/s and slow_hot is missed and stands in the pending list: the first stage's common-mode sense
resistors do not follow the current. The same run's waveform shows one more fault, also pending: when
the clock goes from 2.5 to 20 MHz with the pins, the first sample at the new rate is still flagged ready
and is 9.5 % off, because ready falls only once the sequencer has synchronised the pins.

The settling goal is missed at the slow corners and stands in `signoff/pending` with its figures. The
settling dip that set the figure before is gone: a 0.2 pF feedforward capacitor across each of the first
stage's common-mode sense resistors stops that loop ringing into the held difference. The third
harmonic that set the SFDR at slow_cold came from the track current through the sampler's top-plate
switches, now three times wider. The design notes give both mechanisms with the runs that showed them.

The sfdr bench runs at reltol 1e-3 with a 1 ns step. Its own numerical spurs lay near -78 dBc at
fast_cold and near -87 dBc at slow_cold before bias and clkgen were drawn. The same deck at reltol
1e-4 then gave 100.5 dB at fast_cold against the bench's 78.0 dB, and 82.1 dB at slow_cold against
86.6 dB, with every spur but HD3 below -98 dBc (scratch runs of 2026-12-26). At typical the bench read
92.6 dB before the rate modes, 86.5 dB with the new bias and sequencer as schematics and 82.5 dB with
them extracted (scratch runs of 2026-12-26). We have not run the tighter tolerance since, so how much
of that fall is the bench's floor is not known.

The drawn blocks, from `make layout` and `make layout-plot` on this commit, each clean in the kit's DRC
deck and matched by netgen:

| Block | Size | Extracted wiring | Largest distance to a substrate tie (LU.b, 20 um) | Smallest space beside a wide line |
|---|---|---|---|---|
| ota_core | 146.0 by 111.8 um | 632 fF | 6.52 um | 0.65 um on Metal3, 0.70 um on Metal5 |
| sampler | 125.1 by 88.1 um | 404 fF | 2.12 um | 0.66 um on Metal5 |
| cmfb | 57.3 by 42.3 um | 117 fF | 2.00 um | none within 2 um |
| bootswitch | 39.0 by 50.1 um | 83 fF | 3.12 um | 0.88 um on Metal1, 0.32 um on Metal3 |
| bias | 120.0 by 73.2 um | 633 fF | 3.20 um | none within 2 um |
| clkgen | 27.4 by 8.0 um | 54 fF | 1.29 um | 0.27 um on Metal1 |

The rule figures come from `make rules`, our own script. Layers not named have no wide line with a
neighbour within 2 um, and no block has a wide TopMetal2 line.

![The six drawn blocks at one scale](doc/drawn_blocks.png)

The main curves, from the plot scripts of `make plots` on commit 4ca2e37, before the rate modes, with
ota_core, sampler, cmfb and bootswitch extracted (step at the five corners, and loop, sfdr and wake at
typical). They have not been made again since:

![Settling of the 1 V step at the five corners](doc/settling_corners.png)

![Hold-loop gain and phase at typical](doc/loop_gain.png)

![64-sample spectrum at typical](doc/spectrum.png)

The tracked Rc through the bias ramp (wake bench at typical, pd released at 51 ns). V(n1) - V(G)
follows V(S) - V(G):

![V(S), V(n1) and V(G) through wake-up](doc/wake_ramp.png)

The OTA core's topology, drawn from its netlist by `scripts/plot_topology.py`:

![ota_core topology](doc/ota_core_topology.png)

`signoff/pending` holds the open items with their reasons: the settling goal at the slow corners, the
hold-loop gain at 2.5 MS/s and slow_hot, the sign-off's CPU budget, the junction capacitance of
bootswitch's isolated wells, which Magic's extraction leaves out, and the parts of the rate modes not
built yet (the full table per mode, the model per mode, the keeper in each mode). Every row of the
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

`.ci/run` prints the sign-off's wall time and CPU minutes at its end. The clean-clone run of 2026-12-27
on commit 233682a, with an empty HOME on this project's 8 cores, exited 0 in 4967 s, of which the
sign-off took 4719 s and 468.3 CPU minutes. That is over the budget of 180 CPU minutes, and it stands in
the pending list. The machine ran slower than in the runs before: an sfdr run took up to 793 s there,
against 396 s on bca9c2b and 203 s on 5e19680, which printed 93.3 CPU minutes before the rate modes.
The tables above are that run's figures.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/NAME.cir` | leaf cell sources, typed out as `cells/NAME.sch` and `.sym` by `cells/schematic.py` |
| `spice/gensa.spice` | top level: subcircuits `sh_core` and `gensa` |
| `rtl/wake_sequencer.sv`, `synth/` | sequencer RTL and its Yosys synthesis onto the kit's cells |
| `benches/` | ngspice decks, their post scripts and the shared fixture |
| `measure/` | measurements (SFDR, phase margin, settling, slewing, output common mode, wake-up ramp, noise, device stress, rate modes and changes, phase gaps, bias ratios), tested in `tests/` |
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
