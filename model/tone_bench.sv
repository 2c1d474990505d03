// Model bench for a coherent record of held samples, each read 40 ns after its hold edge.
`timescale 1ns / 1ps

module tone_bench;

  localparam real PI = 3.141592653589793;
  localparam real PERIOD = 100;  // ns
  localparam real DELAY = 40;  // ns
  localparam real UPDATE = 0.5;  // ns between input values

  real vdd, amplitude, tone_bin, record, vcm, iref, inp, inn, outp, outn;
  real frequency;  // per ns
  realtime hold_edge;
  logic clk, pd, ready;
  string path;
  integer file, flagged;

  gensa dut (.vdd(vdd), .vss(0.0), .inp, .inn, .vcm, .iref, .clk, .pd, .rate1(1'b0), .rate0(1'b0), .outp, .outn,
             .ready);

  // STIMULUS
  // Clock and pd release as in the sfdr bench, tone at tone_bin of record
  initial begin
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "tone bench: no +vdd=VALUE");
    if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "tone bench: no +amplitude=VALUE");
    if (!$value$plusargs("tone_bin=%f", tone_bin)) $fatal(1, "tone bench: no +tone_bin=VALUE");
    if (!$value$plusargs("record=%f", record)) $fatal(1, "tone bench: no +record=VALUE");
    if (!$value$plusargs("samples=%s", path)) $fatal(1, "tone bench: no +samples=PATH");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "tone bench: cannot write %s", path);
    $fwrite(file, " edge            held            ready          \n");
    frequency = tone_bin / (record * PERIOD);
    vcm = vdd / 2;
    iref = 10e-6;
    flagged = 0;
    clk = 0;
    pd = 1;
    fork
      #55.5 pd = 0;
      begin
        #0.25;
        forever begin
          clk = 1;
          #(PERIOD / 2) clk = 0;
          #(PERIOD / 2);
        end
      end
      forever begin
        inp = vcm + amplitude / 2 * $sin(2 * PI * frequency * $realtime);
        inn = vcm - amplitude / 2 * $sin(2 * PI * frequency * $realtime);
        #(UPDATE);
      end
    join
  end

  // HELD SAMPLES
  always @(negedge clk)
    if ($realtime > 0) begin
      hold_edge = $realtime;
      #(DELAY);
      $fwrite(file, " %.10e %.10e %.10e\n", hold_edge * 1e-9, outp - outn, ready ? vdd : 0.0);
      if (ready) flagged = flagged + 1;
      if (flagged == record) begin
        $fclose(file);
        $finish;
      end
    end

endmodule
