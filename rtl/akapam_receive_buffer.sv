// Two-entry elastic buffer from the receive word clock to clk_word.
// The receive side writes the two entries in turn, and we sample its write pointer on the
// falling clk_word edge. Each recentre fixes which entry we read, so that the word read was
// written between half a word and one and a half words earlier. The receive clock can then
// move at least 400 ps either way before a word is lost or read twice.
module akapam_receive_buffer (
    input  logic        rx_clk,
    input  logic        rst_rx_n,
    input  logic        clk_word,
    input  logic        rst_word_n,
    input  logic        recentre,
    input  logic [15:0] rx_msb,
    input  logic [15:0] rx_lsb,
    output logic [31:0] received
);

    logic        write_pointer;
    logic [31:0] entries [2];
    logic        sampled, synchronised, pointer_seen;
    logic        read_toggle;
    logic        alignment;
    logic [31:0] interleaved;

    // stream order is msb then lsb of each symbol, symbol 0 first
    for (genvar symbol = 0; symbol < 16; symbol++) begin : pairs
        assign interleaved[2 * symbol]     = rx_msb[symbol];
        assign interleaved[2 * symbol + 1] = rx_lsb[symbol];
    end

    // write side
    always_ff @(posedge rx_clk or negedge rst_rx_n) begin
        if (!rst_rx_n) write_pointer <= 1'b0;
        else           write_pointer <= !write_pointer;
    end

    always_ff @(posedge rx_clk) entries[write_pointer] <= interleaved;

    // pointer synchroniser, first stage on the falling edge
    always_ff @(negedge clk_word) sampled <= write_pointer;

    always_ff @(posedge clk_word) begin
        synchronised <= sampled;
        pointer_seen <= synchronised;
    end

    // read side
    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            read_toggle <= 1'b0;
            alignment   <= 1'b0;
        end else begin
            read_toggle <= !read_toggle;
            if (recentre) alignment <= pointer_seen ^ read_toggle;
        end
    end

    // pointer_seen is the write pointer of half a word ago, so the other entry is the one to read
    always_ff @(posedge clk_word) received <= entries[!(alignment ^ read_toggle)];

endmodule
