// Self-checking testbench of the fb counter and its synchroniser, against an fb that drifts against ref

`timescale 1ps / 1ps

module fb_count_tb;

    parameter int SEED = 11;

    localparam int HALF_PERIOD = 5000;
    localparam int PERIOD = 2 * HALF_PERIOD;
    localparam int SKEW = 600;
    localparam int JITTER = 350;
    localparam int STRETCH = 1000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        fb = 1'b0;
    logic [11:0] gray;
    logic [11:0] gray_skewed;
    logic [11:0] count;

    int     failures = 0;
    int     unknown_outputs = 0;
    longint cycles = 0;

    // fb model
    // Each edge is placed from a nominal time that advances by the period, plus jitter. In lock
    // the nominal edges sit on the rising ref edges.
    real    fb_period = real'(PERIOD);
    real    nominal = 2.0 * PERIOD + 2500.0;
    int     jitter = 0;
    longint fb_edges = 0;
    int     seed = SEED;

    // read-out state
    logic        checking = 1'b0;
    logic [11:0] last_count = '0;
    int          step_low = 99;
    int          step_high = 0;
    int          not_one = 0;

    fb_counter counter (.fb, .rst_n, .gray);
    count_sync sync (.clk, .rst_n, .gray(gray_skewed), .count);

    always #(HALF_PERIOD) clk = ~clk;

    // routing skew across the crossing
    // Bits reach the synchroniser up to 0.6 ns apart, so a counter that moved more than one bit
    // per step would be read between codes.
    for (genvar i = 0; i < 12; i++) begin : skew
        assign #(SKEW * ((5 * i) % 12) / 11) gray_skewed[i] = gray[i];
    end

    task automatic fail_check(input string message);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0t ps: %s", $time, message);
    endtask

    // fb edges
    initial begin
        forever begin
            real edge_time;
            edge_time = nominal + real'(jitter == 0 ? 0 : int'($urandom(seed) % (2 * jitter + 1)) - jitter);
            #(edge_time - $realtime);
            fb = 1'b1;
            if (rst_n)
                fb_edges++;
            #(fb_period / 2.0);
            fb = 1'b0;
            nominal += fb_period;
        end
    end

    // steps between falling edges
    always @(negedge clk) begin
        int step;
        #1;
        cycles++;
        if (checking) begin
            if ($isunknown(count)) begin
                unknown_outputs++;
                fail_check("count unknown");
            end else begin
                step = int'(count - last_count);
                if (step > 2048)
                    step -= 4096;
                if (step < 0)
                    fail_check($sformatf("count stepped back from %0d to %0d", last_count, count));
                else if (step > 2)
                    fail_check($sformatf("count stepped by %0d from %0d", step, last_count));
                step_low = step < step_low ? step : step_low;
                step_high = step > step_high ? step : step_high;
                if (step != 1)
                    not_one++;
            end
            last_count = count;
        end
    end

    // The count may change only just after a falling edge, so every rising edge sees it steady.
    always @(count) begin
        if (checking && (clk !== 1'b0 || ($time % PERIOD) != 0))
            fail_check($sformatf("count changed to %0d away from a falling edge", count));
    end

    task automatic reset_dut();
        @(negedge clk);
        checking = 1'b0;
        rst_n = 1'b0;
        #(HALF_PERIOD / 2);
        if ((^{gray, count}) === 1'bx) begin
            unknown_outputs++;
            fail_check("unknown output in reset");
        end else if (gray !== '0 || count !== '0)
            fail_check($sformatf("reset values gray %h count %0d", gray, count));
        @(negedge clk);
        #1;
        rst_n = 1'b1;
        last_count = count;
        checking = 1'b1;
    endtask

    // One stretch of ref cycles, with the count's gain checked against the edges the bench made.
    // The synchroniser's latency of two to three cycles enters at both ends, so we allow 3.
    task automatic run_stretch(input string name, input real period, input int jitter_ps,
                               input bit exact_steps);
        longint edges_before;
        logic [11:0] count_before;
        int gained, made;
        fb_period = period;
        jitter = jitter_ps;
        repeat (8) @(negedge clk);
        #2;
        edges_before = fb_edges;
        count_before = count;
        step_low = 99;
        step_high = 0;
        not_one = 0;
        repeat (STRETCH) @(negedge clk);
        #2;
        gained = int'(count - count_before);
        made = int'(fb_edges - edges_before);
        $display("%s: fb period %.1f ps, count gained %0d, fb edges %0d, steps %0d to %0d", name,
                 period, gained, made, step_low, step_high);
        if (gained - made > 3 || made - gained > 3)
            fail_check($sformatf("%s: count gained %0d against %0d fb edges", name, gained, made));
        if (exact_steps && not_one != 0)
            fail_check($sformatf("%s: %0d steps other than 1 in lock", name, not_one));
    endtask

    initial begin
        // reset asserted ahead of the first clock edge, as at power-up
        #1 rst_n = 1'b0;
        reset_dut();

        run_stretch("fast", 9970.0, 0, 1'b0);
        run_stretch("slow", 10030.0, 0, 1'b0);
        run_stretch("fast jittered", 9970.0, 200, 1'b0);

        // in lock, each nominal edge on a rising ref edge
        fb_period = real'(PERIOD);
        nominal = real'(PERIOD) * $ceil(($realtime + 3.0 * PERIOD) / PERIOD) + HALF_PERIOD;
        run_stretch("locked", real'(PERIOD), JITTER, 1'b1);

        // reset in mid-count, then counting again from zero
        fb_period = 9990.0;
        repeat (50) @(negedge clk);
        reset_dut();
        run_stretch("after reset", 10010.0, 0, 1'b0);

        $display("cycles = %0d", cycles);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
