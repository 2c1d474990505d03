GENSA datasheet
===============

GENSA is a fully differential sample-and-hold for the baseband ADC of a low-power radio receiver. It
samples at 10 MS/s, holds each sample within 0.1 % of its final value 40 ns after the hold edge, and
flags its first good sample within 500 ns of leaving power-down, so the radio can sleep between bursts.
It is built from IHP SG13G2 sg13_lv devices and runs from one supply of 1.08 to 1.32 V over -40 to
85 C.

It is a flip-around S/H. Bootstrapped switches sample the input onto two 3 pF capacitors while the clock
is high, and at the falling edge the capacitors are flipped around a two-stage Miller OTA. The OTA's
nulling resistor is a PMOS in triode whose gate comes from a replica of the second stage, so the
compensation zero tracks gm6 over process, supply and temperature, and while the bias ramps up.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - inp, inn
     - input
     - differential input, full scale ±0.5 V differential, common mode vcm ± 30 mV
   * - outp, outn
     - output
     - held output, for a load of 1 pF a side, common mode vcm
   * - vcm
     - input
     - common-mode reference from the ADC, vdd/2. It also carries current in power-down (Power-up and
       power-down)
   * - iref
     - input
     - 10 uA reference current sunk by GENSA, opened in power-down
   * - clk
     - input
     - sample clock at the rate that rate1 and rate0 select, 10 MHz with both low. High tracks, the
       falling edge is the hold edge
   * - pd
     - input
     - power-down, high is off, asynchronous
   * - rate1, rate0
     - input
     - rate mode, asynchronous: 00 is 10 MS/s, 01 is 20 MS/s, 10 is 2.5 MS/s and 11 is 5 MS/s. Tied low,
       GENSA is the circuit of the specification. Every bias current follows the rate. Until the pins
       are synchronised, one to two clock periods, ready stays high and the old currents run: a sample
       taken then at a faster clock can be flagged ready and still be off (9.5 % in the rate_change run
       from 2.5 to 20 MS/s), so the ADC must discard it. A change drops
       ready and run at once and takes the circuit through the reset configuration, as a wake-up does
   * - ready
     - output
     - high while held samples are valid

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply vdd
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Process corners signed off
     - typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 85 C),
       fast_cold (ff, 1.32 V, -40 C), fast_hot (ff, 1.32 V, 85 C), each with its passives' corner
   * - Clock
     - 10 MHz, 50 % duty cycle, edges of 0.5 ns through 100 Ohm
   * - Input source
     - 50 Ohm a side
   * - Load
     - 1 pF a side

The crossings of these corners (slow devices at high supply, fast devices at low supply, and devices
against passives of the other corner) are run outside CI by ``make crossings``. Their results are in
``doc/crossings.rst``.

Results
-------

The figures come from the clean-clone CI run of 2026-12-27 on commit 233682a: the gensa sign-off of the
whole circuit (its table is ``build/signoff/gensa/spec/table.md``), the ota_core sign-off of the drawn
core alone, and one sign-off for each other drawn block. In every transistor bench of the whole circuit
all six analog blocks are their extracted layouts (Magic, capacitance only). The rows of the
specification are at 10 MS/s. The model's parameters below come from the sign-off run of 2026-12-26 on
commit 4ca2e37, before the rate modes, and were not measured again.

