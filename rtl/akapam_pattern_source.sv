// Transmit words of the eight DQ pins and the clock lane pattern
module akapam_pattern_source (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         prbs_enable,
    input  logic         busy,
    input  logic [3:0]   pin,
    input  logic [3:0]   test_pattern,
    output logic [255:0] symbols_msb,
    output logic [255:0] symbols_lsb,
    output logic         word_toggle,
    output logic [3:0]   ck_pattern
);

    localparam logic [3:0] CK_IDLE = 4'b0101;

    // one seed a pin, so that neighbours never send the same stream
    localparam logic [8*15-1:0] SEEDS = {
        15'h41C7, 15'h3468, 15'h5B72, 15'h0F96, 15'h6E01, 15'h1C3D, 15'h2A5B, 15'h7FFF
    };

    // Every other bit of a PRBS-15 is itself a PRBS-15, so the msb and lsb streams each run
    // their own generator and no bit shuffle is needed. Their starting states are bits 0 to 29
    // of the pin's stream, the seed being bits 0 to 14.
    function automatic logic [14:0] stream_seed(input logic [14:0] seed, input int parity);
        logic [29:0] stream;
        logic [14:0] start;
        stream[14:0] = seed;
        for (int index = 15; index < 30; index++) stream[index] = stream[index - 14] ^ stream[index - 15];
        for (int index = 0; index < 15; index++) start[index] = stream[2 * index + parity];
        return start;
    endfunction

    for (genvar p = 0; p < 8; p++) begin : lanes
        localparam logic [14:0] MSB_SEED = stream_seed(SEEDS[p * 15 +: 15], 0);
        localparam logic [14:0] LSB_SEED = stream_seed(SEEDS[p * 15 +: 15], 1);

        logic [14:0] msb_state, lsb_state;
        logic [14:0] msb_next, lsb_next;
        logic [31:0] msb_bits, lsb_bits;

        akapam_prbs15_step #(.WIDTH(32)) msb_step (.state(msb_state), .bits(msb_bits), .next_state(msb_next));
        akapam_prbs15_step #(.WIDTH(32)) lsb_step (.state(lsb_state), .bits(lsb_bits), .next_state(lsb_next));

        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                msb_state                 <= MSB_SEED;
                lsb_state                 <= LSB_SEED;
                symbols_msb[p * 32 +: 32] <= '0;
                symbols_lsb[p * 32 +: 32] <= '0;
            end else if (busy && pin == 4'(p)) begin
                // the pin under correction sends symbols 0 and 3 only
                symbols_msb[p * 32 +: 32] <= {8{test_pattern}};
                symbols_lsb[p * 32 +: 32] <= {8{test_pattern}};
            end else if (prbs_enable) begin
                msb_state                 <= msb_next;
                lsb_state                 <= lsb_next;
                symbols_msb[p * 32 +: 32] <= msb_bits;
                symbols_lsb[p * 32 +: 32] <= lsb_bits;
            end else begin
                symbols_msb[p * 32 +: 32] <= '0;
                symbols_lsb[p * 32 +: 32] <= '0;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word_toggle <= 1'b0;
            ck_pattern  <= CK_IDLE;
        end else begin
            word_toggle <= !word_toggle;
            ck_pattern  <= (busy && pin == 4'd8) ? test_pattern : CK_IDLE;
        end
    end

endmodule
