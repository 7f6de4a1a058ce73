// Reset with unknown inputs; every output bit must be known afterwards
`timescale 1ps / 1ps

module reset_test;

    localparam int WORD_HALF_PS = 400;
    localparam int RX_DELAY_PS  = 330;
    localparam int OUTPUT_BITS  = 32 + 2 + 2 * 128 + 4 + 216 + 3 + 24 + 7 + 18 + 6 + 9 + 10 + 1 + 1 + 1 + 2 + 84 + 3 + 1;

    logic        clk_word = 1'b0;
    logic        rx_clk = 1'b0;
    logic        rst_n;
    logic        psel, penable, pwrite;
    logic [11:0] paddr;
    logic [31:0] pwdata;
    logic        compare_result;
    logic        duty_compare_result;
    logic [15:0] rx_msb, rx_lsb;
    logic [11:0] slicer_decision;

    logic [31:0]      prdata;
    logic             pready, pslverr;
    logic [127:0]     word_msb, word_lsb;
    logic [3:0]       ck_pattern;
    logic [215:0]     delay_code;
    logic [2:0]       delay_trim;
    logic [23:0]      deemphasis;
    logic [6:0]       strobe_code;
    logic [17:0]      threshold_code;
    logic [5:0]       duty_code;
    logic             duty_swap;
    logic             duty_compare_strobe;
    logic [8:0]       detector_select;
    logic [9:0]       dac_code;
    logic             compare_strobe;
    logic             busy, done;
    logic [83:0]      slicer_trim;
    logic [2:0]       slicer_calibrate;
    logic             termination_enable;

    logic [OUTPUT_BITS-1:0] outputs;
    int unsigned seed = 7;
    int worst = 0;

    akapam_logic dut (.*);

    assign outputs = {prdata, pready, pslverr, word_msb, word_lsb, ck_pattern, delay_code, delay_trim,
                      deemphasis, strobe_code, threshold_code, duty_code, detector_select, dac_code, compare_strobe,
                      duty_swap, duty_compare_strobe, busy, done, slicer_trim, slicer_calibrate, termination_enable};

    // the receive word clock at the word rate, at an arbitrary phase
    always #(WORD_HALF_PS) clk_word = ~clk_word;
    initial #(RX_DELAY_PS) forever #(WORD_HALF_PS) rx_clk = ~rx_clk;

    function automatic int unknown_bits();
        int count = 0;
        for (int index = 0; index < OUTPUT_BITS; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) count++;
        return count;
    endfunction

    task automatic unknown_inputs();
        {psel, penable, pwrite, paddr, pwdata, compare_result, duty_compare_result, rx_msb, rx_lsb, slicer_decision} = 'x;
    endtask

    // bus idle, everything else random
    task automatic random_inputs();
        psel = 1'b0;
        penable = 1'b0;
        pwrite = $urandom(seed) % 2;
        paddr = $urandom(seed);
        pwdata = $urandom(seed);
        compare_result = $urandom(seed) % 2;
        duty_compare_result = $urandom(seed) % 2;
        rx_msb = $urandom(seed);
        rx_lsb = $urandom(seed);
        slicer_decision = $urandom(seed);
    endtask

    task automatic check(string when);
        int count = unknown_bits();
        if (count > 0) $display("%0d unknown output bits %s", count, when);
        if (count > worst) worst = count;
    endtask

    initial begin
        rst_n = 1'b0;
        unknown_inputs();
        repeat (16) @(negedge clk_word);
        check("in reset");

        rst_n = 1'b1;
        repeat (64) begin
            @(negedge clk_word);
            random_inputs();
        end
        check("after reset");

        repeat (512) begin
            @(negedge clk_word);
            random_inputs();
            check("while idle after reset");
        end

        $display("reset_unknown_outputs = %0d", worst);
        $display("reset test finished");
        $finish;
    end

endmodule
