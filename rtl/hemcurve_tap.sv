`timescale 1ns / 1ps

module hemcurve_tap (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sdi,
    input  logic       load,
    output logic       sdo,
    output logic [4:0] trim,
    output logic [1:0] sel
);

    logic [6:0] shift_reg;

    // shift chain, msb first
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            shift_reg <= '0;
        else if (!load)
            shift_reg <= {shift_reg[5:0], sdi};
    end

    // output register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            {sel, trim} <= '0;
        else if (load)
            {sel, trim} <= shift_reg;
    end

    assign sdo = shift_reg[6];

endmodule
