// Self-checking testbench of the triangle generator, against the offset worked out from each edge's place

`timescale 1ps / 1ps

module triangle_tb;

    parameter int SEED = 5;
    parameter int NOMINAL_PERIODS = 12;
    parameter int RANDOM_CYCLES = 40000;

    localparam int HALF_PERIOD = 5000;
    localparam int NOMINAL_STEP = 1480;
    localparam int NOMINAL_HALF = 1587;

    logic        fb = 1'b0;
    logic        rst_n = 1'b1;
    logic        enable = 1'b0;
    logic [23:0] step = '0;
    logic [15:0] half = '0;
    logic [23:0] offset;
    logic        active;

    int     failures = 0;
    int     unknown_outputs = 0;
    longint cycles = 0;
    longint peak_offset = 0;
    int     period = 0;
    int     periods = 0;
    int     seed = SEED;

    // model of the period in progress
    // The offset after edge k of a period of step s and half h is s * min(k, 2h - k). We work it out
    // from k and never accumulate it, so any drift shows.
    logic   model_running = 1'b0;
    logic   model_active = 1'b0;
    longint model_place = 0;
    longint model_step = 0;
    longint model_half = 0;
    logic   checking = 1'b0;

    triangle dut (.*);

    always #(HALF_PERIOD) fb = ~fb;

    task automatic fail_check(input string message);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0t ps: %s", $time, message);
    endtask

    function automatic longint shape(input longint place, input longint s, input longint h);
        return s * (place < h ? place : 2 * h - place);
    endfunction

    function automatic longint model_offset();
        return model_running ? shape(model_place, model_step, model_half) : 0;
    endfunction

    always @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            model_running = 1'b0;
            model_active = 1'b0;
            model_place = 0;
        end else if (!model_running) begin
            if (enable && half != 0) begin
                model_running = 1'b1;
                model_active = 1'b1;
                model_place = 1;
                model_step = step;
                model_half = half;
            end else
                model_active = 1'b0;
        end else begin
            model_place++;
            if (model_place == 2 * model_half) begin
                model_running = 1'b0;
                model_active = enable;
            end
        end
    end

    // outputs against the model after every edge
    always @(negedge fb) begin
        if (checking) begin
            cycles++;
            if ((^{offset, active}) === 1'bx) begin
                unknown_outputs++;
                fail_check("unknown output");
            end else begin
                if (offset != model_offset())
                    fail_check($sformatf("offset %0d, expected %0d at edge %0d of step %0d half %0d", offset,
                                         model_offset(), model_place, model_step, model_half));
                if (active != model_active)
                    fail_check($sformatf("active %b, expected %b", active, model_active));
            end
        end
    end

    task automatic reset_dut();
        @(negedge fb);
        checking = 1'b0;
        rst_n = 1'b0;
        #(HALF_PERIOD / 2);
        if ((^{offset, active}) === 1'bx) begin
            unknown_outputs++;
            fail_check("unknown output in reset");
        end else if (offset != 0 || active)
            fail_check($sformatf("offset %0d active %b in reset", offset, active));
        @(negedge fb);
        rst_n = 1'b1;
        checking = 1'b1;
    endtask

    task automatic wait_idle(input int limit);
        int waited = 0;
        while ((active || offset != 0) && waited < limit) begin
            @(negedge fb);
            waited++;
        end
        if (active || offset != 0)
            fail_check($sformatf("not idle after %0d cycles", limit));
    endtask

    // Whole periods from idle at a fixed step and half. Each edge is checked on its own, and then the
    // peak of step * half at edge half, the zero at edge 2 * half and the symmetry.
    task automatic run_periods(input string name, input int s, input int h, input int count,
                               output longint peak, output int measured);
        longint values[$];
        int     last_zero = 0;
        peak = 0;
        measured = 0;
        @(negedge fb);
        step = 24'(s);
        half = 16'(h);
        enable = 1'b1;
        for (int k = 1; k <= 2 * h * count; k++) begin
            @(negedge fb);
            values.push_back(offset);
            if (offset != shape((k - 1) % (2 * h) + 1, s, h))
                fail_check($sformatf("%s: offset %0d at edge %0d, expected %0d", name, offset, k,
                                     shape((k - 1) % (2 * h) + 1, s, h)));
            if (!active)
                fail_check($sformatf("%s: inactive at edge %0d", name, k));
            if (offset > peak)
                peak = offset;
            if (offset == 0) begin
                if (measured != 0 && k - last_zero != measured)
                    fail_check($sformatf("%s: period %0d after one of %0d", name, k - last_zero, measured));
                measured = k - last_zero;
                last_zero = k;
                periods++;
            end
        end
        for (int k = 1; k < 2 * h; k++)
            if (values[k - 1] != values[2 * h - k - 1])
                fail_check($sformatf("%s: edge %0d at %0d and edge %0d at %0d", name, k, values[k - 1],
                                     2 * h - k, values[2 * h - k - 1]));
        if (values[h - 1] != longint'(s) * h)
            fail_check($sformatf("%s: peak %0d at edge %0d, expected %0d", name, values[h - 1], h, s * h));
        if (peak != longint'(s) * h)
            fail_check($sformatf("%s: highest offset %0d, expected %0d", name, peak, s * h));
        if (measured != 2 * h)
            fail_check($sformatf("%s: period %0d, expected %0d", name, measured, 2 * h));
        if (last_zero != 2 * h * count)
            fail_check($sformatf("%s: last zero at edge %0d, expected %0d", name, last_zero, 2 * h * count));
        $display("case %s: step %0d half %0d, peak %0d, period %0d over %0d periods", name, s, h, peak,
                 measured, count);
        enable = 1'b0;
        wait_idle(2 * h + 2);
    endtask

    // enable low for a while from edge low_at, with the period run out to its zero point
    task automatic run_enable_low(input string name, input int s, input int h, input int low_at,
                                  input int low_for);
        int    restart;
        string outcome;
        @(negedge fb);
        step = 24'(s);
        half = 16'(h);
        enable = 1'b1;
        repeat (low_at) @(negedge fb);
        enable = 1'b0;
        for (int k = low_at + 1; k <= 2 * h; k++) begin
            if (k == low_at + low_for + 1)
                enable = 1'b1;
            @(negedge fb);
            if (offset != shape(k, s, h))
                fail_check($sformatf("%s: offset %0d at edge %0d, expected %0d", name, offset, k,
                                     shape(k, s, h)));
        end
        restart = low_at + low_for < 2 * h;
        if (!restart) begin
            for (int k = 0; k < 3 * h; k++) begin
                @(negedge fb);
                if (offset != 0 || active)
                    fail_check($sformatf("%s: offset %0d active %b after the period ended", name, offset,
                                         active));
            end
        end else begin
            @(negedge fb);
            if (offset != s || !active)
                fail_check($sformatf("%s: no seamless next period, offset %0d", name, offset));
        end
        outcome = restart ? "next period followed" : "stopped at 0";
        $display("case %s: enable low at edge %0d of %0d for %0d, %s", name, low_at, 2 * h, low_for, outcome);
        enable = 1'b0;
        wait_idle(2 * h + 2);
    endtask

    // step and half changed mid-period, applied from the next period
    task automatic run_step_change(input int s, input int h, input int s_next, input int h_next,
                                   input int change_at);
        @(negedge fb);
        step = 24'(s);
        half = 16'(h);
        enable = 1'b1;
        for (int k = 1; k <= 2 * h + 2 * h_next; k++) begin
            if (k == change_at + 1) begin
                step = 24'(s_next);
                half = 16'(h_next);
            end
            @(negedge fb);
            if (k <= 2 * h && offset != shape(k, s, h))
                fail_check($sformatf("step change: offset %0d at edge %0d, expected %0d from the old step",
                                     offset, k, shape(k, s, h)));
            if (k > 2 * h && offset != shape(k - 2 * h, s_next, h_next))
                fail_check($sformatf("step change: offset %0d at edge %0d of the next period, expected %0d",
                                     offset, k - 2 * h, shape(k - 2 * h, s_next, h_next)));
        end
        $display("case step change: %0d x %0d to %0d x %0d at edge %0d", s, h, s_next, h_next, change_at);
        enable = 1'b0;
        wait_idle(2 * h_next + 2);
    endtask

    // random enable, step and half against the model alone
    task automatic run_random(input int count);
        for (int i = 0; i < count; i++) begin
            @(negedge fb);
            if ($urandom(seed) % 200 == 0)
                enable = !enable;
            if ($urandom(seed) % 50 == 0)
                step = 24'($urandom(seed) % 4000);
            if ($urandom(seed) % 50 == 0)
                half = 16'($urandom(seed) % 8 == 0 ? 0 : $urandom(seed) % 60);
        end
        enable = 1'b0;
        wait_idle(200);
    endtask

    initial begin
        longint peak;
        int     measured;

        reset_dut();

        // idle until enabled
        step = 24'(NOMINAL_STEP);
        half = 16'(NOMINAL_HALF);
        repeat (20) @(negedge fb);
        if (offset != 0 || active)
            fail_check("moves while disabled");

        // nominal, many periods
        run_periods("nominal", NOMINAL_STEP, NOMINAL_HALF, NOMINAL_PERIODS, peak_offset, period);
        run_periods("half 1", 7, 1, 5, peak, measured);
        run_periods("half 2", 9, 2, 5, peak, measured);
        run_periods("deepest", 2348810, 1, 3, peak, measured);
        run_periods("long", 1, 40000, 1, peak, measured);

        // enable low in the rise, in the fall, at the peak and on the last edge
        run_enable_low("low in the rise", 100, 50, 30, 1000);
        run_enable_low("low in the fall", 100, 50, 70, 1000);
        run_enable_low("low at the peak", 100, 50, 50, 1000);
        run_enable_low("low on the last edge", 100, 50, 99, 1);
        run_enable_low("low for a while", 100, 50, 30, 5);
        run_enable_low("low just before the last edge", 100, 50, 98, 1);

        // step and half change mid-period
        run_step_change(100, 50, 300, 20, 20);
        run_step_change(100, 50, 3, 70, 75);

        // half of 0 never starts
        @(negedge fb);
        half = 16'd0;
        step = 24'd100;
        enable = 1'b1;
        repeat (20) @(negedge fb);
        if (offset != 0 || active)
            fail_check("half of 0 started a period");
        enable = 1'b0;

        run_random(RANDOM_CYCLES);

        // reset in mid-period
        step = 24'd100;
        half = 16'd50;
        enable = 1'b1;
        repeat (30) @(negedge fb);
        if (offset != 3000)
            fail_check($sformatf("offset %0d before the reset, expected 3000", offset));
        reset_dut();
        enable = 1'b0;
        repeat (3) @(negedge fb);
        if (offset != 0 || active)
            fail_check("period went on after a reset");
        run_periods("after reset", 100, 50, 2, peak, measured);

        $display("peak_offset = %0d", peak_offset);
        $display("period = %0d", period);
        $display("periods = %0d", periods);
        $display("cycles = %0d", cycles);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
