// Correction FSM for the eight DQ pins and the clock lane.
// After an optional range trim on pin 0, each pin in turn sends pad patterns while the
// detector reads their averages. We measure the three knobs at mid codes, shift all four
// codes so the needed ones fit the range, check that the detector sees the pin, and then
// binary-search each knob on the difference of two patterns, a pattern and its complement on
// the DQ pins and neighbouring 25 % pulses for the clock lane's half periods.
module akapam_correction (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        skip_trim,
    input  logic [2:0]  trim,
    input  logic [23:0] timeout,
    output logic        busy,
    output logic        done,
    output logic        trim_failed,
    output logic        trim_outside,
    output logic [26:0] pin_errors,
    output logic [31:0] cycles,
    output logic [3:0]  pin,
    output logic [3:0]  test_pattern,
    output logic        code_write,
    output logic [3:0]  code_pin,
    output logic [23:0] code_values,
    output logic        trim_write,
    output logic [2:0]  trim_value,
    output logic [8:0]  detector_select,
    output logic [9:0]  dac_code,
    output logic        compare_strobe,
    input  logic        compare_result
);

    // patterns, bit i is slot i (the string 1100 is slot 0 first)
    localparam logic [3:0] P1110 = 4'b0111;
    localparam logic [3:0] P0001 = 4'b1000;
    localparam logic [3:0] P0111 = 4'b1110;
    localparam logic [3:0] P1011 = 4'b1101;
    localparam logic [3:0] P1101 = 4'b1011;
    localparam logic [3:0] P1000 = 4'b0001;
    localparam logic [3:0] P0100 = 4'b0010;
    localparam logic [3:0] P0010 = 4'b0100;
    localparam logic [3:0] P1100 = 4'b0011;
    localparam logic [3:0] P0011 = 4'b1100;
    localparam logic [3:0] P0110 = 4'b0110;
    localparam logic [3:0] P1001 = 4'b1001;
    localparam logic [3:0] P1010 = 4'b0101;
    localparam logic [3:0] P0101 = 4'b1010;

    localparam logic [3:0] CLOCK_PIN = 4'd8;
    localparam logic [5:0] MID_CODE  = 6'd32;
    localparam logic [5:0] TOP_CODE  = 6'd63;

    // Readings are sums of four conversions, so 200 ps of full swing reads 2048. A pin must
    // read 1110 less 0001 as 1024 within 30 %, the trim's swing reference (400 ps) 4096
    // within 30 %, and one code (about 0.44 ps) moves a one-code knob's difference by about 9.
    localparam logic signed [15:0] SWING_LOW        = 16'sd2867;
    localparam logic signed [15:0] SWING_HIGH       = 16'sd5325;
    localparam logic signed [15:0] PIN_CHECK_LOW    = 16'sd717;
    localparam logic signed [15:0] PIN_CHECK_HIGH   = 16'sd1331;
    localparam logic signed [15:0] SLOPE_SINGLE     = 16'sd9;
    localparam logic signed [15:0] SLOPE_PAIR       = 16'sd18;
    localparam logic signed [15:0] HALF_STEP_SINGLE = 16'sd5;
    localparam logic signed [15:0] HALF_STEP_PAIR   = 16'sd9;
    localparam logic signed [7:0]  SIZE_CHECK_STEP  = 8'sd4;

    // The arithmetic is spread over several states, one adder or compare deep each, since
    // every measurement leaves hundreds of idle cycles anyway.
    typedef enum logic [4:0] {
        IDLE,
        TRIM_SWING,
        TRIM_LINE,
        TRIM_SCALE,
        TRIM_NEXT,
        TRIM_PICK,
        TRIM_DONE,
        PIN_BEGIN,
        MID_MEASURE,
        ESTIMATE,
        ESTIMATE_PHASE,
        SHIFT_RANGE,
        SHIFT_BASE,
        SHIFT,
        CHECK_MEASURE,
        PIN_CHECK,
        SEARCH_SETUP,
        SEARCH_NEXT,
        PROBE_MEASURE,
        PROBE_EVALUATE,
        PROBE_UPDATE,
        SEARCH_CHOOSE,
        SEARCH_RESULT,
        PIN_END,
        FINISH
    } state_t;

    state_t state;

    // measurement handshake
    logic        measure_start;
    logic        measure_pending;
    logic        measure_done;
    logic        measure_abort;
    logic [11:0] reading;
    logic        reading_bad;
    logic [11:0] positive_reading;

    // sequencing
    logic [2:0]  step;
    logic [23:0] pin_cycles;
    logic        timed_out;

    // range trim
    logic [2:0]  trim_trial;
    logic [2:0]  best_trim;
    logic [2:0]  original_trim;
    logic        best_valid;
    logic        best_outside;
    logic signed [15:0] swing;
    logic signed [15:0] full_scale;
    logic signed [23:0] scaled_full, rule_floor, window_top;
    logic        trim_reaches, trim_above;

    // mid-code estimates and shift
    logic signed [12:0] mid_differences [3];
    logic [12:0]        pair_sum;
    logic signed [15:0] clock_asymmetry;
    logic signed [7:0]  offset_i_duty, offset_q_duty, offset_phase, phase_raw;
    logic signed [9:0]  relative_qb, shift_base;

    logic [5:0]  work_codes [4];
    logic [5:0]  base_codes [4];

    // search
    logic [1:0]  knob;
    logic [3:0]  moving;
    logic signed [7:0]  window_low, window_high;
    logic signed [7:0]  low, high, target, chosen;
    logic signed [7:0]  first_target;
    logic signed [15:0] difference, difference_offset, difference_magnitude;
    logic signed [15:0] low_difference, high_difference, first_difference;
    logic signed [15:0] low_magnitude, high_magnitude;
    logic signed [15:0] move, expected;
    logic        step_up, step_large;
    logic        low_known, high_known;
    logic        final_probe;
    logic        first_taken;
    logic        first_checked;
    logic        range_bad;

    logic [8:0]  range_errors;
    logic [8:0]  detector_errors;
    logic [8:0]  timeout_errors;

    assign pin_errors  = {timeout_errors, detector_errors, range_errors};
    assign code_pin    = pin;
    assign code_values = {work_codes[3], work_codes[2], work_codes[1], work_codes[0]};

    // conversions
    akapam_detector_sar sar (
        .clk(clk), .rst_n(rst_n),
        .start(measure_start), .abort(measure_abort), .done(measure_done),
        .sum(reading), .out_of_range(reading_bad),
        .dac_code(dac_code), .compare_strobe(compare_strobe), .compare_result(compare_result)
    );

    // pattern and code tables
    function automatic logic [3:0] knob_pattern(input logic [1:0] which, input logic clock, input logic complement);
        case (which)
            2'd0:    return complement ? P0011 : P1100;
            2'd1:    return clock ? (complement ? P0001 : P0010) : (complement ? P1001 : P0110);
            default: return clock ? (complement ? P0100 : P1000) : (complement ? P0101 : P1010);
        endcase
    endfunction

    function automatic logic [3:0] knob_mask(input logic [1:0] which, input logic clock);
        case (which)
            2'd0:    return 4'b0100;
            2'd1:    return 4'b1000;
            default: return clock ? 4'b0010 : 4'b1010;
        endcase
    endfunction

    function automatic logic [3:0] trim_pattern(input logic [2:0] index);
        case (index)
            3'd0:    return P1110;
            3'd1:    return P0111;
            3'd2:    return P1011;
            3'd3:    return P1101;
            3'd4:    return P1000;
            3'd5:    return P0100;
            3'd6:    return P0010;
            default: return P0001;
        endcase
    endfunction

    function automatic logic [3:0] mid_pattern(input logic [2:0] index);
        case (index)
            3'd0:    return P1100;
            3'd1:    return P0011;
            3'd2:    return P0110;
            3'd3:    return P1001;
            3'd4:    return P1010;
            default: return P0101;
        endcase
    endfunction

    // arithmetic helpers
    function automatic logic signed [7:0] clamp_offset(input logic signed [23:0] value);
        if (value > 24'sd63)       return 8'sd63;
        else if (value < -24'sd63) return -8'sd63;
        else                       return 8'(value);
    endfunction

    function automatic logic [5:0] clamp_code(input logic signed [9:0] value);
        if (value < 0)       return 6'd0;
        else if (value > 63) return TOP_CODE;
        else                 return 6'(value);
    endfunction

    function automatic logic signed [9:0] smaller(input logic signed [9:0] a, input logic signed [9:0] b);
        return a < b ? a : b;
    endfunction

    function automatic logic signed [9:0] larger(input logic signed [9:0] a, input logic signed [9:0] b);
        return a > b ? a : b;
    endfunction

    // Estimates divide by 9 (one code) and 18 (a pair) as a multiply by -57 and a shift.
    function automatic logic signed [23:0] times_minus_57(input logic signed [12:0] value);
        logic signed [23:0] wide;
        wide = 24'(value);
        return (wide <<< 3) - (wide <<< 6) - wide;
    endfunction

    // needed offsets of I, Q, IB and QB
    logic signed [9:0] relative [4];
    assign relative[0] = '0;
    assign relative[1] = 10'(offset_phase);
    assign relative[2] = 10'(offset_i_duty);
    assign relative[3] = relative_qb;

    // The clock lane's knobs 1 and 2 each move one code, QB and Q, and null the 10 GHz half
    // periods on either side of its boundary: 0010 against 0001, then 1000 against 0100.
    logic clock_pin, pair_knob;
    assign clock_pin = pin == CLOCK_PIN;
    assign pair_knob = knob == 2'd2 && !clock_pin;

    // window of the knob from the codes it moves
    logic signed [7:0] setup_low, setup_high;
    always_comb begin
        case (knob)
            2'd0: begin
                setup_low  = -8'(work_codes[2]);
                setup_high = 8'sd63 - 8'(work_codes[2]);
            end
            2'd1: begin
                setup_low  = -8'(work_codes[3]);
                setup_high = 8'sd63 - 8'(work_codes[3]);
            end
            default: if (clock_pin) begin
                setup_low  = -8'(work_codes[1]);
                setup_high = 8'sd63 - 8'(work_codes[1]);
            end else begin
                setup_low  = -8'(work_codes[1] < work_codes[3] ? work_codes[1] : work_codes[3]);
                setup_high = 8'sd63 - 8'(work_codes[1] > work_codes[3] ? work_codes[1] : work_codes[3]);
            end
        endcase
    end

    // first step: right sign, and half to twice the expected move for a step of 4 or more
    logic first_step_bad;
    always_comb begin
        if (step_up)
            first_step_bad = move <= 0 || (step_large && ((move <<< 1) < expected || move > (expected <<< 1)));
        else
            first_step_bad = move >= 0 || (step_large && ((move <<< 1) > expected || move < (expected <<< 1)));
    end

    // the end of the last bracket nearer the null
    logic               keep_low;
    logic signed [7:0]  chosen_next;
    logic signed [15:0] chosen_difference;

    assign keep_low          = low_magnitude <= high_magnitude;
    assign chosen_next       = keep_low ? low : high;
    assign chosen_difference = keep_low ? low_difference : high_difference;

    logic signed [15:0] half_step;
    assign half_step = pair_knob ? HALF_STEP_PAIR : HALF_STEP_SINGLE;
    assign moving    = knob_mask(knob, clock_pin);

    assign measure_abort = state > PIN_BEGIN && state < PIN_END && timed_out;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state                <= IDLE;
            busy                 <= 1'b0;
            done                 <= 1'b0;
            trim_failed          <= 1'b0;
            trim_outside         <= 1'b0;
            cycles               <= '0;
            pin                  <= '0;
            test_pattern         <= P1010;
            code_write           <= 1'b0;
            trim_write           <= 1'b0;
            trim_value           <= '0;
            detector_select      <= '0;
            measure_start        <= 1'b0;
            measure_pending      <= 1'b0;
            step                 <= '0;
            pin_cycles           <= '0;
            timed_out            <= 1'b0;
            trim_trial           <= '0;
            original_trim        <= '0;
            best_valid           <= 1'b0;
            knob                 <= '0;
            low_known            <= 1'b0;
            high_known           <= 1'b0;
            final_probe          <= 1'b0;
            first_taken          <= 1'b0;
            first_checked        <= 1'b0;
            range_bad            <= 1'b0;
            range_errors         <= '0;
            detector_errors      <= '0;
            timeout_errors       <= '0;
            for (int k = 0; k < 4; k++) work_codes[k] <= MID_CODE;
        end else begin
            measure_start <= 1'b0;
            code_write    <= 1'b0;
            trim_write    <= 1'b0;
            if (busy) cycles <= cycles + 32'd1;
            pin_cycles <= pin_cycles + 24'd1;
            timed_out  <= state != PIN_BEGIN && timeout != '0 && pin_cycles >= timeout;

            if (measure_abort) begin
                // a hung pin ends here with its codes as they are
                measure_pending     <= 1'b0;
                timeout_errors[pin] <= 1'b1;
                state               <= PIN_END;
            end else begin
                case (state)
                    IDLE: begin
                        detector_select <= '0;
                        test_pattern    <= P1010;
                        if (start) begin
                            busy            <= 1'b1;
                            done            <= 1'b0;
                            trim_failed     <= 1'b0;
                            trim_outside    <= 1'b0;
                            cycles          <= '0;
                            range_errors    <= '0;
                            detector_errors <= '0;
                            timeout_errors  <= '0;
                            pin             <= '0;
                            detector_select <= 9'd1;
                            for (int k = 0; k < 4; k++) work_codes[k] <= MID_CODE;
                            code_write      <= 1'b1;
                            step            <= '0;
                            trim_trial      <= '0;
                            best_valid      <= 1'b0;
                            original_trim   <= trim;
                            if (skip_trim) state <= PIN_BEGIN;
                            else           state <= TRIM_SWING;
                        end
                    end

                    // Range trim. The four 75 % patterns less the four 25 % ones read 400 ps of
                    // swing whatever the clock errors, and the fall asymmetry cancels too.
                    TRIM_SWING: begin
                        if (!measure_pending) begin
                            test_pattern    <= trim_pattern(step);
                            measure_start   <= 1'b1;
                            measure_pending <= 1'b1;
                        end else if (measure_done) begin
                            measure_pending <= 1'b0;
                            if (reading_bad) begin
                                trim_failed <= 1'b1;
                                best_valid  <= 1'b0;
                                state       <= TRIM_DONE;
                            end else if (step == 3'd7) begin
                                step  <= '0;
                                state <= TRIM_LINE;
                            end else begin
                                step <= step + 3'd1;
                            end
                        end
                    end

                    // IB at 0 and at 63 for each trim, 1100 and 0011 at each end
                    TRIM_LINE: begin
                        if (!measure_pending) begin
                            if (step == '0) begin
                                trim_value <= trim_trial;
                                trim_write <= 1'b1;
                            end
                            work_codes[2]   <= step[1] ? TOP_CODE : 6'd0;
                            code_write      <= 1'b1;
                            test_pattern    <= step[0] ? P0011 : P1100;
                            measure_start   <= 1'b1;
                            measure_pending <= 1'b1;
                        end else if (measure_done) begin
                            measure_pending <= 1'b0;
                            if (reading_bad) begin
                                trim_failed <= 1'b1;
                                best_valid  <= 1'b0;
                                state       <= TRIM_DONE;
                            end else if (step == 3'd3) begin
                                state <= TRIM_SCALE;
                            end else begin
                                step <= step + 3'd1;
                            end
                        end
                    end

                    TRIM_SCALE: state <= TRIM_NEXT;

                    TRIM_NEXT: begin
                        if (swing < SWING_LOW || swing > SWING_HIGH) begin
                            trim_failed <= 1'b1;
                            best_valid  <= 1'b0;
                            state       <= TRIM_DONE;
                        end else begin
                            state <= TRIM_PICK;
                        end
                    end

                    // The first trim reading 24.5 ps or more is kept, else the last one
                    TRIM_PICK: begin
                        best_valid <= 1'b1;
                        step       <= '0;
                        if (trim_reaches || trim_trial == 3'd7) begin
                            state <= TRIM_DONE;
                        end else begin
                            trim_trial <= trim_trial + 3'd1;
                            state      <= TRIM_LINE;
                        end
                    end

                    // An aborted trim drops every choice made so far and puts TRIM back as it was.
                    TRIM_DONE: begin
                        trim_write   <= 1'b1;
                        trim_value   <= best_valid ? best_trim : original_trim;
                        trim_outside <= best_valid && best_outside;
                        state        <= PIN_BEGIN;
                    end

                    PIN_BEGIN: begin
                        pin_cycles      <= '0;
                        detector_select <= 9'(1) << pin;
                        for (int k = 0; k < 4; k++) work_codes[k] <= MID_CODE;
                        code_write      <= 1'b1;
                        step            <= '0;
                        state           <= MID_MEASURE;
                    end

                    // the three knobs at mid codes
                    MID_MEASURE: begin
                        if (!measure_pending) begin
                            test_pattern    <= mid_pattern(step);
                            measure_start   <= 1'b1;
                            measure_pending <= 1'b1;
                        end else if (measure_done) begin
                            measure_pending <= 1'b0;
                            if (reading_bad) begin
                                detector_errors[pin] <= 1'b1;
                                state <= PIN_END;
                            end else if (step == 3'd5) begin
                                step  <= '0;
                                state <= ESTIMATE;
                            end else begin
                                step <= step + 3'd1;
                            end
                        end
                    end

                    ESTIMATE:       state <= ESTIMATE_PHASE;
                    ESTIMATE_PHASE: state <= SHIFT_RANGE;
                    SHIFT_RANGE:    state <= SHIFT_BASE;
                    SHIFT_BASE:     state <= SHIFT;

                    SHIFT: begin
                        for (int k = 0; k < 4; k++) work_codes[k] <= clamp_code(shift_base + relative[k]);
                        code_write <= 1'b1;
                        state      <= CHECK_MEASURE;
                    end

                    // pin check, 1110 less 0001 is half the pad swing
                    CHECK_MEASURE: begin
                        if (!measure_pending) begin
                            test_pattern    <= step[0] ? P0001 : P1110;
                            measure_start   <= 1'b1;
                            measure_pending <= 1'b1;
                        end else if (measure_done) begin
                            measure_pending <= 1'b0;
                            if (reading_bad) begin
                                detector_errors[pin] <= 1'b1;
                                state <= PIN_END;
                            end else if (step[0]) begin
                                state <= PIN_CHECK;
                            end else begin
                                step <= 3'd1;
                            end
                        end
                    end

                    PIN_CHECK: begin
                        if (swing < PIN_CHECK_LOW || swing > PIN_CHECK_HIGH) begin
                            detector_errors[pin] <= 1'b1;
                            state <= PIN_END;
                        end else begin
                            knob  <= 2'd0;
                            state <= SEARCH_SETUP;
                        end
                    end

                    SEARCH_SETUP: begin
                        low_known     <= 1'b0;
                        high_known    <= 1'b0;
                        first_taken   <= 1'b0;
                        first_checked <= 1'b0;
                        state         <= SEARCH_NEXT;
                    end

                    // bisect while the bracket is wider than one code, then fill in its ends
                    SEARCH_NEXT: begin
                        if (high - low > 1) begin
                            final_probe <= 1'b0;
                            state       <= PROBE_MEASURE;
                        end else if (!low_known) begin
                            final_probe <= 1'b1;
                            state       <= PROBE_MEASURE;
                        end else if (!high_known && high != low) begin
                            final_probe <= 1'b1;
                            state       <= PROBE_MEASURE;
                        end else begin
                            high_known <= 1'b1;
                            state      <= SEARCH_CHOOSE;
                        end
                        step <= '0;
                    end

                    PROBE_MEASURE: begin
                        if (!measure_pending) begin
                            if (step == '0) begin
                                for (int k = 0; k < 4; k++)
                                    if (moving[k]) work_codes[k] <= 6'(8'(base_codes[k]) + target);
                                code_write <= 1'b1;
                            end
                            test_pattern    <= knob_pattern(knob, clock_pin, step[0]);
                            measure_start   <= 1'b1;
                            measure_pending <= 1'b1;
                        end else if (measure_done) begin
                            measure_pending <= 1'b0;
                            if (reading_bad) begin
                                detector_errors[pin] <= 1'b1;
                                state <= PIN_END;
                            end else if (step[0]) begin
                                state <= PROBE_EVALUATE;
                            end else begin
                                step <= 3'd1;
                            end
                        end
                    end

                    PROBE_EVALUATE: state <= PROBE_UPDATE;

                    // The first step is checked on the second probe of the search, whichever kind it
                    // is, so that narrow windows are checked too.
                    PROBE_UPDATE: begin
                        state <= SEARCH_NEXT;
                        if (!first_taken) begin
                            first_taken <= 1'b1;
                        end else if (!first_checked) begin
                            first_checked <= 1'b1;
                            if (first_step_bad) begin
                                detector_errors[pin] <= 1'b1;
                                state <= PIN_END;
                            end
                        end
                        if (final_probe ? target == low && !low_known : difference < 0) low_known <= 1'b1;
                        else                                                           high_known <= 1'b1;
                    end

                    // Keep the end nearer the null, and flag a null beyond either end of the window.
                    // A window of one offset has the same code at both ends, so both are checked.
                    SEARCH_CHOOSE: begin
                        range_bad <= (chosen_next == window_low && chosen_difference > half_step)
                                  || (chosen_next == window_high && chosen_difference < -half_step);
                        state     <= SEARCH_RESULT;
                    end

                    SEARCH_RESULT: begin
                        for (int k = 0; k < 4; k++)
                            if (moving[k]) work_codes[k] <= 6'(8'(base_codes[k]) + chosen);
                        code_write <= 1'b1;
                        if (range_bad) begin
                            range_errors[pin] <= 1'b1;
                            state <= PIN_END;
                        end else if (knob == 2'd2) begin
                            state <= PIN_END;
                        end else begin
                            knob  <= knob + 2'd1;
                            state <= SEARCH_SETUP;
                        end
                    end

                    PIN_END: begin
                        if (pin == CLOCK_PIN) begin
                            state <= FINISH;
                        end else begin
                            pin   <= pin + 4'd1;
                            state <= PIN_BEGIN;
                        end
                    end

                    FINISH: begin
                        busy            <= 1'b0;
                        done            <= 1'b1;
                        detector_select <= '0;
                        test_pattern    <= P1010;
                        state           <= IDLE;
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

    // Arithmetic of the trim and the searches. These flops take no reset, because every state
    // writes what it reads before it is read.
    always_ff @(posedge clk) begin
        if (!measure_abort) begin
            case (state)
                TRIM_SWING: if (measure_pending && measure_done) begin
                    if (step == '0)    swing <= $signed({4'd0, reading});
                    else if (!step[2]) swing <= swing + $signed({4'd0, reading});
                    else               swing <= swing - $signed({4'd0, reading});
                end

                TRIM_LINE: if (measure_pending && measure_done) begin
                    case (step[1:0])
                        2'd0:    full_scale <= -$signed({4'd0, reading});
                        2'd1:    full_scale <= full_scale + $signed({4'd0, reading});
                        2'd2:    full_scale <= full_scale + $signed({4'd0, reading});
                        default: full_scale <= full_scale - $signed({4'd0, reading});
                    endcase
                end

                // full scale in ps is 200 * full_scale / swing, against 24.5 and 31.5 ps
                TRIM_SCALE: begin
                    scaled_full <= (24'(full_scale) <<< 8) + (24'(full_scale) <<< 7) + (24'(full_scale) <<< 4);
                    rule_floor  <= (24'(swing) <<< 5) + (24'(swing) <<< 4) + 24'(swing);
                    window_top  <= (24'(swing) <<< 6) - 24'(swing);
                end

                TRIM_NEXT: begin
                    trim_reaches <= scaled_full >= rule_floor;
                    trim_above   <= scaled_full > window_top;
                end

                TRIM_PICK: begin
                    best_trim    <= trim_trial;
                    best_outside <= !trim_reaches || trim_above;
                end

                MID_MEASURE: if (measure_pending && measure_done) begin
                    if (!step[0]) begin
                        positive_reading <= reading;
                    end else begin
                        mid_differences[step[2:1]] <= $signed({1'b0, positive_reading}) - $signed({1'b0, reading});
                        if (step == 3'd5) pair_sum <= 13'(positive_reading) + 13'(reading);
                    end
                end

                ESTIMATE: begin
                    offset_i_duty <= clamp_offset(times_minus_57(mid_differences[0]) >>> 9);
                    offset_q_duty <= clamp_offset(times_minus_57(mid_differences[1]) >>> 9);
                    phase_raw     <= clamp_offset(times_minus_57(mid_differences[2]) >>> 10);
                end

                // the pair also makes up for the IB and QB moves
                ESTIMATE_PHASE: offset_phase <= clamp_offset(24'(phase_raw) - ((24'(offset_q_duty) - 24'(offset_i_duty)) >>> 1));

                SHIFT_RANGE: relative_qb <= 10'(offset_phase) + 10'(offset_q_duty);

                // one common shift centres the needed codes in the range
                SHIFT_BASE: shift_base <= 10'sd32 - ((smaller(smaller(relative[0], relative[1]), smaller(relative[2], relative[3]))
                                                    + larger(larger(relative[0], relative[1]), larger(relative[2], relative[3]))) >>> 1);

                CHECK_MEASURE: if (measure_pending && measure_done) begin
                    if (step[0]) begin
                        swing           <= swing - $signed({4'd0, reading});
                        clock_asymmetry <= clock_asymmetry - $signed({4'd0, reading});
                    end else begin
                        swing           <= $signed({4'd0, reading});
                        clock_asymmetry <= $signed({3'd0, pair_sum}) - $signed({4'd0, reading});
                    end
                end

                // The clock lane's half-period knobs add the asymmetry reading 1010 + 0101 - 1110 -
                // 0001, which is a1 + a2, so that they null high against low time at the pad. That
                // is exact for 1000 against 0100, and leaves 0010 against 0001 off by half of
                // a0 + a3 - a1 - a2.
                SEARCH_SETUP: begin
                    for (int k = 0; k < 4; k++) base_codes[k] <= work_codes[k];
                    window_low        <= setup_low;
                    window_high       <= setup_high;
                    low               <= setup_low;
                    high              <= setup_high;
                    difference_offset <= (clock_pin && knob != 2'd0) ? clock_asymmetry : '0;
                end

                // bisect while the bracket is wider than one code, then fill in its ends
                SEARCH_NEXT: begin
                    if (high - low > 1) begin
                        target <= low + ((high - low) >>> 1);
                    end else if (!low_known) begin
                        target <= low;
                    end else if (!high_known && high != low) begin
                        target <= high;
                    end else if (!high_known) begin
                        high_difference <= low_difference;
                        high_magnitude  <= low_magnitude;
                    end
                end

                PROBE_MEASURE: begin
                    if (!measure_pending && step == '0) begin
                        expected   <= pair_knob ? 16'(target - first_target) * SLOPE_PAIR
                                                : 16'(target - first_target) * SLOPE_SINGLE;
                        step_up    <= target > first_target;
                        step_large <= target - first_target >= SIZE_CHECK_STEP
                                   || target - first_target <= -SIZE_CHECK_STEP;
                    end else if (measure_pending && measure_done) begin
                        if (step[0]) difference <= $signed({4'd0, positive_reading}) - $signed({4'd0, reading})
                                                 + difference_offset;
                        else         positive_reading <= reading;
                    end
                end

                PROBE_EVALUATE: begin
                    difference_magnitude <= difference < 0 ? -difference : difference;
                    move                 <= difference - first_difference;
                end

                PROBE_UPDATE: begin
                    if (!first_taken) begin
                        first_target     <= target;
                        first_difference <= difference;
                    end
                    if (final_probe ? target == low && !low_known : difference < 0) begin
                        if (!final_probe) low <= target;
                        low_difference <= difference;
                        low_magnitude  <= difference_magnitude;
                    end else begin
                        if (!final_probe) high <= target;
                        high_difference <= difference;
                        high_magnitude  <= difference_magnitude;
                    end
                end

                SEARCH_CHOOSE: chosen <= chosen_next;

                default: ;
            endcase
        end
    end

endmodule
