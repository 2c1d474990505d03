Design notes
============

Each design failure met while building GENSA, with its cause and its fix. Figures name the bench and
corner that showed them. All are schematic runs.

OTA gain too low for the sample row
-----------------------------------

- Seen: the first OTA, with every device near minimum length, had an open-loop gain of 46 dB (about 200)
  in a DC test of ota_core at typical. The held samples would have been 0.55 % short.
- Cause: sg13_lv devices have a low intrinsic gain. NMOS gm/gds is 17 at L = 0.13 um and only 24 at
  0.4 um, PMOS about 40 at 0.5 um.
- Fix: the input pair went to L = 0.5 um and the loads and second stage to 0.2 um. A small cross-coupled
  NMOS pair (M19, M20) cancels about 60 % of the first stage's output conductance. Its size was chosen
  by sweeping it at all five corners: at 0.3 um width the gain at fast_cold came within a few dB of the
  point where the first stage regenerates, at 0.25 um it stays 66 dB there and 52 dB at slow_hot.

Input pair in triode at slow_hot
--------------------------------

- Seen: at slow_hot the input pair had Vds - Vdsat of 0 mV and the gain fell to 45 dB.
- Cause: vcm_in at 0.27 vdd sat at the bottom of the input window, and the tail source took 0.21 V of
  Vdsat at the top.
- Fix: vcm_in at 0.30 vdd, the tail source and its mirror doubled in width, the first-stage loads at
  0.2 um, which lowers n1 by 60 mV. The loop bench now prints the pair and tail headroom with the input
  common mode 30 mV either side of vcm. The smallest is 52 mV (pair, slow_hot).

Memory from one sample to the next
----------------------------------

- Seen: in the sample bench at typical the zero level was held at -1.16 mV and the outputs were 46 to
  200 mV apart during track, although they were shorted.
- Cause: with the outputs shorted the first stage runs open loop. Its difference decays only with
  Rout1 Cc, about 40 ns, so each hold started from the previous sample's state.
- Fix: M21 and M22 short n1p to n1n during ph1, and M23 and M24 in the reset configuration. The zero
  level now holds at -7 uV.

Hold noise above the limit
--------------------------

- Seen: 225 uV at typical, 85 C, against 200 uV (noise bench).
- Cause: half of the hold noise lies between 100 MHz and 1 GHz, above the loop crossover, where the
  output noise of M6, M7, M10 and Rc is limited only by the output pole.
- Fix: Cc from 1.5 to 2.5 pF, which gave 210 uV, then 0.8 pF more on each output (C9, C10), which lowers
  the output pole. The total is 190 uV. Settling at 40 ns stays below 0.01 %.

First ready sample short after wake-up
--------------------------------------

- Seen: in the wake bench the first held sample flagged ready was 0.5 mV short at slow_cold and
  slow_hot (0.138 %), while the later samples agreed to 0.001 %.
- Cause, first part: in the reset configuration the bottom plates floated. When reset ended, the 4 pF
  of the two sampling capacitors kicked their charge into vcm_in, whose divider then took longer than
  one track phase to recover.
- Fix: bottom plates held at vcm in reset (sampler M11 to M14), and the vcm_in divider brought down to
  14 kOhm with a 1 pF decap.
- Cause, second part: the NMOS switches that short n1p to n1n and the outputs in track and reset sat at
  mid-supply with a gate drive near threshold at the slow corners. The first stage kept part of its
  difference from the ramp, which the Miller capacitors carried onto the top plates.
- Fix: the NMOS of the n1 short in track (ota_core M21) and of the output shorts (sampler M5, M7, M9) are
  four times wider and 1 um long, for a lower threshold, and their PMOS twice as wide. The error of the
  first ready sample is now within the limit at every corner (see the README for the run).

Loop gain overstated by the loop bench
--------------------------------------

- Seen: the sample row missed at slow_hot (0.55 %) while the loop bench printed a hold-loop gain of
  51 dB, which would give a gain error near 0.28 %. A transient of the sample bench at slow_hot showed the
  OTA's differential input at 0.62 mV for 0.224 V held, and an error 1.54 times that input, so the top
  plates carried about 1.1 pF besides Cs.
