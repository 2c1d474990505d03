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
     - common-mode reference from the ADC, vdd/2
   * - iref
     - input
     - 10 uA reference current sunk by GENSA, opened in power-down
   * - clk
     - input
     - 10 MHz sample clock. High tracks, the falling edge is the hold edge
   * - pd
     - input
     - power-down, high is off, asynchronous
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

The figures come from the clean-clone ``.ci/run`` of 2026-12-25 on commit 83d411c, whose circuit and
benches are those of this landing. It runs two sign-offs, both of which ended SIGNOFF PASS: the gensa
sign-off of the whole circuit (its table is ``build/signoff/gensa/spec/table.md``) and the ota_core
sign-off of the drawn core alone. In every transistor bench ota_core is its extracted layout (Magic,
capacitance only) and the other cells are schematics with junction areas and estimated wire loads.
The model's parameters below come from the same run.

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
     - 0.22 %
     - typical
     - extracted core
     - gensa sign-off
   * - Held sample against input, every corner
     - at most 0.5 %
     - 0.33 %
     - slow_hot, 0.14 to 0.33 %
     - extracted core
     - gensa sign-off
   * - Settling 40 ns after the hold edge, 1 V step
     - at most 0.1 %
     - 0.034 %
     - slow_cold, 0.004 to 0.034 %
     - extracted core
     - gensa sign-off
   * - Settling, stretch bar
     - at most 0.05 %
     - 0.034 %
     - slow_cold
     - extracted core
     - gensa sign-off
   * - Phase margin, hold loop
     - at least 60 deg
     - 80.7 deg
     - fast_hot, 80.7 to 95.2 deg
     - extracted core
     - gensa sign-off
   * - Phase margin, common-mode loop
     - at least 45 deg
     - 77.7 deg
     - fast_cold, 77.7 to 86.2 deg
     - extracted core
     - gensa sign-off
   * - SFDR, 64 samples, 4.84375 MHz
     - at least 60 dB
     - 65.7 dB
     - slow_cold, 65.7 to 73.8 dB
     - extracted core
     - gensa sign-off
   * - SFDR over 6 mismatch samples
     - at least 60 dB
     - 74.3 dB
     - typical, 74.3 to 79.5 dB
     - extracted core
     - gensa sign-off
   * - Power-down release to the first ready sample's settle point
     - at most 500 ns
     - 339 ns
     - every corner
     - extracted core
     - gensa sign-off
   * - Error of the first ready sample
     - at most 0.1 %
     - 0.0060 %
     - slow_hot
     - extracted core
     - gensa sign-off
   * - Active power at 10 MS/s
     - at most 2.8 mW
     - 1.41 mW
     - typical
     - extracted core
     - gensa sign-off
   * - Power-down current
     - at most 2 uA
     - 1.19 uA
     - fast_hot
     - extracted core
     - gensa sign-off
   * - Output noise, estimate from .noise
     - at most 200 uV
     - 173 uV
     - typical, 85 C
     - extracted core
     - gensa sign-off
   * - Offset before trim, sigma of 20 samples
     - no limit
     - 2.5 mV
     - typical
     - extracted core
     - gensa sign-off
   * - Model against transistors, settling at 40 ns
     - at most 0.05 pp
     - 0.034 pp
     - slow_cold, 0.004 to 0.034 pp
     - model and extracted core
     - gensa sign-off
   * - SFDR over 4096 samples on the model, stretch bar
     - at least 66 dB
     - 85.2 dB
     - slow_hot, 85.2 to 90.0 dB
     - model
     - gensa sign-off
   * - Sequencer bench failures
     - 0
     - 0
     - RTL in Icarus
     - model
     - gensa sign-off
   * - Unknown outputs after reset
     - 0
     - 0
     - RTL in Icarus
     - model
     - gensa sign-off
   * - Violations after routing
     - 0
     - 0
     - slow and fast Liberty
     - OpenROAD layout
     - gensa sign-off
   * - Worst setup slack, 5 % derate
     - at least 0 ns
     - 9.19 ns
     - slow
     - OpenROAD layout
     - gensa sign-off
   * - Worst hold slack, 5 % derate
     - at least 0 ns
     - 0.239 ns
     - fast
     - OpenROAD layout
     - gensa sign-off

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
     - 51.3 dB
     - slow_hot, 51.3 to 57.5 dB
     - extracted core
     - gensa sign-off
   * - First stage's common-mode loop, phase margin
     - at least 45 deg
     - 59.0 deg
     - slow_cold, 59.0 to 67.9 deg
     - extracted core
     - gensa sign-off
   * - Output common mode 40 ns into hold
     - at most 30 mV
     - 15.7 mV
     - slow_hot
     - extracted core
     - gensa sign-off
   * - The same over 6 mismatch samples
     - at most 30 mV
     - 16.2 mV
     - slow_cold
     - extracted core
     - gensa sign-off
   * - Held sample at ff, 85 C, vdd 1.08 V
     - at most 0.5 %
     - 0.34 %
     - fast_hot at 1.08 V
     - extracted core
     - gensa sign-off
   * - Held sample, input common mode vcm ± 30 mV
     - at most 0.5 %
     - 0.24 %
     - slow_cold, +30 mV
     - extracted core
     - gensa sign-off
   * - First stage's net output conductance, 6 mismatch samples
     - at least 10 uS
     - 22.1 uS
     - fast_cold
     - extracted core alone
     - ota_core sign-off
   * - Hold-loop gain of the core alone, 6 mismatch samples
     - at least 50 dB
     - 56.6 dB
     - fast_cold
     - extracted core alone
     - ota_core sign-off

