// -----------------------------------------------------------------------------
// converter_seq.sv   bench sequencer around sar_ctrl for d_cosim runs
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

// Port bits, as one 44-bit bus split at bit 32. The ngspice Icarus shim
// handles at most 32 bits per port, so out_hi is declared first and the
// d_cosim output list reads bus[43] down to bus[0].
//
//   in[0]        clk
//   in[1]        rst_n
//   in[2]        cmp
//
//   bus[0]       sample
//   bus[1]       cal
//   bus[2]       cmp_clk
//   bus[13:3]    dp[10:0]
//   bus[24:14]   dn[10:0]
//   bus[29:25]   trim_hm[4:0]
//   bus[34:30]   trim_ml[4:0]
//   bus[40:35]   trim_os[5:0]
//   bus[41]      dout_valid
//   bus[42]      cal_done
//   bus[43]      cal_error
//
// Log lines, one per event. t_ns is the rising edge at which the event takes
// effect and cycle counts rising edges from 0 at the first one after reset
// release, so cal_done shows cycle=CAL_CYCLES.
//
//   mode     name=converter cal_cycles=96
//   trim     t_ns= cycle= os= ml= hm=                 trims at cycle 0, then each change
//   cal_done t_ns= cycle= os= ml= hm= ml1= ml2= hm1= hm2= error=
//   sample   t_ns= cycle= conv= hold= os= ml= hm=     cycle 0 of a conversion
//   hold     t_ns= cycle= conv= code=                 hold code on the DAC
//   dout     t_ns= cycle= conv= code=                 dout_valid rises
//
// ml1, ml2, hm1 and hm2 are the two run results of each boundary search and
// os, ml, hm the codes in force. Options: +mode_converter or +mode_sine
// (default MODE) and +log+NAME (default converter_seq.log).

