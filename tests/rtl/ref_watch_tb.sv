// Self-checking testbench of the reference watchdog: fb at several phases against ref, ref stopped and back

`timescale 1ps / 1ps

module ref_watch_tb;

    parameter int SEED = 3;

    localparam int REF_HALF = 5000;

    logic ref_clk = 1'b0;
    logic fb = 1'b0;
    logic ref_rst_n = 1'b1;
    logic fb_rst_n = 1'b1;
    logic missing, returned;

    int failures = 0;
    int unknown_outputs = 0;
    int false_stops = 0;
    int stops_seen = 0;
    int returns = 0;
    int seed = SEED;

    // clock controls
    logic ref_running = 1'b1;
    logic fb_running = 1'b1;
    int   fb_period = 10000;
    int   fb_phase = 0;
    int   fb_wander = 0;
    int   fb_edges = 0;

    ref_watch dut (.*);

    task automatic fail_check(input string message);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0t ps: %s", $time, message);
    endtask

    // reference, stopped low
    initial begin
        forever begin
            #(REF_HALF);
            if (ref_running || ref_clk)
                ref_clk = !ref_clk;
        end
    end

    // fb edges at fb_phase after a reference edge, wandering by up to fb_wander each
    initial begin
        #(fb_phase + 10000);
        forever begin
            if (fb_running) begin
                fb = 1'b1;
                fb_edges++;
                fb <= #(3000) 1'b0;
            end
            #(fb_period + (fb_wander > 0 ? int'($urandom(seed) % (2 * fb_wander + 1)) - fb_wander : 0));
        end
    end

    always @(posedge ref_clk)
        if (returned === 1'b1)
            returns++;

    // a bench that hangs fails
    initial begin
        #(1000000000);
        fail_check("time-out");
        $display("failures = %0d", failures);
        $finish;
    end

    always @(posedge fb) begin
        #1;
        if ($isunknown(missing) || $isunknown(returned)) begin
            unknown_outputs++;
            fail_check("unknown output");
        end
    end

    // fb runs for the given edges at a phase and period; missing must stay low
    task automatic run_phase(input string name, input int phase, input int period, input int wander,
                             input int edges);
        int start;
        fb_running = 1'b0;
        #(20000);
        @(posedge ref_clk);
        fb_period = period;
        fb_wander = wander;
        #(phase);
        fb_running = 1'b1;
        start = fb_edges;
        while (fb_edges - start < edges) begin
            @(posedge fb);
            #1;
            if (missing) begin
                false_stops++;
                fail_check($sformatf("%s: missing with the reference running", name));
                fork
                    @(negedge missing);
                    #(100000);
                join_any
                disable fork;
            end
        end
    endtask

    // ref stops for stop_ps; missing must rise within 16 to 19 fb edges of the last ref edge, and
    // returned pulse once after ref runs again
    task automatic stop_reference(input string name, input int stop_ps);
        int edges_at_stop, rise_edges, returns_before;
        returns_before = returns;
        @(negedge ref_clk);
        ref_running = 1'b0;
        edges_at_stop = fb_edges;
        fork
            begin
                @(posedge missing);
                rise_edges = fb_edges - edges_at_stop;
            end
            #(stop_ps);
        join_any
        disable fork;
        if (!missing)
            fail_check($sformatf("%s: missing not set in %0d ps", name, stop_ps));
        else if (rise_edges < 16 || rise_edges > 19)
            fail_check($sformatf("%s: missing after %0d fb edges, expected 16 to 19", name, rise_edges));
        else
            stops_seen++;
        #(stop_ps - 20 * fb_period > 0 ? stop_ps - 20 * fb_period : 0);
        if (returns != returns_before)
            fail_check($sformatf("%s: returned while the reference was stopped", name));
        ref_running = 1'b1;
        repeat (6) @(posedge fb);
        #1;
        if (missing)
            fail_check($sformatf("%s: missing 6 fb edges after the reference came back", name));
        repeat (4) @(posedge ref_clk);
        #1;
        if (returns - returns_before != 1)
            fail_check($sformatf("%s: %0d returned pulses, expected 1", name, returns - returns_before));
    endtask

    initial begin
        // reset asserted ahead of the first clock edge, as at power-up
        #1;
        ref_rst_n = 1'b0;
        fb_rst_n = 1'b0;
        #(2500);
        if ($isunknown(missing) || $isunknown(returned) || missing || returned)
            fail_check("outputs in reset");
        ref_rst_n = 1'b1;
        fb_rst_n = 1'b1;

        // lock at an integer word: fb edges at 0, +-0.2 ns and 5 ns from ref
        run_phase("in phase", 0, 10000, 0, 3000);
        run_phase("0.2 ns late", 200, 10000, 0, 3000);
        run_phase("0.2 ns early", 9800, 10000, 0, 3000);
        run_phase("5 ns", 5000, 10000, 0, 3000);
        run_phase("in phase, wandering", 0, 10000, 3, 3000);

        // search: fb 15 % off either way, and a fractional pattern of 26 to 30 periods
        run_phase("15 % fast", 0, 8700, 0, 2000);
        run_phase("15 % slow", 0, 11500, 0, 2000);
        run_phase("pattern", 0, 10000, 700, 3000);

        // stops of the reference, at two fb phases
        run_phase("before stop", 0, 10000, 0, 100);
        stop_reference("stop in phase", 2000000);
        run_phase("before stop", 5000, 10000, 0, 100);
        stop_reference("stop at 5 ns", 2000000);

        // fb held by the divider's sync, ref running: no stop and no return
        fb_running = 1'b0;
        #(1000000);
        if (missing || returns != 2)
            fail_check("a held fb set missing or returned");
        fb_running = 1'b1;
        run_phase("after the hold", 0, 10000, 0, 100);

        // reset while missing
        @(negedge ref_clk);
        ref_running = 1'b0;
        #(400000);
        ref_rst_n = 1'b0;
        fb_rst_n = 1'b0;
        #1;
        if (missing || returned)
            fail_check("missing or returned through reset");
        ref_running = 1'b1;
        #(20000);
        ref_rst_n = 1'b1;
        fb_rst_n = 1'b1;
        run_phase("after the reset", 0, 10000, 0, 100);

        $display("false_stops = %0d", false_stops);
        $display("stops_seen = %0d", stops_seen);
        $display("returns = %0d", returns);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
