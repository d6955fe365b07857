// Self-checking testbench of the wake-up sequencer driving the modulator model
`timescale 1ns / 1ps

module wake_tb;

    localparam real PERIOD = 549.45;
    localparam int PD_EDGE = 2;
    localparam int RST_EDGE = 6;
    localparam int VALID_EDGE = 13;
    localparam int MIN_CHECKS = 1000;
    localparam int MAX_CYCLES = 4000;
    localparam int MAX_MESSAGES = 40;

    logic ref_clk = 1'b0;
    logic clock_on = 1'b1;
    logic clk;
    logic pd_in = 1'b0;
    logic pd, rst, valid, dout;

    wake dut (.clk, .pd_in, .pd, .rst, .valid);
    umarel_model model (.clk, .pd, .rst, .dout);

    // clock, gated only while low
    always #(PERIOD / 2) ref_clk = ~ref_clk;
    assign clk = ref_clk & clock_on;

    string case_name = "power-down";
    int failures = 0;
    int checks = 0;
    int cycles = 0;
    int stops[3] = '{1, 4, 9};

    function automatic void check(input logic ok, input string what);
        checks++;
        if (ok !== 1'b1) begin
            failures++;
            if (failures <= MAX_MESSAGES)
                $display("FAIL %s at %0.2f ns: %s (pd %b rst %b valid %b dout %b)",
                         case_name, $realtime, what, pd, rst, valid, dout);
        end
    endfunction

    // expected outputs from the edges seen since pd_in fell
    int seen = -1;
    realtime last_rise = -1.0;
    realtime last_set = -1.0;

    always @(posedge pd_in) begin
        seen = -1;
        last_set = $realtime;
    end

    always @(posedge clk) begin
        last_rise = $realtime;
        if (!pd_in && seen < MAX_CYCLES)
            seen++;
    end

    function automatic logic expected_pd();
        return pd_in || seen < PD_EDGE;
    endfunction

    function automatic logic expected_rst();
        return pd_in || seen < RST_EDGE;
    endfunction

    function automatic logic expected_valid();
        return !pd_in && seen >= VALID_EDGE;
    endfunction

    function automatic string position();
        if (pd_in)
            return "pd_in high";
        if (seen < 0)
            return "no edge since pd_in fell";
        return $sformatf("%0d edges after the first that saw pd_in low", seen);
    endfunction

    // every cycle, clock running or not
    int valid_cycles = 0;
    int toggles = 0;
    int all_valid_cycles = 0;
    int all_toggles = 0;
    logic last_dout;

    always @(posedge ref_clk) begin
        #(PERIOD / 4);
        cycles++;
        check(pd === expected_pd(), $sformatf("pd should be %b, %s", expected_pd(), position()));
        check(rst === expected_rst(), $sformatf("rst should be %b, %s", expected_rst(), position()));
        check(valid === expected_valid(), $sformatf("valid should be %b, %s", expected_valid(), position()));

        if (valid === 1'b1) begin
            check(!$isunknown(dout), "dout is X or Z after VALID");
            if (valid_cycles > 0 && dout !== last_dout)
                toggles++;
            valid_cycles++;
            last_dout = dout;
        end else begin
            close_window();
        end
    end

    // dout must toggle in every long VALID window
    task automatic close_window();
        if (valid_cycles >= 64)
            check(toggles >= 8, $sformatf("dout toggled %0d times in %0d cycles after VALID",
                                          toggles, valid_cycles));
        all_valid_cycles += valid_cycles;
        all_toggles += toggles;
        valid_cycles = 0;
        toggles = 0;
    endtask

    // outputs move only on a clock edge or on pd_in rising
    always @(pd, rst, valid) begin
        if ($realtime > 0.0)
            check($realtime == last_rise || $realtime == last_set,
                  "output moved with no clock edge and no pd_in rise");
    end

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge ref_clk);
    endtask

    // stimulus changes half a period away from the rising edges
    task automatic at_low_phase();
        @(negedge ref_clk);
    endtask

    task automatic raise();
        pd_in = 1'b1;
        #1;
        check(pd === 1'b1 && rst === 1'b1 && valid === 1'b0, "pd_in rise did not assert pd and rst at once");
    endtask

    task automatic release_and_wait_valid();
        at_low_phase();
        pd_in = 1'b0;
        wait_cycles(VALID_EDGE + 2);
        check(valid === 1'b1, "no VALID 13 edges after release");
    endtask

    initial begin
        #1 pd_in = 1'b1;
        wait_cycles(4);

        case_name = "release";
        release_and_wait_valid();
        wait_cycles(256);

        case_name = "high glitch while converting";
        at_low_phase();
        #50;
        raise();
        #100 pd_in = 1'b0;
        wait_cycles(VALID_EDGE + 2);
        check(valid === 1'b1, "no VALID after the glitch");
        wait_cycles(80);

        case_name = "low glitch while down";
        at_low_phase();
        raise();
        wait_cycles(3);
        at_low_phase();
        #50 pd_in = 1'b0;
        #100 pd_in = 1'b1;
        wait_cycles(5);
        check(pd === 1'b1 && rst === 1'b1 && valid === 1'b0, "outputs moved after a low glitch");

        // one rise at every count from the first edge up to VALID
        case_name = "pd_in raised during the count";
        for (int rise_at = 1; rise_at <= VALID_EDGE; rise_at++) begin
            at_low_phase();
            pd_in = 1'b0;
            wait_cycles(rise_at);
            at_low_phase();
            raise();
            wait_cycles(2);
        end
        release_and_wait_valid();
        wait_cycles(80);

        case_name = "pd_in raised after VALID";
        at_low_phase();
        raise();
        wait_cycles(6);
        release_and_wait_valid();
        wait_cycles(80);

        case_name = "clock stopped in power-down";
        at_low_phase();
        raise();
        wait_cycles(2);
        at_low_phase();
        clock_on = 1'b0;
        wait_cycles(3);
        at_low_phase();
        pd_in = 1'b0;
        wait_cycles(10);
        check(pd === 1'b1 && rst === 1'b1, "release went ahead with the clock stopped");
        at_low_phase();
        clock_on = 1'b1;
        wait_cycles(VALID_EDGE + 2);
        check(valid === 1'b1, "no VALID after the clock restarted");

        // stops in the synchroniser, in reset and in the settle count
        case_name = "clock stopped during the count";
        foreach (stops[index]) begin
            int stop_at;
            stop_at = stops[index];
            at_low_phase();
            raise();
            wait_cycles(2);
            at_low_phase();
            pd_in = 1'b0;
            wait_cycles(stop_at);
            at_low_phase();
            clock_on = 1'b0;
            wait_cycles(12);
            at_low_phase();
            clock_on = 1'b1;
            wait_cycles(VALID_EDGE + 2 - stop_at);
            check(valid === 1'b1, $sformatf("no VALID after a stop at edge %0d", stop_at));
        end

        case_name = "clock stopped after VALID";
        at_low_phase();
        clock_on = 1'b0;
        wait_cycles(10);
        at_low_phase();
        raise();
        wait_cycles(3);
        at_low_phase();
        pd_in = 1'b0;
        clock_on = 1'b1;
        wait_cycles(VALID_EDGE + 2);
        check(valid === 1'b1, "no VALID after the clock restarted");
        wait_cycles(100);

        case_name = "end";
        @(posedge ref_clk);
        close_window();
        check(checks >= MIN_CHECKS, $sformatf("only %0d checks ran", checks));
        $display("wake_tb: %0d checks over %0d cycles, dout toggled %0d times in %0d cycles with VALID high",
                 checks, cycles, all_toggles, all_valid_cycles);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(PERIOD * MAX_CYCLES);
        case_name = "watchdog";
        check(1'b0, "bench did not finish");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
