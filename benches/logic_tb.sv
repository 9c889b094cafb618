// -----------------------------------------------------------------------------
// logic_tb.sv   self-checking bench of sar_ctrl around the array model
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module logic_tb;

    // =========================================================================
    // Constants
    // =========================================================================

    localparam real PERIOD = 62.5;

    localparam logic [10:0] PAT_SAMPLE = 11'b100_0000_0000;
    localparam logic [4:0]  TRIM_MID   = 5'd16;
    localparam logic [5:0]  OS_MID     = 6'd32;

    // bounded waits, in clock edges
    localparam int WAIT_SAMPLE = 40,
                   WAIT_VALID  = 20,
                   WAIT_DONE   = 200;

    // where the interrupting resets fall, in edges after the start
    localparam int INTO_CALIBRATION = 40,       // inside the M-L searches
                   INTO_CONVERSION  = 7;        // among the trials

    localparam int OUTPUTS = 12;

    // =========================================================================
    // Controller and core
    // =========================================================================

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        cmp;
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

    logic_core core (.sample, .cal, .cmp_clk, .dp, .dn, .trim_hm, .trim_ml, .trim_os, .cmp);

    always #(PERIOD / 2) clk = ~clk;

    // =========================================================================
    // Bookkeeping
    // =========================================================================

    int checks = 0, failures = 0;
    int steps_run = 0, calibrations_run = 0, conversions_run = 0;

    task automatic check(input string name, input bit ok, input string detail);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL  %s  %s", name, detail);
        end
    endtask

    task automatic bench_error(input string text);
        $display("logic_tb: %s", text);
        $fatal(1, "logic_tb stopped on a bench error");
    endtask

    // =========================================================================
    // Unknown outputs
    // =========================================================================

    // Outputs are watched from the first reset assertion on, at 1 ns after
    // both clock edges and after every assertion.
    string output_names[OUTPUTS] = '{"sample", "cal", "cmp_clk", "dp", "dn", "trim_hm",
                                     "trim_ml", "trim_os", "dout", "dout_valid",
                                     "cal_done", "cal_error"};
    bit    unknown_seen[OUTPUTS];
    bit    armed = 1'b0;

    function automatic void look_for_unknowns();
        bit flags[OUTPUTS];
        flags[0]  = $isunknown(sample);
        flags[1]  = $isunknown(cal);
        flags[2]  = $isunknown(cmp_clk);
        flags[3]  = $isunknown(dp);
        flags[4]  = $isunknown(dn);
        flags[5]  = $isunknown(trim_hm);
        flags[6]  = $isunknown(trim_ml);
        flags[7]  = $isunknown(trim_os);
        flags[8]  = $isunknown(dout);
        flags[9]  = $isunknown(dout_valid);
        flags[10] = $isunknown(cal_done);
        flags[11] = $isunknown(cal_error);
        foreach (flags[i])
            if (flags[i] && !unknown_seen[i]) begin
                unknown_seen[i] = 1'b1;
                $display("unknown output %s at %.3f ns, rst_n=%b", output_names[i], $realtime, rst_n);
            end
    endfunction

    function automatic int unknown_outputs();
        int count = 0;
        foreach (unknown_seen[i])
            count += unknown_seen[i];
        return count;
    endfunction

    always @(clk) begin
        #1;
        if (armed)
            look_for_unknowns();
    end

    // =========================================================================
    // Event counters
    // =========================================================================

    int edges = 0;                      // rising edges since reset release, from 0
    int done_edge = -1;                 // edge on which cal_done was seen
    int sample_rises = 0, valid_rises = 0;
    longint total_edges = 0;
    longint edge_limit = 0;

    always @(posedge clk) begin
        edges++;
        total_edges++;
        if (edge_limit > 0 && total_edges > edge_limit)
            bench_error($sformatf("edge limit of %0d reached", edge_limit));
    end

    always @(posedge sample)     sample_rises++;
    always @(posedge dout_valid) valid_rises++;

    task automatic wait_edges(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    task automatic wait_sample(output bit seen);
        int start = sample_rises;
        seen = 1'b0;
        for (int i = 0; i < WAIT_SAMPLE && !seen; i++) begin
            wait_edges(1);
            seen = (sample_rises != start);
        end
    endtask

    task automatic wait_valid(output bit seen);
        int start = valid_rises;
        seen = 1'b0;
        for (int i = 0; i < WAIT_VALID && !seen; i++) begin
            wait_edges(1);
            seen = (valid_rises != start);
        end
    endtask

    task automatic wait_done(output bit seen);
        seen = 1'b0;
        for (int i = 0; i < WAIT_DONE && !seen; i++) begin
            wait_edges(1);
            seen = (cal_done === 1'b1);
        end
        done_edge = seen ? edges : -1;
    endtask

    // =========================================================================
    // Reset
    // =========================================================================

    function automatic bit in_reset_state();
        return sample === 1'b0 && cal === 1'b0 && cmp_clk === 1'b0
            && dp === PAT_SAMPLE && dn === PAT_SAMPLE
            && trim_hm === TRIM_MID && trim_ml === TRIM_MID && trim_os === OS_MID
            && !$isunknown(dout) && dout_valid === 1'b0
            && cal_done === 1'b0 && cal_error === 1'b0;
    endfunction

    function automatic string outputs_text();
        return {$sformatf("sample=%b cal=%b cmp_clk=%b dp=%b dn=%b", sample, cal, cmp_clk, dp, dn),
                $sformatf(" trims=%0d/%0d/%0d valid=%b done=%b error=%b", trim_hm, trim_ml, trim_os,
                          dout_valid, cal_done, cal_error)};
    endfunction

    // Asserted 10 ns into the chosen clock phase, held for three edges.
    task automatic apply_reset(input string name, input bit high_phase);
        if (high_phase)
            @(posedge clk);
        else
            @(negedge clk);
        #10;
        rst_n = 1'b0;
        armed = 1'b1;
        #1;
        look_for_unknowns();
        check({name, "_asserted"}, in_reset_state(), outputs_text());
        repeat (3) @(posedge clk);
        #2;
        check({name, "_held"}, in_reset_state(), outputs_text());
    endtask

    // Released 1 ns after a rising edge or 5 ns into the low half.
    task automatic release_reset(input bit high_phase);
        if (high_phase) begin
            @(posedge clk);
            #1;
        end else begin
            @(negedge clk);
            #5;
        end
        rst_n     = 1'b1;
        edges     = -1;
        done_edge = -1;
    endtask

    // =========================================================================
    // Steps
    // =========================================================================

    task automatic clear_core();
        core.floating_trims = 0;
        core.unknown_inputs = 0;
        core.noise_overruns = 0;
        core.noise_on       = 1'b0;
    endtask

    function automatic bit core_clean();
        return core.floating_trims == 0 && core.unknown_inputs == 0 && core.noise_overruns == 0;
    endfunction

    function automatic string core_text();
        return $sformatf("floating trim changes %0d, unknown inputs %0d, noise overruns %0d",
                         core.floating_trims, core.unknown_inputs, core.noise_overruns);
    endfunction

    function automatic int distance(input int a, input int b);
        return (a > b) ? a - b : b - a;
    endfunction

    // calibrate name reset core offset_v noise base decisions cycles os ml hm error near opt_hm opt_ml
    task automatic calibrate(input string line);
        string name, reset, word;
        int    core_index, noise_on, base, decisions, cycles, os, ml, hm, error, near, opt_hm, opt_ml;
        int    start;
        real   offset;
        bit    seen, high_phase;

        if ($sscanf(line, "%s %s %s %d %f %d %d %d %d %d %d %d %d %d %d %d", word, name, reset,
                    core_index, offset, noise_on, base, decisions, cycles, os, ml, hm, error,
                    near, opt_hm, opt_ml) != 16 || core_index < 0 || core_index >= core.cores)
            bench_error({"bad calibrate step: ", line});

        clear_core();
        core.core_index = core_index;
        core.offset     = offset;
        trim_load       = 1'b0;
        high_phase      = (reset == "mid_calibration_high" || reset == "mid_conversion_high");

        // Before a clean reset the controller's state may be unknown, so the
        // core's counts start after it.
        if (reset == "clean") begin
            apply_reset({name, "_reset"}, 1'b0);
            clear_core();
        end else if (reset == "mid_calibration_high" || reset == "mid_calibration_low") begin
            apply_reset({name, "_first_reset"}, 1'b0);
            release_reset(1'b0);
            wait_edges(INTO_CALIBRATION);
            check({name, "_calibrating"}, cal_done === 1'b0, outputs_text());
            apply_reset({name, "_interrupt"}, high_phase);
        end else if (reset == "mid_conversion_high" || reset == "mid_conversion_low") begin
            wait_sample(seen);
            wait_edges(INTO_CONVERSION);
            check({name, "_converting"}, seen && cal_done === 1'b1 && sample === 1'b0
                                         && dout_valid === 1'b0, outputs_text());
            apply_reset({name, "_interrupt"}, high_phase);
        end else begin
            bench_error({"unknown reset kind: ", reset});
        end

        // a reset in the high phase is released in the low one, and the reverse
        release_reset(!high_phase && reset != "clean");
        core.noise_on   = noise_on[0];
        core.noise_next = base;
        start           = core.pulses;
        wait_done(seen);
        core.noise_on = 1'b0;

        check({name, "_done"}, seen && done_edge == cycles,
              seen ? $sformatf("cal_done rose on edge %0d, %0d expected", done_edge, cycles)
                   : $sformatf("cal_done missing after %0d edges", WAIT_DONE));
        check({name, "_decisions"}, core.pulses - start == decisions,
              $sformatf("%0d comparator pulses, %0d expected", core.pulses - start, decisions));
        check({name, "_codes"}, trim_os === os && trim_ml === ml && trim_hm === hm,
              $sformatf("os %0d ml %0d hm %0d, model %0d %0d %0d", trim_os, trim_ml, trim_hm,
                        os, ml, hm));
        check({name, "_cal_error"}, cal_error === error[0],
              $sformatf("cal_error %b, model %0d", cal_error, error));
        if (near)
            check({name, "_optimum"}, distance(trim_ml, opt_ml) <= 1 && distance(trim_hm, opt_hm) <= 1,
                  $sformatf("ml %0d hm %0d, optimum %0d %0d", trim_ml, trim_hm, opt_ml, opt_hm));
        check({name, "_core"}, core_clean(), core_text());
        calibrations_run++;
    endtask

    // convert name count load hm ml os, then count lines of input_v noise base code
    task automatic convert(input string line, input int fd);
        string name, word, entry;
        int    count, load, hm, ml, os, noise_on, base, code;
        real   vin;
        bit    seen;

        if ($sscanf(line, "%s %s %d %d %d %d %d", word, name, count, load, hm, ml, os) != 7 || count < 1)
            bench_error({"bad convert step: ", line});

        clear_core();
        if (load) begin
            trim_hm_in = hm[4:0];
            trim_ml_in = ml[4:0];
            trim_os_in = os[5:0];
            trim_load  = 1'b1;
        end

        for (int i = 0; i < count; i++) begin
            take_line(fd, {name, " conversion"}, entry);
            if ($sscanf(entry, "%f %d %d %d", vin, noise_on, base, code) != 4)
                bench_error($sformatf("conversion %0d of %s missing or unreadable", i, name));

            // the input is held from the fall of sample, four edges on
            wait_sample(seen);
            trim_load       = 1'b0;
            core.vin        = vin;
            core.noise_on   = noise_on[0];
            core.noise_next = base;
            if (seen)
                wait_valid(seen);
            core.noise_on = 1'b0;

            check({name, "_code"}, seen && dout === code[9:0],
                  seen ? $sformatf("input %0d vin=%.6f dout=%0d model=%0d", i, vin, dout, code)
                       : $sformatf("input %0d vin=%.6f no conversion", i, vin));
            conversions_run++;
        end
        check({name, "_core"}, core_clean(), core_text());
    endtask

    // =========================================================================
    // Parameter file
    // =========================================================================

    // next line that is neither blank nor a comment; the end of the file is a bench error
    task automatic take_line(input int fd, input string what, output string line);
        while (1) begin
            line = "";
            if ($feof(fd) || $fgets(line, fd) == 0)
                bench_error({what, " missing from the parameter file"});
            if (line.len() > 0 && line[line.len() - 1] == "\n")
                line = line.substr(0, line.len() - 2);
            if (line.len() > 0 && line[0] != "#")
                return;
        end
    endtask

    task automatic read_real(input int fd, input string key, output real value);
        string line, word;
        take_line(fd, key, line);
        if ($sscanf(line, "%s %f", word, value) != 2 || word != key)
            bench_error({"expected ", key, " in the parameter file"});
    endtask

    task automatic read_int(input int fd, input string key, output int value);
        string line, word;
        take_line(fd, key, line);
        if ($sscanf(line, "%s %d", word, value) != 2 || word != key)
            bench_error({"expected ", key, " in the parameter file"});
    endtask

    task automatic read_tables(input int fd);
        string line, word, name;
        int    noise_count, core_count, index, limit;
        real   value;

        read_real(fd, "vref", core.vref);
        read_real(fd, "os_step_v", core.os_step);
        read_int(fd, "os_mid", core.os_mid);
        read_int(fd, "edge_limit", limit);
        edge_limit = limit;
        read_real(fd, "noise_rms_v", value);
        read_int(fd, "noise", noise_count);
        core.allocate_noise(noise_count);
        for (int i = 0; i < noise_count; i++) begin
            take_line(fd, "noise value", line);
            if ($sscanf(line, "%f", value) != 1)
                bench_error($sformatf("noise value %0d missing or unreadable", i));
            core.noise[i] = value;
        end

        read_int(fd, "cores", core_count);
        if (core_count < 1)
            bench_error("no cores");
        core.allocate_tables(core_count);
        for (int c = 0; c < core_count; c++) begin
            take_line(fd, "core header", line);
            if ($sscanf(line, "%s %d %s", word, index, name) != 3
                    || word != "core" || index != c)
                bench_error({"bad core header: ", line});
            for (int p = 0; p < 1024; p++) begin
                take_line(fd, "weight line", line);
                if (!core.store(c, line))
                    bench_error({"bad weight line: ", line});
            end
        end
    endtask

    // =========================================================================
    // Run
    // =========================================================================

    initial begin
        string path, line, word;
        int    fd, step_count;

        if (!$value$plusargs("params=%s", path))
            bench_error("no +params= file given");
        fd = $fopen(path, "r");
        if (fd == 0)
            bench_error({"cannot open ", path});
        read_tables(fd);
        read_int(fd, "steps", step_count);

        for (int s = 0; s < step_count; s++) begin
            take_line(fd, "step", line);
            if ($sscanf(line, "%s", word) != 1)
                bench_error({"bad step: ", line});
            if (word == "calibrate")
                calibrate(line);
            else if (word == "convert")
                convert(line, fd);
            else
                bench_error({"unknown step: ", line});
            steps_run++;
        end
        take_line(fd, "end line", line);
        if (line != "end")
            bench_error("parameter file does not end after its steps");
        $fclose(fd);

        $display("steps = %0d", steps_run);
        $display("calibrations = %0d", calibrations_run);
        $display("conversions = %0d", conversions_run);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("reset_unknown_outputs = %0d", unknown_outputs());
        $display("logic_tb finished");
        $finish;
    end

endmodule
