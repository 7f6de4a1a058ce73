// Detector conversions, four 10-bit successive approximations summed into one reading.
// Every conversion waits 32 cycles for the low-pass to settle, then makes ten decisions
// of one cycle each. The DAC code moves on the rising clk edge, compare_strobe rises on
// the falling edge half a cycle later, and compare_result is taken on the next rising edge.
module akapam_detector_sar (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    output logic        done,
    output logic [11:0] sum,
    output logic        out_of_range,
    output logic [9:0]  dac_code,
    output logic        compare_strobe,
    input  logic        compare_result
);

    localparam int SETTLE_CYCLES = 32;
    localparam int CONVERSIONS   = 4;

    // A 25 to 75 % pattern reads 640 to 896 with ideal clocks. The range trim reads 25 % patterns
    // at mid codes, where a 22 ps clock error and an 18 mV offset take that to about 530 at ss,
    // so the window runs from below the lowest pad level to just under full scale instead.
    localparam logic [9:0] READING_LOW  = 10'd480;
    localparam logic [9:0] READING_HIGH = 10'd1008;

    typedef enum logic [1:0] {IDLE, SETTLE, DECIDE} state_t;

    state_t      state;
    logic [4:0]  settle_count;
    logic [3:0]  bit_index;
    logic [9:0]  approximation;
    logic [1:0]  conversion;
    (* keep *) logic [9:0]  approximation_next_high;
    (* keep *) logic [9:0]  approximation_next_low;
    logic [9:0]  trial_bit;
    (* keep *) logic [9:0]  trial_if_high;
    (* keep *) logic [9:0]  trial_if_low;
    logic [11:0] sum_if_high;
    logic [11:0] sum_if_low;
    logic        outside_high;
    logic        outside_low;
    (* keep *) logic [11:0] sum_next_high;
    (* keep *) logic [11:0] sum_next_low;
    (* keep *) logic        range_next_high;
    (* keep *) logic        range_next_low;
    logic        strobe_rise;
    logic        strobe_fall;

    // The comparator answers late in the decision cycle, so everything that depends on the
    // answer is prepared for both answers from the flops, and the answer only selects.
    assign trial_bit     = 10'd1 << (bit_index - 4'd1);
    assign trial_if_high = dac_code | trial_bit;
    assign trial_if_low  = approximation | trial_bit;
    assign sum_if_high   = sum + 12'(dac_code);
    assign sum_if_low    = sum + 12'(approximation);
    assign outside_high  = dac_code < READING_LOW || dac_code > READING_HIGH;
    assign outside_low   = approximation < READING_LOW || approximation > READING_HIGH;

    // The sum and the range flag take their whole next value for each answer, and the answer
    // selects last
    always_comb begin
        sum_next_high   = sum;
        sum_next_low    = sum;
        range_next_high = out_of_range;
        range_next_low  = out_of_range;
        if (!abort) begin
            if (state == IDLE && start) begin
                sum_next_high   = '0;
                sum_next_low    = '0;
                range_next_high = 1'b0;
                range_next_low  = 1'b0;
            end else if (state == DECIDE && bit_index == '0) begin
                sum_next_high   = sum_if_high;
                sum_next_low    = sum_if_low;
                range_next_high = out_of_range || outside_high;
                range_next_low  = out_of_range || outside_low;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            settle_count  <= '0;
            bit_index     <= '0;
            conversion    <= '0;
            dac_code      <= '0;
            done          <= 1'b0;
        end else begin
            done <= 1'b0;
            if (abort) begin
                state <= IDLE;
            end else begin
                case (state)
                    IDLE: if (start) begin
                        state         <= SETTLE;
                        settle_count  <= 5'(SETTLE_CYCLES - 1);
                        conversion    <= '0;
                        dac_code      <= 10'h200;
                    end

                    SETTLE: begin
                        settle_count <= settle_count - 5'd1;
                        if (settle_count == '0) begin
                            state     <= DECIDE;
                            bit_index <= 4'd9;
                        end
                    end

                    DECIDE: begin
                        if (bit_index == '0) begin
                            dac_code <= 10'h200;
                            if (conversion == 2'(CONVERSIONS - 1)) begin
                                state <= IDLE;
                                done  <= 1'b1;
                            end else begin
                                state        <= SETTLE;
                                settle_count <= 5'(SETTLE_CYCLES - 1);
                                conversion   <= conversion + 2'd1;
                            end
                        end else begin
                            dac_code  <= compare_result ? trial_if_high : trial_if_low;
                            bit_index <= bit_index - 4'd1;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

    // These selects are AND-OR rather than a mux, because synthesis turns a mux of two sums or
    // compares that share an operand into one adder or compare behind the mux, with the
    // comparator's answer at its far end. The prepared values are kept, so that synthesis
    // does not merge them into the logic behind the answer either.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) out_of_range <= 1'b0;
        else        out_of_range <= (range_next_high && compare_result) || (range_next_low && !compare_result);
    end

    // The approximation takes its whole next value for each answer too. With a plain enable the
    // answer reached the register through the enable logic, six gates deep.
    always_comb begin
        approximation_next_high = approximation;
        approximation_next_low  = approximation;
        if (!abort) begin
            if (state == IDLE && start) begin
                approximation_next_high = '0;
                approximation_next_low  = '0;
            end else if (state == DECIDE) begin
                approximation_next_high = bit_index == '0 ? '0 : dac_code;
                approximation_next_low  = bit_index == '0 ? '0 : approximation;
            end
        end
    end

    // approximation and sum, no reset
    always_ff @(posedge clk) begin
        sum           <= (sum_next_high & {12{compare_result}}) | (sum_next_low & {12{!compare_result}});
        approximation <= (approximation_next_high & {10{compare_result}})
                       | (approximation_next_low & {10{!compare_result}});
    end

    // Strobe as the XOR of a falling-edge and a rising-edge flop, so it pulses high for the
    // second half of every decision cycle without a gated clock.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)                 strobe_fall <= 1'b0;
        else if (state == DECIDE)   strobe_fall <= !strobe_fall;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) strobe_rise <= 1'b0;
        else        strobe_rise <= strobe_fall;
    end

    assign compare_strobe = strobe_fall ^ strobe_rise;

endmodule