- Cause: the OTA's input capacitance is mostly Miller capacitance, the pair's Cgd times the first-stage
  gain. The loop bench terminated the top plates with copies of the input pair whose drains sat at a
  fixed voltage, so they had no Miller multiplication and the bench's feedback factor was too high by
  about 3 dB.
- Fix: the loop bench breaks every loop by a series voltage source and a shunt current source at one
  point and combines the two ac runs (Middlebrook's general method). The loops keep their own loads, no
  termination is needed, and the operating point is the closed loop's. At slow_hot the bench now printed
  47.9 dB for the first circuit, where the transient gave 47.5 dB.

Too little hold-loop gain and settling margin
---------------------------------------------

- Seen: sample at 0.55 % at slow_hot, settling at 0.050 % at slow_hot, with a slewing time near 15 ns.
- Cause: the second stage is limited by the output conductance of short NMOS devices (gm/gds near 17 at
  L = 0.2 um), the first stage by its NMOS loads, and the loop by the Miller input capacitance above.
  At slow_hot the tail gave only 128 uA, so the Miller capacitors slewed at 26 V/us.
- Fix, each step checked with the loop and step benches at slow_hot and fast_cold:

  - tail from 120 to 200 uA, which raised the slew rate and the crossover (36 to 55 MHz at slow_hot);
  - the input pair kept at 60 um for the higher current, since 90 um cost 0.7 dB in Miller capacitance,
    and Cs from 2 to 3 pF, for a feedback factor near 0.75;
  - every NMOS of the first-stage loads, the second stage and their replicas at L = 0.3 um, which gave
    3 dB. L = 0.5 um gave 6 dB, but it lowered n1 and G by 0.09 V and left G at 0.03 V;
  - the Ir sink of the Rc replica at a fifth of the bias density, from its own diode, so that it stays
    near saturation with G at 0.06 to 0.09 V.

  The hold-loop gain at slow_hot went from 47.9 to 51.3 dB, the sample error to 0.32 % and the settling
  error to 0.025 % (loop, sample and step at slow_hot, schematic).

Output common mode below vcm
----------------------------

- Seen: 40 ns into hold the output common mode sat 49 mV below vcm at typical and 86 mV at fast_hot.
- Cause: the mirrored PMOS loads took their current from bias mirrors, while the second stage took its
  current from n1, whose level the first stage sets. Channel-length modulation moved the two apart by
  up to 108 uA at fast_hot (443 uA in M6, 185 uA in M7 and a nominal 150 uA in M10), and the CMFB
  corrects a current error only down to the error divided by gm10.
- Fix: the gate of the mirrored loads (bp7) now comes from a slice of the second stage inside ota_core.
  One finger's share of M7 as a diode and of M10 at vctrl sit on a copy of an M6 finger whose gate is
  the first-stage load gate, so the mirrored loads carry what M6 sinks when ctrl equals vctrl. The CMFB
  drives three quarters of the loads, which raises gm10. The error is now -15.7 mV at slow_hot and
  -5.5 mV at fast_hot (step, schematic).
- The CMFB sense capacitors went from 0.2 to 0.4 pF, twice the gate capacitance they drive. The
  common-mode loop gain at typical rose from 10.3 to 13.9 dB (loop, extracted ota_core), and the
  settling error at slow_hot went from 0.025 to 0.031 %.

CMFB capacitors recharged at every wake-up
------------------------------------------

- Seen: the CMFB capacitors (C1, C2, C4 and C5 of cmfb) changed by 623 mV from the end of a track phase
  at zero input to power-down (pd, cmfb_hold_error_mv, typical), and by 616 mV from just before the
  release of pd to the end of the first track phase (wake, cmfb_wake_change_mv, typical).
- Cause: in power-down the reset switches of cmfb join the sense node and the refresh plates to vctrl,
  which bias M12 pulled to vdd. Every capacitor held vcm - vdd instead of vcm - vctrl_nom and was
  recharged by about 0.6 V at each wake-up.
- Fix: M12 now switches the gate of M11 to vdd in power-down, and M14 and M22 close M11's diode in
  operation. A keeper holds vctrl instead. Three PMOS of M11's length at the kit's narrowest width in
  series (M15 to M17) make a diode at M11's density at 0.34 uA. Its sink, turned on by pd alone (M18), is
  30 um of NMOS in triode (M18 to M20) and 220 um of rhigh (R3), whose resistance falls when hot as the
  NMOS mobility does. M21 opens M10 in power-down, so that M10's leakage, about 90 nA at fast_hot, does
  not load the keeper. In operation the keeper widens M11 by 1 %.
- Result, with the extracted ota_core (pd for the first two columns, wake for the last):

  =========  ==================  ======  ===================
  Corner     cmfb_hold_error_mv  idd_ua  cmfb_wake_change_mv
  =========  ==================  ======  ===================
  typical    1.1                 0.38    8.4
  slow_cold  13.3                0.24
  slow_hot   28.5                0.27
  fast_hot   22.2                1.31    22.9
  fast_cold  19.6                0.60
  =========  ==================  ======  ===================

  The hold error left is the keeper's. Its sink has no reference, so its current spans 0.2 to 0.55 uA
  over the corners, and at M11's density Vsg moves about 0.1 V for a factor e in current. vctrl in
  power-down sits 29 mV above vctrl_nom at slow_hot and 19 mV below it at fast_hot (pd,
  keeper_error_mv). Of the 8.4 mV in wake at typical the keeper gives 0.4 mV. The outputs, which the
  biased OTA holds 6.8 mV below vcm against the reset switches, give 6.8 mV, and the first track phase
  the rest.
- Cost: vctrl_nom moved by 2.8 mV at typical (pd, vctrl_track). Loop at typical printed the same outcm_v
  (0.599 V) and cm_pm_deg (82.3 deg) before and after. idd_ua at fast_hot rose from 0.95 to 1.31 uA,
  against 2 uA. pd now takes it in the last 1 us of 4 us of power-down after operation, and a run that
  starts in power-down gives 1.30 uA.
- With M14 alone, M11's gate floated whenever an iteration turned M14 off, and an operating point of the
  loop bench's circuit at typical, started from scratch, did not converge. With M22 it converges, and
  M19 and M20, whose gates sit on vdd, leave no node of bias floating in operation.

Third harmonic at slow_cold
---------------------------

- Seen: the sfdr row at slow_cold was 65.7 dB with the extracted core (clean-clone run of 2026-12-25),
  against 71.6 to 73.8 dB at the other corners. The spur is the third harmonic (bin 29 of the
  64-sample record) and reads the same 30 to 49 ns after the hold edge.
- The earlier note blamed the settling error. That was wrong: the spur is fixed before the hold
  settles. Scratch copies of the slow_cold sfdr run (2026-12-26, ota_core extracted, other cells
  schematic) showed where it comes from.

  - The same bench with a tone at 0.47 MHz (bin 3) gives HD3 at -84.7 dB, so the spur grows with
    the input frequency and belongs to the track phase, not to the hold loop's gain at the output
    extremes.
  - The bottom plate read at each hold edge carries HD3 at -101 dB, and ideal 70 Ohm input switches
    leave the spur at -65.6 dB. So the tracking through 50 Ohm and the bootstrapped switch is clean.
  - Ideal top-plate switches give HD3 at -79.5 dB.

- Cause: the track current Cs dVin/dt, about 18 uA at the peak of the tone, flows through the top-plate
  switch M1 (M2 on the n side) into vcm_in. At slow_cold a 4 um switch has the least overdrive, and by
  our estimate its drop is a good fraction of it, so the drop moves its own on-resistance and carries a
  cubic term of the current. Bottom-plate sampling freezes the top plate's charge with that drop in it.
- Fix: M1 and M2 at 12 um. HD3 in the same scratch run: 65.2 dB at 4 um, 72.8 dB at 8 um, 74.0 dB at
  12 um, 74.8 dB at 16 um. We took 12 um, which keeps the extra junction on the summing nodes small.
- Those scratch runs used the bench's old 0.5 ns step, whose own spurs lay near -78 dBc there (the
  run with ideal top-plate switches), so they stop improving near that level. With the 1 ns step the
  sign-off run of 2026-12-26 on commit 4ca2e37, with the four blocks extracted, gives 86.6 dB at
  slow_cold and 78.0 to 92.6 dB over the corners. The same slow_cold deck at reltol 1e-4 gives 82.1 dB,
  with HD3 the only spur above -98 dBc.
