// Akapam training logic, top level
module akapam_logic (
    input  logic              clk_word,
    input  logic              rx_clk,
    input  logic              rst_n,

    // APB3 slave
    input  logic              psel,
    input  logic              penable,
    input  logic              pwrite,
    input  logic [11:0]       paddr,
    input  logic [31:0]       pwdata,
    output logic [31:0]       prdata,
    output logic              pready,
    output logic              pslverr,

    // DQ serializer words, pin p at [p*16 +: 16], bit b is symbol b of the half word
    output logic [8*16-1:0]   word_msb,
    output logic [8*16-1:0]   word_lsb,
    // clock lane slot data, bit i is slot i
    output logic [3:0]        ck_pattern,

    // transmit codes, pin p (8 is the clock lane) and phase k (I, Q, IB, QB) at [(p*4+k)*6 +: 6]
    output logic [9*4*6-1:0]  delay_code,
    output logic [2:0]        delay_trim,
    output logic [8*3-1:0]    deemphasis,

    // receiver settings
    output logic [6:0]        strobe_code,
    output logic [17:0]       threshold_code,
    output logic [5:0]        duty_code,

    // receive clock duty sensor
    output logic              duty_swap,
    output logic              duty_compare_strobe,
    input  logic              duty_compare_result,

    // slicer trims, slicer s = 3 * phase + threshold (0 low, 1 middle, 2 high) at [s*7 +: 7],
    // their decisions while calibrating, and the calibration switches of the three thresholds
    output logic [12*7-1:0]   slicer_trim,
    input  logic [11:0]       slicer_decision,
    output logic [2:0]        slicer_calibrate,
    output logic              termination_enable,

    // detector
    output logic [8:0]        detector_select,
    output logic [9:0]        dac_code,
    output logic              compare_strobe,
    input  logic              compare_result,

    // received symbols of one DQ pin for the checker, on rx_clk
    input  logic [15:0]       rx_msb,
    input  logic [15:0]       rx_lsb,

    output logic              busy,
    output logic              done
);

    logic clk;
    logic rst_logic_n;
    logic rst_word_n;
    logic rst_rx_n;

    logic         start;
    logic         prbs_enable;
    logic         checker_enable;
    logic         checker_realign;
    logic         skip_trim;
    logic [39:0]  patterns;
    logic         locked;
    logic         locked_status;
    logic         trim_failed;
    logic         trim_outside;
    logic [2:0]   trim;
    logic [23:0]  deemphasis_setting;
    logic [6:0]   strobe_setting;
    logic [23:0]  timeout;
    logic [26:0]  pin_errors;
    logic [31:0]  error_count;
    logic [31:0]  bits_checked;
    logic [31:0]  cycles;
    logic         code_write;
    logic [3:0]   code_pin;
    logic [23:0]  code_values;
    logic         trim_write;
    logic [2:0]   trim_value;
    logic [3:0]   pin;
    logic [3:0]   test_pattern;
    logic [255:0] symbols_msb;
    logic [255:0] symbols_lsb;
    logic         load;
    logic         duty_start;
    logic         duty_write;
    logic [5:0]   duty_value;
    logic         duty_busy;
    logic         duty_done;
    logic         duty_at_limit;
    logic         slicer_start;
    logic         slicer_busy;
    logic         slicer_done;
    logic [11:0]  slicer_range_error;
    logic         slicer_trim_write;
    logic [3:0]   slicer_trim_index;
    logic [6:0]   slicer_trim_value;
    logic [83:0]  slicer_trim_setting;

    // clock and resets
    akapam_reset_sync word_reset (.clk(clk_word), .rst_n(rst_n), .rst_sync_n(rst_word_n));
    akapam_clock_divider clock_divider (.clk_word(clk_word), .rst_word_n(rst_word_n), .clk(clk));
    akapam_reset_sync logic_reset (.clk(clk), .rst_n(rst_n), .rst_sync_n(rst_logic_n));
    akapam_reset_sync receive_reset (.clk(rx_clk), .rst_n(rst_n), .rst_sync_n(rst_rx_n));

    // registers
    akapam_registers registers (
        .clk(clk), .rst_n(rst_logic_n),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .start(start), .prbs_enable(prbs_enable), .checker_enable(checker_enable),
        .checker_realign(checker_realign), .skip_trim(skip_trim), .trim(trim),
        .deemphasis(deemphasis_setting), .strobe(strobe_setting), .thresholds(threshold_code),
        .timeout(timeout), .codes(delay_code), .patterns(patterns),
        .busy(busy), .done(done), .locked(locked_status), .trim_failed(trim_failed),
        .trim_outside(trim_outside), .pin_errors(pin_errors), .error_count(error_count),
        .bits_checked(bits_checked), .cycles(cycles),
        .code_write(code_write), .code_pin(code_pin), .code_values(code_values),
        .trim_write(trim_write), .trim_value(trim_value),
        .duty_start(duty_start), .duty_write(duty_write), .duty_value(duty_value),
        .duty_code(duty_code), .duty_busy(duty_busy), .duty_at_limit(duty_at_limit),
        .slicer_start(slicer_start), .slicer_trim(slicer_trim_setting),
        .slicer_busy(slicer_busy), .slicer_done(slicer_done), .slicer_range_error(slicer_range_error),
        .slicer_trim_write(slicer_trim_write), .slicer_trim_index(slicer_trim_index),
        .slicer_trim_value(slicer_trim_value)
    );

    assign delay_trim = trim;

    // receiver slicer offsets
    akapam_slicer_calibration slicer_calibration (
        .clk(clk), .rst_n(rst_logic_n),
        .start(slicer_start), .busy(slicer_busy), .done(slicer_done), .range_error(slicer_range_error),
        .decision(slicer_decision), .calibrate(slicer_calibrate), .termination_enable(termination_enable),
        .trim_write(slicer_trim_write), .trim_slicer(slicer_trim_index), .trim_value(slicer_trim_value),
        .trim(slicer_trim_setting), .slicer_trim(slicer_trim)
    );

    // correction
    akapam_correction correction (
        .clk(clk), .rst_n(rst_logic_n),
        .start(start), .skip_trim(skip_trim), .trim(trim), .timeout(timeout),
        .busy(busy), .done(done), .trim_failed(trim_failed), .trim_outside(trim_outside),
        .pin_errors(pin_errors), .cycles(cycles), .pin(pin), .test_pattern(test_pattern),
        .code_write(code_write), .code_pin(code_pin), .code_values(code_values),
        .trim_write(trim_write), .trim_value(trim_value),
        .detector_select(detector_select), .dac_code(dac_code),
        .compare_strobe(compare_strobe), .compare_result(compare_result)
    );

    // De-emphasis is held off while correcting, because its segment shifts the duty nulls.
    always_ff @(posedge clk or negedge rst_logic_n) begin
        if (!rst_logic_n) deemphasis <= '0;
        else              deemphasis <= busy ? '0 : deemphasis_setting;
    end

    // The strobe code walks one step a cycle towards the register, because a larger jump of
    // the receive strobe line can swallow a 10 GHz pulse and swap the divider's phases. It
    // leaves in binary and the line retimes all seven bits together on the receive clock.
    always_ff @(posedge clk or negedge rst_logic_n) begin
        if (!rst_logic_n)                       strobe_code <= '0;
        else if (strobe_code < strobe_setting)  strobe_code <= strobe_code + 7'd1;
        else if (strobe_code > strobe_setting)  strobe_code <= strobe_code - 7'd1;
    end

    // receive clock duty, run by firmware after the correction and again at the chosen strobe code
    akapam_duty_calibration duty_calibration (
        .clk(clk), .rst_n(rst_logic_n),
        .start(duty_start), .code_write(duty_write), .code_value(duty_value),
        .code(duty_code), .swap(duty_swap),
        .compare_strobe(duty_compare_strobe), .compare_result(duty_compare_result),
        .busy(duty_busy), .done(duty_done), .at_limit(duty_at_limit)
    );

    // transmit words
    akapam_pattern_source pattern_source (
        .clk(clk), .rst_n(rst_logic_n), .clk_word(clk_word), .rst_word_n(rst_word_n),
        .prbs_enable(prbs_enable), .patterns(patterns), .busy(busy), .pin(pin), .test_pattern(test_pattern),
        .symbols_msb(symbols_msb), .symbols_lsb(symbols_lsb), .load(load),
        .ck_pattern(ck_pattern)
    );

    akapam_word_stage word_stage (
        .clk_word(clk_word),
        .symbols_msb(symbols_msb), .symbols_lsb(symbols_lsb), .load(load),
        .word_msb(word_msb), .word_lsb(word_lsb)
    );

    // receive check
    akapam_checker prbs_checker (
        .clk_word(clk_word), .clk(clk), .rx_clk(rx_clk),
        .rst_n(rst_word_n), .rst_rx_n(rst_rx_n),
        .enable(checker_enable), .realign(checker_realign),
        .rx_msb(rx_msb), .rx_lsb(rx_lsb),
        .locked(locked), .error_count(error_count), .bits_checked(bits_checked)
    );

    // Held on the falling clk_word edge, so that it stands still at the rising edge shared with clk
    logic locked_held;

    always_ff @(negedge clk_word) locked_held <= locked;

    always_ff @(posedge clk or negedge rst_logic_n) begin
        if (!rst_logic_n) locked_status <= 1'b0;
        else              locked_status <= locked_held;
    end

endmodule
