// Receiver start-up calibration of the twelve slicer offsets. One threshold at a time, the
// termination is turned off and the calibration switch joins the pad to that threshold, so its
// four slicers see only their own offsets. A binary search on each of the four trim codes counts
// 16 decisions a step, and a last pair of counts at codes c and c+1 keeps whichever lies nearer
// the toggle point. A pulse on start begins it, busy is high while it runs and done rises when
// every code is written, so an earlier calibration can hand over on its own done.
module akapam_slicer_calibration #(
    parameter int SETTLE_CYCLES = 2048,
    parameter int TRIM_CYCLES   = 8,
    parameter int DECISIONS     = 16
) (
    input  logic         clk,
    input  logic         rst_n,

    input  logic         start,
    output logic         busy,
    output logic         done,
    output logic [11:0]  range_error,

    // slicer s = 3 * phase + threshold (0 low, 1 middle, 2 high)
    input  logic [11:0]  decision,
    output logic [2:0]   calibrate,
    output logic         termination_enable,

    output logic         trim_write,
    output logic [3:0]   trim_slicer,
    output logic [6:0]   trim_value,
    input  logic [83:0]  trim,
    output logic [83:0]  slicer_trim
);

    localparam int COUNT_BITS = $clog2(DECISIONS + 1);
    localparam int WAIT_BITS  = $clog2(SETTLE_CYCLES + 1);
    localparam logic [COUNT_BITS-1:0] HALF = COUNT_BITS'(DECISIONS / 2);

    typedef enum logic [2:0] {
        IDLE, GROUP_SETTLE, TRIAL, COUNT, DECIDE, WRITE, NEXT_GROUP
    } state_t;

    // steps 6 to 0 are the search bits, then code c is counted and then c+1
    localparam logic [3:0] STEP_LOW  = 4'd7;
    localparam logic [3:0] STEP_HIGH = 4'd8;
    localparam logic [6:0] TOP       = 7'd127;

    state_t                state;
    logic [1:0]            group;
    logic [3:0]            step;
    logic [WAIT_BITS-1:0]  wait_count;
    logic [COUNT_BITS-1:0] sample_count;
    logic [6:0]            found [4];
    logic [6:0]            trial [4];
    logic [COUNT_BITS-1:0] ones [4];
    logic [COUNT_BITS-1:0] ones_low [4];
    logic [1:0]            write_index;
    logic [3:0]            slicer_of [4];
    logic [11:0]           decision_meta;
    logic [11:0]           decision_sync;

    // The slicers' latches change on the receive clock, so their outputs are synchronised first
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            decision_meta <= '0;
            decision_sync <= '0;
        end else begin
            decision_meta <= decision;
            decision_sync <= decision_meta;
        end
    end

    // the four slicers of the group being trimmed, one per phase
    always_comb begin
        for (int phase = 0; phase < 4; phase++) slicer_of[phase] = 4'(3 * phase + group);
    end

    // distance of a count from the toggle point
    function automatic logic [COUNT_BITS-1:0] distance(input logic [COUNT_BITS-1:0] count);
        return count > HALF ? count - HALF : HALF - count;
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            busy         <= 1'b0;
            done         <= 1'b0;
            range_error  <= '0;
            group        <= '0;
            step         <= '0;
            wait_count   <= '0;
            sample_count <= '0;
            write_index  <= '0;
            trim_write   <= 1'b0;
            trim_slicer  <= '0;
            trim_value   <= '0;
            for (int phase = 0; phase < 4; phase++) begin
                found[phase]    <= '0;
                trial[phase]    <= '0;
                ones[phase]     <= '0;
                ones_low[phase] <= '0;
            end
        end else begin
            trim_write <= 1'b0;
            case (state)
                IDLE: begin
                    if (start) begin
                        busy        <= 1'b1;
                        done        <= 1'b0;
                        range_error <= '0;
                        group       <= '0;
                        wait_count  <= '0;
                        state       <= GROUP_SETTLE;
                    end
                end

                // The pad floats to the threshold through the ladder's switch tree, about
                // 0.4 us a time constant, so the group waits before its first decision.
                GROUP_SETTLE: begin
                    if (wait_count == WAIT_BITS'(SETTLE_CYCLES - 1)) begin
                        for (int phase = 0; phase < 4; phase++) begin
                            found[phase] <= '0;
                            trial[phase] <= 7'd64;
                        end
                        step       <= 4'd6;
                        wait_count <= '0;
                        state      <= TRIAL;
                    end else begin
                        wait_count <= wait_count + 1'b1;
                    end
                end

                // trial codes reach the slicers, then their decisions are counted
                TRIAL: begin
                    if (wait_count == WAIT_BITS'(TRIM_CYCLES - 1)) begin
                        for (int phase = 0; phase < 4; phase++) ones[phase] <= '0;
                        sample_count <= '0;
                        state        <= COUNT;
                    end else begin
                        wait_count <= wait_count + 1'b1;
                    end
                end

                COUNT: begin
                    for (int phase = 0; phase < 4; phase++)
                        ones[phase] <= ones[phase] + COUNT_BITS'(decision_sync[slicer_of[phase]]);
                    if (sample_count == COUNT_BITS'(DECISIONS - 1)) state <= DECIDE;
                    sample_count <= sample_count + 1'b1;
                end

                // A majority of ones means offset plus trim is above zero, so the code is too high.
                DECIDE: begin
                    wait_count <= '0;
                    state      <= TRIAL;
                    if (step <= 4'd6) begin
                        for (int phase = 0; phase < 4; phase++) begin
                            if (ones[phase] <= HALF) found[phase] <= trial[phase];
                            if (step != 4'd0) begin
                                trial[phase] <= (ones[phase] <= HALF ? trial[phase] : found[phase])
                                                | (7'd1 << (step - 4'd1));
                            end else begin
                                trial[phase] <= ones[phase] <= HALF ? trial[phase] : found[phase];
                            end
                        end
                        step <= step == 4'd0 ? STEP_LOW : step - 4'd1;
                    end else if (step == STEP_LOW) begin
                        for (int phase = 0; phase < 4; phase++) begin
                            ones_low[phase] <= ones[phase];
                            trial[phase]    <= found[phase] == TOP ? found[phase] : found[phase] + 7'd1;
                        end
                        step <= STEP_HIGH;
                    end else begin
                        for (int phase = 0; phase < 4; phase++) begin
                            if (found[phase] == TOP) begin
                                range_error[slicer_of[phase]] <= ones_low[phase] <= HALF;
                            end else if (found[phase] == 7'd0 && ones_low[phase] > HALF) begin
                                range_error[slicer_of[phase]] <= 1'b1;
                            end else if (distance(ones[phase]) < distance(ones_low[phase])) begin
                                found[phase] <= found[phase] + 7'd1;
                            end
                        end
                        write_index <= '0;
                        state       <= WRITE;
                    end
                end

                WRITE: begin
                    trim_write  <= 1'b1;
                    trim_slicer <= slicer_of[write_index];
                    trim_value  <= found[write_index];
                    write_index <= write_index + 1'b1;
                    if (write_index == 2'd3) state <= NEXT_GROUP;
                end

                NEXT_GROUP: begin
                    wait_count <= '0;
                    if (group == 2'd2) begin
                        busy  <= 1'b0;
                        done  <= 1'b1;
                        state <= IDLE;
                    end else begin
                        group <= group + 1'b1;
                        state <= GROUP_SETTLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // While a group is searched its slicers take the trial codes, the others keep their registers
    logic searching;
    assign searching = state == TRIAL || state == COUNT || state == DECIDE;

    always_comb begin
        calibrate          = busy ? 3'(1 << group) : 3'd0;
        termination_enable = !busy;
    end

    always_comb begin
        slicer_trim = trim;
        if (searching) begin
            for (int phase = 0; phase < 4; phase++) slicer_trim[slicer_of[phase] * 7 +: 7] = trial[phase];
        end
    end

endmodule