- The offset's sigma over 20 samples is 3.8 mV in that sign-off run, against 2.5 mV before the blocks
  were drawn. The wider switches, the feedforward capacitors and the extracted blocks all changed in between,
  and no run tells their shares apart.

Bootstrapped switch
-------------------

- The first cut never closed: the turn-on device's source sat on a bottom plate that another device
  lifted early, so the PMOS pull-up won and the boost was -0.66 V. The cell was redrawn without it.
- Bottom plate dipped to -0.34 V at turn-on, putting 1.54 V on M6. M8 now holds the bottom plate for
  one gate delay after close.
- The cascode saw 1.56 V drain to source at turn-off while it dragged Cb down. M9 is three times M10,
  and M4 turns off first.
- Power-down leakage was 43 nA a switch, from a delay cell and a long-channel NMOS. Now 24 nA.
- The first drawing gave 69.5 dB of tracking SFDR at slow_cold (bootswitch_alone). At turn-on M6 must
  pull link down against M5, and with about 23 fF on link and 24 fF on gate link fell late. While
  gate was still low, M5 and M6 charged bottom from top, M3 held top at vdd, and the boost capacitor
  lost charge: the gate-to-source voltage while on fell from 0.93 to 0.75 V. In the schematic, 23 fF
  on link alone gives 79.7 dB and on gate alone 77.2 dB. The link and gate trunks now sit next to their
  devices and away from each other, and the cascode well moved below the well of bottom, out of
  link's span. Link went from 13.6 to 8.2 fF and gate from 26.2 to 17.1 fF, and the figure to 79.7 dB.

