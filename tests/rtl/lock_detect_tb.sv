// Self-checking testbench of the lock detector, against a model fb counted by the real fb counter and
// synchroniser, and a model comparator behind a gated clock

`timescale 1ps / 1ps

module lock_detect_tb;

    parameter int SEED = 9;

    localparam int HALF_PERIOD = 5000;
    localparam int PERIOD = 2 * HALF_PERIOD;
    localparam int JITTER = 350;
    localparam int DECISION_DELAY = 1500;
    localparam int WINDOW = 128;
    localparam int WINDOWS = 4;
    localparam int WATCH_PERIOD = 256;

    typedef enum {INSIDE, BELOW, ABOVE} vctrl_t;
    typedef enum {FAIR, ADVERSE} comparator_t;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        enable = 1'b0;
    logic        fb = 1'b0;
    logic [11:0] gray;
    logic [11:0] fb_count;
    logic        compare = 1'b0;
    logic        locked, lost;
    logic [1:0]  tap;
    logic        cmp_enable;

    int     failures = 0;
    int     unknown_outputs = 0;
    longint cycles = 0;
    int     lock_cycles = 0;
    int     seed = SEED;

    // fb model
    // Edges sit at a nominal time that advances by the period, plus a shift the bench ramps for a
    // slip, plus jitter. In lock the nominal edges fall on rising ref edges.
    real fb_period = real'(PERIOD);
    real nominal = real'(2 * PERIOD + HALF_PERIOD);
    real shift = 0.0;
    real ramp_step = 0.0;
    int  ramp_left = 0;

    // comparator model
    // The fair comparator gets its first decision after a tap change wrong in 5 of 8 cases, the
    // adverse one gets the first two wrong every time.
    vctrl_t      vctrl = INSIDE;
    comparator_t comparator = FAIR;
    logic        enable_latch = 1'b0;
    logic        cmp_clk;
    int          clocks_since_tap = 0;
    bit          clocked = 1'b0;
    int          clocked_since_tap = 0;
    logic [1:0]  clocked_tap;

    // watch checks
    int         burst_clocks = 0;
    logic [1:0] burst_tap;
    int         burst_since_tap = 0;
    logic [1:0] next_burst_tap = 2'b01;
    longint     last_low_burst = -1;
    int         high_tap_cycles = 0;
    int         bursts = 0;

    // lock statistics of the present case
    bit     checking = 1'b0;
    longint enable_cycle = 0;
    int     first_lock = -1;
    int     stretch = 0;
    int     longest = 0;
    int     locks = 0;
    int     losses = 0;
    int     first_loss = -1;
    logic   was_locked = 1'b0;

    fb_counter counter (.fb, .rst_n, .gray);
    count_sync sync (.clk, .rst_n, .gray, .count(fb_count));
    lock_detect dut (.*);

    always #(HALF_PERIOD) clk = ~clk;

    task automatic fail_check(input string message);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0t ps: %s", $time, message);
    endtask

    // Icarus 13's $isunknown misreads a concatenation, so the outputs are reduced first
    function automatic logic outputs_unknown();
        return (^{locked, lost, tap, cmp_enable}) === 1'bx;
    endfunction

    // fb edges
    initial begin
        forever begin
            real edge_time;
            edge_time = nominal + shift + real'(int'($urandom(seed) % (2 * JITTER + 1)) - JITTER);
            if (edge_time < $realtime + 1.0)
                edge_time = $realtime + 1.0;
            #(edge_time - $realtime);
            fb = 1'b1;
            fb <= #(4000) 1'b0;
            nominal += fb_period;
            if (ramp_left > 0) begin
                shift += ramp_step;
                ramp_left--;
            end
        end
    end

    // clock gate of the top, a latch open while clk is low
    always @(clk or cmp_enable)
        if (!clk)
            enable_latch = cmp_enable;

    assign cmp_clk = clk & enable_latch;

    // comparator
    always @(tap)
        clocks_since_tap = 0;

    always @(posedge cmp_clk) begin
        logic decision;
        clocks_since_tap++;
        case (tap)
            2'b01:   decision = vctrl != BELOW;
            2'b10:   decision = vctrl == ABOVE;
            default: decision = 1'b0;
        endcase
        if (comparator == ADVERSE && clocks_since_tap <= 2)
            decision = ~decision;
        else if (comparator == FAIR && clocks_since_tap == 1 && $urandom(seed) % 8 < 5)
            decision = ~decision;
        clocked = 1'b1;
        clocked_since_tap = clocks_since_tap;
        clocked_tap = tap;
        compare <= #(DECISION_DELAY) decision;
    end

    // comparator bursts, just after each rising edge
    // A burst is three comparator clocks on one tap, the last of them at least the third since the
    // tap changed, because that one's decision is read. Bursts alternate between the low and high
    // taps, and each low one opens a watch period after the last. A loss or a disable may cut a
    // burst short, and its decision is then never read.
    always @(posedge clk) begin
        #1;
        cycles++;
        if (clocked) begin
            if (burst_clocks == 0)
                burst_tap = clocked_tap;
            else if (clocked_tap !== burst_tap)
                fail_check("tap changed within a comparator burst");
            burst_clocks++;
            burst_since_tap = clocked_since_tap;
            clocked = 1'b0;
        end else if (burst_clocks > 0 && burst_clocks < 3 && !locked)
            burst_clocks = 0;
        else if (burst_clocks > 0) begin
            bursts++;
            if (burst_clocks != 3)
                fail_check($sformatf("comparator burst of %0d clocks", burst_clocks));
            if (burst_since_tap < 3)
                fail_check($sformatf("decision read %0d clocks after its tap change", burst_since_tap));
            if (burst_tap !== next_burst_tap)
                fail_check($sformatf("burst on tap %b, expected %b", burst_tap, next_burst_tap));
            if (burst_tap === 2'b01) begin
                if (last_low_burst >= 0 && cycles - last_low_burst != WATCH_PERIOD)
                    fail_check($sformatf("watch after %0d cycles", cycles - last_low_burst));
                last_low_burst = cycles;
            end
            next_burst_tap = burst_tap === 2'b01 ? 2'b10 : 2'b01;
            burst_clocks = 0;
        end
        if (!locked && burst_clocks == 0) begin
            next_burst_tap = 2'b01;
            last_low_burst = -1;
        end
    end

    // rules that hold on every clock, and the case's statistics
    always @(negedge clk) begin
        if (checking) begin
            if (outputs_unknown()) begin
                unknown_outputs++;
                fail_check("unknown output");
            end
            if ((^fb_count) === 1'bx)
                fail_check("fb count unknown");
            if (cmp_enable && !locked)
                fail_check("cmp_enable high out of lock");
            if (!locked && tap !== 2'b01)
                fail_check($sformatf("tap %b out of lock", tap));
            high_tap_cycles = tap === 2'b10 ? high_tap_cycles + 1 : 0;
            if (high_tap_cycles > 4)
                fail_check("high tap held beyond its check");
            if (lost && (locked || !was_locked))
                fail_check("lost without a fall of locked");
            if (was_locked && !locked && enable && rst_n && !lost)
                fail_check("locked fell without lost");

            if (locked) begin
                stretch++;
                longest = stretch > longest ? stretch : longest;
                if (!was_locked) begin
                    locks++;
                    if (first_lock < 0)
                        first_lock = int'(cycles - enable_cycle);
                end
            end else
                stretch = 0;
            if (lost) begin
                losses++;
                if (first_loss < 0)
                    first_loss = int'(cycles);
            end
            was_locked = locked;
        end
    end

    task automatic reset_dut();
        @(negedge clk);
        checking = 1'b0;
        rst_n = 1'b0;
        #(HALF_PERIOD / 2);
        if (outputs_unknown()) begin
            unknown_outputs++;
            fail_check("unknown output in reset");
        end else if ({locked, lost, tap, cmp_enable} !== {1'b0, 1'b0, 2'b01, 1'b0})
            fail_check($sformatf("reset values locked %b lost %b tap %b cmp_enable %b", locked, lost, tap,
                                 cmp_enable));
        @(negedge clk);
        rst_n = 1'b1;
        was_locked = 1'b0;
        checking = 1'b1;
    endtask

    // fb back on the rising ref edges, from a few cycles ahead
    task automatic align_fb(input real error);
        fb_period = real'(PERIOD) / (1.0 + error);
        shift = 0.0;
        ramp_left = 0;
        nominal = real'(PERIOD) * $ceil(($realtime + 3.0 * PERIOD) / PERIOD) + HALF_PERIOD;
    endtask

    // a case from disabled, with fb at a frequency error and its statistics cleared
    task automatic begin_case(input real error, input comparator_t kind);
        @(negedge clk);
        enable = 1'b0;
        vctrl = INSIDE;
        comparator = kind;
        align_fb(error);
        repeat (10) @(negedge clk);
        if (locked || lost || cmp_enable || tap !== 2'b01)
            fail_check("state kept while disabled");
        first_lock = -1;
        first_loss = -1;
        stretch = 0;
        longest = 0;
        locks = 0;
        losses = 0;
        bursts = 0;
        enable = 1'b1;
        enable_cycle = cycles;
    endtask

    task automatic run_locked(input string name, input comparator_t kind, input int length);
        begin_case(0.0, kind);
        repeat (length) @(negedge clk);
        $display("%s: locked after %0d cycles, %0d watches, %0d losses", name, first_lock, bursts / 2,
                 losses);
        if (first_lock != WINDOWS * WINDOW)
            fail_check($sformatf("%s: locked after %0d cycles, expected %0d", name, first_lock,
                                 WINDOWS * WINDOW));
        if (losses != 0 || !locked)
            fail_check($sformatf("%s: %0d losses in lock", name, losses));
        if (lock_cycles == 0)
            lock_cycles = first_lock;
    endtask

    // A measured slip lies within one count of the true one, so a true slip of 3 counts, reached
    // after 3 / error cycles, must have ended the lock.
    task automatic run_error(input string name, input real error, input int length, input bit may_lock);
        int bound;
        begin_case(error, FAIR);
        repeat (length) @(negedge clk);
        bound = int'($ceil(3.0 / (error < 0.0 ? -error : error))) + 4;
        $display("%s: %0d locks, longest %0d cycles, bound %0d, %0d losses", name, locks, longest,
                 may_lock ? bound : 0, losses);
        if (!may_lock && locks != 0)
            fail_check($sformatf("%s: locked %0d times", name, locks));
        if (longest > bound)
            fail_check($sformatf("%s: locked for %0d cycles", name, longest));
    endtask

    // a locked fb whose phase walks by whole periods, positive counts with fb ahead
    task automatic run_slip(input string name, input int counts, input int want_losses);
        begin_case(0.0, FAIR);
        repeat (WINDOWS * WINDOW + 300) @(negedge clk);
        ramp_step = -real'(counts * PERIOD) / 100.0;
        ramp_left = 100;
        repeat (1500) @(negedge clk);
        $display("%s: %0d losses, locked at the end %b", name, losses, locked);
        if (losses != want_losses)
            fail_check($sformatf("%s: %0d losses, expected %0d", name, losses, want_losses));
        if (!locked)
            fail_check($sformatf("%s: not locked again", name));
    endtask

    // vctrl leaves the window some way into a watch period
    task automatic run_window(input string name, input vctrl_t level, input int delay);
        longint left_at;
        begin_case(0.0, ADVERSE);
        repeat (WINDOWS * WINDOW + delay) @(negedge clk);
        vctrl = level;
        left_at = cycles;
        repeat (WATCH_PERIOD + 40) @(negedge clk);
        vctrl = INSIDE;
        $display("%s: lost %0d cycles after vctrl left", name, first_loss < 0 ? -1 : first_loss - left_at);
        if (first_loss < 0 || first_loss - left_at > WATCH_PERIOD + 4)
            fail_check($sformatf("%s: loss missing or late", name));
        if (losses != 1)
            fail_check($sformatf("%s: %0d losses, expected 1", name, losses));
    endtask

    initial begin
        // reset asserted ahead of the first clock edge, as at power-up
        #1 rst_n = 1'b0;
        reset_dut();
        repeat (3) @(negedge clk);

        run_locked("locked", FAIR, 3000);
        run_locked("locked, adverse comparator", ADVERSE, 3000);

        run_error("fast 0.5 %", 0.005, 3000, 1'b1);
        run_error("slow 0.39 %", -0.0039, 3000, 1'b1);
        run_error("fast 0.1 %", 0.001, 8000, 1'b1);
        run_error("slow 0.1 %", -0.001, 8000, 1'b1);
        run_error("fast 1.2 %", 0.012, 2000, 1'b0);
        run_error("slow 1.2 %", -0.012, 2000, 1'b0);

        run_slip("ahead by one", 1, 0);
        run_slip("behind by one", -1, 0);
        run_slip("ahead by two", 2, 1);
        run_slip("behind by two", -2, 1);

        run_window("below vlow", BELOW, 100);
        run_window("above vhigh", ABOVE, 250);
        run_window("below vlow in a watch", BELOW, 248);

        // enable low in mid-burst clears everything at once
        begin_case(0.0, FAIR);
        for (int i = 0; i < 2000 && !cmp_enable; i++)
            @(negedge clk);
        if (!cmp_enable)
            fail_check("no watch to disable");
        enable = 1'b0;
        @(negedge clk);
        if (locked || lost || cmp_enable || tap !== 2'b01)
            fail_check("enable low did not clear the detector");

        // reset in lock, then a lock again
        begin_case(0.0, FAIR);
        repeat (WINDOWS * WINDOW + 20) @(negedge clk);
        reset_dut();
        run_locked("after reset", FAIR, 1000);

        $display("lock_cycles = %0d", lock_cycles);
        $display("cycles = %0d", cycles);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
