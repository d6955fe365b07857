// Reset test of the wake-up sequencer from unknown flop states
`timescale 1ns / 1ps

module wake_reset_tb;

    localparam real PERIOD = 549.45;
    localparam int EDGES_BEFORE_RESET = 3;
    localparam int EDGES_IN_RESET = 4;
    localparam int EDGES_AFTER_RELEASE = 40;

    logic clk = 1'b0;
    logic pd_in;
    logic pd, rst, valid;
    logic [2:0] outputs;

    wake dut (.clk, .pd_in, .pd, .rst, .valid);

    always #(PERIOD / 2) clk = ~clk;

    // Icarus gives $isunknown of a concatenation as 1, so the outputs go through a vector
    assign outputs = {pd, rst, valid};

    // pd_in starts unknown too, so nothing in the flops is set before the reset
    logic applied = 1'b0;
    int edges = 0;
    int unknowns = 0;
    int unknown_before = 0;

    always @(posedge clk) begin
        #1;
        if (!applied && $isunknown(outputs))
            unknown_before++;
        if (applied) begin
            edges++;
            if ($isunknown(outputs)) begin
                unknowns++;
                $display("unknown output at %0.2f ns: pd %b rst %b valid %b", $realtime, pd, rst, valid);
            end
        end
    end

    initial begin
        repeat (EDGES_BEFORE_RESET) @(posedge clk);
        @(negedge clk);
        pd_in = 1'b1;
        applied = 1'b1;

        repeat (EDGES_IN_RESET) @(posedge clk);
        @(negedge clk);
        pd_in = 1'b0;

        repeat (EDGES_AFTER_RELEASE) @(posedge clk);
        @(negedge clk);
        if (edges != EDGES_IN_RESET + EDGES_AFTER_RELEASE) begin
            unknowns++;
            $display("only %0d edges were checked", edges);
        end

        $display("wake_reset: outputs unknown on %0d of %0d edges before the reset, valid %b at the end",
                 unknown_before, EDGES_BEFORE_RESET, valid);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
