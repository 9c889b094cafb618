// -----------------------------------------------------------------------------
// sar_ctrl.sv   SAR sequencer with start-up trim of the T-SC array
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module sar_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cmp,
    input  logic        trim_load,
    input  logic [4:0]  trim_hm_in,
    input  logic [4:0]  trim_ml_in,
    input  logic [5:0]  trim_os_in,
    input  logic        hold,
    input  logic [9:0]  hold_code,
    output logic        sample,
    output logic        cal,
    output logic        cmp_clk,
    output logic [10:0] dp,
    output logic [10:0] dn,
    output logic [4:0]  trim_hm,
    output logic [4:0]  trim_ml,
    output logic [5:0]  trim_os,
    output logic [9:0]  dout,
    output logic        dout_valid,
    output logic        cal_done,
    output logic        cal_error
);

    // =========================================================================
    // Constants
    // =========================================================================

    // cal_done rises on this rising edge, counting from edge 0, the first
    // one after rst_n is released: 2 in the reset synchronizer, offset
    // 6 x 3, then four boundary runs of 3 x 3 + 2 x 5.
    localparam int CAL_CYCLES = 96;

    localparam logic [2:0] MODE_OS   = 3'd0,
                           MODE_ML1  = 3'd1,
                           MODE_ML2  = 3'd2,
                           MODE_HM1  = 3'd3,
                           MODE_HM2  = 3'd4,
                           MODE_CONV = 3'd5;

    localparam logic [3:0] SLOT_A    = 4'd0,
                           SLOT_B    = 4'd1,
                           SLOT_C    = 4'd2,
                           SLOT_V1   = 4'd3,
                           SLOT_V2   = 4'd4,
                           SLOT_INIT = 4'd7;

    // bottom-plate patterns, bit order H5..H0 M1 M0 L1 L0 CAL
    localparam logic [10:0] PAT_SAMPLE = 11'b100_0000_0000,
                            PAT_ML_LO  = 11'b100_0000_0111,
                            PAT_ML_HI  = 11'b100_0000_1000,
                            PAT_HM_LO  = 11'b100_0001_1111,
                            PAT_HM_HI  = 11'b100_0010_0000,
                            PAT_FIRST  = 11'b100_0000_0010;

    // the offset search is 6 bits wide, the boundary searches 5
    localparam logic [4:0] TRIM_MID      = 5'd16,
                           TRIM_MAX      = 5'd31;
    localparam logic [5:0] OS_MID        = 6'd32,
                           OS_MAX        = 6'd63;
    localparam logic [9:0] MASK_OS       = 10'b00001_00000,
                           MASK_BOUNDARY = 10'b00000_10000;

    // =========================================================================
    // State
    // =========================================================================

    logic [1:0]  reset_sync;
    logic        rst_sync_n;
    logic        cmp_en_latched;
    logic [2:0]  mode;
    logic [3:0]  count;         // slot phase in calibration, cycle in conversion
    logic [9:0]  mask;          // trial bit, one-hot
    logic [9:0]  sar;
    logic [4:0]  code_hm, code_ml;
    logic [5:0]  code_os;
    logic [4:0]  run_first;     // result of run 1 of a boundary search
    logic [1:0]  votes;
    logic        cmp_en;
    logic        searches_bad;
    logic        hold_conv;

    // =========================================================================
    // Calibration decode
    // =========================================================================

    logic [10:0] pat_p_sample, pat_n_sample, pat_p_switch, pat_n_switch;
    logic [5:0]  code_cal, run_code, run_next;
    logic [4:0]  run_mean;
    logic [5:0]  run_sum;
    logic        voted, decision, keep, run_end, run_bad;

    always_comb begin
        case (mode)
            MODE_ML1: begin
                pat_p_sample = PAT_ML_LO;  pat_p_switch = PAT_ML_HI;
                pat_n_sample = PAT_ML_HI;  pat_n_switch = PAT_ML_LO;
            end
            MODE_ML2: begin
                pat_p_sample = PAT_ML_HI;  pat_p_switch = PAT_ML_LO;
                pat_n_sample = PAT_ML_LO;  pat_n_switch = PAT_ML_HI;
            end
            MODE_HM1: begin
                pat_p_sample = PAT_HM_LO;  pat_p_switch = PAT_HM_HI;
                pat_n_sample = PAT_HM_HI;  pat_n_switch = PAT_HM_LO;
            end
            MODE_HM2: begin
                pat_p_sample = PAT_HM_HI;  pat_p_switch = PAT_HM_LO;
                pat_n_sample = PAT_HM_LO;  pat_n_switch = PAT_HM_HI;
            end
            default: begin
                pat_p_sample = PAT_SAMPLE; pat_p_switch = PAT_SAMPLE;
                pat_n_sample = PAT_SAMPLE; pat_n_switch = PAT_SAMPLE;
            end
        endcase

        case (mode)
            MODE_ML1, MODE_ML2: code_cal = {1'b0, code_ml};
            MODE_HM1, MODE_HM2: code_cal = {1'b0, code_hm};
            default:            code_cal = code_os;
        endcase
    end

    // bits 1 and 0 of every boundary search take three decisions
    assign voted = (mode != MODE_OS) && (mask[1] || mask[0]);

    // majority of the two stored votes and the current one
    assign decision = (count == SLOT_V2)
                    ? ((votes[0] & votes[1]) | (votes[0] & cmp) | (votes[1] & cmp))
                    : cmp;

    // comparator high means the code is too high, except in the second runs
    assign keep     = (mode == MODE_ML2 || mode == MODE_HM2) ? decision : ~decision;
    assign run_code = keep ? code_cal : (code_cal & ~mask[5:0]);
    assign run_next = run_code | (mask[5:0] >> 1);
    assign run_end  = (mode != MODE_CONV) && mask[0]
                   && ((count == SLOT_C && !voted) || count == SLOT_V2);
    assign run_bad  = (mode == MODE_OS)
                    ? (run_code == 6'd0 || run_code == OS_MAX)
                    : (run_code == 6'd0 || run_code == {1'b0, TRIM_MAX});
    assign run_sum  = {1'b0, run_first} + run_code + 6'd1;
    assign run_mean = run_sum[5:1];

    // =========================================================================
    // Conversion decode
    // =========================================================================

    logic [9:0] sar_code, sar_next;
    logic       conv_start, apply_hold;

    assign sar_code   = cmp ? sar : (sar & ~mask);
    assign sar_next   = sar_code | (mask >> 1);
    assign apply_hold = hold_conv && hold && (count == 4'd4 || count == 4'd5);
    assign conv_start = (mode == MODE_CONV)
                     && ((count == 4'd15)
                      || (hold_conv && !hold && (count == 4'd4 || count == 4'd5)));

    // =========================================================================
    // Reset synchronizer
    // =========================================================================

    // Asserted at once, released on the second rising edge after rst_n
    // rises, so rst_n may be released in either clock phase.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign rst_sync_n = reset_sync[1];

    // =========================================================================
    // Sequencer
    // =========================================================================

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            mode         <= MODE_OS;
            count        <= SLOT_INIT;
            mask         <= MASK_OS;
            sar          <= '0;
            code_hm      <= TRIM_MID;
            code_ml      <= TRIM_MID;
            code_os      <= OS_MID;
            run_first    <= '0;
            votes        <= '0;
            cmp_en       <= 1'b0;
            searches_bad <= 1'b0;
            hold_conv    <= 1'b0;
            sample       <= 1'b0;
            cal          <= 1'b0;
            dp           <= PAT_SAMPLE;
            dn           <= PAT_SAMPLE;
            dout         <= '0;
            dout_valid   <= 1'b0;
            cal_done     <= 1'b0;
            cal_error    <= 1'b0;
        end else if (mode != MODE_CONV) begin

            // ---------------------------------------------------------------
            // Start-up calibration, one slot per comparison
            // ---------------------------------------------------------------

            case (count)
                SLOT_INIT: begin
                    count <= SLOT_A;
                    cal   <= 1'b1;
                    dp    <= pat_p_sample;
                    dn    <= pat_n_sample;
                end

                SLOT_A: begin
                    count <= SLOT_B;
                    cal   <= 1'b0;
                end

                SLOT_B: begin
                    count  <= SLOT_C;
                    cmp_en <= 1'b1;
                    dp     <= pat_p_switch;
                    dn     <= pat_n_switch;
                end

                SLOT_V1: begin
                    count    <= SLOT_V2;
                    votes[1] <= cmp;
                end

                default: begin
                    if (count == SLOT_C && voted) begin
                        count    <= SLOT_V1;
                        votes[0] <= cmp;
                    end else if (!run_end) begin

                        // next trial bit of the same search
                        count  <= SLOT_A;
                        cmp_en <= 1'b0;
                        cal    <= 1'b1;
                        mask   <= mask >> 1;
                        dp     <= pat_p_sample;
                        dn     <= pat_n_sample;
                        case (mode)
                            MODE_ML1, MODE_ML2: code_ml <= run_next[4:0];
                            MODE_HM1, MODE_HM2: code_hm <= run_next[4:0];
                            default:            code_os <= run_next;
                        endcase
                    end else begin

                        // end of a search, next one starts at the trial 16
                        count        <= SLOT_A;
                        cmp_en       <= 1'b0;
                        cal          <= 1'b1;
                        mask         <= MASK_BOUNDARY;
                        searches_bad <= searches_bad | run_bad;
                        case (mode)
                            MODE_OS: begin
                                code_os <= run_code;
                                mode    <= MODE_ML1;
                                dp      <= PAT_ML_LO;
                                dn      <= PAT_ML_HI;
                            end
                            MODE_ML1: begin
                                run_first <= run_code[4:0];
                                code_ml   <= TRIM_MID;
                                mode      <= MODE_ML2;
                                dp        <= PAT_ML_HI;
                                dn        <= PAT_ML_LO;
                            end
                            MODE_ML2: begin
                                code_ml <= run_mean;
                                mode    <= MODE_HM1;
                                dp      <= PAT_HM_LO;
                                dn      <= PAT_HM_HI;
                            end
                            MODE_HM1: begin
                                run_first <= run_code[4:0];
                                code_hm   <= TRIM_MID;
                                mode      <= MODE_HM2;
                                dp        <= PAT_HM_HI;
                                dn        <= PAT_HM_LO;
                            end
                            default: begin

                                // calibration done, first conversion starts here
                                code_hm   <= run_mean;
                                mode      <= MODE_CONV;
                                count     <= 4'd0;
                                cal       <= 1'b0;
                                sample    <= 1'b1;
                                dp        <= PAT_SAMPLE;
                                dn        <= PAT_SAMPLE;
                                hold_conv <= hold;
                                cal_done  <= 1'b1;
                                cal_error <= searches_bad | run_bad;
                            end
                        endcase
                    end
                end
            endcase
        end else begin

            // ---------------------------------------------------------------
            // Conversion, 16 cycles or a hold
            // ---------------------------------------------------------------

            if (conv_start) begin
                count      <= 4'd0;
                sample     <= 1'b1;
                cmp_en     <= 1'b0;
                dp         <= PAT_SAMPLE;
                dn         <= PAT_SAMPLE;
                dout_valid <= 1'b0;
                hold_conv  <= hold;
                if (trim_load) begin
                    code_hm <= trim_hm_in;
                    code_ml <= trim_ml_in;
                    code_os <= trim_os_in;
                end
            end else if (apply_hold) begin
                count <= 4'd5;
                dp    <= {~hold_code, 1'b0};
                dn    <= { hold_code, 1'b0};
            end else if (count == 4'd3) begin
                count  <= 4'd4;
                sample <= 1'b0;
            end else if (count == 4'd4) begin
                count  <= 4'd5;
                cmp_en <= 1'b1;
                sar    <= 10'b10000_00000;
                mask   <= 10'b10000_00000;
                // Trial 512 is decided on the held sample. N raises only L0,
                // the one-unit shift of that trial, so no large plate moves
                // before the sign of the input is known.
                dp     <= PAT_SAMPLE;
                dn     <= PAT_FIRST;
            end else if (count == 4'd14) begin
                count      <= 4'd15;
                cmp_en     <= 1'b0;
                dout       <= sar_code;
                dout_valid <= 1'b1;
                dp         <= PAT_SAMPLE;
                dn         <= PAT_SAMPLE;
            end else if (count >= 4'd5) begin
                count <= count + 4'd1;
                sar   <= sar_next;
                mask  <= mask >> 1;
                dp    <= {~sar_next, 1'b0};
                dn    <= { sar_next, 1'b0};
            end else begin
                count <= count + 4'd1;
            end
        end
    end

    // =========================================================================
    // Outputs
    // =========================================================================

    // Comparator clock gate. The latch is open while clk is high and holds
    // through the low half, in which cmp_clk pulses, so the enable cannot
    // glitch it whatever its delay from the rising edge.
    always_latch begin
        if (!rst_sync_n)
            cmp_en_latched = 1'b0;
        else if (clk)
            cmp_en_latched = cmp_en;
    end

    assign cmp_clk = cmp_en_latched & ~clk;

    // the banks tie their off plates to their bias while the array samples
    assign trim_hm = code_hm;
    assign trim_ml = code_ml;
    assign trim_os = code_os;

endmodule
