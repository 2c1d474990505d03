`timescale 1ns / 1ps
// Self-checking bench of the wake-up sequencer inside the real-number model, with its reset test.
module seq_tb;

  localparam real PERIOD = 100.0;
  localparam real SETTLE = 0.001;
  localparam real SAMPLE = 40.0;
  localparam real WAKE_LIMIT = 500.0;
  localparam real RESET_WAIT = 20.0;
  localparam real READ = 0.4;  // of a period after the hold edge

  real vdd = 1.2, vss = 0.0, vcm = 0.6, iref = 10e-6;
  real inp = 0.8, inn = 0.4;
  real outp, outn;
  logic clk, pd, ready_pin;
  logic [1:0] rate;
  // period takes effect at the next rising edge, cycle is the present one's
  real period = PERIOD, cycle = PERIOD;

  gensa dut (.vdd, .vss, .inp, .inn, .vcm, .iref, .clk, .pd, .rate1(rate[1]), .rate0(rate[0]), .outp, .outn,
             .ready(ready_pin));

  wire bias_en = dut.sequencer.bias_en;
  wire precharge = dut.sequencer.precharge;
  wire run = dut.sequencer.run;
  wire ready = dut.sequencer.ready;
  wire [2:0] mode = {dut.sequencer.half, dut.sequencer.quarter, dut.sequencer.double};
  wire settled = dut.core.settled;

  // RATE MODES
  // rate 00 is 10 MS/s, 01 20 MS/s, 10 2.5 MS/s, 11 5 MS/s
  function automatic real period_of(input logic [1:0] value);
    case (value)
      2'b01: return 50.0;
      2'b10: return 400.0;
      2'b11: return 200.0;
      default: return 100.0;
    endcase
  endfunction

  // half, quarter, double
  function automatic logic [2:0] mode_of(input logic [1:0] value);
    case (value)
      2'b01: return 3'b001;
      2'b10: return 3'b110;
      2'b11: return 3'b100;
      default: return 3'b000;
    endcase
  endfunction

  // Ready within 500 ns or five periods, whichever is longer, with its first sample read by then
  function automatic real ready_limit(input real period);
    return (WAKE_LIMIT > 5 * period ? WAKE_LIMIT : 5 * period) - READ * period;
  endfunction

  // COUNTS
  logic checking = 0;
  integer failures = 0;
  integer reset_unknowns = 0;
  integer releases = 0;
  integer ready_rises = 0;
  integer flagged_samples = 0;
  integer rate_changes = 0;

  task automatic fail(input string rule);
    failures++;
    $display("failure: %s at %0.3f ns", rule, $realtime);
  endtask

  // SETTLED LEVELS
  // Checked one time step after each edge, so that precharge may fall in the step in which run rises.
  real last_ready_low = -1.0;
  logic unknown_seen = 0, precharge_alone = 0, overlap = 0;

  always @(bias_en, precharge, run, ready, clk, pd) begin
    #(SETTLE);
    if (ready === 1'b0) last_ready_low = $realtime;
    if (checking) begin
      if ($isunknown({bias_en, precharge, run, ready, mode}) && !unknown_seen) fail("outputs_known");
      if (precharge === 1'b1 && bias_en !== 1'b1 && !precharge_alone) fail("bias_en_before_precharge");
      if (run === 1'b1 && precharge !== 1'b0 && !overlap) fail("precharge_low_in_run");
    end
    unknown_seen = $isunknown({bias_en, precharge, run, ready, mode});
    precharge_alone = precharge === 1'b1 && bias_en !== 1'b1;
    overlap = run === 1'b1 && precharge !== 1'b0;
  end

  // BIAS_EN ROSE FIRST
  real bias_rise = 1e30, precharge_rise;
  always @(posedge bias_en) bias_rise = $realtime;
  always @(negedge bias_en) bias_rise = 1e30;

  always @(posedge precharge) begin
    precharge_rise = $realtime;
    #(SETTLE);
    if (checking && precharge === 1'b1 && !(bias_rise < precharge_rise)) fail("bias_en_rose_first");
  end

  // A FULL PH1 BEFORE READY
  // A phase counts when run is high, settled, just after the rising clk edge and stays high to the falling one.
  logic phase_open = 0;
  integer full_phases = 0;

  always @(run)
    if (run !== 1'b1) begin
      phase_open = 0;
      full_phases = 0;
    end

  always @(posedge clk) begin
    #(SETTLE);
    phase_open = run === 1'b1;
  end

  always @(negedge clk) begin
    #(SETTLE / 2);
    if (phase_open && run === 1'b1) full_phases++;
    phase_open = 0;
  end

  real last_ready_rise = -1.0;

  always @(posedge ready) begin
    last_ready_rise = $realtime;
    #(SETTLE);
    if (checking && ready === 1'b1) begin
      ready_rises++;
      if (full_phases < 1) fail("full_ph1_before_ready");
    end
  end

  // READY LOW WITHIN ONE CLOCK OF PD
  real pd_rise = -1.0;

  task automatic ready_drop(input real rise);
    #(cycle);
    if (checking && last_ready_low < rise) fail("ready_low_after_pd");
  endtask

  always @(posedge pd) begin
    pd_rise = $realtime;
    fork
      ready_drop($realtime);
    join_none
  end

  // READY WITHIN THE WAKE-UP BUDGET
  // A release that stays low for the whole budget gets a ready sample read by its limit.
  task automatic wake(input real fall);
    #(ready_limit(cycle));
    if (checking && pd_rise < fall && ready !== 1'b1) fail("ready_within_wake_budget");
  endtask

  always @(negedge pd)
    if (checking) begin
      releases++;
      fork
        wake($realtime);
      join_none
    end

  // NO READY WITHOUT A SETTLED SAMPLE
  // The model's core has its 10 MS/s parameters in every mode and settles only at that period, so the
  // flag is read at 10 MS/s only. At the other rates the bench judges the logic.
  always @(negedge clk)
    if (cycle == PERIOD) begin
      #(SAMPLE);
      if (checking && ready === 1'b1) begin
        if (settled === 1'b1) flagged_samples++;
        else fail("settled_when_ready");
      end
    end

  // MODE AT THE FIRST HOLD EDGE OF A RELEASE
  // The bench's synchronised rate is the rate at the hold edge before, as two flops on the hold edge hold it.
  logic [1:0] captured, synchronised;

  always @(negedge clk) begin
    synchronised = captured;
    captured = rate;
  end

  task automatic first_hold_edge(input real fall);
    @(negedge clk);
    #(SETTLE);
    if (checking && pd_rise < fall && captured === synchronised && mode !== mode_of(synchronised))
      fail("mode_at_first_hold_edge");
  endtask

  always @(negedge pd)
    if (checking)
      fork
        first_hold_edge($realtime);
      join_none

  // MODE WHILE RUN OR READY IS HIGH
  // Ready keeps the mode it rose in, and that mode is the synchronised rate's.
  logic [2:0] ready_mode;
  logic ready_mode_known = 0;

  always @(ready) if (ready !== 1'b1) ready_mode_known = 0;

  always @(negedge clk) begin
    #(SETTLE);
    if (ready === 1'b1 && !ready_mode_known) begin
      ready_mode = mode;
      ready_mode_known = 1;
    end
    if (checking && ready === 1'b1 && (mode !== ready_mode || mode !== mode_of(synchronised)))
      fail("ready_with_stale_mode");
    if (checking && run === 1'b1 && mode !== mode_of(synchronised)) fail("mode_matches_rate");
  end

  // BIAS SETTLES BEFORE PRECHARGE
  // At least 100 ns after bias_en or a new mode, the least that a release gives the bias at 10 MS/s
  real bias_start = 1e30;

  always @(posedge bias_en) bias_start = $realtime;
  always @(mode) if (pd === 1'b0) bias_start = $realtime;

  always @(posedge precharge)
    if (checking && $realtime - bias_start < PERIOD) fail("bias_settles_before_precharge");

  // MODE CHANGES ONLY WHILE RUN IS LOW
  // Also low just before the change, so run may not fall with it.
  real run_fall = -1.0, mode_change;

  always @(negedge run) run_fall = $realtime;

  always begin
    @(mode);
    mode_change = $realtime;
    #(SETTLE);
    if (checking && pd === 1'b0 && (run !== 1'b0 || run_fall >= mode_change)) fail("mode_changed_in_run");
  end

  // RUN FALLS ON A CHANGE OF RATE
  // By the hold edge at which the synchronised rate first differs, the second after the change.
  real rate_change = -1.0;
  logic run_at_change = 0, run_fell = 0;
  integer hold_edges = 0;

  always @(run) if (run !== 1'b1) run_fell = 1;

  always @(negedge clk) begin
    hold_edges++;
    if (hold_edges == 2) begin
      #(SETTLE);
      if (checking && run_at_change && !run_fell && pd_rise < rate_change) fail("run_falls_on_rate_change");
    end
  end

  // READY WITHIN THE BUDGET OF A CHANGE
  task automatic rate_budget(input real change, input real period);
    fork
      wait (last_ready_rise > change);
      #(ready_limit(period));
    join_any
    disable fork;
    if (checking && rate_change == change && pd_rise < change && !(ready === 1'b1 && last_ready_rise > change))
      fail("ready_within_rate_budget");
  endtask

  always @(rate)
    if (checking && pd === 1'b0) begin
      rate_changes++;
      rate_change = $realtime;
      run_at_change = run === 1'b1;
      run_fell = 0;
      hold_edges = 0;
      fork
        rate_budget($realtime, period_of(rate));
      join_none
    end

  // CLOCK
  logic clock_on = 0;

  initial begin
    wait (clock_on);
    forever begin
      cycle = period;
      clk = 1'b1;
      #(cycle / 2) clk = 1'b0;
      #(cycle / 2);
    end
  end

  // STIMULUS
  task automatic at_phase(input real phase);
    @(posedge clk);
    #(phase);
  endtask

  task automatic pulse(input real phase, input real width);
    at_phase(phase);
    pd = 1'b1;
    #(width) pd = 1'b0;
  endtask

  real phases[$] = '{0, 1, 10, 20, 30, 40, 49, 50, 51, 60, 70, 80, 90, 99};
  real widths[$] = '{1, 5, 30, 50, 70, 100, 160, 260};
  real offsets[$] = '{20, 60, 100, 140, 180, 220, 260, 300, 340, 380};
  real glitches[$] = '{1, 20, 60, 120, 160, 220};

  // Every ordered pair of modes once, from 10 MS/s back to it
  logic [1:0] circuit[$] = '{2'b10, 2'b01, 2'b00, 2'b11, 2'b01, 2'b10, 2'b11, 2'b00, 2'b01, 2'b11, 2'b10, 2'b00};
  // The tenths at the edges themselves are the 1 ns either side, as a change at an edge races the clock
  real tenths[$] = '{0.1, 0.2, 0.3, 0.4, 0.6, 0.7, 0.8, 0.9};
  real offsets_after_edges[$] = '{1.0, -1.0, 1.0, -1.0};
  real fractions_of_edges[$] = '{0.0, 0.5, 0.5, 1.0};
  logic [1:0] modes[$] = '{2'b01, 2'b10, 2'b11, 2'b00};
  real release_fractions[$] = '{0.25, 0.75};

  // Phases after the rising edge: 1 ns either side of each edge, then the tenths
  function automatic real phase_of(input integer index, input real period);
    if (index < offsets_after_edges.size()) return fractions_of_edges[index] * period + offsets_after_edges[index];
    return tenths[index - offsets_after_edges.size()] * period;
  endfunction

  task automatic release_at(input real phase);
    at_phase(phase);
    pd = 1'b0;
    #(ready_limit(period) + period) pd = 1'b1;
    #(period);
  endtask

  // The next change follows the rise of ready, or the end of its budget
  task automatic change_rate(input logic [1:0] value, input real phase);
    real change;
    period = period_of(value);
    @(posedge clk);
    #(phase) rate = value;
    change = $realtime;
    fork
      wait (last_ready_rise > change);
      #(ready_limit(period));
    join_any
    disable fork;
    #(SETTLE);
  endtask

  initial begin
    clk = 1'bx;
    pd = 1'bx;
    rate = 2'bxx;

    // RESET FROM UNKNOWN STATE
    #(RESET_WAIT) pd = 1'b1;
    #(RESET_WAIT);
    reset_unknowns = $isunknown(bias_en) + $isunknown(precharge) + $isunknown(run) + $isunknown(ready)
        + $isunknown(mode[2]) + $isunknown(mode[1]) + $isunknown(mode[0]);
    $display("reset: bias_en %b precharge %b run %b ready %b half %b quarter %b double %b", bias_en, precharge,
             run, ready, mode[2], mode[1], mode[0]);

    rate = 2'b00;
    clock_on = 1;
    #(2 * PERIOD);
    checking = 1;

    // RELEASES AT EVERY PHASE
    foreach (phases[index]) begin
      at_phase(phases[index]);
      pd = 1'b0;
      #(6 * PERIOD + 13 * index) pd = 1'b1;
      #(2 * PERIOD);
    end

    // SHORT PD PULSES WHILE RUNNING
    at_phase(0);
    pd = 1'b0;
    #(6 * PERIOD);
    foreach (widths[width_index])
      for (int phase = 0; phase < 100; phase += 10) begin
        pulse(phase, widths[width_index]);
        #(5 * PERIOD);
      end

    // PD PULSES DURING WAKE-UP
    foreach (offsets[index]) begin
      pd = 1'b1;
      at_phase(30);
      pd = 1'b0;
      #(offsets[index]) pd = 1'b1;
      #(index % 2 ? 5 : 40) pd = 1'b0;
      #(5 * PERIOD);
    end

    // SHORT RELEASES
    foreach (glitches[index]) begin
      pd = 1'b1;
      at_phase(10 * index + 5);
      pd = 1'b0;
      #(glitches[index]) pd = 1'b1;
      #(4 * PERIOD);
    end

    // RELEASES IN EACH MODE
    // Around each edge and between them, with the rate set in power-down
    foreach (modes[mode_index]) begin
      period = period_of(modes[mode_index]);
      rate = modes[mode_index];
      #(4 * period_of(2'b10));
      foreach (offsets_after_edges[index]) release_at(phase_of(index, period));
      foreach (release_fractions[index]) release_at(release_fractions[index] * period);
    end

    // CHANGES OF RATE
    // The clock takes the new period at a rising edge, and the rate pins change within that period.
    period = PERIOD;
    rate = 2'b00;
    at_phase(0);
    pd = 1'b0;
    #(6 * PERIOD);
    for (int index = 0; index < offsets_after_edges.size() + tenths.size(); index++)
      foreach (circuit[step]) change_rate(circuit[step], phase_of(index, period_of(circuit[step])));

    #(2 * PERIOD);
    $display("releases = %0d", releases);
    $display("ready_rises = %0d", ready_rises);
    $display("flagged_samples = %0d", flagged_samples);
    $display("rate_changes = %0d", rate_changes);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
