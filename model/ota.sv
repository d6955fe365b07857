// Folded-cascode OTA of a resonator, as seen at the end of one transfer
`timescale 1ns / 1ps

module ota (
    input  real target,
    input  real held,
    input  real gain,
    input  real beta,
    input  real swing,
    input  real residual,
    output real settled
);

    real leak, unclipped;

    // an infinite gain gives a leak of exactly 1
    assign leak = 1.0 / (1.0 + 1.0 / (beta * gain));

    // the unsettled part stays at the output held before the transfer
    assign unclipped = residual * held + (1.0 - residual) * leak * target;

    assign settled = unclipped > swing ? swing : unclipped < -swing ? -swing : unclipped;

endmodule
