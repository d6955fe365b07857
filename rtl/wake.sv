// Wake-up sequencer of UMAREL.
// While pd_in is high the analog core is held in power-down and reset and
// valid is low. Once a clock edge sees pd_in low, a two-flop synchroniser
// releases pd, rst is held for four more cycles with the CMFB preset, and
// valid rises after seven settle cycles, 13 cycles after that first edge.
`timescale 1ns / 1ps

module wake #(
    parameter int RESET_CYCLES = 4,
    parameter int SETTLE_CYCLES = 7
) (
    input  logic clk,
    input  logic pd_in,
    output logic pd,
    output logic rst,
    output logic valid
);

    localparam int VALID_COUNT = RESET_CYCLES + SETTLE_CYCLES;
    localparam int WIDTH = $clog2(VALID_COUNT + 1);

    logic sync_first, sync_second;
    logic [WIDTH-1:0] count;

    // pd_in asserts everything at once; only its release is synchronised
    always_ff @(posedge clk or posedge pd_in) begin
        if (pd_in) begin
            sync_first  <= 1'b1;
            sync_second <= 1'b1;
            pd          <= 1'b1;
            rst         <= 1'b1;
            valid       <= 1'b0;
            count       <= '0;
        end else begin
            sync_first  <= 1'b0;
            sync_second <= sync_first;
            pd          <= sync_second;

            if (!pd && count != WIDTH'(VALID_COUNT))
                count <= count + 1'b1;

            rst   <= pd || count < WIDTH'(RESET_CYCLES - 1);
            valid <= !pd && count >= WIDTH'(VALID_COUNT - 1);
        end
    end

endmodule