.. list-table::
   :header-rows: 1
   :widths: 26 11 10 17 14 14

   * - Row
     - Limit
     - Figure
     - Worst corner, range
     - Netlist
     - Run
   * - Held sample against input, typical
     - at most 0.5 %
     - 0.21 %
     - typical
     - six blocks extracted
     - gensa sign-off in CI
   * - Held sample against input, every corner
     - at most 0.5 %
     - 0.31 %
     - slow_hot, 0.14 to 0.31 %
     - six blocks extracted
     - gensa sign-off in CI
   * - Settling 40 ns after the hold edge, 1 V step
     - at most 0.1 %
     - 0.015 %
     - slow_cold, 0.00028 to 0.015 %
     - six blocks extracted
     - gensa sign-off in CI
   * - Settling, stretch bar
     - at most 0.05 %
     - 0.015 %
     - slow_cold
     - six blocks extracted
     - gensa sign-off in CI
   * - Phase margin, hold loop
     - at least 60 deg
     - 77.6 deg
     - fast_hot, 77.6 to 90.8 deg
     - six blocks extracted
     - gensa sign-off in CI
   * - Phase margin, common-mode loop
     - at least 45 deg
     - 102.8 deg
     - fast_hot, 102.8 to 107.9 deg
     - six blocks extracted
     - gensa sign-off in CI
   * - SFDR, 64 samples, 4.84375 MHz
     - at least 60 dB
     - 79.3 dB
     - slow_cold, 79.3 to 89.8 dB
     - six blocks extracted
     - gensa sign-off in CI
   * - SFDR over 6 mismatch samples
     - at least 60 dB
     - 84.3 dB
     - typical, 84.3 to 94.1 dB
     - six blocks extracted
     - gensa sign-off in CI
   * - Power-down release to the first ready sample's settle point
     - at most 500 ns
     - 341 ns
     - slow_cold, 339 to 341 ns
     - six blocks extracted
     - gensa sign-off in CI
   * - Error of the first ready sample
     - at most 0.1 %
     - 0.0058 %
     - slow_hot
     - six blocks extracted
     - gensa sign-off in CI
   * - Active power at 10 MS/s
     - at most 2.8 mW
     - 1.33 mW
     - typical
     - six blocks extracted
     - gensa sign-off in CI
   * - Power-down current into vdd and iref
     - at most 2 uA
     - 1.54 uA
     - fast_hot
     - six blocks extracted
     - gensa sign-off in CI
   * - Output noise, estimate from .noise
     - at most 200 uV
     - 172 uV
     - typical, 85 C
     - six blocks extracted
     - gensa sign-off in CI
   * - Offset before trim, sigma of 20 samples
     - no limit
     - 3.3 mV
     - typical
     - six blocks extracted
     - gensa sign-off in CI
   * - Model against transistors, settling at 40 ns
     - at most 0.05 pp
     - 0.015 pp
     - slow_cold, 0.00028 to 0.015 pp
     - model and six blocks extracted
     - gensa sign-off in CI
   * - SFDR over 4096 samples on the model, stretch bar
     - at least 66 dB
     - 86.5 dB
     - slow_hot, 86.5 to 90.6 dB
     - model
     - gensa sign-off in CI
   * - Sequencer bench failures
     - 0
     - 0
     - RTL in Icarus
     - model
     - gensa sign-off in CI
   * - Unknown outputs after reset
     - 0
     - 0
     - RTL in Icarus
     - model
     - gensa sign-off in CI
   * - Violations after routing
     - 0
     - 0
     - slow and fast Liberty
     - OpenROAD layout
     - gensa sign-off in CI
   * - Worst setup slack, 5 % derate
     - at least 0 ns
     - 3.80 ns
     - slow, clock at 20 MHz
     - OpenROAD layout
     - gensa sign-off in CI
   * - Worst hold slack, 5 % derate
     - at least 0 ns
     - 0.212 ns
     - fast
     - OpenROAD layout
     - gensa sign-off in CI

Rows of our own configuration, which the reviews of the plan asked for:

