// PRBS-15 (x^15 + x^14 + 1), WIDTH bits a step
// State bit 0 is the latest bit sent and bit 14 the oldest; bits[0] is the first new bit.
module akapam_prbs15_step #(
    parameter int WIDTH = 64
) (
    input  logic [14:0]      state,
    output logic [WIDTH-1:0] bits,
    output logic [14:0]      next_state
);

    logic [WIDTH+14:0] history;

    always_comb begin
        for (int index = 0; index < 15; index++) history[index] = state[14 - index];
        for (int index = 15; index < WIDTH + 15; index++)
            history[index] = history[index - 14] ^ history[index - 15];
        for (int index = 0; index < WIDTH; index++) bits[index] = history[index + 15];
        for (int index = 0; index < 15; index++) next_state[index] = history[WIDTH + 14 - index];
    end

endmodule
