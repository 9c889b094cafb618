// -----------------------------------------------------------------------------
// tb_converter_seq.sv   bus map and input filter of converter_seq
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_converter_seq;

    localparam real PERIOD = 62.5;

    logic [2:0]  in = 3'b100;       // cmp high, reset, clock low
    logic [11:0] out_hi;
    logic [31:0] out_lo;
    logic [43:0] bus;

    assign bus = {out_hi, out_lo};

    converter_seq #(.MODE("converter")) dut (.in(in), .out_hi(out_hi), .out_lo(out_lo));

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

    // every clock edge passes through X for 50 ps, as out of adc_bridge
    initial begin
        #20;
        forever begin
            in[0] = 1'bx;
            #0.05 in[0] = 1'b1;
            #(PERIOD / 2 - 0.05) in[0] = 1'bx;
            #0.05 in[0] = 1'b0;
            #(PERIOD / 2 - 0.05);
        end
    end

    int edges = 0;
    always @(posedge dut.clk) edges++;

    initial begin
        #5;
        check("bus_reset_map", bus === {3'b000, 6'd32, 5'd16, 5'd16, 11'b100_0000_0000,
                                        11'b100_0000_0000, 3'b000},
              $sformatf("bus=%b", bus));

        #185 in[1] = 1'b1;
        wait (bus[42] === 1'b1);
        #1;
        check("bus_cal_done", bus[43] === 1'b1 && bus[0] === 1'b1 && bus[1] === 1'b0
                              && bus[40:35] === 6'd0 && bus[29:25] === 5'd16,
              $sformatf("bus=%b", bus));
        check("clock_edges_filtered", dut.cycle == 96 && edges == 100,
              $sformatf("cycle=%0d edges=%0d", dut.cycle, edges));

        // first normal conversion, comparator high keeps every bit
        wait (bus[41] === 1'b1);
        #1;
        check("bus_dout_valid", dut.dout == 10'd1023 && dut.cycle == 111,
              $sformatf("dout=%0d cycle=%0d", dut.dout, dut.cycle));

        // hold conversion: dn follows hold_code, dp its complement
        wait (dut.u_ctrl.hold_conv && bus[24:14] === {10'd515, 1'b0});
        check("bus_hold_code", bus[13:3] === {~10'd515, 1'b0},
              $sformatf("dp=%b dn=%b", bus[13:3], bus[24:14]));

        #12us;
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "converter_seq testbench failed");
        $finish;
    end

    initial begin
        #50us;
        $display("FAIL  timeout");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $fatal(1, "converter_seq testbench timed out");
    end

endmodule
