// 32:16 stage, two half words a logic cycle on the falling clk_word edge
module akapam_word_stage (
    input  logic         clk_word,
    input  logic         rst_n,
    input  logic [255:0] symbols_msb,
    input  logic [255:0] symbols_lsb,
    input  logic         word_toggle,
    input  logic         launch,
    output logic [127:0] word_msb,
    output logic [127:0] word_lsb
);

    logic seen_toggle;
    logic second_half;

    // Launch on the falling edge so that the serializer, which loads on the rising edge,
    // sees the word 400 ps after it changes instead of at the same edge. The half select is
    // decided one word cycle ahead, so its fanout of 256 has a whole cycle.
    always_ff @(negedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            seen_toggle <= 1'b0;
            second_half <= 1'b0;
        end else begin
            seen_toggle <= word_toggle;
            second_half <= word_toggle != seen_toggle;
        end
    end

    // The word flops take no reset. They send symbol 0 until the logic's own reset has
    // released and the symbols behind them are known.
    always_ff @(negedge clk_word) begin
        for (int p = 0; p < 8; p++) begin
            word_msb[p * 16 +: 16] <= !launch ? '0 : second_half ? symbols_msb[p * 32 + 16 +: 16] : symbols_msb[p * 32 +: 16];
            word_lsb[p * 16 +: 16] <= !launch ? '0 : second_half ? symbols_lsb[p * 32 + 16 +: 16] : symbols_lsb[p * 32 +: 16];
        end
    end

endmodule