.. list-table::
   :header-rows: 1
   :widths: 26 11 10 17 14 14

   * - Row
     - Limit
     - Figure
     - Worst corner, range
     - Netlist
     - Run
   * - Hold-loop gain at 10 kHz
     - at least 50 dB
     - 51.2 dB
     - slow_hot, 51.2 to 57.4 dB
     - six blocks extracted
     - gensa sign-off in CI
   * - First stage's common-mode loop, phase margin
     - at least 45 deg
     - 93.2 deg
     - fast_hot, 93.2 to 106.2 deg
     - six blocks extracted
     - gensa sign-off in CI
   * - Output common mode 40 ns into hold
     - at most 30 mV
     - 6.4 mV
     - fast_cold
     - six blocks extracted
     - gensa sign-off in CI
   * - The same over 6 mismatch samples
     - at most 30 mV
     - 10.2 mV
     - fast_hot, sample 6
     - six blocks extracted
     - gensa sign-off in CI
   * - Held sample at ff, 85 C, vdd 1.08 V
     - at most 0.5 %
     - 0.33 %
     - fast_hot at 1.08 V
     - six blocks extracted
     - gensa sign-off in CI
   * - Held sample, input common mode vcm ± 30 mV
     - at most 0.5 %
     - 0.21 %
     - slow_cold, +30 mV
     - six blocks extracted
     - gensa sign-off in CI
   * - Settling at 40 ns, goal beyond the specification
     - at most 0.01 %
     - 0.015 %, missed
     - slow_cold, 0.014 % at slow_hot
     - six blocks extracted
     - gensa sign-off in CI
   * - SFDR, goal beyond the specification
     - at least 72 dB
     - 79.3 dB
     - slow_cold, 79.3 to 89.8 dB
     - six blocks extracted
     - gensa sign-off in CI
   * - First stage's net output conductance, 6 mismatch samples
     - at least 10 uS
     - 20.0 uS
     - fast_cold
     - extracted core alone
     - ota_core sign-off
   * - Hold-loop gain of the core alone, 6 mismatch samples
     - at least 50 dB
     - 56.6 dB
     - fast_cold
     - extracted core alone
     - ota_core sign-off
   * - Tracking SFDR of the switch from 50 Ohm into 3 pF
     - at least 72 dB
     - 79.7 dB
     - slow_cold
     - extracted bootswitch alone
     - bootswitch sign-off
   * - Flip-around gain error around an ideal amplifier of gain 1e4
     - at most 0.011 %
     - 0.0104 %
     - fast_hot, 0.0100 % is the gain alone
     - extracted sampler alone
     - sampler sign-off
   * - Sensed common-mode shift under a 0.5 V output difference
     - at most 1.0 mV
     - 0.140 mV (run on 604c1fc)
     - slow_cold
     - extracted cmfb alone
     - cmfb sign-off
   * - Each mode's mirrored current against 2, 1/2 and 1/4 of 10 MS/s
     - at most 10 %
     - 9.3 %
     - slow_cold, 1.08 V, 2.5 MS/s
     - extracted bias alone
     - bias sign-off in CI
   * - vcmin of each mode against 10 MS/s
     - at most 5 mV
     - 0.23 mV
     - fast_hot, 1.32 V
     - extracted bias alone
     - bias sign-off in CI
   * - Smallest gap between the clock phases at 20 MHz
     - at least 0.1 ns
     - 0.28 ns
     - fast_cold, 0.28 to 0.71 ns
     - extracted clkgen alone
     - clkgen sign-off in CI
   * - ph1e falling before ph1
     - at least 0.05 ns
     - 0.22 ns
     - fast_cold
     - extracted clkgen alone
     - clkgen sign-off in CI

The settling goal is missed at the slow corners and stands in ``signoff/pending``. The first-stage and
core-alone rows come from ``signoff/ota_core.toml``, and the last three from each block's own
configuration, which also holds the block clean in DRC and matched in LVS.

Rate modes
----------

The rows of each mode in CI, at the corners that bound them, from the same run. The held output is read
0.4 of a period after the hold edge: 160, 80, 40 and 20 ns. The full table per mode at every corner is
not built yet.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Row
     - Limit
     - 2.5 MS/s
     - 5 MS/s
     - 10 MS/s
     - 20 MS/s
   * - Settling at 0.4 of a period, slow_hot
     - at most 0.1 %
     - 0.0018 %
     - 0.0058 %
     - 0.014 %
     - 0.031 %
   * - The same, 20 MS/s at typical, and at slow_hot with vdd 1.2 V
     - at most 0.1 %
     -
     -
     -
     - 0.0088 %, 0.015 %
   * - Phase margin, fast_hot and slow_hot
     - at least 60 deg
     - 91.9, 95.4 deg
     - 84.3, 88.5 deg
     - 77.6, 82.0 deg
     - 72.6, 77.3 deg
   * - Hold-loop gain at 10 kHz, fast_hot and slow_hot
     - at least 50 dB
     - 50.8, 49.4 dB (missed)
     - 51.9, 50.5 dB
     - 52.5, 51.2 dB
     - 51.7, 50.3 dB
   * - First stage's net conductance, fast_cold, 6 mismatch samples, core alone
     - at least 10 uS
     - 10.3 uS
     -
     - 20.0 uS
     -
   * - Active power, typical, and its share of 140 pJ a sample plus 70 uW
     - at most 1
     - 0.392 mW, 0.93
     - 0.711 mW, 0.92
     - 1.33 mW, 0.90
     - 2.45 mW, 0.85
   * - Energy a sample over the fixed part, typical
     - none
     - 152 pJ
     - 140 pJ
     - 132 pJ
     - 122 pJ
   * - Fixed part, the 10 uA reference, typical
     - at most 70 uW
     - 12.2 uW
     - 12.2 uW
     - 12.2 uW
     - 12.2 uW

