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
    localparam logic [14:0] SEEDS [8] = '{
        15'h7FFF, 15'h2A5B, 15'h1C3D, 15'h6E01, 15'h0F96, 15'h5B72, 15'h3468, 15'h41C7
    };

    logic [14:0] states [8];
    logic [14:0] next_states [8];
    logic [63:0] prbs_bits [8];

    for (genvar p = 0; p < 8; p++) begin : lanes
        akapam_prbs15_step #(.WIDTH(64)) step (
            .state(states[p]), .bits(prbs_bits[p]), .next_state(next_states[p])
        );

        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                states[p]                <= SEEDS[p];
                symbols_msb[p * 32 +: 32] <= '0;
                symbols_lsb[p * 32 +: 32] <= '0;
            end else begin
                states[p] <= next_states[p];
                for (int symbol = 0; symbol < 32; symbol++) begin
                    if (busy && pin == 4'(p)) begin
                        // pattern pins send symbols 0 and 3 only
                        symbols_msb[p * 32 + symbol] <= test_pattern[symbol % 4];
                        symbols_lsb[p * 32 + symbol] <= test_pattern[symbol % 4];
                    end else begin
                        symbols_msb[p * 32 + symbol] <= prbs_enable && prbs_bits[p][2 * symbol];
                        symbols_lsb[p * 32 + symbol] <= prbs_enable && prbs_bits[p][2 * symbol + 1];
                    end
                end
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