Settling dip
------------

- Seen: at every corner the settling error fell quickly to a small value near 20 to 25 ns after the
  hold edge, then swung back to 0.02 to 0.035 % between 35 and 50 ns, with a period near 65 ns. At
  typical (step, ota_core extracted, 2026-12-26) it read -0.017, -0.023, -0.024, -0.019, -0.003 and
  +0.003 % at 25, 30, 35, 40, 50 and 60 ns, and 0.0329 % at 40 ns at slow_cold.
- Cause, from scratch copies of the step run at typical: the held difference carries the common-mode
  transient of the hold edge. The slewing pair drags the tail about 120 mV down, which kicks the first
  stage's common mode and through M6 and M8 the output common mode (-25 mV at 2 ns). The first stage's
  own common-mode loop (R1 and R2 onto cm1, the gates of M3 and M4) then rings back at its 14 to 16 MHz
  crossover, with the output common mode following it through the CMFB. The two outputs sit 0.5 V
  apart, so their halves respond unequally to a common-mode move and part of it becomes a difference.

  - An ideal 10 mS clamp on the output common mode removes the dip: 0.0013 % at 40 ns, settling
    without a swing back.
  - So does an ideal clamp on the first stage's common mode: 0.0014 %.
  - 1 pF from cm1 to vss slows that loop: 0.0042 % at 40 ns, but the output common mode sits 33 mV from
    vcm 40 ns into hold. 0.3 pF makes it worse (0.024 %).

- Fix: a 0.2 pF feedforward capacitor across each sense resistor (C11, C12 in ota_core). Above the pole that
  R1, R2 and the gates of M3 and M4 make at cm1, cm1 follows n1 through the capacitors, so the loop
  loses that pole and stops ringing, while its DC behaviour and the difference stage are unchanged.
  In the same scratch copy the error at 40 ns fell to 0.0029 %, with no swing back, and the output
  common mode stayed at -9.2 mV.
- Tried and dropped, each in a scratch copy at typical and slow_cold:

  - 20 kOhm and 1 pF in series from cm1 to vss, a lag network: 0.0032 % at typical, but the output
    common mode 40 ns into hold moves to -26.6 mV at slow_cold (40 kOhm: 0.0007 % at typical and
    -73 mV at slow_cold).
  - CMFB sense capacitors 0.6 pF instead of 0.4 pF: 0.0201 %, the dip unchanged.
  - 0.5 pF feedforward capacitors instead of 0.2 pF: 0.0024 % at typical and 0.0105 % at slow_cold against
    0.0029 % and 0.0113 %, not worth the area.

