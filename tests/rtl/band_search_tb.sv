// Self-checking testbench of the band search, against a model oscillator counted by the real fb
// counter and synchroniser

`timescale 1ps / 1ps

module band_search_tb;

    parameter int SEED = 5;
    parameter int SWEEP_POINTS = 123;

    localparam int  HALF_PERIOD = 5000;
    localparam real PERIOD = 10000.0;
    localparam real BAND_STEP = 1.011;
    localparam int  SETTLE_CYCLES = 16;
    localparam int  SHORT_WINDOW = 128;
    localparam int  HALF_WINDOW = 256;
    localparam int  LONG_WINDOW = 512;
    localparam int  TWO_LONG_CYCLES = 3 * (SETTLE_CYCLES + SHORT_WINDOW) + 2 * (SETTLE_CYCLES + LONG_WINDOW) + 1;
    localparam int  WITH_HALF_CYCLES = TWO_LONG_CYCLES + SETTLE_CYCLES + HALF_WINDOW;
    localparam real TARGET = 512.0;
    localparam real ONE = 16777216.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic        fb = 1'b0;
    logic [11:0] gray;
    logic [11:0] fb_count;
    logic [3:0]  band;
    logic        busy, done, fail;

    int     failures = 0;
    int     unknown_outputs = 0;
    longint cycles = 0;
    int     search_cycles = 0;
    int     last_took = 0;
    int     sweep_off_nearest = 0;
    real    sweep_worst_excess = 0.0;
    int     seed = SEED;

    // oscillator model
    // Band code c runs fb at the reference times 1.011^(position - c), so the target sits at band
    // position and code 0 is the fastest. At every band change we place fb's edges so that one
    // falls phase_offset after the rising ref edge that opens the next window.
    real position = 7.0;
    real drift_position = 0.0;
    bit  drifting = 1'b0;
    real phase_offset = 0.0;
    real fb_period = PERIOD;
    real next_rise = PERIOD;

    // trial segments of the present search
    bit         checking = 1'b0;
    bit         segment_open = 1'b0;
    logic [3:0] segment_band;
    int         segment_length = 0;
    int         segment_count = 0;
    int         segment_lengths[8];
    logic [3:0] segment_bands[8];
    logic [3:0] last_band = 4'd8;
    logic       last_busy = 1'b0;

    fb_counter counter (.fb, .rst_n, .gray);
    count_sync sync (.clk, .rst_n, .gray, .count(fb_count));
    band_search dut (.*);

    always #(HALF_PERIOD) clk = ~clk;

    task automatic fail_check(input string message);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0t ps: %s", $time, message);
    endtask

    // Icarus 13's $isunknown misreads a concatenation, so the outputs are reduced first
    function automatic logic outputs_unknown();
        return (^{band, busy, done, fail}) === 1'bx;
    endfunction

    function automatic real ratio_of(input int code);
        return $pow(BAND_STEP, position - real'(code));
    endfunction

    function automatic real distance_of(input int code);
        real count;
        count = TARGET * ratio_of(code);
        return count > TARGET ? count - TARGET : TARGET - count;
    endfunction

    // fb edges
    initial begin
        forever begin
            #(next_rise - $realtime);
            if ($realtime >= next_rise - 0.5) begin
                fb = 1'b1;
                fb <= #(fb_period / 2.0) 1'b0;
                next_rise += fb_period;
            end
        end
    end

    // The pending edge is never moved earlier, so the edge process above always wakes in time.
    task automatic retune(input real edge_time);
        real window_open;
        fb_period = PERIOD / ratio_of(int'(band));
        window_open = edge_time + SETTLE_CYCLES * PERIOD + phase_offset;
        next_rise = window_open - fb_period * $floor((window_open - next_rise) / fb_period);
    endtask

    // segments, drift and fb's phase, just after each rising edge
    always @(posedge clk) begin
        real edge_time;
        logic starting;
        edge_time = $realtime;
        starting = start;
        #1;
        cycles++;
        if (starting) begin
            segment_open = 1'b0;
            segment_count = 0;
        end
        if (segment_open) begin
            segment_length++;
            if (!busy || band !== segment_band) begin
                if (segment_count < 8) begin
                    segment_lengths[segment_count] = segment_length;
                    segment_bands[segment_count] = segment_band;
                end
                segment_count++;
                segment_open = 1'b0;
            end
        end
        if (busy && !segment_open) begin
            segment_open = 1'b1;
            segment_band = band;
            segment_length = 0;
            if (drifting && segment_count == 4)
                position = drift_position;
        end
        if (band !== last_band || (busy && !last_busy))
            retune(edge_time);
        last_band = band;
        last_busy = busy;
    end

    // rules that hold on every clock
    always @(negedge clk) begin
        if (checking) begin
            if (outputs_unknown()) begin
                unknown_outputs++;
                fail_check("unknown output");
            end
            if ((^fb_count) === 1'bx)
                fail_check("fb count unknown");
            if (busy && done)
                fail_check("busy and done together");
            if (fail && !done)
                fail_check("fail without done");
        end
    end

    task automatic reset_dut();
        @(negedge clk);
        rst_n = 1'b0;
        #(HALF_PERIOD / 2);
        if (outputs_unknown()) begin
            unknown_outputs++;
            fail_check("unknown output in reset");
        end else if ({band, busy, done, fail} !== {4'd8, 3'b000})
            fail_check($sformatf("reset values band %0d busy %b done %b fail %b", band, busy, done, fail));
        @(negedge clk);
        rst_n = 1'b1;
        checking = 1'b1;
    endtask

    task automatic pulse_start();
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        if (!busy || done || fail || band != 4'd8)
            fail_check($sformatf("after start busy %b done %b fail %b band %0d, expected 1 0 0 8", busy, done,
                                 fail, band));
    endtask

    // the band the search should keep, and whether the case leaves room for one answer
    task automatic expect_band(output int nearest, output logic want_fail,
                               output bit clear);
        real best, second;
        best = 1.0e9;
        second = 1.0e9;
        nearest = 0;
        for (int code = 0; code < 16; code++) begin
            if (distance_of(code) < best) begin
                second = best;
                best = distance_of(code);
                nearest = code;
            end else if (distance_of(code) < second)
                second = distance_of(code);
        end
        want_fail = best > 4.0;
        // Each long count lies within one of its true value, so two codes whose distances differ
        // by less than 2 counts, or a distance within 1 count of the limit, allow either answer.
        clear = second - best >= 2.0 && (best < 3.0 || best > 5.0);
    endtask

    // one search to its end, returning the kept band
    task automatic search(input string name, output int kept, output int took);
        took = 0;
        pulse_start();
        took = 1;
        while (!done && took < 4000) begin
            @(negedge clk);
            took++;
        end
        kept = int'(band);
        if (!done) begin
            fail_check($sformatf("%s: no done after %0d cycles", name, took));
            return;
        end
        search_cycles = took > search_cycles ? took : search_cycles;

        // trial windows from the band's changes
        // Three short trials and one or two long counts come first, and only a sixth code takes the
        // half window.
        if (segment_count < 4 || segment_count > 6)
            fail_check($sformatf("%s: %0d trial codes, expected 4 to 6", name, segment_count));
        for (int i = 0; i < segment_count && i < 8; i++) begin
            int want;
            want = SETTLE_CYCLES + (i < 3 ? SHORT_WINDOW : i == 5 ? HALF_WINDOW : LONG_WINDOW);
            if (segment_lengths[i] != want)
                fail_check($sformatf("%s: trial %0d held %0d cycles, expected %0d", name, i,
                                     segment_lengths[i], want));
        end

        // no code counted twice after the short trials
        for (int i = 3; i < segment_count && i < 8; i++)
            for (int j = 3; j < i; j++)
                if (segment_bands[i] == segment_bands[j])
                    fail_check($sformatf("%s: band %0d counted twice after the short trials", name,
                                         segment_bands[i]));

        // result held
        repeat (5) @(negedge clk);
        if (!done || busy || int'(band) != kept)
            fail_check($sformatf("%s: result not held", name));
    endtask

    task automatic run_case_at(input string name, input real word, input real target_position,
                               input real phase, input logic table_fail);
        int   kept, took, nearest;
        logic want_fail;
        bit   clear;
        longint word_lsb, centre_lsb;
        real  centre;

        position = target_position;
        phase_offset = phase;
        word_lsb = longint'(word * ONE);
        centre_lsb = word_lsb - ((word_lsb * 10486) >>> 22);
        centre = real'(centre_lsb) / ONE;

        search(name, kept, took);
        last_took = took;
        expect_band(nearest, want_fail, clear);
        if (!clear || want_fail != table_fail)
            fail_check($sformatf("%s: the case itself is unclear or its fail flag is wrong", name));
        $display("%s: word %.1f centre %.5f target %.2f, phase %.0f ps kept %0d (%.4f GHz) fail %b in %0d cycles",
                 name, word, centre, target_position, phase, kept, 0.1 * centre * ratio_of(kept), fail, took);
        if (kept != nearest)
            fail_check($sformatf("%s: kept band %0d, nearest %0d", name, kept, nearest));
        if (fail !== want_fail)
            fail_check($sformatf("%s: fail %b, expected %b", name, fail, want_fail));
    endtask

    task automatic run_case(input string name, input real word, input real target_position,
                            input bit half_phase, input logic table_fail);
        run_case_at(name, word, target_position, half_phase ? HALF_PERIOD : 0.0, table_fail);
    endtask

    task automatic expect_cycles(input string name, input int want);
        if (last_took != want)
            fail_check($sformatf("%s: search took %0d cycles, expected %0d", name, last_took, want));
    endtask

    // Sweep over the bank at random fb phases. Each long count lies within one of its true value, so
    // where two codes' distances differ by less than 2 counts the search may keep the farther one;
    // we print how often and by how many counts at worst.
    task automatic run_sweep();
        int kept, took, nearest;
        logic want_fail;
        bit clear;
        real kept_distance;
        for (int i = 0; i < SWEEP_POINTS; i++) begin
            position = -0.45 + 15.9 * i / (SWEEP_POINTS - 1);
            phase_offset = real'($urandom(seed) % int'(PERIOD));
            expect_band(nearest, want_fail, clear);
            search($sformatf("sweep at %.2f", position), kept, took);
            kept_distance = distance_of(kept);
            if (kept - nearest > 1 || nearest - kept > 1)
                fail_check($sformatf("sweep at %.2f: kept band %0d, nearest %0d", position, kept, nearest));
            if (kept_distance - distance_of(nearest) > sweep_worst_excess)
                sweep_worst_excess = kept_distance - distance_of(nearest);
            if (kept != nearest) begin
                sweep_off_nearest++;
                $display("sweep at %.2f: kept band %0d at %.2f counts, nearest %0d at %.2f", position, kept,
                         kept_distance, nearest, distance_of(nearest));
            end
            if ((kept_distance < 3.0 && fail) || (kept_distance > 5.0 && !fail))
                fail_check($sformatf("sweep at %.2f: fail %b with band %0d %.2f counts off", position, fail,
                                     kept, kept_distance));
        end
    endtask

    initial begin
        // reset asserted ahead of the first clock edge, as at power-up
        #1 rst_n = 1'b0;
        reset_dut();
        repeat (3) @(negedge clk);

        // band middles
        run_case("middle 28.0", 28.0, 6.0, 1'b0, 1'b0);
        run_case("middle 28.0 half", 28.0, 6.0, 1'b1, 1'b0);
        run_case("middle 27.3", 27.3, 9.0, 1'b1, 1'b0);
        run_case("middle 28.7", 28.7, 5.0, 1'b0, 1'b0);

        // near band edges, both sides
        run_case("edge 28.0 below", 28.0, 7.3, 1'b0, 1'b0);
        run_case("edge 28.0 above", 28.0, 7.7, 1'b1, 1'b0);
        run_case("edge 27.3 below", 27.3, 11.3, 1'b1, 1'b0);
        run_case("edge 27.3 above", 27.3, 11.7, 1'b0, 1'b0);
        run_case("edge 28.7 below", 28.7, 2.3, 1'b1, 1'b0);
        run_case("edge 28.7 above", 28.7, 2.8, 1'b0, 1'b0);
        run_case("edge of band 0", 28.0, 0.3, 1'b1, 1'b0);
        run_case("edge of band 15", 28.0, 14.8, 1'b0, 1'b0);
        run_case("just beyond band 0", 28.7, -0.4, 1'b0, 1'b0);
        run_case("just beyond band 15", 27.3, 15.4, 1'b1, 1'b0);

        // beyond the bank
        run_case("beyond band 0", 28.7, -2.0, 1'b0, 1'b1);
        run_case("beyond band 0 half", 28.7, -1.2, 1'b1, 1'b1);
        run_case("beyond band 15", 27.3, 17.0, 1'b1, 1'b1);
        run_case("beyond band 15 near", 27.3, 16.2, 1'b0, 1'b1);

        // neighbour nearer than the search's code
        run_case("neighbour above", 28.0, 3.7, 1'b0, 1'b0);
        run_case("neighbour above half", 28.0, 9.75, 1'b1, 1'b0);

        // The trial of code 10 reads slow over its short window while 0.68 steps fast, so the
        // neighbour above the last trial reads fast too and the half window finds code 11 nearer.
        run_case_at("beyond a short trial read slow", 28.0, 10.68, 4500.0, 1'b0);
        expect_cycles("beyond a short trial read slow", WITH_HALF_CYCLES);

        // The oscillator slows by 1.5 steps after the binary search, so the chosen code now runs
        // slow and its lower neighbour is the nearer.
        drift_position = 5.3;
        drifting = 1'b1;
        run_case("drift to lower neighbour", 28.0, 6.8, 1'b0, 1'b0);
        expect_cycles("drift to lower neighbour", WITH_HALF_CYCLES);
        if (position != drift_position)
            fail_check("drift case ended before its drift");

        // a slowing of 1.1 steps, after which the chosen code reads slow but is still the nearer
        drift_position = 5.7;
        run_case("drift, chosen kept", 28.0, 6.8, 1'b1, 1'b0);
        expect_cycles("drift, chosen kept", WITH_HALF_CYCLES);
        if (position != drift_position)
            fail_check("drift case ended before its drift");

        // The oscillator speeds up by half a step instead, so the chosen code reads fast and the
        // last trial's code, counted before the drift, is kept as the nearer.
        drift_position = 7.3;
        run_case("drift the other way", 28.0, 6.8, 1'b0, 1'b0);
        expect_cycles("drift the other way", TWO_LONG_CYCLES);
        drifting = 1'b0;
        if (position != drift_position)
            fail_check("drift case ended before its drift");

        // start again in mid-search
        position = 10.2;
        phase_offset = 0.0;
        pulse_start();
        repeat (300) @(negedge clk);
        run_case("restarted", 28.0, 4.2, 1'b1, 1'b0);

        // reset in mid-search, then a whole search
        pulse_start();
        repeat (200) @(negedge clk);
        reset_dut();
        repeat (3) @(negedge clk);
        if (busy || done || fail || band != 4'd8)
            fail_check("search went on after a reset");
        run_case("after reset", 28.0, 12.2, 1'b0, 1'b0);

        run_sweep();

        $display("sweep_off_nearest = %0d", sweep_off_nearest);
        $display("sweep_worst_excess = %.2f", sweep_worst_excess);
        $display("search_cycles = %0d", search_cycles);
        $display("cycles = %0d", cycles);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
