// Directed smoke test of akapam_logic around a simple behavioural pad and detector
`timescale 1ps / 1ps

module akapam_smoke;

    // case selection: 0 nominal, 1 held detector bus, 2 comparator stuck at 1,
    // 3 one pin beyond range, 4 short time-out, 5 de-emphasis at 7 and skipped trim,
    // 6 comparator stuck at 0, 7 detector switched to the next pin, 8 slow corner with a
    // large offset, more noise and up to 5 ps of path mismatch, 9 register behaviour
    int scenario = 0;

    logic              clk = 1'b0, clk_word = 1'b0, rst_n = 1'b0;
    logic              psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [11:0]       paddr = '0;
    logic [31:0]       pwdata = '0;
    logic [31:0]       prdata;
    logic              pready, pslverr;
    logic [127:0]      word_msb, word_lsb;
    logic [3:0]        ck_pattern;
    logic [215:0]      delay_code;
    logic [1:0]        delay_trim;
    logic [23:0]       deemphasis;
    logic [6:0]        strobe_code;
    logic [17:0]       threshold_code;
    logic [8:0]        detector_select;
    logic [9:0]        dac_code;
    logic              compare_strobe;
    logic              compare_result = 1'b0;
    logic [15:0]       rx_msb = '0, rx_lsb = '0;
    logic              busy, done;

    akapam_logic dut (.*);

    always #800 clk = !clk;
    always #400 clk_word = !clk_word;

    // plant
    real vdd = 0.70;
    real dac_full_scale = 0.70;
    real step_ps [4] = '{0.33, 0.37, 0.45, 0.66};
    real clock_error [9][4];
    real asymmetry = 1.5;
    real offset_v = 0.004;
    real noise_v = 0.0003;
    int  seed = 7;
    int  bad_deemphasis = 0;

    function automatic real boundary(int p, int k);
        int code;
        code = delay_code[(p * 4 + k) * 6 +: 6];
        return 50.0 * k + clock_error[p][k] + step_ps[delay_trim] * code;
    endfunction

    function automatic real high_time(int p, logic [3:0] slots);
        real total;
        real t [5];
        total = 0.0;
        for (int k = 0; k < 4; k++) t[k] = boundary(p, k);
        t[4] = t[0] + 200.0;
        for (int k = 0; k < 4; k++) begin
            if (slots[k]) total += t[k + 1] - t[k];
            if (slots[(k + 3) % 4] && !slots[k]) total += asymmetry;
        end
        return total;
    endfunction

    function automatic logic [3:0] pin_slots(int p);
        logic [3:0] slots;
        if (p == 8) return ck_pattern;
        for (int s = 0; s < 4; s++) slots[s] = word_msb[p * 16 + s];
        return slots;
    endfunction

    // a pattern pin repeats its four slots with msb equal to lsb
    function automatic logic pin_valid(int p);
        if (p == 8) return 1'b1;
        for (int r = 0; r < 16; r++)
            if (word_msb[p * 16 + r] != word_msb[p * 16 + r % 4] || word_lsb[p * 16 + r] != word_msb[p * 16 + r % 4])
                return 1'b0;
        return 1'b1;
    endfunction

    function automatic real pad_average();
        int   selected;
        int   count;
        count = 0;
        selected = 0;
        for (int p = 0; p < 9; p++) if (detector_select[p]) begin count++; selected = p; end
        if (scenario == 1 || count != 1) return 0.525;
        if (scenario == 7) selected = (selected + 1) % 9;
        if (!pin_valid(selected)) return 0.525;
        if (selected < 8 && deemphasis[selected * 3 +: 3] != 3'd0) bad_deemphasis++;
        return vdd / 2 + vdd / 2 * high_time(selected, pin_slots(selected)) / 200.0;
    endfunction

    always @(posedge compare_strobe) begin
        real noise;
        noise = noise_v * $dist_normal(seed, 0, 1000) / 1000.0;
        if (scenario == 2)      compare_result <= 1'b1;
        else if (scenario == 6) compare_result <= 1'b0;
        else compare_result <= pad_average() + offset_v + noise > dac_code * dac_full_scale / 1024.0;
    end

    // APB
    task automatic apb_write(input logic [11:0] address, input logic [31:0] data);
        @(posedge clk);
        psel <= 1'b1; pwrite <= 1'b1; paddr <= address; pwdata <= data; penable <= 1'b0;
        @(posedge clk);
        penable <= 1'b1;
        @(posedge clk);
        psel <= 1'b0; penable <= 1'b0; pwrite <= 1'b0;
    endtask

    task automatic apb_read(input logic [11:0] address, output logic [31:0] data);
        @(posedge clk);
        psel <= 1'b1; pwrite <= 1'b0; paddr <= address; penable <= 1'b0;
        @(posedge clk);
        penable <= 1'b1;
        @(posedge clk);
        data = prdata;
        psel <= 1'b0; penable <= 1'b0;
    endtask

    logic [31:0] value;
    logic [31:0] errors_read;
    int          failures = 0;
    int          unknown_outputs = 0;

    task automatic expect_read(input logic [11:0] address, input logic [31:0] wanted, input logic error);
        logic [31:0] data;
        apb_read(address, data);
        if (data !== wanted || pslverr !== error) begin
            $display("FAIL read %03h gave %08h (error %b), expected %08h (error %b)", address, data, pslverr, wanted, error);
            failures++;
        end
    endtask

    // reset values, read-only fields, unmapped addresses, code storage
    task automatic check_registers();
        expect_read(12'h000, 32'h0, 1'b0);
        expect_read(12'h004, 32'h0, 1'b0);
        expect_read(12'h00C, 32'h0, 1'b0);
        expect_read(12'h018, 32'h0035_200B, 1'b0);
        expect_read(12'h024, 32'd16384, 1'b0);
        expect_read(12'h18C, 32'd32, 1'b0);
        expect_read(12'h190, 32'h0, 1'b1);
        expect_read(12'h02C, 32'h0, 1'b1);
        apb_write(12'h004, 32'hFFFF_FFFF);
        apb_write(12'h028, 32'hFFFF_FFFF);
        expect_read(12'h004, 32'h0, 1'b0);
        expect_read(12'h028, 32'h0, 1'b0);
        apb_write(12'h114, 32'd17);
        expect_read(12'h114, 32'd17, 1'b0);
        if (delay_code[5 * 6 +: 6] !== 6'd17) begin
            $display("FAIL code of pin 1 phase Q not on the port");
            failures++;
        end
        apb_write(12'h018, 32'h0030_2010);
        @(posedge clk);
        if (threshold_code !== {6'h30, 6'h20, 6'h10}) begin
            $display("FAIL thresholds not on the port");
            failures++;
        end
        apb_write(12'h000, 32'h16);
        expect_read(12'h000, 32'h16, 1'b0);
        apb_write(12'h024, 32'd300);
    endtask

    // bus writes to TRIM and CODE and a second start are dropped while busy
    task automatic check_while_busy();
        repeat (4) @(posedge clk);
        apb_write(12'h00C, 32'd3);
        apb_write(12'h18C, 32'd5);
        apb_write(12'h000, 32'h13);
        expect_read(12'h004, 32'h1, 1'b0);
        expect_read(12'h00C, 32'd0, 1'b0);
        if (delay_code[35 * 6 +: 6] === 6'd5) begin
            $display("FAIL code write taken while busy");
            failures++;
        end
    endtask

    // residuals as the lane defines them
    function automatic real dq_skew(int p);
        real r0, f2, r1, f3;
        r0 = boundary(p, 0);
        r1 = boundary(p, 1);
        f2 = boundary(p, 2) + asymmetry;
        f3 = boundary(p, 3) + asymmetry;
        return ((r1 + f3) / 2 - (r0 + f2) / 2 - 50.0);
    endfunction

    function automatic real dq_duty(int p);
        real first, second;
        first  = (boundary(p, 2) + asymmetry - boundary(p, 0)) / 2.0 - 50.0;
        second = (boundary(p, 3) + asymmetry - boundary(p, 1)) / 2.0 - 50.0;
        return ($abs(first) > $abs(second)) ? first : second;
    endfunction

    function automatic real ck_duty();
        real first, second;
        first  = boundary(8, 1) + asymmetry - boundary(8, 0) - 50.0;
        second = boundary(8, 3) + asymmetry - boundary(8, 2) - 50.0;
        return ($abs(first) > $abs(second)) ? first : second;
    endfunction

    int         strobe_jump = 0;
    logic [6:0] strobe_before = '0;
    always @(posedge clk) begin
        int jump;
        jump = int'(strobe_code) - int'(strobe_before);
        if (jump < 0) jump = -jump;
        if (rst_n && jump > strobe_jump) strobe_jump = jump;
        strobe_before = strobe_code;
    end


    initial begin
        if (!$value$plusargs("scenario=%d", scenario)) scenario = 0;
        for (int p = 0; p < 9; p++) begin
            clock_error[p][0] = 0.0;
            clock_error[p][1] = 8.0 + 0.7 * (p % 3);
            clock_error[p][2] = 8.0 - 0.5 * (p % 4);
            clock_error[p][3] = 16.0 + 0.9 * (p % 2);
        end
        if (scenario == 3) clock_error[5][2] = 30.0;
        if (scenario == 8) begin
            vdd      = 0.665;
            offset_v = -0.018;
            noise_v  = 0.001;
            step_ps  = '{0.40, 0.44, 0.50, 0.80};
            for (int p = 0; p < 9; p++) begin
                clock_error[p][1] += 5.0 * ((p % 3) - 1);
                clock_error[p][2] -= 5.0 * ((p % 2) * 2 - 1);
                clock_error[p][3] += 4.0 * ((p % 4) - 1.5) / 1.5;
            end
        end

        #3000 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        if ($isunknown(prdata) || $isunknown({pready, pslverr, ck_pattern, delay_trim, busy, done})
            || $isunknown(word_msb) || $isunknown(word_lsb) || $isunknown(delay_code) || $isunknown(deemphasis)
            || $isunknown({strobe_code, threshold_code, detector_select, dac_code, compare_strobe})) begin
            $display("FAIL unknown output after reset");
            unknown_outputs++;
        end

        if (scenario == 4) apb_write(12'h024, 32'd2000);
        if (scenario == 9) check_registers();
        if (scenario == 5) begin
            apb_write(12'h010, 32'hFF_FFFF);
            apb_write(12'h00C, 32'd2);
        end
        apb_write(12'h000, (scenario == 5 || scenario == 9) ? 32'h13 : 32'h03);
        if (scenario == 9) check_while_busy();
        wait (done === 1'b1);
        apb_read(12'h028, value);
        $display("cycles %0d (%0.1f us)", value, value * 1.6e-3);
        apb_read(12'h00C, value);
        $display("trim %0d", value);
        apb_read(12'h008, errors_read);
        $display("pin errors range %03h detector %03h time-out %03h",
                 errors_read[8:0], errors_read[17:9], errors_read[26:18]);
        for (int p = 0; p < 9; p++) begin
            $write("pin %0d codes", p);
            for (int k = 0; k < 4; k++) begin
                apb_read(12'h100 + 12'(4 * (4 * p + k)), value);
                $write(" %2d", value);
            end
            if (p < 8) $display("  skew %6.2f ps  duty %6.2f %%", dq_skew(p), dq_duty(p));
            else       $display("  10 GHz duty %6.2f %%", ck_duty());
        end
        if (bad_deemphasis != 0) begin
            $display("FAIL de-emphasis on during correction (%0d reads)", bad_deemphasis);
            failures++;
        end

        case (scenario)
            0, 5, 8: begin
                if (errors_read != 0) failures++;
                for (int p = 0; p < 8; p++) if ($abs(dq_skew(p)) > 1.0 || $abs(dq_duty(p)) > 1.0) failures++;
                if ($abs(ck_duty()) > 1.0) failures++;
            end
            1, 2, 6, 7: if (errors_read[17:9] != 9'h1FF || errors_read[8:0] != 0 || errors_read[26:18] != 0) failures++;
            3:    if (errors_read != 27'h20) failures++;
            4, 9: if (errors_read[26:18] != 9'h1FF) failures++;
            default: ;
        endcase

        // checker loopback on pin 0
        if (scenario == 0) begin
            apb_write(12'h000, 32'h06);
            repeat (8) @(posedge clk);
            apb_write(12'h000, 32'h0E);
            repeat (200) @(posedge clk);
            apb_read(12'h01C, value);
            apb_read(12'h020, errors_read);
            $display("checker errors %0d of %0d bits", value, errors_read);
            if (value != 0 || errors_read < 10000) failures++;
            force rx_msb[3] = 1'b0;
            repeat (100) @(posedge clk);
            release rx_msb[3];
            apb_read(12'h01C, value);
            $display("checker errors with one stuck bit %0d", value);
            if (value == 0) failures++;
        end

        // strobe walks one code a cycle
        if (scenario == 0) begin
            apb_write(12'h014, 32'd100);
            repeat (120) @(posedge clk);
            apb_write(12'h014, 32'd3);
            repeat (120) @(posedge clk);
            $display("strobe largest step %0d, ends at %0d", strobe_jump, strobe_code);
            if (strobe_jump != 1 || strobe_code != 7'd3) failures++;
        end

        $display("%s scenario %0d, %0d failures", (failures + unknown_outputs) == 0 ? "PASS" : "FAIL",
                 scenario, failures + unknown_outputs);
        $finish;
    end

    // pin 0 looped back to the checker, taken on the serializer's load edge
    always @(posedge clk_word) begin
        rx_msb <= word_msb[15:0];
        rx_lsb <= word_lsb[15:0];
    end

    initial begin
        #2_000_000_000;
        $display("FAIL timeout of the smoke test");
        $finish;
    end

endmodule