- What is left: the slow corners settle to 0.011 to 0.013 %, above the goal of 0.01 %, smoothly and
  without a swing back. At slow_cold an ideal output common-mode clamp on top of the feedforward capacitors
  brings 0.0113 % down to 0.0047 %, so about half of what is left is still the common-mode transient,
  now a slow drift of the first stage's common mode that the CMFB's 13 to 16 dB of loop gain
  follows. The row settle_goal holds the goal and stands in the pending list.

Model against transistors
-------------------------

- The model's settling error at 40 ns is under 0.001 % at every corner. Before the feedforward capacitors the
  transistor step kept the swing back described above, which a two-pole loop has no part for, so
  ``settle_delta_pp`` was close to the transistor error itself. The model bench now also prints the
  difference at 20 and 30 ns (``settle_20ns_delta_pp``, ``settle_30ns_delta_pp``), where the model's
  own trajectory shows.
- The static odd-order term is fitted to a five-level staircase read 40 ns into each hold, where the
  ADC reads it.
- The static odd-order term misses the track-phase distortion at 4.84 MHz, so ``sfdr_4096_db`` on the
  model overstates the transistor sfdr bench, and the stretch row sfdr_model says little about the
  circuit.
- The steepest part of the transistor output in hold is a 0.2 ns kick of 42 mV from the flip-around
  switches at ph2, at 0.12 V/ns. The bench takes the slew rate as the steepest rate held for 1 ns,
  0.089 V/ns at typical.

Drawn blocks
------------

- The drawing helpers left the ota_core script for ``layout/draw.tcl``. ``fet`` took half a finger
  width in Tcl's integer arithmetic, so a width written as ``1`` put the gate stubs 0.5 um off the gate
  pads while Magic's own check still read 0. It divides in real arithmetic now, and ota_core's GDS is
  the same shape for shape.
- sampler: the first cut ran outn beside ph1_b across the whole cell, 11.4 fF of ph1_b on outn
  against 1.8 fF on outp. outp and outn now share one trimmed track between vcmin and vcm, each on
  its own side.
- sampler_alone first drove the outputs from an instantaneous VCVS, which stopped with "timestep too
  small" at the ph2 edge at three of five corners. It now uses 1 mS into 1 pF with gain/gm to vcm, the
  same DC gain with one pole.
- cmfb: a TopMetal1 strip that overlapped a MIM top plate by 0.7 um failed TM1.a across the diagonal
  between two concave corners. An overlap of 3 um passes.
- cmfb: extraction lowers the sensing gain from 0.933 to 0.865 at typical (cmfb_alone, runs of 2026-12-26), mostly from
  about 10 fF on bp and bn, which divides the refresh charge. bp and bn take the top plates of C4 and
  C5 for that reason.
- bootswitch: on a 1 um finger the generator's Metal2 column reaches only 0.365 um from the centre, so
  a Via2 at 0.3 um stuck out and the Metal2 grown round it broke M2.b and V2.c1. The source and drain
  tracks of M5 and M8 are 0.2 um Metal3 with their Via2 at 0.21 um.
- bootswitch: the Metal1 exits of the 0.15 um M7 sat 0.065 um from its gate pads (M1.b). They are now
  only as tall as the contacts.
- bootswitch: Magic extracts no diode for the isolated p-wells' junctions to nBuLay, and the kit's deck
  makes its isolbox device only under a marker that signoff's own extraction then refuses. So the
  wells' junction capacitance is simulated nowhere. Their bias is measured from the node voltages
  instead (``junction_forward_mv``).
- step integrated PSP's junction currents of M3 to give the charge per clock edge. The extracted
  bootswitch splits M3 into fingers with no stable names, so the charge is no longer measured; step
  prints ``m3_forward_mv`` from the node voltages.

- clkgen: a via centred on a point such as x.xx75 comes out 0.195 um wide on Magic's 5 nm grid, and
  Magic then writes no cut at all, with its own DRC silent. Only LVS showed the open net. The clkgen
  script rounds its pin points to 10 nm.
- bias: the kit generator puts the gate contacts of a 0.15 um device 0.12 um from its source and
  drain contacts on Metal1, against 0.18 um in M1.b. bias.tcl asks the generator for
  ``gate_to_polycont 0.35`` on M15 to M20.
- bias: ``cover_resistors`` in draw.tcl adds nSD to every resistor, which would make the rppd legs
  of the vcm_in divider rhigh. bias.tcl covers its own resistors, with nSD on R3 alone.

