// Bench top: the logic with its two clocks, rising edges aligned
`timescale 1ps / 1ps

module akapam_bench;

    localparam int CLK_HALF_PS  = 800;
    localparam int WORD_HALF_PS = 400;

    logic        clk = 1'b1;
    logic        clk_word = 1'b1;
    logic        rst_n;
    logic        psel, penable, pwrite;
    logic [11:0] paddr;
    logic [31:0] pwdata;
    logic        compare_result;
    logic [15:0] rx_msb, rx_lsb;

    logic [31:0]  prdata;
    logic         pready, pslverr;
    logic [127:0] word_msb, word_lsb;
    logic [3:0]   ck_pattern;
    logic [215:0] delay_code;
    logic [1:0]   delay_trim;
    logic [23:0]  deemphasis;
    logic [6:0]   strobe_code;
    logic [17:0]  threshold_code;
    logic [8:0]   detector_select;
    logic [9:0]   dac_code;
    logic         compare_strobe;
    logic         busy, done;

    akapam_logic dut (.*);

    always #(CLK_HALF_PS) clk = ~clk;
    always #(WORD_HALF_PS) clk_word = ~clk_word;

endmodule
