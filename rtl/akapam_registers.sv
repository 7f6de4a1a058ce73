// APB3 register block
module akapam_registers (
    input  logic         clk,
    input  logic         rst_n,

    input  logic         psel,
    input  logic         penable,
    input  logic         pwrite,
    input  logic [11:0]  paddr,
    input  logic [31:0]  pwdata,
    output logic [31:0]  prdata,
    output logic         pready,
    output logic         pslverr,

    output logic         start,
    output logic         prbs_enable,
    output logic         checker_enable,
    output logic         checker_realign,
    output logic         skip_trim,
    output logic [2:0]   trim,
    output logic [23:0]  deemphasis,
    output logic [6:0]   strobe,
    output logic [17:0]  thresholds,
    output logic [23:0]  timeout,
    output logic [215:0] codes,
    output logic [39:0]  patterns,
    output logic         duty_start,
    output logic         duty_write,
    output logic [5:0]   duty_value,
    output logic         slicer_start,
    output logic [83:0]  slicer_trim,

    input  logic         busy,
    input  logic         done,
    input  logic         locked,
    input  logic         trim_failed,
    input  logic         trim_outside,
    input  logic [26:0]  pin_errors,
    input  logic [31:0]  error_count,
    input  logic [31:0]  bits_checked,
    input  logic [31:0]  cycles,
    input  logic [5:0]   duty_code,
    input  logic         duty_busy,
    input  logic         duty_at_limit,
    input  logic         slicer_busy,
    input  logic         slicer_done,
    input  logic [11:0]  slicer_range_error,

    // correction side
    input  logic         code_write,
    input  logic [3:0]   code_pin,
    input  logic [23:0]  code_values,
    input  logic         trim_write,
    input  logic [2:0]   trim_value,
    input  logic         slicer_trim_write,
    input  logic [3:0]   slicer_trim_index,
    input  logic [6:0]   slicer_trim_value
);

    localparam logic [11:0] ADDR_CTRL          = 12'h000;
    localparam logic [11:0] ADDR_STATUS        = 12'h004;
    localparam logic [11:0] ADDR_PIN_ERRORS    = 12'h008;
    localparam logic [11:0] ADDR_TRIM          = 12'h00C;
    localparam logic [11:0] ADDR_DEEMPHASIS    = 12'h010;
    localparam logic [11:0] ADDR_STROBE        = 12'h014;
    localparam logic [11:0] ADDR_THRESHOLDS    = 12'h018;
    localparam logic [11:0] ADDR_ERROR_COUNT   = 12'h01C;
    localparam logic [11:0] ADDR_BITS_CHECKED  = 12'h020;
    localparam logic [11:0] ADDR_TIMEOUT       = 12'h024;
    localparam logic [11:0] ADDR_CYCLES        = 12'h028;
    localparam logic [11:0] ADDR_DUTY_TRIM     = 12'h030;
    localparam logic [11:0] ADDR_PATTERN_FIRST = 12'h040;
    localparam logic [11:0] ADDR_PATTERN_LAST  = 12'h05C;
    localparam logic [11:0] ADDR_CODE_FIRST    = 12'h100;
    localparam logic [11:0] ADDR_CODE_LAST     = 12'h18C;
    localparam logic [11:0] ADDR_SLICER_FIRST  = 12'h200;
    localparam logic [11:0] ADDR_SLICER_LAST   = 12'h22C;

    localparam logic [23:0] TIMEOUT_RESET = 24'd16384;

    logic [5:0] code_array [36];
    logic       write_access;
    logic       setup_phase;
    logic       code_address;
    logic       pattern_address;
    logic [2:0] pattern_index;
    logic [4:0] pattern_array [8];
    logic [4:0] pattern_read;
    logic [31:0] pattern_word;
    logic [5:0] code_index;
    logic       mapped;
    logic [31:0] read_value;
    logic [31:0] threshold_word;
    logic [5:0]  code_read;
    logic [6:0]  slicer_array [12];
    logic        slicer_address;
    logic [3:0]  slicer_index;

    assign write_access = psel && penable && pwrite;
    assign setup_phase  = psel && !penable;
    assign code_address = paddr >= ADDR_CODE_FIRST && paddr <= ADDR_CODE_LAST && paddr[1:0] == 2'b00;
    assign code_index   = 6'(paddr[7:2]);
    assign pattern_address = paddr >= ADDR_PATTERN_FIRST && paddr <= ADDR_PATTERN_LAST && paddr[1:0] == 2'b00;
    assign pattern_index   = paddr[4:2];
    assign slicer_address = paddr >= ADDR_SLICER_FIRST && paddr <= ADDR_SLICER_LAST && paddr[1:0] == 2'b00;
    assign slicer_index   = 4'(paddr[5:2]);

    assign threshold_word = {10'd0, thresholds[17:12], 2'd0, thresholds[11:6], 2'd0, thresholds[5:0]};
    assign code_read      = code_array[code_index];
    assign pattern_read   = pattern_array[pattern_index];
    assign pattern_word   = {26'd0, pattern_read[4:3], 1'b0, pattern_read[2:0]};

    // address decode
    always_comb begin
        mapped     = 1'b1;
        read_value = 32'd0;
        if (code_address) begin
            read_value = {26'd0, code_read};
        end else if (pattern_address) begin
            read_value = pattern_word;
        end else if (slicer_address) begin
            read_value = {24'd0, slicer_range_error[slicer_index], slicer_array[slicer_index]};
        end else begin
            case (paddr)
                ADDR_CTRL:         read_value = {27'd0, skip_trim, 1'b0, checker_enable, prbs_enable, 1'b0};
                ADDR_STATUS:       read_value = {25'd0, duty_at_limit, slicer_done, trim_outside, trim_failed, locked, done, busy};
                ADDR_PIN_ERRORS:   read_value = {5'd0, pin_errors};
                ADDR_TRIM:         read_value = {29'd0, trim};
                ADDR_DEEMPHASIS:   read_value = {8'd0, deemphasis};
                ADDR_STROBE:       read_value = {25'd0, strobe};
                ADDR_THRESHOLDS:   read_value = threshold_word;
                ADDR_ERROR_COUNT:  read_value = error_count;
                ADDR_BITS_CHECKED: read_value = bits_checked;
                ADDR_TIMEOUT:      read_value = {8'd0, timeout};
                ADDR_CYCLES:       read_value = cycles;
                ADDR_DUTY_TRIM:    read_value = {23'd0, duty_busy, 2'd0, duty_code};
                default:           mapped = 1'b0;
            endcase
        end
    end

    // read data and error are taken in the setup phase and held through the access phase
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            prdata  <= 32'd0;
            pslverr <= 1'b0;
        end else if (setup_phase) begin
            prdata  <= pwrite ? 32'd0 : read_value;
            pslverr <= !mapped;
        end
    end

    assign pready = 1'b1;

    // duty trim search start and firmware writes of its code, taken only while it is idle
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            duty_start <= 1'b0;
            duty_write <= 1'b0;
            duty_value <= 6'd32;
        end else begin
            duty_start <= write_access && paddr == ADDR_CTRL && pwdata[6] && !duty_busy;
            duty_write <= write_access && paddr == ADDR_DUTY_TRIM && !duty_busy;
            if (write_access && paddr == ADDR_DUTY_TRIM) duty_value <= pwdata[5:0];
        end
    end

    // control and settings
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start           <= 1'b0;
            slicer_start    <= 1'b0;
            prbs_enable     <= 1'b0;
            checker_enable  <= 1'b0;
            checker_realign <= 1'b0;
            skip_trim       <= 1'b0;
            deemphasis      <= 24'd0;
            strobe          <= 7'd0;
            thresholds      <= {6'd53, 6'd32, 6'd11};
            timeout         <= TIMEOUT_RESET;
        end else begin
            start           <= 1'b0;
            slicer_start    <= 1'b0;
            checker_realign <= 1'b0;
            if (write_access) begin
                case (paddr)
                    ADDR_CTRL: begin
                        start           <= pwdata[0] && !busy;
                        prbs_enable     <= pwdata[1];
                        checker_enable  <= pwdata[2];
                        checker_realign <= pwdata[3];
                        skip_trim       <= pwdata[4];
                        slicer_start    <= pwdata[5] && !slicer_busy;
                    end
                    ADDR_DEEMPHASIS: deemphasis <= pwdata[23:0];
                    ADDR_STROBE:     strobe     <= pwdata[6:0];
                    ADDR_THRESHOLDS: thresholds <= {pwdata[21:16], pwdata[13:8], pwdata[5:0]};
                    ADDR_TIMEOUT:    timeout    <= pwdata[23:0];
                    default: ;
                endcase
            end
        end
    end

    // Trim and codes belong to the correction while it runs, so bus writes to them are dropped then.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim <= 3'd0;
        end else if (trim_write) begin
            trim <= trim_value;
        end else if (write_access && paddr == ADDR_TRIM && !busy) begin
            trim <= pwdata[2:0];
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int index = 0; index < 36; index++) code_array[index] <= 6'd32;
        end else if (code_write) begin
            for (int phase = 0; phase < 4; phase++)
                code_array[code_pin * 4 + phase] <= code_values[phase * 6 +: 6];
        end else if (write_access && code_address && !busy) begin
            code_array[code_index] <= pwdata[5:0];
        end
    end

    always_comb begin
        for (int index = 0; index < 36; index++) codes[index * 6 +: 6] = code_array[index];
    end

    // pattern of each DQ pin, mode in the low three bits and the fixed symbol above
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int index = 0; index < 8; index++) pattern_array[index] <= '0;
        end else if (write_access && pattern_address) begin
            pattern_array[pattern_index] <= {pwdata[5:4], pwdata[2:0]};
        end
    end

    // slicer trims, owned by the receiver calibration while it runs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int index = 0; index < 12; index++) slicer_array[index] <= 7'd64;
        end else if (slicer_trim_write) begin
            slicer_array[slicer_trim_index] <= slicer_trim_value;
        end else if (write_access && slicer_address && !slicer_busy) begin
            slicer_array[slicer_index] <= pwdata[6:0];
        end
    end

    always_comb begin
        for (int index = 0; index < 8; index++) patterns[index * 5 +: 5] = pattern_array[index];
    end

    always_comb begin
        for (int index = 0; index < 12; index++) slicer_trim[index * 7 +: 7] = slicer_array[index];
    end

endmodule
