// Comparator on resonator 2's output, latch preset to +1 in reset
`timescale 1ns / 1ps

module comparator (
    input  logic clk,
    input  logic clear,
    input  real  y,
    input  real  offset,
    input  real  hysteresis,
    output logic decision
);

    logic strobed, last;
    real threshold;

    assign threshold = offset - hysteresis / 2.0 * (last ? 1.0 : -1.0);

    // The latch keeps its preset until the first transfer after reset, because
    // the loop starts from v(-1) = v(-2) = +1 like umarel.loop.
    assign decision = strobed ? y > threshold : 1'b1;

    always @(posedge clk or posedge clear) begin
        if (clear) begin
            strobed <= 1'b0;
            last    <= 1'b1;
        end else begin
            strobed <= 1'b1;
            last    <= decision;
        end
    end

endmodule
