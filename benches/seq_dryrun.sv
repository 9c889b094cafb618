// -----------------------------------------------------------------------------
// seq_dryrun.sv   clock and reset of the converter decks, no analog
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module seq_dryrun;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        cmp   = 1'b0;
    logic [11:0] out_hi;
    logic [31:0] out_lo;
    real         period_ns, reset_ns, stop_ns, reset2_ns, reset2_end_ns;

    converter_seq dut (.in({cmp, rst_n, clk}), .out_hi(out_hi), .out_lo(out_lo));

    // same edges as the decks: first rising edge half a period in
    initial begin
        if (!$value$plusargs("period_ns+%f", period_ns) || !$value$plusargs("reset_ns+%f", reset_ns)
                || !$value$plusargs("stop_ns+%f", stop_ns))
            $fatal(1, "seq_dryrun: period_ns, reset_ns and stop_ns are needed");
        fork
            begin
                #(period_ns / 2);
                forever begin
                    clk = 1'b1;
                    #(period_ns / 2);
                    clk = 1'b0;
                    #(period_ns / 2);
                end
            end
            begin
                #(reset_ns);
                rst_n = 1'b1;
                // an optional second reset, as a bench that calibrates twice applies it
                if ($value$plusargs("reset2_ns+%f", reset2_ns)
                        && $value$plusargs("reset2_end_ns+%f", reset2_end_ns)) begin
                    #(reset2_ns - reset_ns);
                    rst_n = 1'b0;
                    #(reset2_end_ns - reset2_ns);
                    rst_n = 1'b1;
                end
            end
            begin
                #(stop_ns);
                $finish;
            end
        join
    end

endmodule
