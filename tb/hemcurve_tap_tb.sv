`timescale 1ns / 1ps

module hemcurve_tap_tb;

    localparam real PERIOD = 100.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       sdi = 1'b0;
    logic       load = 1'b0;
    logic       sdo;
    logic [4:0] trim;
    logic [1:0] sel;

    int failures = 0;
    int unknown_outputs = 0;

    hemcurve_tap dut (
        .clk(clk), .rst_n(rst_n), .sdi(sdi), .load(load),
        .sdo(sdo), .trim(trim), .sel(sel)
    );

    always #(PERIOD / 2) clk = ~clk;

    task automatic expect_code(input logic [6:0] code, input string what);
        if ((^{sdo, sel, trim}) === 1'bx) begin
            unknown_outputs++;
            $display("%t %s: unknown output sdo=%b sel=%b trim=%b", $time, what, sdo, sel, trim);
        end else if ({sel, trim} !== code) begin
            failures++;
            $display("%t %s: code %b, expected %b", $time, what, {sel, trim}, code);
        end
    endtask

    task automatic shift_bit(input logic bit_value);
        @(negedge clk);
        sdi = bit_value;
        load = 1'b0;
        @(posedge clk);
        #1;
    endtask

    // sdi is inverted during the load, so a load that also shifted would show on sdo
    task automatic load_clock();
        @(negedge clk);
        sdi = ~sdi;
        load = 1'b1;
        @(posedge clk);
        #1;
    endtask

    logic [6:0] held;
    logic [6:0] out_word;

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // reset without a clock edge
        #3 rst_n = 1'b0;
        #2 expect_code(7'd0, "reset");
        repeat (2) @(posedge clk);
        #1 expect_code(7'd0, "reset held");
        if (sdo !== 1'b0) begin
            failures++;
            $display("%t reset: sdo=%b", $time, sdo);
        end
        @(negedge clk) rst_n = 1'b1;

        // every word, checked while shifting and after the load
        held = 7'd0;
        for (int word = 0; word < 128; word++) begin
            for (int position = 6; position >= 0; position--) begin
                shift_bit(word[position]);
                expect_code(held, "shifting");
            end
            load_clock();
            held = word[6:0];
            expect_code(held, "loaded");
        end

        // load held for two clocks copies the same word twice
        held = 7'b1001101;
        for (int position = 6; position >= 0; position--)
            shift_bit(held[position]);
        load_clock();
        expect_code(held, "first of two loads");
        load_clock();
        expect_code(held, "second of two loads");

        // the word leaves on sdo msb first
        for (int position = 6; position >= 0; position--) begin
            out_word[position] = sdo;
            shift_bit(1'b0);
        end
        if (out_word !== held) begin
            failures++;
            $display("%t sdo: shifted out %b, expected %b", $time, out_word, held);
        end
        expect_code(held, "after shifting out");

        // asynchronous clear mid-word
        shift_bit(1'b1);
        shift_bit(1'b1);
        @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b0;
        #1 expect_code(7'd0, "async reset");
        if (sdo !== 1'b0) begin
            failures++;
            $display("%t async reset: sdo=%b", $time, sdo);
        end
        sdi = 1'b0;
        @(negedge clk) rst_n = 1'b1;
        load_clock();
        expect_code(7'd0, "load after reset");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