Sequencer synthesis
-------------------

- Yosys's flop mapping put an inverter in front of every falling-edge flop and every reset, eight in all.
  An opt pass before abc merges them to two.
- check -assert failed on nets with no driver, since Yosys did not know the kit cells' pin directions
  until the Liberty file was read with read_liberty -lib.

Clock generator
---------------

- ph1e to ph1 skew was 0.17 ns with one delay cell, and the delay also held back ph1 rising. A longer
  delay cell plus an AND gate now delays only the fall of ph1: 0.31 ns skew at typical.

Rate modes
----------

- The first cut switched the units of the reference diode M2 (one, two, four or eight), so that every
  mirror on bn followed the rate. The bias block's own row, each mode's mirrored current against 2,
  1/2 and 1/4 of the 10 MS/s current, read 18 to 24 % on the extracted cell (bias_alone, runs of
  2026-12-26). Each output's drain sits at bp or vctrl, 0.6 to 0.8 V, against bn for the diode, and
  at 2.5 MS/s the diode units ran at a quarter of their density, in weak inversion, where that
  difference moves the current most. At 20 MS/s the lone unit lifted bn so far at slow_cold that the
  bench reference lost its compliance (7.8 uA for 10 uA).
- Fix: the diode stays two units at 10 uA, and the sink units behind M4 and M10 switch instead (one,
  two, four or eight, each behind a drain switch), so every unit runs at the diode's density in every
  mode. The row reads 6.1 to 9.3 %, all at 2.5 MS/s, where bp sits higher with M5 at a quarter of
  its current. An ideal cascode on M4 brought the first cut to 1.5 %, and the row's limit is 10 %.
  M10 went from 25 to 20 uA so that it has whole units in every mode, and M11 from 5 to 4 um for the
  same density.
- vcmin moved by 5 mV between modes from the drop across the one power-down switch M13 that the four
  divider units shared. Each unit now has its own, and the shift is under 0.23 mV.
- The active power at 10 MS/s was 140.1 pJ a sample over its 12 uW fixed part, the reference current
  alone, since every other branch now follows the rate (power, typical, a scratch run of
  2026-12-26). The divider's units are 1.5 times longer, 69 uW at 10 MS/s against 103 uW. The power
  row holds each mode to 140 pJ a sample plus 70 uW that need not follow the rate, and power prints
  the fixed part and the energy a sample apart.
- The output common mode moved with the current, read 0.4 of a period into hold and still the same
  200 ns later: about +7, +2, -12 and -23 mV at 2.5, 5, 10 and 20 MS/s at typical with M11 at 4 um
  (step, scratch runs of 2026-12-26). It is a static offset of the CMFB, not settling. A 4.5 kOhm
  divider against 3 kOhm and twice the divider units at 20 MS/s each moved it by under 0.1 mV, so the
  divider is not its cause. M11 at 3.5 um gave +1.0 and -11.0 mV at 10 and 20 MS/s, and 4.5 um gave
  -14.1 and -32.9 mV, so M11 is 3.5 um.
- The first sequencer for the modes loaded the mode at the first hold edges from a synchroniser that
  had not yet been clocked after power-down, and in the loop bench at 2.5 MS/s the circuit ran at
  the 10 MS/s current (1166 uA in the settled hold against 384 uA in the operating point). The
  sequencer keeps its synchroniser clocked in power-down and restarts its count whenever the mode
  changes, so a release in any mode applies the mode before precharge.
- With the rate synchroniser the sequencer has more cells on pd, and at slow_cold a release 1 ns before
  a hold edge missed that edge: ready came a period later, and the wake bench's 49 ns release, run to
  540 ns, had only two ready samples, so wake gave no figure there (clean-clone run on 22a8823). That
  release now runs to 600 ns, as the 51 ns one does, and reads 340.9 ns (wake, slow_cold, a scratch run
  of 2026-12-26).
- With bias drawn, every homotopy of the noise bench's track operating point failed at slow_hot, and
  the model bench stopped there (clean-clone run on 22a8823). A guess of bp, vctrl and vcmin lets it
  converge by gmin stepping, in 29 s against 3.4 minutes to fail.
