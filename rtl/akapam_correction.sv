// Correction sequencer (placeholder until the full FSM lands)
module akapam_correction (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        skip_trim,
    input  logic [23:0] timeout,
    output logic        busy,
    output logic        done,
    output logic [26:0] pin_errors,
    output logic [31:0] cycles,
    output logic [3:0]  pin,
    output logic [3:0]  test_pattern,
    output logic        code_write,
    output logic [3:0]  code_pin,
    output logic [23:0] code_values,
    output logic        trim_write,
    output logic [1:0]  trim_value,
    output logic [8:0]  detector_select,
    output logic [9:0]  dac_code,
    output logic        compare_strobe,
    input  logic        compare_result
);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy   <= 1'b0;
            done   <= 1'b0;
            cycles <= '0;
        end else if (start) begin
            busy   <= 1'b1;
            done   <= 1'b0;
            cycles <= '0;
        end else if (busy) begin
            busy   <= 1'b0;
            done   <= 1'b1;
            cycles <= cycles + 32'd1;
        end
    end

    assign pin_errors      = '0;
    assign pin             = 4'd0;
    assign test_pattern    = 4'b0101;
    assign code_write      = 1'b0;
    assign code_pin        = 4'd0;
    assign code_values     = '0;
    assign trim_write      = 1'b0;
    assign trim_value      = 2'd0;
    assign detector_select = '0;
    assign dac_code        = '0;
    assign compare_strobe  = 1'b0;

endmodule
