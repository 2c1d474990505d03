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

Every figure below comes from the schematic (leaf cells as xschem netlists, with junction areas and
estimated wire loads), in the sign-off run `signoff run signoff/gensa.toml -j 8` of 2026-12-25 on the
circuit of this commit (`build/signoff/gensa/spec/table.md`, ending SIGNOFF OPEN). No layout exists yet.

| Row | Limit | Figure | Corner of the figure |
|---|---|---|---|
| Held sample against input, typical | at most 0.5 % | 0.30 % | typical |
| Held sample against input, every corner | at most 0.5 % | 0.55 % (open) | slow_hot; 0.18 to 0.55 % |
| Settling at 40 ns, 1 V differential step | at most 0.1 % | 0.050 % | slow_hot; 0.0064 % at typical |
| Phase margin, hold loop | at least 60 deg | 86.0 deg | slow_hot; 86.0 to 91.7 deg |
| Common-mode loop phase margin | at least 45 deg | 113.6 deg | slow_cold |
| SFDR, 64 samples, 4.84375 MHz | at least 60 dB | 75.7 dB | fast_hot; 76.8 dB at typical |
| SFDR over 6 mismatch samples | at least 60 dB | 74.7 dB | typical, sample 4; 74.7 to 80.5 dB |
| Wake-up to the first ready sample | at most 500 ns | 339 ns | every corner |
| Error of the first ready sample | at most 0.1 % | 0.040 % | slow_hot; 0.012 % at typical |
| Active power at 10 MS/s | at most 2.8 mW | 1.35 mW | typical |
| Power-down current | at most 2 uA | 0.84 uA | fast_hot |
| Output noise, estimate from .noise | at most 200 uV | 190 uV | typical, 85 C |
| Offset before trim, sigma of 20 samples | no limit | 3.9 mV | typical |

The tracked Rc through the bias ramp, from `make plots` on this commit, which runs the wake bench at
typical (pd released at 51 ns). V(n1) - V(G) follows V(S) - V(G).

![V(S), V(n1) and V(G) through wake-up](doc/wake_ramp.png)

The open rows stand in `signoff/pending` with their figures and reasons, together with the parts not
built yet: the real-number model, the sequencer's bench and flow, the layout of ota_core and the planted
faults. Design failures and their fixes are in `doc/design_notes.rst`, the review of the plan in
`doc/design_review.rst`, and the device thresholds in `doc/devices.rst`.

## Use

The main job, the step and sample benches at typical:

```
make all && signoff sim signoff/gensa.toml step sample --corner typical
```

The tests:

```
make test
```

`signoff` is the project's sign-off command and must be on the PATH. `.ci/run` builds everything,
runs the tests, then `signoff run` on each configuration in `signoff/`. Only a last line of
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

One sfdr run (7 us of the whole circuit) takes about 2.5 minutes at typical, measured on the 8-core
machine of this project with seven sfdr runs side by side (`signoff sim signoff/gensa.toml sfdr --corner
typical -j 7`, 2 min 35 s of wall time). The whole sign-off, every bench at the five corners and the
mismatch samples, took 9 min 12 s of wall time on 8 cores.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/NAME.cir` | leaf cell sources, typed out as `cells/NAME.sch` and `.sym` by `cells/schematic.py` |
| `spice/gensa.spice` | top level: subcircuits `sh_core` and `gensa` |
| `rtl/wake_sequencer.sv`, `synth/` | sequencer RTL and its Yosys synthesis onto the kit's cells |
| `benches/` | ngspice decks, their post scripts and the shared fixture |
| `measure/` | measurements (SFDR, phase margin, settling, slewing, output common mode, wake-up ramp, noise, device stress), tested in `tests/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `scripts/device_table.py` | writes `doc/devices.rst` (`make devices`) |

## Tools

ngspice 45 with the kit's OSDI models, xschem, Yosys with read_slang, Python 3 with numpy, scipy and
pytest (`requirements.txt`), GNU make and `signoff`. The kit is read from `$PDK_ROOT/ihp-sg13g2`.
