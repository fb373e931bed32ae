`timescale 1ns / 1ps

module hemcurve_tap_reset_tb;

    localparam real PERIOD = 100.0;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       sdi = 1'bx;
    logic       load = 1'bx;
    logic       sdo;
    logic [4:0] trim;
    logic [1:0] sel;

    int failures = 0;
    int unknown_outputs = 0;

    hemcurve_tap dut (
        .clk(clk), .rst_n(rst_n), .sdi(sdi), .load(load),
        .sdo(sdo), .trim(trim), .sel(sel)
    );

    task automatic check_output(input string name, input logic [4:0] value, input string what);
        if ($isunknown(value)) begin
            unknown_outputs++;
            $display("%t %s: %s unknown (%b)", $time, what, name, value);
        end else if (value !== 5'd0) begin
            failures++;
            $display("%t %s: %s is %b, expected 0", $time, what, name, value);
        end
    endtask

    task automatic expect_cleared(input string what);
        check_output("trim", trim, what);
        check_output("sel", {3'b000, sel}, what);
        check_output("sdo", {4'b0000, sdo}, what);
    endtask

    // one clock with the given load and sdi, checked just after the rising edge
    task automatic clock_in_reset(input logic load_value, input logic sdi_value, input string what);
        load = load_value;
        sdi = sdi_value;
        #(PERIOD / 2) clk = 1'b1;
        #1 expect_cleared(what);
        #(PERIOD / 2 - 1) clk = 1'b0;
    endtask

    task automatic clock(input int count);
        repeat (count) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // supply ramp, every input unknown
        #(2 * PERIOD);

        // clock, load and sdi toggle with reset still unknown
        clk = 1'b0;
        for (int cycle = 0; cycle < 6; cycle++) begin
            sdi = cycle[0] ? 1'bx : 1'b1;
            load = cycle[1] ? 1'bx : cycle[0];
            clock(1);
        end

        // asserted from unknown, clock stopped
        #(PERIOD / 4) rst_n = 1'b0;
        #1 expect_cleared("reset from power-up");
        for (int cycle = 0; cycle < 4; cycle++)
            clock_in_reset(1'bx, 1'bx, "power-up reset, load and sdi unknown");
        for (int cycle = 0; cycle < 4; cycle++)
            clock_in_reset(cycle[1], cycle[0], "power-up reset, load and sdi toggling");

        // every register bit set
        rst_n = 1'b1;
        sdi = 1'b1;
        load = 1'b0;
        clock(7);
        load = 1'b1;
        clock(1);
        if ({sdo, sel, trim} !== 8'hff) begin
            failures++;
            $display("%t fill: sdo=%b sel=%b trim=%b, expected all ones", $time, sdo, sel, trim);
        end

        // asserted between clock edges with the inputs unknown
        sdi = 1'bx;
        load = 1'bx;
        #(PERIOD / 4) rst_n = 1'b0;
        #1 expect_cleared("reset without a clock edge");
        for (int cycle = 0; cycle < 4; cycle++)
            clock_in_reset(1'bx, 1'bx, "reset held, load and sdi unknown");
        for (int cycle = 0; cycle < 4; cycle++)
            clock_in_reset(cycle[1] ? 1'bz : 1'b1, cycle[0] ? 1'bx : 1'b1, "reset held, load and sdi floating");

        // clock itself unknown
        clk = 1'bx;
        #(PERIOD) expect_cleared("reset held, clock unknown");
        clk = 1'b0;
        #(PERIOD) expect_cleared("reset held, clock back");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