A change of rate at typical, 10 to 2.5, 2.5 to 20 and 20 to 10 MS/s with a held 0.4 V input: the
first ready sample after each change is within 0.0075 % of the last of its mode (at most 0.1 %) and
within 15.4 mV of vcm (at most 30 mV), and ready comes at most 0.70 of its budget after the change
(500 ns or five periods of the new rate, whichever is longer). The energy a sample is highest at
2.5 MS/s, where every mirror runs 6 to 9 % above a quarter of its 10 MS/s current (bias alone). The
hold-loop gain at 2.5 MS/s and slow_hot is on the pending list.

Main curves
-----------

Settling of the last 1 V differential step at the five corners, from ``make plots``. The error is
against the same sample at the end of a hold stretched to 400 ns.

.. image:: settling_corners.png

The hold-loop gain and phase at typical, broken at the OTA inputs by series and shunt injection.

.. image:: loop_gain.png

The 64-sample spectrum at typical, a 4.84375 MHz tone near full scale, samples read 40 ns after each
hold edge.

.. image:: spectrum.png

Wake-up at typical with pd released at 51 ns. Rc's source-gate voltage V(n1) - V(G) follows that of its
replica Mrcr, V(S) - V(G), through the bias ramp. S leads n1 by up to 0.3 V for a few nanoseconds as
the bias starts, and by under 63 mV from 20 ns later at every corner (wake prints
``ramp_tracking_mv`` and ``ramp_tracking_late_mv``).

.. image:: wake_ramp.png

The six drawn blocks at one scale, from ``make layout`` and ``make layout-plot`` on this landing:
ota_core 146.0 by 111.8 um, sampler 125.1 by 88.1 um, bias 120.0 by 73.2 um, cmfb 57.3 by 42.3 um,
bootswitch 39.0 by 50.1 um and clkgen 27.4 by 8.0 um, each clean in the kit's DRC deck and matched by
netgen.

.. image:: drawn_blocks.png

The drawn OTA core alone:

.. image:: ota_core_layout.png

Power-up and power-down
-----------------------

- Raise pd to power down. It is asynchronous: bias_en falls at once, run and ready fall with no clock,
  iref is opened by a series switch, and the circuit goes into its reset configuration. The clock may
  stop in either state.
- Drop pd to power up, with the clock running. The bias starts at once. The sequencer waits for two
  falling clock edges, precharges the bootstrap capacitors until the next rising edge, then starts the
  first track phase. ready rises on the hold edge that ends that phase, between about 200 and 300 ns
  after the release depending on where in the clock period it falls. The first ready sample settles
  at most 341 ns after the release (wake bench, slow_cold).
- From pd high until the first track phase the top plates sit at vcm_in, the outputs are shorted and held
  at vcm, and the CMFB control line is held at its nominal level, so no loop is open while the bias
  ramps. The CMFB capacitors keep their charge through power-down through a keeper on vctrl.
- The power-down current row counts vdd and iref. A driven vcm also sources the leakage of the held
  outputs and bottom plates into vss. At fast_hot, with vcm from vdd/2 through 50 Ohm, the power-down
  operating point draws 0.89 uA from vcm and 1.53 uA into vdd and iref, so 2.41 uA from all pins. The
  currents settle towards it over a few microseconds: 3 to 4 us after pd rises, in the row's window, vcm
  gives 1.02 uA and the row reads 1.54 uA (pd bench, ``vcm_op_ua``, ``idd_op_ua``, ``vcm_ua`` and
  ``idd_ua``, ``signoff sim signoff/gensa.toml pd --corner fast_hot`` on 0c23ad0, six blocks extracted).
  Entering power-down at zero input, vcm gives 16 pC in the first 4 us, at most 0.37 mA (the deck of
  0ff8c2c with its waveform written, a scratch run).
- Samples taken while ready is low are not valid. The first sample flagged ready is within 0.1 % at
  every corner.