- Reading the rate_change waveform of the clean-clone run on bca9c2b again: when the clock goes from
  2.5 to 20 MHz together with the pins, the first hold edge at the new rate is still flagged ready, and
  its sample is 9.5 % off (0.36124 V against 0.39906 V), since the sequencer needs one to two periods to
  synchronise the pins and the circuit still runs at a quarter of the current. The bench's rows read
  only the samples after ready rises again. Open in the pending list (stale-ready-after-rate-change).
- The rate pins and the loop bench's mode levels were then driven through 1 kOhm, as pd is. In the
  clean-clone run on 4e118a3 the loop bench's operating point at slow_hot and 2.5 MS/s then gave the
  flip-around switch copy 19.3 Ohm against 71.7 Ohm from the lone switch's transient, and its own check
  stopped it, so mode_phase_margin and mode_hold_loop_gain had no value there. The loop bench's sources
  are back to those of bca9c2b. step, power, sfdr and rate_change keep the 1 kOhm, with which that run
  met every row they hold.
- The first clean-clone run with the rate modes, on 22a8823, took 325.4 CPU minutes for the sign-off,
  and the one on bca9c2b 271.5, against 93.3 on 5e19680 that morning. The same sfdr deck at typical
  took 203 s of CPU at 05:30 and 390 s at 08:25, with bias and clkgen extracted or as schematics alike,
  so about half of the rise is the machine. Between the two runs the rate-path fault moved to the bias
  block's own sign-off, where bias_alone catches it in seconds, against four power runs in the whole
  circuit's, and the 10 MS/s power row shares the active power row's run.
- The loop bench at slow_hot and 20 MS/s took 6.3 CPU minutes, its operating points all by source
  stepping, past the bench's 5 minutes, so loop now has 10.
- In the clean-clone run on 731a863 rate_change ran past its 15 minutes at typical, and the gensa
  sign-off failed with no value for its three rows. It took 16.3 minutes alone, against about 12.5 on
  bca9c2b, and the machine ran slower again in the run on 233682a. Each bench's time-out is now at
  least twice its longest run there, which met every row.

Benches
-------

- A 1 nS bias conductance on the floating nodes of the loop and noise benches lost against leakage, and
  the flip-around gate sat at 1.40 V instead of 1.60 V. It is 1 uS now, behind a DC-only filter.
- The loop bench's operating point stalled at fast_hot on nodes held only by subthreshold leakage.
  A 1 TOhm shunt on every node settles them.
- Operating points at shifted input common mode failed to converge from scratch, so the loop bench
  reaches them by a DC sweep from the hold operating point.
- The sfdr bench stopped at "timestep too small" in one of six mismatch samples, on nodes held only by
  off switches. A 1 TOhm shunt on every node (``rshunt`` in the sign-off options) let it finish.
- With that shunt in every bench, the sfdr run at fast_cold and one mismatch sample at typical then
  stopped the same way, 150 to 200 ns into the run, on the gate of the reference mirror. A time step
  capped at 0.25 ns only moved the stop to 2.5 us. Without the shunt both finish, and so do the six
  mismatch samples at typical after the switches were made stronger. The shunt is now only in the loop
  bench, whose operating point needs it.
- The hold operating point of the noise bench did not converge at typical and 27 C. The noise row is at
  85 C. After the stronger track and reset switches it converges at 27 C as well: the sign-off deck of
  the noise bench run with .temp 27 on 2026-12-25 gave 68, 161 and 175 uV (sampled, hold, total).
- The offset bench tested ready with ``>``, which ngspice's control language reads as a redirection
  into a file. The flag held the ready level and gated nothing. It uses ``gt`` now, and the bench
  stops with an error when the sample it reads is not flagged ready.
- The loop bench now breaks its loops by series and shunt injection. Over mismatch, several of its
  operating points fell into source stepping and the transient fallback and ran past the bench's time
  limit. Two causes were found by running the decks step by step: every operating point after an ac run
  started from a bad state, and the operating points at the input common mode shifted by 23 mV did not
  converge at all in some samples. Each ac run now follows a reset, the shifted operating points were
  dropped, and the first stage's figures come from superposition at 100 Hz instead of a second circuit
  configuration. The six mismatch samples at fast_cold then took 54 s in all, with no fallback. After
  the unused bp7 mirror left bias, one of them (sample 6) fell into the transient fallback again and ran
  past its time limit in the sign-off run. The first stage's margin over mismatch is therefore held on
  ota_loop, the drawn core alone with simple bias mirrors, whose seven runs at fast_cold take 11 s and
  need no fallback.
