// -----------------------------------------------------------------------------
// tb_sar_ctrl.sv   self-checking testbench of sar_ctrl
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_sar_ctrl;

    // =========================================================================
    // Constants
    // =========================================================================

    localparam real PERIOD = 62.5;
    localparam real VREF   = 1.0;
    localparam real LSB    = 2.0 * VREF / 1024.0;

    localparam logic [10:0] PAT_SAMPLE = 11'b100_0000_0000,
                            PAT_ML_LO  = 11'b100_0000_0111,
                            PAT_ML_HI  = 11'b100_0000_1000,
                            PAT_HM_LO  = 11'b100_0001_1111,
                            PAT_HM_HI  = 11'b100_0010_0000;

    // =========================================================================
    // DUT
    // =========================================================================

    logic        clk = 1'b0;
    logic        rst_n;
    logic        cmp = 1'b0;
    logic        trim_load = 1'b0;
    logic [4:0]  trim_hm_in = '0, trim_ml_in = '0;
    logic [5:0]  trim_os_in = '0;
    logic        hold = 1'b0;
    logic [9:0]  hold_code = '0;
    logic        sample, cal, cmp_clk, dout_valid, cal_done, cal_error;
    logic [10:0] dp, dn;
    logic [4:0]  trim_hm, trim_ml;
    logic [5:0]  trim_os;
    logic [9:0]  dout;

    sar_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // =========================================================================
    // Bookkeeping
    // =========================================================================

    int passed = 0;
    int failed = 0;

    task automatic check(input string name, input bit ok, input string detail);
        if (ok) begin
            passed++;
            $display("pass  %s", name);
        end else begin
            failed++;
            $display("FAIL  %s  %s", name, detail);
        end
    endtask

    // =========================================================================
    // Comparator model
    // =========================================================================

    // Calibration: each boundary comparison gives (code - target) + offset
    // in run 1 and the negated error plus the same offset in run 2, so a run
    // pair lands at floor(target - offset) and ceil(target + offset) - 1.

    int  stuck        = -1;     // -1 model, 0 or 1 stuck comparator
    bit  noisy        = 1'b0;   // flip one of the three votes of a voted slot
    real os_target    = 21.4;
    real ml_target    = 19.0, ml_offset = 9.5;
    real hm_target    = 16.0, hm_offset = 0.5;
    int  ml_expected  = 19;

    real vin          = 0.0;
    real vin_held     = 0.0;
    int  p_sampled, n_sampled;

    int  bad_patterns, ml_not_applied, flips, voted_slots;
    int  pulse_index;
    bit  pulsed;

    function automatic int weight(input logic [10:0] bits);
        int sum = bits[0];
        for (int i = 1; i <= 10; i++)
            if (bits[i]) sum += 1 << (i - 1);
        return sum;
    endfunction

    function automatic bit decide(input int index);
        real v;
        bit  d;
        if (stuck >= 0)
            return stuck[0];

        if (!cal_done) begin
            if (dp == PAT_SAMPLE && dn == PAT_SAMPLE)
                v = trim_os - os_target;
            else if (dp == PAT_ML_HI && dn == PAT_ML_LO)
                v = (trim_ml - ml_target) + ml_offset;
            else if (dp == PAT_ML_LO && dn == PAT_ML_HI)
                v = -(trim_ml - ml_target) + ml_offset;
            else if (dp == PAT_HM_HI && dn == PAT_HM_LO)
                v = (trim_hm - hm_target) + hm_offset;
            else if (dp == PAT_HM_LO && dn == PAT_HM_HI)
                v = -(trim_hm - hm_target) + hm_offset;
            else begin
                bad_patterns++;
                v = -1.0;
            end
            if ((dp == PAT_HM_HI || dp == PAT_HM_LO) && trim_ml != ml_expected)
                ml_not_applied++;
            d = (v > 0.0);

            if (dut.voted && index == 0)
                voted_slots++;
            if (noisy && dut.voted && index == voted_slots % 3) begin
                d = !d;
                flips++;
            end
        end else begin
            v = vin_held + VREF * ((weight(dp) - p_sampled) - (weight(dn) - n_sampled)) / 1024.0;
            d = (v > 0.0);
        end
        return d;
    endfunction

    // the latch output settles a little after the comparator clock rises
    always @(posedge cmp_clk) begin : comparator
        int index;
        index = pulse_index;
        pulse_index++;
        pulsed = 1'b1;
        #2 cmp = decide(index);
    end

    always @(posedge clk) begin
        if (!pulsed)
            pulse_index = 0;
        pulsed = 1'b0;
    end

    // top plates follow the input until the sampling switch opens
    always @(negedge sample) begin
        vin_held  = vin;
        p_sampled = weight(dp);
        n_sampled = weight(dn);
    end

    // =========================================================================
    // Monitors
    // =========================================================================

    int  edges;                 // rising edges since the first one after reset
    int  done_edge, cal_pulses, cmp_pulses, sample_before_done;
    int  isolation_errors, unknown_outputs, long_cal, gated_trims;
    int  run_codes[$];
    logic [10:0] dp_last, dn_last;
    logic        open_last, cal_last;

    // Icarus 13 gives $isunknown of an inline concatenation as 1, so the
    // reduction XOR carries the X or Z instead
    function automatic bit outputs_unknown();
        return (^{sample, cal, cmp_clk, dp, dn, trim_hm, trim_ml, trim_os,
                  dout, dout_valid, cal_done, cal_error}) === 1'bx;
    endfunction

    always @(posedge clk) begin
        if (rst_n === 1'b1 && dut.run_end)
            run_codes.push_back(dut.run_code);
    end

    // the trim outputs are the codes themselves in every cycle; the banks
    // tie their off plates while the array samples on their own
    always @(negedge clk) begin
        if (rst_n === 1'b1 && (trim_hm !== dut.code_hm || trim_ml !== dut.code_ml))
            gated_trims++;
    end

    always @(posedge clk) begin
        #1;
        if (rst_n === 1'b1) begin
            edges++;
            if (outputs_unknown())
                unknown_outputs++;
            if (!cal_done) begin
                cal_pulses += cal;
                sample_before_done += sample;
                if (cal && cal_last)
                    long_cal++;
            end else if (done_edge < 0) begin
                done_edge = edges - 1;
            end

            // bottom plates may only move once the top plates are floating,
            // or together with the switch that closes on them
            if ((dp !== dp_last || dn !== dn_last) && open_last && !(sample || cal))
                isolation_errors++;
        end
        dp_last   = dp;
        dn_last   = dn;
        open_last = sample | cal;
        cal_last  = cal;
    end

    int cmp_count = 0;

    // the first trial of a conversion keeps P on the sampling pattern and
    // raises only L0 of N
    int first_trials = 0, first_trial_errors = 0;

    always @(posedge clk) begin
        #1;
        if (rst_n === 1'b1 && cal_done && dut.mode == 3'd5 && dut.count == 4'd5
                && !dut.hold_conv && dut.mask == 10'b10000_00000) begin
            first_trials++;
            if (dp !== PAT_SAMPLE || dn !== 11'b100_0000_0010)
                first_trial_errors++;
        end
    end

    // the gated comparator clock may only rise with a falling clk and is
    // never high while clk is high
    realtime clk_fall_time = 0;
    int      gate_errors   = 0;

    always @(negedge clk) clk_fall_time = $realtime;

    always @(posedge cmp_clk) begin
        if (clk !== 1'b0 || $realtime != clk_fall_time)
            gate_errors++;
    end

    always @(posedge clk) begin
        #0.01;
        if (cmp_clk !== 1'b0)
            gate_errors++;
    end

    always @(posedge cmp_clk) begin
        cmp_count++;
        if (!cal_done)
            cmp_pulses++;
    end

    // =========================================================================
    // Helpers
    // =========================================================================

    // release phases of rst_n
    localparam int RELEASE_LOW       = 0,   // low half, away from both edges
                   RELEASE_HIGH      = 1,   // 1 ns after a rising edge
                   RELEASE_BEFORE_UP = 2;   // 0.5 ns before a rising edge

    int release_phase = RELEASE_LOW;

    task automatic start_calibration();
        rst_n = 1'b0;
        run_codes.delete();
        {edges, cal_pulses, cmp_pulses, sample_before_done} = '0;
        {isolation_errors, unknown_outputs, long_cal, gated_trims} = '0;
        {bad_patterns, ml_not_applied, flips, voted_slots} = '0;
        done_edge = -1;
        pulse_index = 0;
        repeat (3) @(posedge clk);

        case (release_phase)
            RELEASE_HIGH: begin
                @(posedge clk);
                #1 rst_n = 1'b1;
            end
            RELEASE_BEFORE_UP: begin
                @(negedge clk);
                #(PERIOD / 2 - 0.5) rst_n = 1'b1;
            end
            default: begin
                @(negedge clk);
                #5 rst_n = 1'b1;
            end
        endcase
    endtask

    task automatic wait_done();
        repeat (200) begin
            @(posedge clk);
            #2;
            if (cal_done)
                break;
        end
    endtask

    task automatic wait_edges(input int count);
        repeat (count) @(posedge clk);
        #2;
    endtask

    function automatic string codes_text();
        string text = "";
        foreach (run_codes[i])
            text = {text, $sformatf(" %0d", run_codes[i])};
        return text;
    endfunction

    // =========================================================================
    // Tests
    // =========================================================================

    localparam int EXPECT_CAL_CYCLES = 96;

    string phase_names[3] = '{"low", "high", "before_rise"};

    int  conv_errors, timing_errors, hold_errors, load_errors;
    int  start_edge, valid_edge, conv_pulses;
    int  os_clean, ml_clean, hm_clean;
    int  mid_codes[2] = '{31, 32};
    real inputs[$];
    int  expected[$];

    initial begin
        int code;

        // ---------------------------------------------------------------------
        // Reset state
        // ---------------------------------------------------------------------

        rst_n = 1'b0;
        #5;
        check("reset_async_known", !outputs_unknown(),
              $sformatf("sample=%b cal=%b dp=%b dn=%b", sample, cal, dp, dn));

        // ---------------------------------------------------------------------
        // Nominal calibration
        // ---------------------------------------------------------------------

        start_calibration();
        check("reset_defined", !outputs_unknown() && !sample && !cal && !cal_done
                               && dp == PAT_SAMPLE && dn == PAT_SAMPLE,
              $sformatf("dp=%b dn=%b", dp, dn));
        wait_done();
        os_clean = dut.code_os;
        ml_clean = dut.code_ml;
        hm_clean = dut.code_hm;

        check("cal_cycle_count", done_edge == EXPECT_CAL_CYCLES
                                 && dut.CAL_CYCLES == EXPECT_CAL_CYCLES,
              $sformatf("cal_done after %0d cycles", done_edge));
        check("cal_sequence", cal_pulses == 26 && cmp_pulses == 42 && long_cal == 0
                              && sample_before_done == 0 && bad_patterns == 0
                              && isolation_errors == 0,
              $sformatf("cal=%0d cmp=%0d long=%0d sample=%0d bad=%0d isolation=%0d",
                        cal_pulses, cmp_pulses, long_cal, sample_before_done,
                        bad_patterns, isolation_errors));
        check("cal_offset_code", run_codes.size() == 5 && run_codes[0] == 21 && os_clean == 21,
              $sformatf("runs%s os=%0d", codes_text(), os_clean));
        check("cal_mean_9_28", run_codes.size() == 5 && run_codes[1] == 9 && run_codes[2] == 28
                               && ml_clean == 19 && ml_not_applied == 0,
              $sformatf("runs%s ml=%0d not_applied=%0d", codes_text(), ml_clean, ml_not_applied));
        check("cal_mean_15_16", run_codes.size() == 5 && run_codes[3] == 15 && run_codes[4] == 16
                                && hm_clean == 16,
              $sformatf("runs%s hm=%0d", codes_text(), hm_clean));
        check("cal_error_clear", cal_done && !cal_error, $sformatf("cal_error=%b", cal_error));

        // ---------------------------------------------------------------------
        // Conversions with an ideal binary DAC
        // ---------------------------------------------------------------------

        // vin = (k - 511.2) LSB converts to k, the last two are over range
        expected = '{0, 1, 255, 511, 512, 513, 682, 1022, 1023, 1023, 0};
        inputs.delete();
        for (int i = 0; i < 9; i++)
            inputs.push_back((expected[i] - 511.2) * LSB);
        inputs.push_back(1.2);
        inputs.push_back(-1.2);

        conv_errors   = 0;
        timing_errors = 0;
        for (int i = 0; i < inputs.size(); i++) begin

            // each pass starts just after the edge of cycle 0
            vin        = inputs[i];
            start_edge = edges;
            code       = cmp_count;
            @(posedge dout_valid);
            #2;
            valid_edge = edges;
            if (dout != expected[i]) begin
                conv_errors++;
                $display("      vin=%.6f dout=%0d expected=%0d", inputs[i], dout, expected[i]);
            end
            if (valid_edge - start_edge != 15 || cmp_count - code != 10) begin
                timing_errors++;
                $display("      valid after %0d edges, %0d comparisons",
                         valid_edge - start_edge, cmp_count - code);
            end
            wait_edges(1);
            if (!sample || dout_valid)
                timing_errors++;
        end
        check("conversion_codes", conv_errors == 0, $sformatf("%0d wrong codes", conv_errors));
        check("first_trial_held", first_trials >= inputs.size() && first_trial_errors == 0,
              $sformatf("%0d of %0d first trials moved more than N's L0",
                        first_trial_errors, first_trials));
        check("conversion_timing", timing_errors == 0 && isolation_errors == 0,
              $sformatf("%0d timing, %0d isolation errors", timing_errors, isolation_errors));

        // ---------------------------------------------------------------------
        // Hold
        // ---------------------------------------------------------------------

        hold_errors = 0;
        @(posedge dout_valid);
        #2;
        hold      = 1'b1;
        hold_code = 10'd3;
        wait_edges(1);
        if (!sample || dut.count != 0)
            hold_errors++;
        hold = 1'b0;            // ignored until edge 5
        wait_edges(3);
        hold = 1'b1;
        wait_edges(1);
        if (sample || dp != PAT_SAMPLE)
            hold_errors++;
        wait_edges(1);
        if (dn != {10'd3, 1'b0} || dp != {~10'd3, 1'b0} || cmp_clk)
            hold_errors++;
        conv_pulses = cmp_count;
        for (int step = 0; step < 6; step++) begin
            code = (step * 397) % 1024;
            hold_code = code[9:0];
            wait_edges(1);
            if (dn != {code[9:0], 1'b0} || dp != {~code[9:0], 1'b0}
                || sample || dout_valid || cal)
                hold_errors++;
        end
        wait_edges(1);
        if (cmp_count != conv_pulses)
            hold_errors++;
        hold = 1'b0;
        wait_edges(1);
        if (!sample || dut.count != 0 || dp != PAT_SAMPLE)
            hold_errors++;
        vin = inputs[6];
        @(posedge dout_valid);
        #2;
        if (dout != expected[6])
            hold_errors++;
        check("hold_follows_code", hold_errors == 0, $sformatf("%0d errors", hold_errors));

        // ---------------------------------------------------------------------
        // Trim load
        // ---------------------------------------------------------------------

        load_errors = 0;
        trim_hm_in = 5'd5;
        trim_ml_in = 5'd7;
        trim_os_in = 6'd41;
        wait_edges(2);          // cycle 1 of the next conversion
        trim_load = 1'b1;
        repeat (14) begin
            wait_edges(1);
            if (trim_os != os_clean || dut.code_hm != hm_clean || dut.code_ml != ml_clean)
                load_errors++;
        end
        if (!dout_valid)
            load_errors++;
        wait_edges(1);          // cycle 0
        trim_load = 1'b0;
        if (!sample || trim_os != 6'd41 || trim_hm != 5'd5 || trim_ml != 5'd7)
            load_errors++;
        wait_edges(4);
        if (sample || trim_hm != 5'd5 || trim_ml != 5'd7 || trim_os != 6'd41)
            load_errors++;
        check("trim_load_cycle0", load_errors == 0, $sformatf("%0d errors", load_errors));
        check("trim_outputs_raw", gated_trims == 0, $sformatf("%0d cycles with gated trims", gated_trims));
        check("no_unknown_outputs", unknown_outputs == 0,
              $sformatf("%0d edges with X or Z", unknown_outputs));

        // ---------------------------------------------------------------------
        // Majority vote
        // ---------------------------------------------------------------------

        noisy = 1'b1;
        start_calibration();
        wait_done();
        noisy = 1'b0;
        check("majority_vote", flips == 8 && voted_slots == 8 && dut.code_os == os_clean
                               && dut.code_ml == ml_clean && dut.code_hm == hm_clean
                               && !cal_error,
              $sformatf("flips=%0d slots=%0d os=%0d ml=%0d hm=%0d runs%s",
                        flips, voted_slots, dut.code_os, dut.code_ml, dut.code_hm, codes_text()));

        // ---------------------------------------------------------------------
        // Saturated searches
        // ---------------------------------------------------------------------

        stuck = 0;
        start_calibration();
        wait_done();
        check("cal_error_stuck_low", cal_done && cal_error && dut.code_os == 63
                                     && dut.code_ml == 16 && dut.code_hm == 16,
              $sformatf("error=%b runs%s", cal_error, codes_text()));

        stuck = 1;
        start_calibration();
        wait_done();
        check("cal_error_stuck_high", cal_done && cal_error && dut.code_os == 0
                                      && dut.code_ml == 16 && dut.code_hm == 16,
              $sformatf("error=%b runs%s", cal_error, codes_text()));

        // only the last run saturates: 7 and 31 give 19
        stuck     = -1;
        hm_target = 20.0;
        hm_offset = 12.5;
        start_calibration();
        wait_done();
        check("cal_error_one_run", cal_done && cal_error && run_codes.size() == 5
                                   && run_codes[3] == 7 && run_codes[4] == 31
                                   && dut.code_hm == 19,
              $sformatf("error=%b runs%s hm=%0d", cal_error, codes_text(), dut.code_hm));

        // ---------------------------------------------------------------------
        // Offset search alone
        // ---------------------------------------------------------------------

        // beyond either end only the offset run saturates, at 0 or 63
        hm_target = 16.0;
        hm_offset = 0.5;
        os_target = 70.0;
        start_calibration();
        wait_done();
        check("os_saturate_high", cal_done && cal_error && run_codes.size() == 5
                                  && run_codes[0] == 63 && dut.code_os == 63
                                  && dut.code_ml == ml_clean && dut.code_hm == hm_clean,
              $sformatf("error=%b runs%s os=%0d", cal_error, codes_text(), dut.code_os));

        os_target = -6.0;
        start_calibration();
        wait_done();
        check("os_saturate_low", cal_done && cal_error && run_codes.size() == 5
                                 && run_codes[0] == 0 && dut.code_os == 0
                                 && dut.code_ml == ml_clean && dut.code_hm == hm_clean,
              $sformatf("error=%b runs%s os=%0d", cal_error, codes_text(), dut.code_os));

        // 31 and 32 are the 5-bit end and a 5-bit zero, both valid here
        foreach (mid_codes[i]) begin
            os_target = mid_codes[i] + 0.4;
            start_calibration();
            wait_done();
            check($sformatf("os_mid_%0d", mid_codes[i]),
                  cal_done && !cal_error && run_codes.size() == 5
                  && run_codes[0] == mid_codes[i] && dut.code_os == mid_codes[i]
                  && dut.code_ml == ml_clean && dut.code_hm == hm_clean,
                  $sformatf("error=%b runs%s os=%0d", cal_error, codes_text(), dut.code_os));
        end
        os_target = 21.4;

        // ---------------------------------------------------------------------
        // Reset release in either clock phase
        // ---------------------------------------------------------------------

        stuck     = -1;
        hm_target = 16.0;
        hm_offset = 0.5;
        foreach (phase_names[i]) begin
            release_phase = i;
            start_calibration();
            wait_done();
            check({"reset_release_", phase_names[i]},
                  done_edge == EXPECT_CAL_CYCLES && unknown_outputs == 0
                  && dut.code_os == os_clean && dut.code_ml == ml_clean
                  && dut.code_hm == hm_clean && !cal_error,
                  $sformatf("cal_done after %0d cycles, os=%0d ml=%0d hm=%0d unknown=%0d",
                            done_edge, dut.code_os, dut.code_ml, dut.code_hm, unknown_outputs));
        end
        release_phase = RELEASE_LOW;

        // ---------------------------------------------------------------------
        // Reset in the middle of a conversion and of a calibration
        // ---------------------------------------------------------------------

        foreach (phase_names[i]) begin
            vin = inputs[6];
            wait_edges(7);                  // mid-conversion
            #(PERIOD / 4);
            release_phase = i;
            rst_n = 1'b0;
            #1;
            code = (sample === 1'b0 && cal === 1'b0 && cmp_clk === 1'b0 && cal_done === 1'b0
                    && dout_valid === 1'b0 && dp === PAT_SAMPLE && dn === PAT_SAMPLE);
            start_calibration();
            wait_done();
            @(posedge dout_valid);
            #2;
            check({"reset_mid_conversion_", phase_names[i]},
                  code == 1 && done_edge == EXPECT_CAL_CYCLES && unknown_outputs == 0
                  && dut.code_ml == ml_clean && dut.code_hm == hm_clean && dout == expected[6],
                  $sformatf("cleared=%0d cal_done after %0d cycles, ml=%0d hm=%0d dout=%0d",
                            code, done_edge, dut.code_ml, dut.code_hm, dout));
        end

        release_phase = RELEASE_HIGH;
        start_calibration();
        wait_edges(40);                     // inside the M-L searches
        #(PERIOD / 3);
        release_phase = RELEASE_BEFORE_UP;
        start_calibration();
        wait_done();
        check("reset_mid_calibration", done_edge == EXPECT_CAL_CYCLES && unknown_outputs == 0
                                       && dut.code_os == os_clean && dut.code_ml == ml_clean
                                       && dut.code_hm == hm_clean && !cal_error,
              $sformatf("cal_done after %0d cycles, os=%0d ml=%0d hm=%0d",
                        done_edge, dut.code_os, dut.code_ml, dut.code_hm));
        release_phase = RELEASE_LOW;

        check("cmp_clk_gated", gate_errors == 0 && cmp_count > 0,
              $sformatf("%0d gate errors over %0d pulses", gate_errors, cmp_count));

        // ---------------------------------------------------------------------
        // Summary
        // ---------------------------------------------------------------------

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "sar_ctrl testbench failed");
        $finish;
    end

    // a hung test must not pass
    initial begin
        #2ms;
        $display("FAIL  timeout");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $fatal(1, "sar_ctrl testbench timed out");
    end

endmodule
