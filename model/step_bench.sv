// Model bench with the transistor step bench's clock, pd release and alternating input.
`timescale 1ns / 1ps

module step_bench;

  localparam real WRITE = 0.05;  // ns between waveform lines

  real vdd, release_ns, vcm, iref, inp, inn, outp, outn;
  logic clk, pd, ready;
  string path;
  integer file;

  gensa dut (.vdd(vdd), .vss(0.0), .inp, .inn, .vcm, .iref, .clk, .pd, .rate1(1'b0), .rate0(1'b0), .outp, .outn,
             .ready);

  task automatic line(input logic clock, input logic down);
    $fwrite(file, " %.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e\n", $realtime * 1e-9, outp, outn, vcm,
            clock ? vdd : 0.0, down ? vdd : 0.0, ready ? vdd : 0.0, dut.core.settled ? vdd : 0.0);
  endtask

  // STIMULUS
  // As the step bench: clock pulse(0 vdd 0 0.5n 0.5n 49.5n 100n 6) at its 50 % points, pd released through a
  // 1 ns ramp, input swapped at the middle of its 1 ns ramps, last hold stretched to 400 ns
  initial begin
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "step bench: no +vdd=VALUE");
    if (!$value$plusargs("release_ns=%f", release_ns)) $fatal(1, "step bench: no +release_ns=VALUE");
    if (!$value$plusargs("wave=%s", path)) $fatal(1, "step bench: no +wave=PATH");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "step bench: cannot write %s", path);
    $fwrite(file, " time            outp            outn            vcm             clk             pd              ready           settled        \n");
    vcm = vdd / 2;
    iref = 10e-6;
    inp = vcm - 0.25;
    inn = vcm + 0.25;
    clk = 0;
    pd = 1;
    fork
      #(release_ns) pd = 0;
      begin
        #0.25;
        repeat (6) begin
          clk = 1;
          #50 clk = 0;
          #50;
        end
      end
      begin
        #275.5;
        repeat (3) begin
          inp = vdd - inp;
          inn = vdd - inn;
          #100;
        end
      end
      begin
        #950 line(clk, pd);
        $fclose(file);
        $finish;
      end
    join
  end

  // WAVEFORM
  // Regular lines fall between clock edges, and each edge of clk or pd writes the old and the new level at its time.
  initial begin
    #(WRITE / 2);
    forever begin
      line(clk, pd);
      #(WRITE);
    end
  end

  always @(posedge clk or negedge clk)
    if ($realtime > 0) begin
      line(!clk, pd);
      line(clk, pd);
    end

  always @(negedge pd)
    if ($realtime > 0) begin
      line(clk, 1);
      line(clk, 0);
    end

endmodule
