// Bench top: the logic on its word clock; the cases drive the receive clock
`timescale 1ps / 1ps

module akapam_bench;

    localparam int WORD_HALF_PS = 400;

    logic        clk_word = 1'b1;
    logic        rx_clk = 1'b0;
    logic        rst_n;
    logic        psel, penable, pwrite;
    logic [11:0] paddr;
    logic [31:0] pwdata;
    logic        compare_result;
    logic        duty_compare_result;
    logic [15:0] rx_msb, rx_lsb;
    logic [11:0] slicer_decision;

    logic [31:0]  prdata;
    logic         pready, pslverr;
    logic [127:0] word_msb, word_lsb;
    logic [3:0]   ck_pattern;
    logic [215:0] delay_code;
    logic [2:0]   delay_trim;
    logic [23:0]  deemphasis;
    logic [6:0]   strobe_code;
    logic [17:0]  threshold_code;
    logic [5:0]   duty_code;
    logic         duty_swap;
    logic         duty_compare_strobe;
    logic [8:0]   detector_select;
    logic [9:0]   dac_code;
    logic         compare_strobe;
    logic         busy, done;
    logic [83:0]  slicer_trim;
    logic [2:0]   slicer_calibrate;
    logic         termination_enable;

    akapam_logic dut (.*);

    // the logic's own 625 MHz clock, for the cases to wait on
    wire clk = dut.clk;

    // What the selected pin's pad average depends on. The cocotb detector wakes on this
    // vector alone, because the words of pins sending PRBS change every 800 ps. A word that
    // does not repeat every 4 UI reads as no pattern, as the detector itself reads it.
    logic [3:0]  watched_pin;
    logic [15:0] watched_msb, watched_lsb;
    logic        watched_repeats;
    logic [51:0] detector_inputs;

    always_comb begin
        watched_pin = 4'd0;
        for (int p = 0; p < 9; p++)
            if (detector_select[p]) watched_pin = 4'(p);
    end

    assign watched_msb     = watched_pin < 4'd8 ? word_msb[16 * watched_pin +: 16] : 16'd0;
    assign watched_lsb     = watched_pin < 4'd8 ? word_lsb[16 * watched_pin +: 16] : 16'd0;
    assign watched_repeats = watched_msb == {4{watched_msb[3:0]}} && watched_lsb == {4{watched_lsb[3:0]}};
    assign detector_inputs = {detector_select, delay_code[24 * watched_pin +: 24], delay_trim, ck_pattern,
                              watched_pin < 4'd8 ? deemphasis[3 * watched_pin +: 3] : 3'd0, watched_repeats,
                              watched_repeats ? {watched_msb[3:0], watched_lsb[3:0]} : 8'd0};

    // dq0's half word in one vector, msb bits above, for the receive side's model
    logic [31:0] dq0_word;
    assign dq0_word = {word_msb[15:0], word_lsb[15:0]};

    always #(WORD_HALF_PS) clk_word = ~clk_word;

endmodule
