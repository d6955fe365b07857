// 1-bit DAC with the decision held one more cycle for resonator 2
`timescale 1ns / 1ps

module dac (
    input  logic clk,
    input  logic clear,
    input  logic decision,
    input  real  level_pos,
    input  real  level_neg,
    output real  dac1,
    output real  dac2
);

    logic held;

    assign dac1 = decision ? level_pos : -level_neg;
    assign dac2 = held ? level_pos : -level_neg;

    always @(posedge clk or posedge clear) begin
        if (clear)
            held <= 1'b1;
        else
            held <= decision;
    end

endmodule