module converter_seq #(
    parameter string MODE = "converter"
) (
    input  logic [2:0]  in,
    output logic [11:0] out_hi,
    output logic [31:0] out_lo
);

    // =========================================================================
    // Controller
    // =========================================================================

    logic        clk, rst_n, cmp;
    logic        trim_load;
    logic [4:0]  trim_hm_in, trim_ml_in;
    logic [5:0]  trim_os_in;
    logic        hold;
    logic [9:0]  hold_code;
    logic        sample, cal, cmp_clk, dout_valid, cal_done, cal_error;
    logic [10:0] dp, dn;
    logic [4:0]  trim_hm, trim_ml;
    logic [5:0]  trim_os;
    logic [9:0]  dout;

    logic [2:0] in_known;

    // adc_bridge gives X between in_low and in_high, and 0-X-1 would count
    // as two rising edges, so every input keeps its last known level
    initial begin
        #0 in_known = in;
        forever begin
            @(in);
            for (int i = 0; i < 3; i++)
                if (in[i] === 1'b0 || in[i] === 1'b1)
                    in_known[i] = in[i];
        end
    end

    assign {cmp, rst_n, clk} = in_known;

    sar_ctrl u_ctrl (
        .clk        (clk),
        .rst_n      (rst_n),
        .cmp        (cmp),
        .trim_load  (trim_load),
        .trim_hm_in (trim_hm_in),
        .trim_ml_in (trim_ml_in),
        .trim_os_in (trim_os_in),
        .hold       (hold),
        .hold_code  (hold_code),
        .sample     (sample),
        .cal        (cal),
        .cmp_clk    (cmp_clk),
        .dp         (dp),
        .dn         (dn),
        .trim_hm    (trim_hm),
        .trim_ml    (trim_ml),
        .trim_os    (trim_os),
        .dout       (dout),
        .dout_valid (dout_valid),
        .cal_done   (cal_done),
        .cal_error  (cal_error)
    );

    assign {out_hi, out_lo} = {cal_error, cal_done, dout_valid, trim_os, trim_ml, trim_hm,
                               dn, dp, cmp_clk, cal, sample};

    // =========================================================================
    // Options
    // =========================================================================

    string mode_name;
    string log_name;
    int    log_file;

    initial begin
        mode_name = MODE;
        if ($test$plusargs("mode_sine"))
            mode_name = "sine";
        if ($test$plusargs("mode_converter"))
            mode_name = "converter";

        // "+log+NAME" because ngspice will not pass an '=' in sim_args
        if (!$value$plusargs("log+%s", log_name))
            log_name = "converter_seq.log";

        log_file = $fopen(log_name, "w");
        if (log_file == 0)
            $fatal(1, "converter_seq: cannot open %s", log_name);
        if (mode_name != "converter" && mode_name != "sine")
            $fatal(1, "converter_seq: unknown mode %s", mode_name);
        $fdisplay(log_file, "mode name=%s cal_cycles=%0d", mode_name, u_ctrl.CAL_CYCLES);
        $fflush(log_file);
    end

    // =========================================================================
    // Log
    // =========================================================================

    // cycle 0 is the first rising edge after reset release
    int cycle = -1;
    int conversion = 0;
    int ml_first, ml_second, hm_first, hm_second;

    // Sampled before the edge's nonblocking updates, so the edge that raises
    // cal_done still counts as calibrating and its last trim change is logged.
    logic calibrating = 1'b0;

    always @(posedge clk) begin
        cycle = rst_n ? cycle + 1 : -1;
        calibrating = rst_n && !cal_done;
        if (cycle == 0)
            log_trim();
    end

    always @(trim_os or trim_ml or trim_hm)
        if (rst_n && calibrating && cycle > 0)
            log_trim();

    task automatic log_trim();
        $fdisplay(log_file, "trim t_ns=%0.3f cycle=%0d os=%0d ml=%0d hm=%0d",
                  $realtime, cycle, trim_os, trim_ml, trim_hm);
        $fflush(log_file);
    endtask

    always @(posedge clk) begin
        if (rst_n && u_ctrl.run_end) begin
            case (u_ctrl.mode)
                3'd1: ml_first  = u_ctrl.run_code;
                3'd2: ml_second = u_ctrl.run_code;
                3'd3: hm_first  = u_ctrl.run_code;
                3'd4: hm_second = u_ctrl.run_code;
                default: ;
            endcase
        end
    end

    always @(posedge cal_done) begin
        $fdisplay(log_file,
                  "cal_done t_ns=%0.3f cycle=%0d os=%0d ml=%0d hm=%0d ml1=%0d ml2=%0d hm1=%0d hm2=%0d error=%0d",
                  $realtime, cycle, u_ctrl.code_os, u_ctrl.code_ml, u_ctrl.code_hm,
                  ml_first, ml_second, hm_first, hm_second, cal_error);
        $fflush(log_file);
    end

    always @(posedge sample) begin
        conversion++;
        $fdisplay(log_file, "sample t_ns=%0.3f cycle=%0d conv=%0d hold=%0d os=%0d ml=%0d hm=%0d",
                  $realtime, cycle, conversion, u_ctrl.hold_conv,
                  u_ctrl.code_os, u_ctrl.code_ml, u_ctrl.code_hm);
        $fflush(log_file);
    end

    always @(dn) begin
        if (rst_n && u_ctrl.hold_conv && !sample && u_ctrl.count == 4'd5) begin
            $fdisplay(log_file, "hold t_ns=%0.3f cycle=%0d conv=%0d code=%0d",
                      $realtime, cycle, conversion, dn[10:1]);
            $fflush(log_file);
        end
    end

    always @(posedge dout_valid) begin
        $fdisplay(log_file, "dout t_ns=%0.3f cycle=%0d conv=%0d code=%0d",
                  $realtime, cycle, conversion, dout);
        $fflush(log_file);
    end

    // =========================================================================
    // Schedule
    // =========================================================================

    localparam int HOLD_STEPS  = 6;
    localparam int HOLD_CYCLES = 3;

    logic [9:0] hold_codes [HOLD_STEPS];

    initial begin
        trim_load  = 1'b0;
        trim_hm_in = 5'd16;
        trim_ml_in = 5'd16;
        trim_os_in = 6'd32;
        hold       = 1'b0;
        hold_code  = '0;
        hold_codes = '{10'd0, 10'd515, 10'd516, 10'd527, 10'd528, 10'd1023};
    end

    // Request a hold for the next conversion start and step the codes. The
    // codes apply from edge 5, and hold drops before the edge that must
    // start the next conversion.
    task automatic hold_sequence(input bit load_next, input logic [4:0] hm,
                                 input logic [4:0] ml, input logic [5:0] os);
        hold      <= 1'b1;
        hold_code <= hold_codes[0];
        @(posedge sample);
        repeat (4) @(posedge clk);
        for (int step = 0; step < HOLD_STEPS; step++) begin
            hold_code <= hold_codes[step];
            repeat (HOLD_CYCLES) @(posedge clk);
        end
        hold <= 1'b0;
        if (load_next) begin
            trim_load  <= 1'b1;
            trim_hm_in <= hm;
            trim_ml_in <= ml;
            trim_os_in <= os;
        end
    endtask

    initial begin
        logic [4:0] ml_cal, hm_cal;
        logic [5:0] os_cal;

        @(posedge cal_done);
        @(posedge clk);
        if (mode_name == "converter") begin
            os_cal = u_ctrl.code_os;
            ml_cal = u_ctrl.code_ml;
            hm_cal = u_ctrl.code_hm;

            // calibrated trims, then 16 and 16 with the calibrated offset
            hold_sequence(1'b1, 5'd16, 5'd16, os_cal);
            @(posedge sample);
            trim_load <= 1'b0;

            // back to the calibrated codes for the free-running conversions
            hold_sequence(1'b1, hm_cal, ml_cal, os_cal);
            @(posedge sample);
            trim_load <= 1'b0;
        end
    end

endmodule
