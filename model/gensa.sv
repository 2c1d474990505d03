// Real-number model of the GENSA sample-and-hold around its product wake-up sequencer.
`timescale 1ns / 1ps

module sh_core (
    input  real  vdd,
    input  real  vss,
    input  real  inp,
    input  real  inn,
    input  real  vcm,
    input  real  iref,
    input  logic clk,
    input  logic pd,
    input  logic bias_en,
    input  logic precharge,
    input  logic run,
    output real  outp,
    output real  outn
);

  localparam real STEP = 0.01;  // ns
  localparam real PI = 3.141592653589793;
  localparam real SETTLED = 1e-3;

  // PARAMETERS, MEASURED AT THE CORNER BY THE MODEL BENCH
  real delay_ns, slew_v_per_ns, loop_gain_db, crossover_mhz, phase_margin_deg;
  real cubic, noise_uvrms, wake_ns, noise_on, seed;

  function automatic real plusarg(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "gensa model: no +%s=VALUE", name);
    return value;
  endfunction

  // TWO-POLE LOOP FROM ITS AC FIGURES
  // T(s) = T0 / ((1 + s/p1) (1 + s/p2)) with |T(j wc)| = 1 and 180 - atan(wc/p1) - atan(wc/p2) = margin.
  // With a = atan(wc/p1) and b = atan(wc/p2): a + b = 180 - margin and cos a cos b = 1/T0,
  // so cos(a - b) = 2/T0 - cos(a + b).
  real loop_gain, wc, p1, p2, gain, sum, spread, decay;
  logic single_pole;
  integer state;

  initial begin
    delay_ns = plusarg("delay_ns");
    slew_v_per_ns = plusarg("slew_v_per_ns");
    loop_gain_db = plusarg("loop_gain_db");
    crossover_mhz = plusarg("crossover_mhz");
    phase_margin_deg = plusarg("phase_margin_deg");
    cubic = plusarg("cubic");
    noise_uvrms = plusarg("noise_uvrms");
    wake_ns = plusarg("wake_ns");
    noise_on = plusarg("noise_on");
    seed = plusarg("seed");
    if (delay_ns < 0 || slew_v_per_ns <= 0 || crossover_mhz <= 0 || phase_margin_deg <= 0 || phase_margin_deg >= 180
        || noise_uvrms < 0 || wake_ns < 0)
      $fatal(1, "gensa model: delay, slew rate, crossover, margin, noise or wake time out of range");
    if (loop_gain_db <= 0) $fatal(1, "gensa model: loop gain %g dB, no crossover", loop_gain_db);

    loop_gain = 10.0 ** (loop_gain_db / 20);
    wc = 2 * PI * crossover_mhz * 1e-3;  // rad/ns
    single_pole = phase_margin_deg >= 90;
    if (single_pole) begin
      p1 = wc / $sqrt(loop_gain ** 2 - 1);
      p2 = 0;
    end else begin
      sum = PI * (180 - phase_margin_deg) / 180;
      if ($abs(2 / loop_gain - $cos(sum)) > 1)
        $fatal(1, "gensa model: no two-pole loop has %g dB, %g MHz and %g deg", loop_gain_db, crossover_mhz,
               phase_margin_deg);
      spread = $acos(2 / loop_gain - $cos(sum));
      p1 = wc / $tan((sum + spread) / 2);
      p2 = wc / $tan((sum - spread) / 2);
    end
    gain = loop_gain / (1 + loop_gain);
    decay = 1 - $exp(-p2 * STEP);
    state = $rtoi(seed);
  end

  // BIAS AND TRACK PHASE
  realtime bias_since, run_since, track_since;

  initial begin
    bias_since = 0;
    run_since = 0;
    track_since = 0;
  end

  always @(posedge bias_en) bias_since = $realtime;
  always @(posedge run) run_since = $realtime;
  always @(posedge clk) track_since = $realtime;

  // OUTPUT
  // first is the first stage's output referred to the output, out the settling differential output.
  real held, ideal, target, band, first, out, rate, noise, difference;
  logic holding, valid, settled;

  initial begin
    difference = 0;
    holding = 0;
    settled = 0;
  end

  assign outp = vcm + difference / 2;
  assign outn = vcm - difference / 2;

  // Output shorts in track, reset configuration in power-down and before run
  always @(posedge clk or posedge pd or negedge run) begin
    holding = 0;
    settled = 0;
    difference = 0;
  end

  // HOLD
  always @(negedge clk) begin
    if (run && !pd) begin
      held = inp - inn;
      // Static odd-order term, and the final value that the finite loop gain leaves
      ideal = held + cubic * held ** 3;
      target = gain * ideal;
      band = SETTLED * $abs(target);
      // A full ph1 with run high, and the bias awake for wake_ns
      valid = run_since <= track_since && bias_en && $realtime - bias_since >= wake_ns;
      // One draw a hold, as the ADC reads each held sample once
      noise = noise_on != 0 ? noise_uvrms * 1e-6 * $dist_normal(state, 0, 1000000) / 1e6 : 0;
      #(delay_ns);
      if (!clk && run && !pd) begin
        holding = 1;
        first = 0;
        out = 0;
        while (holding) begin
          #(STEP);
          if (holding) begin
            // d first/dt = p1 (T0 (ideal - out) - first), at most the slew rate
            rate = p1 * (loop_gain * (ideal - out) - first);
            if (rate > slew_v_per_ns) rate = slew_v_per_ns;
            if (rate < -slew_v_per_ns) rate = -slew_v_per_ns;
            first = first + rate * STEP;
            // d out/dt = p2 (first - out), exact over a step of constant first
            out = single_pole ? first : out + (first - out) * decay;
            difference = out + noise;
            settled = valid && out >= target - band && out <= target + band;
          end
        end
      end
    end
  end

endmodule


module gensa (
    input  real  vdd,
    input  real  vss,
    input  real  inp,
    input  real  inn,
    input  real  vcm,
    input  real  iref,
    input  logic clk,
    input  logic pd,
    input  logic rate1,
    input  logic rate0,
    output real  outp,
    output real  outn,
    output logic ready
);

  logic bias_en, precharge, run, half, quarter, double;

  // The core keeps its 10 MS/s parameters in every mode
  sh_core core (.vdd, .vss, .inp, .inn, .vcm, .iref, .clk, .pd, .bias_en, .precharge, .run, .outp, .outn);
  wake_sequencer sequencer (.clk, .pd, .rate1, .rate0, .bias_en, .precharge, .run, .ready, .half, .quarter, .double);

endmodule
