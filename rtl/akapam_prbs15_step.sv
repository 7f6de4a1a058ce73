// PRBS-15 (x^15 + x^14 + 1), WIDTH bits a step
// The state holds the last 15 bits oldest first (bit 14 the latest), and bits[0] is the
// first new bit, so b[n] = b[n-14] ^ b[n-15] runs upwards through one vector.
module akapam_prbs15_step #(
    parameter int WIDTH = 32
) (
    input  logic [14:0]      state,
    output logic [WIDTH-1:0] bits,
    output logic [14:0]      next_state
);

    localparam int BLOCKS = (WIDTH + 13) / 14;

    // 14 new bits at a time, since each depends only on bits at least 14 older
    function automatic logic [14 * BLOCKS + 14:0] extend(input logic [14:0] start);
        logic [14 * BLOCKS + 14:0] history;
        history        = '0;
        history[14:0]  = start;
        for (int block = 0; block < BLOCKS; block++)
            history[15 + 14 * block +: 14] = history[1 + 14 * block +: 14] ^ history[14 * block +: 14];
        return history;
    endfunction

    logic [14 * BLOCKS + 14:0] history;

    assign history    = extend(state);
    assign bits       = history[15 +: WIDTH];
    assign next_state = history[WIDTH +: 15];

endmodule
