`timescale 1ns / 1ps
// Self-checking bench of the wake-up sequencer inside the real-number model, with its reset test.
module seq_tb;

  localparam real PERIOD = 100.0;
  localparam real SETTLE = 0.001;
  localparam real SAMPLE = 40.0;
  localparam real WAKE_LIMIT = 500.0;
  localparam real RESET_WAIT = 20.0;

  real vdd = 1.2, vss = 0.0, vcm = 0.6, iref = 10e-6;
  real inp = 0.8, inn = 0.4;
  real outp, outn;
  logic clk, pd, ready_pin;

  gensa dut (.vdd, .vss, .inp, .inn, .vcm, .iref, .clk, .pd, .outp, .outn, .ready(ready_pin));

  wire bias_en = dut.sequencer.bias_en;
  wire precharge = dut.sequencer.precharge;
  wire run = dut.sequencer.run;
  wire ready = dut.sequencer.ready;
  wire settled = dut.core.settled;

  // COUNTS
  logic checking = 0;
  integer failures = 0;
  integer reset_unknowns = 0;
  integer releases = 0;
  integer ready_rises = 0;
  integer flagged_samples = 0;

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
      if ($isunknown({bias_en, precharge, run, ready}) && !unknown_seen) fail("outputs_known");
      if (precharge === 1'b1 && bias_en !== 1'b1 && !precharge_alone) fail("bias_en_before_precharge");
      if (run === 1'b1 && precharge !== 1'b0 && !overlap) fail("precharge_low_in_run");
    end
    unknown_seen = $isunknown({bias_en, precharge, run, ready});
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

  always @(posedge ready) begin
    #(SETTLE);
    if (checking && ready === 1'b1) begin
      ready_rises++;
      if (full_phases < 1) fail("full_ph1_before_ready");
    end
  end

  // READY LOW WITHIN ONE CLOCK OF PD
  real pd_rise = -1.0;

  task automatic ready_drop(input real rise);
    #(PERIOD);
    if (checking && last_ready_low < rise) fail("ready_low_after_pd");
  endtask

  always @(posedge pd) begin
    pd_rise = $realtime;
    fork
      ready_drop($realtime);
    join_none
  end

  // READY WITHIN THE WAKE-UP BUDGET
  // A release that stays low for the whole budget gets a ready sample settled by WAKE_LIMIT.
  task automatic wake(input real fall);
    #(WAKE_LIMIT - SAMPLE);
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
  always @(negedge clk) begin
    #(SAMPLE);
    if (checking && ready === 1'b1) begin
      if (settled === 1'b1) flagged_samples++;
      else fail("settled_when_ready");
    end
  end

  // CLOCK
  logic clock_on = 0;
  initial begin
    wait (clock_on);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      #(PERIOD / 2);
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

  initial begin
    clk = 1'bx;
    pd = 1'bx;

    // RESET FROM UNKNOWN STATE
    #(RESET_WAIT) pd = 1'b1;
    #(RESET_WAIT);
    reset_unknowns = $isunknown(bias_en) + $isunknown(precharge) + $isunknown(run) + $isunknown(ready);
    $display("reset: bias_en %b precharge %b run %b ready %b", bias_en, precharge, run, ready);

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

    #(2 * PERIOD);
    $display("releases = %0d", releases);
    $display("ready_rises = %0d", ready_rises);
    $display("flagged_samples = %0d", flagged_samples);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
