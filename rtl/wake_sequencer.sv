// Orders bias enable, bootstrap precharge, run and ready after power-down and after a change of rate.
module wake_sequencer (
    input  logic clk,
    input  logic pd,
    input  logic rate1,
    input  logic rate0,
    output logic bias_en,
    output logic precharge,
    output logic run,
    output logic ready,
    output logic half,
    output logic quarter,
    output logic double
);

  logic armed;
  logic released;
  logic running;
  logic [1:0] waited;
  logic [1:0] sampled, rate, last_rate;

  assign bias_en = !pd;

  // RATE SYNCHRONISER
  // It samples in power-down, so that a mode is applied at the first hold edge. Bits low on the pins are
  // held low there, so that 10 MS/s needs no clock before a release. The second stage takes the rising
  // edge, so that run falls before the hold edge that would raise ready.
  wire [1:0] pins = {rate1, rate0};

  for (genvar index = 0; index < 2; index++) begin : synchroniser
    wire clear = pd && !pins[index];

    always_ff @(negedge clk or posedge clear)
      if (clear) sampled[index] <= 1'b0;
      else sampled[index] <= pins[index];

    always_ff @(posedge clk or posedge clear)
      if (clear) {rate[index], last_rate[index]} <= 2'b00;
      else {rate[index], last_rate[index]} <= {sampled[index], rate[index]};
  end

  wire [2:0] mode = {rate[1], rate == 2'b10, rate == 2'b01};
  wire change = mode != {half, quarter, double};

  // MODE, APPLIED WHILE RUN IS LOW
  always_ff @(negedge clk or posedge pd)
    if (pd) {half, quarter, double} <= 3'b000;
    else if (!run) {half, quarter, double} <= mode;

  // SYNCHRONISER ON THE HOLD EDGE
  // A new mode restarts the count at its first hold edge, and 20 MS/s waits twice as many hold edges.
  always_ff @(negedge clk or posedge pd)
    if (pd) begin
      armed    <= 1'b0;
      waited   <= 2'd0;
      released <= 1'b0;
    end else begin
      armed    <= 1'b1;
      waited   <= change ? 2'd0 : waited + (waited != 2'd2);
      released <= !change && armed && (!double || waited == 2'd2);
    end

  // FIRST PHASE IS A FULL PH1
  always_ff @(posedge clk or posedge pd)
    if (pd) running <= 1'b0;
    else running <= released;

  // run falls as soon as the synchronised rate moves, and released keeps it low until running falls
  assign run = running && released && rate == last_rate;

  // READY ON THE HOLD EDGE THAT ENDS IT
  always_ff @(negedge clk or posedge pd)
    if (pd) ready <= 1'b0;
    else ready <= run;

  assign precharge = released && !run;

endmodule