- The 1 TOhm node shunt of the loop bench made its operating point fail in two of fourteen runs over
  mismatch (slow_hot and fast_cold), and the loop bench converges at every corner without it, so it was
  removed.
- The wake bench's late tracking figure came out as NaN when no point lay 20 ns after S had risen, and
  a NaN could drop out of the worst over the three releases. It now fails instead. The tracking,
  excursion, slewing and output common-mode figures moved from the post scripts into ``measure/``, with
  tests.
- The pd bench stopped at "timestep too small" on the gate of the bench reference mirror at ff, -40 C,
  1.32 V with wcs passives, a crossing of the corners. Its deck had loosened reltol to 5e-4 for CPU.
  With the project's 1e-4 it finishes there (``signoff sim scripts/crossings.toml pd --corner
  fast_slow_passives``, run of 2026-12-25: 0.46 uA) and gives the same 1.19 uA at fast_hot, in about
  2 min a corner.
- The loop bench read its plots by ngspice's numbering (ac1, ac3 and so on), which shifts whenever an
  analysis is added in front, and then read empty vectors. The plots are now named from ``curplot``
  when each is made.
- The loop bench first compared ota_core's own supply current, through a 0 V source in series with its
  vdd pin. Under the planted fault cc_unit_side that source tipped the hold operating point at
  typical out of convergence: every homotopy failed and the transient fallback ran past the bench's
  time limit (sign-off run of 2026-12-25). Moving the whole-circuit transient after the ac runs did
  not help, and removing the source did. The operating point now has no such source, and the check
  compares the whole circuit's supply current, of which the core draws 1.01 of 1.16 mA at typical.
- KLU gave the loop bench the same figures at typical in half the CPU, but in the clean-clone CI run of
  2026-12-26 on commit 2525add its operating point for the settled-hold transient failed at fast_cold
  ("timestep too small"), which left four rows without a figure there. The loop bench and the model's
  staircase, which had it for the same reason, run without KLU again. Every other deck with KLU
  finished at every corner in that run.
- That run's sign-off took 180.6 CPU minutes on 8 cores, at the budget. The step, sample and offset
  transients and the loop bench's settled hold now step at 0.5 ns, each checked against the finer step
  (design review, finding 34). A 0.5 ns step in wake kept its figures at typical, but the next
  clean-clone run (commit af5dc2c, 167 CPU minutes) stopped it at fast_cold with "timestep too small"
  on the gate of the bench reference mirror, so wake keeps 0.2 ns.
- The clean-clone run on a92c8a4 then took 189.4 CPU minutes, though its benches did about the same
  work as those of af5dc2c. The CPU time of the same runs moves by about 15 % from one run to the next on this
  machine, so the budget is not met with margin yet.
- The model's staircase now steps at 0.5 ns, as the step bench does, and the offset transient ends
  10 ns after its read. In scratch runs of 2026-12-26 the staircase's cubic term moved by under 3e-6
  (typical, slow_cold and fast_cold), wake_ns by 0.02 ns and the offset of sample 1 not at all, and the
  staircase took 55 s at typical against 67 s.
- The loop bench was tried with ``.option noopiter gminsteps=0``, so that its operating points go
  straight to source stepping. It halved its CPU at typical (96 against 49 s, the same figures to 1e-4),
  but at slow_cold source stepping alone failed the operating point, which gmin stepping finds. The
  loop bench keeps the default homotopy.
- The clean-clone run on 5e19680, with both trims, took 93.3 CPU minutes for the sign-off and 810 s of
  wall time on 8 cores, against 189.4 minutes and 1662 s on a92c8a4. The trims save about two
  minutes, so most of the difference is the machine. That run meets the budget of 180 CPU minutes,
  and the runs before it show that the same work can take twice as long here.
- The planted fault cc_unit_side reran the loop bench at five corners in the whole circuit's
  sign-off. It now runs in ota_core's, where the same phase-margin row on ota_loop catches it in
  seconds a corner.
- A 2 ns step in sfdr saved only 10 % and moved its own spurs, to -78 dBc at typical from below
  -92 dBc, so sfdr keeps 1 ns.

