// Detector SAR register against an ideal comparator, one conversion for each input code
`timescale 1ns / 1ps

module detector_sar_tb;
  logic clk;
  logic decision;
  logic [9:0] code;
  real level;
  int inputs[4] = '{643, 899, 0, 1023};

  detector_sar sar (.clk(clk), .decision(decision), .code(code));

  // The level sits 0.3 codes above an integer, so the result is that integer
  initial begin
    clk = 1'bx;
    #0.001 clk = 1'b0;
    forever begin
      #0.799 clk = 1'b1;
      decision = (level > code);
      #0.8 clk = 1'b0;
    end
  end

  initial begin
    foreach (inputs[k]) begin
      level = inputs[k] + 0.3;
      if (k == 0) #(1.6 * 42 + 0.801);
      else #(1.6 * 42);
      $display("result %0d %0d", inputs[k], code);
    end
    $finish;
  end
endmodule