The last two rows come from ``signoff/ota_core.toml``, which also holds the drawn core clean in DRC and
matched in LVS. The open items are in ``signoff/pending``.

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

The drawn OTA core, 146.0 by 111.8 um, from ``make layout`` and ``make layout-plot`` on this landing.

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
  at most 339 ns after the release (wake bench, every corner).
- From pd high until the first track phase the top plates sit at vcm_in, the outputs are shorted and held
  at vcm, and the CMFB control line is held at its nominal level, so no loop is open while the bias
  ramps. The CMFB capacitors keep their charge through power-down through a keeper on vctrl.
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
     - 1.04
     - 1.61
     - 1.60
     - 0.70
     - 0.76
   * - slew_v_per_ns, differential
     - 0.089
     - 0.090
     - 0.069
     - 0.116
     - 0.097
   * - loop_gain_db
     - 54.2
     - 55.1
     - 51.3
     - 57.5
     - 52.6
   * - crossover_mhz
     - 71.6
     - 77.2
     - 52.7
     - 101.0
     - 72.4
   * - phase_margin_deg
     - 87.4
     - 95.2
     - 85.2
     - 88.6
     - 80.7
   * - cubic, c in 1/V²
     - -0.00086
     - -0.00125
     - -0.00176
     - -0.00027
     - -0.00051
   * - noise_uvrms, at the corner's temperature
     - 162
     - 143
     - 167
     - 152
     - 181
   * - wake_ns, bias_en to the bias within 1 %
     - 126
     - 163
     - 168
     - 94
     - 102
   * - model settling error at 40 ns, %
     - 0.0000019
     - 0.0000015
     - 0.00015
     - 0.000000004
     - 0.00000003
   * - transistor settling error at 40 ns, %
     - 0.0187
     - 0.0338
     - 0.0308
     - 0.0052
     - 0.0040
   * - sfdr_4096_db, noise on
     - 89.4
     - 88.6
     - 85.2
     - 90.0
     - 88.4

What the model leaves out, which an integrator should know:

- From about 25 ns after the hold edge the transistor output carries a damped ringing of 0.02 to 0.04 %
  with a period near 65 ns, which a two-pole loop does not have. The model's settling error at 40 ns is
  therefore far smaller than the circuit's, and model_agreement holds because the circuit's own error
  is under 0.05 %. Slowing the first stage's own common-mode loop changes the ringing. Its mechanism is
  an open item.
- The odd-order term is static. It leaves out the input switches' distortion at 4.84 MHz, so the
  model's SFDR of 85 to 90 dB is well above the circuit's 65.7 to 73.8 dB on the sfdr bench. Use the
  sfdr bench's figures for the ADC's distortion budget.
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

The seq bench releases pd at every tenth of the clock period and 1 ns either side of each edge, raises
it for short pulses of 1 to 260 ns at ten phases, and counts breaches of the ordering rules. In the
sign-off it found none over 121 releases, 109 rises of ready and 386 samples flagged ready, and
its reset test left no output unknown.

The flow bench takes the sequencer through the kit's stock OpenROAD flow with the slow (1.08 V, 125 C)
and fast (1.32 V, -40 C) Liberty and a 5 % derate, and times the routed result at each corner. It gave
no routing violation, a worst setup slack of 9.19 ns and a worst hold slack of 0.239 ns. The setup
figure comes from a bound of a tenth of the period that we put on the asynchronous pd. The clocked
paths have at least 29.1 ns at the slow corner (the flow bench's timing report in the run above).
