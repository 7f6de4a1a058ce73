// PRBS-15 checker on the received symbols of one DQ pin
module akapam_checker (
    input  logic        clk_word,
    input  logic        clk,
    input  logic        rst_n,
    input  logic        rst_logic_n,
    input  logic        enable,
    input  logic        realign,
    input  logic [15:0] rx_msb,
    input  logic [15:0] rx_lsb,
    output logic [31:0] error_count,
    output logic [31:0] bits_checked
);

    logic [31:0] received;
    logic [14:0] state;
    logic [14:0] next_state;
    logic [31:0] expected;
    logic [14:0] received_state;
    logic        realign_seen;
    logic        realign_start;

    // stream order is msb then lsb of each symbol, symbol 0 first
    for (genvar symbol = 0; symbol < 16; symbol++) begin : pairs
        assign received[2 * symbol]     = rx_msb[symbol];
        assign received[2 * symbol + 1] = rx_lsb[symbol];
    end

    assign received_state = received[31:17];

    akapam_prbs15_step #(.WIDTH(32)) step (.state(state), .bits(expected), .next_state(next_state));

    // adder tree, pairs first
    function automatic logic [3:0] count_ones(input logic [7:0] value);
        logic [1:0] pairs [4];
        logic [2:0] quads [2];
        for (int index = 0; index < 4; index++) pairs[index] = 2'(value[2 * index]) + 2'(value[2 * index + 1]);
        for (int index = 0; index < 2; index++) quads[index] = 3'(pairs[2 * index]) + 3'(pairs[2 * index + 1]);
        return 4'(quads[0]) + 4'(quads[1]);
    endfunction

    // Compare, count bytes, sum and add take one 800 ps cycle each.
    logic [31:0] wrong_bits;
    logic        wrong_valid;
    logic [3:0]  byte_counts [4];
    logic        count_valid;
    logic [5:0]  pending_mismatches;
    logic        pending_valid;

    // The realign pulse lasts one logic cycle, two word cycles, so only its first word counts.
    assign realign_start = realign && !realign_seen;

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            realign_seen       <= 1'b0;
            state              <= 15'h7FFF;
            wrong_bits         <= '0;
            wrong_valid        <= 1'b0;
            for (int index = 0; index < 4; index++) byte_counts[index] <= '0;
            count_valid        <= 1'b0;
            pending_mismatches <= '0;
            pending_valid      <= 1'b0;
        end else begin
            realign_seen <= realign;
            if (realign_start) begin
                state         <= received_state;
                wrong_valid   <= 1'b0;
                count_valid   <= 1'b0;
                pending_valid <= 1'b0;
            end else begin
                if (enable) state <= next_state;
                wrong_bits         <= expected ^ received;
                wrong_valid        <= enable;
                for (int index = 0; index < 4; index++) byte_counts[index] <= count_ones(wrong_bits[8 * index +: 8]);
                count_valid        <= wrong_valid;
                pending_mismatches <= (6'(byte_counts[0]) + 6'(byte_counts[1])) + (6'(byte_counts[2]) + 6'(byte_counts[3]));
                pending_valid      <= count_valid;
            end
        end
    end

    akapam_wide_counter errors (
        .clk_word(clk_word), .clk(clk), .rst_word_n(rst_n), .rst_n(rst_logic_n),
        .clear(realign_start), .valid(pending_valid), .amount(pending_mismatches), .count(error_count)
    );

    akapam_wide_counter bits (
        .clk_word(clk_word), .clk(clk), .rst_word_n(rst_n), .rst_n(rst_logic_n),
        .clear(realign_start), .valid(pending_valid), .amount(6'd32), .count(bits_checked)
    );

endmodule
