// PRBS-15 checker on the received symbols of one DQ pin
module akapam_checker (
    input  logic        clk_word,
    input  logic        rst_n,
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
    logic [5:0]  mismatches;

    // stream order is msb then lsb of each symbol, symbol 0 first
    for (genvar symbol = 0; symbol < 16; symbol++) begin : pairs
        assign received[2 * symbol]     = rx_msb[symbol];
        assign received[2 * symbol + 1] = rx_lsb[symbol];
    end

    assign received_state = received[31:17];

    akapam_prbs15_step #(.WIDTH(32)) step (.state(state), .bits(expected), .next_state(next_state));

    function automatic logic [5:0] count_ones(input logic [31:0] value);
        logic [5:0] total;
        total = '0;
        for (int index = 0; index < 32; index++) total += 6'(value[index]);
        return total;
    endfunction

    assign mismatches = count_ones(expected ^ received);

    // The realign pulse lasts one logic cycle, two word cycles, so only its first word counts.
    assign realign_start = realign && !realign_seen;

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            realign_seen <= 1'b0;
            state        <= 15'h7FFF;
            error_count  <= '0;
            bits_checked <= '0;
        end else begin
            realign_seen <= realign;
            if (realign_start) begin
                state        <= received_state;
                error_count  <= '0;
                bits_checked <= '0;
            end else if (enable) begin
                state <= next_state;
                if (error_count <= 32'hFFFF_FFFF - 32'(mismatches)) error_count <= error_count + 32'(mismatches);
                else                                                error_count <= 32'hFFFF_FFFF;
                if (bits_checked <= 32'hFFFF_FFDF) bits_checked <= bits_checked + 32'd32;
                else                               bits_checked <= 32'hFFFF_FFFF;
            end
        end
    end

endmodule
