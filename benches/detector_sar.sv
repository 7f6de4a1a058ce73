// Successive-approximation register for the detector testbench
`timescale 1ns / 1ps

module detector_sar (
    input  logic       clk,
    input  logic       decision,
    output logic [9:0] code
);

  // A conversion is 42 falling edges: the MSB trial goes out on edge 0, the input settles
  // until edge 31, and edges 32 to 41 take the decisions of the rising edges before them.
  localparam int Cycles = 42;
  localparam int Settle = 32;

  int cycle = 0;
  int position;
  logic running = 1'b0;

  initial code = 10'b10_0000_0000;

  // The clock starts as X, and X to 0 at time zero counts as a falling edge, so the count
  // starts at the first rising edge instead.
  always @(posedge clk) running <= 1'b1;

  always @(negedge clk) begin
    if (running) begin
      if (cycle == 0) begin
        code <= 10'b10_0000_0000;
      end else if (cycle >= Settle) begin
        position = Cycles - 1 - cycle;
        code[position] <= decision;
        if (position > 0) code[position-1] <= 1'b1;
      end
      cycle <= (cycle == Cycles - 1) ? 0 : cycle + 1;
    end
  end

endmodule
