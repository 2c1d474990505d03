// Test case for the sequencer bench: bias_en falls when precharge begins.
module wake_sequencer (
    input  logic clk,
    input  logic pd,
    output logic bias_en,
    output logic precharge,
    output logic run,
    output logic ready
);

  logic armed;
  logic released;

  assign bias_en = !pd && !released;

  // SYNCHRONISER ON THE HOLD EDGE
  always_ff @(negedge clk or posedge pd)
    if (pd) begin
      armed    <= 1'b0;
      released <= 1'b0;
    end else begin
      armed    <= 1'b1;
      released <= armed;
    end

  // FIRST PHASE IS A FULL PH1
  always_ff @(posedge clk or posedge pd)
    if (pd) run <= 1'b0;
    else run <= released;

  // READY ON THE HOLD EDGE THAT ENDS IT
  always_ff @(negedge clk or posedge pd)
    if (pd) ready <= 1'b0;
    else ready <= run;

  assign precharge = released && !run;

endmodule