The tracked Rc
--------------

EE 435, Lecture 18, section "Two-stage amplifier with LHP Zero Compensation", puts the compensation
zero at z1 = -gm/(Cc (gm/gc - 1)) and places it on p2. Its section "Basic Two-Stage Op Amp with LHP
zero" realises Rc as a MOSFET in triode with its gate on a rail or on a bias line, and notes that a
real resistor would not track gm over process and temperature. We changed three things.

- **Gate from a replica of the second stage.** An NMOS diode M15, one finger of M6 at the same current
  density, sets a node S at Vgs6, the DC level of the first-stage output n1. A PMOS diode Mrcr (M16),
  one tenth of Rc, hangs from S to G and carries Ir from the same mirror as the second stage. Rc sees
  Mrcr's source-gate voltage, so Rc·gm6 depends only on size ratios, on I6/Ir and on the mobility
  ratio. A gate on a rail would make Rc follow vdd, which moves by ±10 %, and stacking two gate-source
  voltages of one type on a rail needs about 1.2 V at ss and -40 C, more than 1.08 V allows.
- **PMOS Rc in its own well.** Rc and Mrcr each sit in an n-well tied to their own source. With an NMOS
  Rc on the substrate, n1 near 0.8 V at fast_hot raised Rc's threshold by about 0.12 V, and G would have
  had to rise above vdd. Now V(G) = Vgs6 - Vsg,rc, with no supply or body term.
- **Valid while the bias ramps.** Ir and the replica's current come from the same mirror as I6, so the
  ratio that sets Rc·gm6 holds at every point of the ramp out of power-down, and G is pulled to vss in
  power-down so that Rc stays on and Cc stays connected. The wake-up plot above shows the tracking.

Rc also carries I_tail/2 into each Cc while the OTA slews, and must stay in triode while it does. A
large gm6, near 3 mS, keeps Rc small enough for that: the step bench prints Rc's largest Vds in the
slewing window (``rc_vds_max_mv``), 97 to 129 mV over the five corners.

The OTA core
------------

The leaf schematics under ``cells/`` are typed out of SPICE sources as grids of instances joined by
labels, so they show no topology. This figure shows it, drawn from ``cells/ota_core.cir`` by
``scripts/plot_topology.py``, which checks each drawn connection against that netlist.

.. image:: ota_core_topology.png

- First stage: PMOS pair M1, M2 at 200 uA (M5), NMOS loads M3, M4 with a small cross-coupled pair M19,
  M20 for gain, and a local common-mode loop through R1, R2 and the loads' gates (cm1 to loadgate,
  joined at the top level).
- Second stage: NMOS M6, M8 with PMOS loads of which three quarters (M10, M11) are driven by the CMFB
  and one quarter (M7, M9) is mirrored from a slice of the stage (M25 to M28). In hold at typical the
  core draws 1.01 mA (loop bench, ``ota_tran_ua``), 200 uA of it the tail by its mirror ratio and most
  of the rest the two second stages.
- Compensation: Cc 2.5 pF in series with the triode Rc M12, M13 on each side, and 0.8 pF on each
  output.

The real-number model
---------------------

``model/gensa.sv`` is a real-number SystemVerilog model of GENSA for system simulation of the ADC, with
gensa's pins. It runs the product's own sequencer RTL. In track its differential output is zero, as
the output shorts hold it. At the hold edge, after the clk-to-ph2 delay, it slews from zero at the
core's slew rate and then settles as a two-pole loop of the measured loop gain, crossover and phase
margin (a single pole where the margin is 90 degrees or more). Its final value is
T0/(1 + T0) (x + c x³). One seeded normal draw a hold adds the output noise of the .noise estimate.
Its parameters are plusargs, and a missing one stops it.

The model bench measures every parameter at the corner under test from block runs of the transistor
cells: the hold loop's ac run, the transistor step (slew rate and delay), a five-level staircase
through the whole S/H (odd-order term, and the wake-up from the same run), and .noise. It then runs
the model on the step bench's stimulus with noise off and compares the two settling errors at 40 ns.
Parameters at each corner, from the run above:

.. list-table::
   :header-rows: 1

   * - Parameter
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - delay_ns, clk pin to ph2
     - 1.08
     - 1.68
     - 1.68
     - 0.73
     - 0.79
   * - slew_v_per_ns, differential
     - 0.081
     - 0.080
     - 0.064
     - 0.104
     - 0.092
   * - loop_gain_db
     - 54.1
     - 55.0
     - 51.2
     - 57.4
     - 52.5
   * - crossover_mhz
     - 68.8
     - 73.8
     - 50.8
     - 96.6
     - 69.6
   * - phase_margin_deg
     - 83.5
     - 90.3
     - 81.5
     - 84.4
     - 77.3
   * - cubic, c in 1/V²
     - -0.00046
     - -0.00094
     - -0.00141
     - -0.00017
     - -0.00044
   * - noise_uvrms, at the corner's temperature
     - 160
     - 141
     - 166
     - 150
     - 179
   * - wake_ns, bias_en to the bias within 1 %
     - 121
     - 166
     - 165
     - 89
     - 100
   * - model settling error at 20, 30 and 40 ns, %
     - 0.022, 0.00014, 0.0000009
     - 0.046, 0.00044, 0.0000042
     - 0.217, 0.0040, 0.000073
     - 0.0006, 0.0000006, 0
     - 0.0009, 0.0000007, 0
   * - transistor settling error at 20, 30 and 40 ns, %
     - 0.105, 0.0137, 0.0033
     - 0.528, 0.0499, 0.0131
     - 0.495, 0.0395, 0.0116
     - 0.024, 0.0032, 0.00034
     - 0.020, 0.0040, 0.00021
   * - sfdr_4096_db, noise on
     - 89.5
     - 90.6
     - 87.6
     - 90.1
     - 88.5

What the model leaves out, which an integrator should know:

- The model settles as a two-pole loop. The transistor output keeps a slow tail, 0.03 to 0.05 % at
  30 ns at the slow corners, from the first stage's common-mode drift that the unequal halves turn into
  a difference (design notes, Settling dip). The model's error at 20 and 30 ns is therefore well below
  the circuit's, and model_agreement holds because the circuit's own error at 40 ns is under 0.05 %.
- The odd-order term is static. It leaves out the track-phase distortion at 4.84 MHz, so the model's
  SFDR of 86.5 to 90.6 dB is above the circuit's 79.3 to 89.8 dB on the sfdr bench. Use the sfdr
  bench's figures for the ADC's distortion budget.
- The model has no kick from the flip-around switches at ph2, and runs 1 to 2 ns ahead of the circuit
  during the first 20 ns of the hold.

Wake-up sequencer
-----------------

``rtl/wake_sequencer.sv`` orders bias_en, precharge, run and ready. It is synthesised onto the kit's
standard cells and acts inside every transistor run, and the model runs the same RTL in Icarus.

.. list-table::
   :header-rows: 1

   * - Output
     - Rises
     - Falls
   * - bias_en
     - at once when pd falls
     - at once when pd rises
   * - precharge
     - on the second falling clock edge after the release
     - on the next rising edge, as run rises
   * - run
     - on that rising edge, so the first phase is a full track phase
     - at once when pd rises
   * - ready
     - on the falling edge that ends the first track phase
     - at once when pd rises

The sequencer also synchronises rate1 and rate0 with two flops and drives half, quarter and double to
bias, low in power-down. A change of the synchronised rate drops run and ready at once, applies the new
mode while run is low, and then goes through the same sequence as a release, with twice as many hold
edges before precharge at 20 MS/s.

The seq bench releases pd at every tenth of the clock period and 1 ns either side of each edge, raises
it for short pulses of 1 to 260 ns at ten phases, releases it six times in each mode, changes the rate
between every pair of modes at eight tenths of the period and 1 ns either side of each edge, and counts
breaches of the ordering rules. In the sign-off it found none over 146 releases, 144 changes of rate,
278 rises of ready and 500 samples flagged ready, and its reset test left no output unknown.

The flow bench takes the sequencer through the kit's stock OpenROAD flow with the slow (1.08 V, 125 C)
and fast (1.32 V, -40 C) Liberty and a 5 % derate, and times the routed result at each corner. It gave
no routing violation, a worst setup slack of 3.80 ns and a worst hold slack of 0.212 ns with the clock
at 20 MHz, the fastest mode. The setup figure comes from a bound of a tenth of the period that we put
on the asynchronous pd.
