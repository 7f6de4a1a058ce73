// Receive clock duty search.
// The sensor behind the sampling clock buffer averages a pulse from Q to IB and one from I to Q,
// and one comparator tells which average is higher. We binary-search the duty trim code twice,
// first with the averages on the comparator's inputs as wired and then swapped. The comparator's
// offset moves the two end codes equally in opposite directions, so their mean is the null.
module akapam_duty_calibration #(
    parameter int SETTLE_CYCLES = 96
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       code_write,
    input  logic [5:0] code_value,
    output logic [5:0] code,
    output logic       swap,
    output logic       compare_strobe,
    input  logic       compare_result,
    output logic       busy,
    output logic       done,
    output logic       at_limit
);

    localparam logic [5:0] MID_CODE = 6'd32;
    localparam int COUNT_BITS = $clog2(SETTLE_CYCLES + 1);

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        STROBE,
        SAMPLE,
        DECIDE,
        FINISH
    } state_t;

    state_t                state;
    logic [COUNT_BITS-1:0] count;
    logic [5:0]            result;
    logic [5:0]            bit_mask;
    logic [5:0]            first_end;
    logic                  answer;
    logic                  too_long;
    logic [6:0]            sum;

    // With the inputs as wired the comparator reads 1 when I to Q is longer than Q to IB, so the
    // receive clock's high time must shrink.
    assign too_long = swap ? !answer : answer;
    assign sum    = {1'b0, first_end} + {1'b0, result} + 7'd1;
    assign busy   = state != IDLE;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            count          <= '0;
            result         <= '0;
            bit_mask       <= '0;
            first_end      <= '0;
            answer         <= 1'b0;
            code           <= MID_CODE;
            swap           <= 1'b0;
            compare_strobe <= 1'b0;
            done           <= 1'b0;
            at_limit       <= 1'b0;
        end else begin
            done           <= 1'b0;
            compare_strobe <= 1'b0;
            case (state)
                IDLE: begin
                    if (start) begin
                        swap     <= 1'b0;
                        result   <= '0;
                        bit_mask <= 6'b100000;
                        code     <= 6'b100000;
                        count    <= '0;
                        state    <= SETTLE;
                    end else if (code_write) begin
                        code <= code_value;
                    end
                end

                // the low-pass follows the new code
                SETTLE: begin
                    if (count == COUNT_BITS'(SETTLE_CYCLES)) begin
                        count <= '0;
                        state <= STROBE;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                STROBE: begin
                    compare_strobe <= 1'b1;
                    state          <= SAMPLE;
                end

                // the comparator's latch holds its decision one cycle after the strobe
                SAMPLE: begin
                    if (count == COUNT_BITS'(1)) begin
                        answer <= compare_result;
                        count  <= '0;
                        state  <= DECIDE;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                DECIDE: begin
                    if (!too_long) result <= result | bit_mask;
                    if (bit_mask[0]) begin
                        state <= FINISH;
                    end else begin
                        bit_mask <= bit_mask >> 1;
                        code     <= (too_long ? result : result | bit_mask) | (bit_mask >> 1);
                        state    <= SETTLE;
                    end
                end

                FINISH: begin
                    if (!swap) begin
                        first_end <= result;
                        swap      <= 1'b1;
                        result    <= '0;
                        bit_mask  <= 6'b100000;
                        code      <= 6'b100000;
                        state     <= SETTLE;
                    end else begin
                        code     <= sum[6:1];
                        at_limit <= sum[6:1] == 6'd0 || sum[6:1] == 6'd63;
                        swap     <= 1'b0;
                        done     <= 1'b1;
                        state    <= IDLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
