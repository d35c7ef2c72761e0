// Self-checking testbench of the start-up sequencer, against models of the trim, search and lock detector

`timescale 1ps / 1ps

module sequencer_tb;

    parameter int BIAS_CYCLES = 300;
    parameter int SYNC_CYCLES = 4;
    parameter int ACQUIRE_CYCLES = 200;
    parameter int LOSS_SPAN = 1000;

    localparam int HALF_PERIOD = 5000;
    localparam int TRIM_LATENCY = 40;
    localparam int SEARCH_LATENCY = 60;
    localparam int LOCK_LATENCY = 25;

    localparam logic [2:0] BIAS = 3'd0;
    localparam logic [2:0] TRIM = 3'd1;
    localparam logic [2:0] SEARCH = 3'd2;
    localparam logic [2:0] ACQUIRE = 3'd3;
    localparam logic [2:0] LOCKED = 3'd4;
    localparam logic [2:0] FAILED = 3'd7;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       changed = 1'b0;
    logic       override_en = 1'b0;
    logic       trim_done, trim_fail, search_done, search_fail, locked;
    logic       lost = 1'b0;
    logic       ref_lost = 1'b0;
    logic       bias_en, pump_en, preset, divider_sync, out_en, trim_start, search_start;
    logic       lock_enable, centre, lock_fail;
    logic [2:0] state;

    int failures = 0;
    int unknown_outputs = 0;

    // model controls and counts
    logic trim_will_fail = 1'b0;
    logic search_will_fail = 1'b0;
    logic lock_allowed = 1'b1;
    logic locked_forced = 1'b0;
    int   trim_left = 0;
    int   search_left = 0;
    int   lock_count = 0;
    int   trim_runs = 0;
    int   search_runs = 0;

    // monitor state
    logic       checking = 1'b0;
    int         edges = 0;
    logic       seen_changed, seen_lost, seen_locked, seen_ref_lost;
    logic       seen_trim_done, seen_trim_fail, seen_search_done, seen_search_fail;
    logic [2:0] last_state;
    logic       last_pump, last_preset, last_sync, last_trim_start, last_search_start;
    int         samples;
    int         durations[8];
    int         trim_pulses;
    int         search_restarts = 0;
    int         sync_pulses = 0;
    int         sync_run;
    int         since_release;
    int         first_lock;
    int         acquire_cycles;
    logic       last_lock_fail;
    time        last_edge_time = 0;

    // what the sequence must remember
    logic       trimmed;
    logic       changed_in_trim;
    logic       after_trim;
    logic       acquire_timed_out;
    longint     loss_times[$];

    sequencer #(.BIAS_CYCLES(BIAS_CYCLES), .SYNC_CYCLES(SYNC_CYCLES), .ACQUIRE_CYCLES(ACQUIRE_CYCLES),
                .LOSS_SPAN(LOSS_SPAN)) dut (.*);

    always #(HALF_PERIOD) clk = ~clk;

    task automatic fail_check(input string message);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0t ps: %s", $time, message);
    endtask

    // trim and search models
    // Each holds done as a level, clears it on the clock that takes its start and sets it with the
    // result a fixed number of clocks later, as the trim block does. A start in mid-run restarts it.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim_done <= 1'b0;
            trim_fail <= 1'b0;
            trim_left = 0;
        end else if (trim_start) begin
            trim_done <= 1'b0;
            trim_fail <= 1'b0;
            trim_left = TRIM_LATENCY;
            trim_runs++;
        end else if (trim_left > 0) begin
            trim_left--;
            if (trim_left == 0) begin
                trim_done <= 1'b1;
                trim_fail <= trim_will_fail;
            end
        end
    end

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            search_done <= 1'b0;
            search_fail <= 1'b0;
            search_left = 0;
        end else if (search_start) begin
            search_done <= 1'b0;
            search_fail <= 1'b0;
            search_left = SEARCH_LATENCY;
            search_runs++;
        end else if (search_left > 0) begin
            search_left--;
            if (search_left == 0) begin
                search_done <= 1'b1;
                search_fail <= search_will_fail;
            end
        end
    end

    // lock detector model
    // locked_forced stands for a detector that is slow to clear, so locked may be high before the
    // pump runs.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            locked <= 1'b0;
            lock_count = 0;
        end else begin
            if (!lock_enable || !lock_allowed)
                lock_count = 0;
            else if (lock_count < LOCK_LATENCY)
                lock_count++;
            locked <= locked_forced || lock_count == LOCK_LATENCY;
        end
    end

    // inputs as the last rising edge saw them
    always @(posedge clk) begin
        last_edge_time = $time;
        if (checking)
            edges++;
        seen_changed = changed;
        seen_lost = lost;
        seen_ref_lost = ref_lost;
        seen_locked = locked;
        seen_trim_done = trim_done;
        seen_trim_fail = trim_fail;
        seen_search_done = search_done;
        seen_search_fail = search_fail;
    end

    // the chain's sync moves only on a rising ref edge
    always @(divider_sync) begin
        if (checking && rst_n && $time != last_edge_time)
            fail_check("divider_sync moved away from a rising edge");
    end

    // Icarus 13's $isunknown misreads a concatenation, so the outputs are reduced first
    function automatic logic outputs_unknown();
        return (^{bias_en, pump_en, preset, divider_sync, out_en, trim_start, search_start, lock_enable,
                  centre, lock_fail, state}) === 1'bx;
    endfunction

    function automatic string levels();
        return $sformatf("state %0d bias %b pump %b preset %b sync %b out %b lock %b centre %b lock_fail %b",
                         state, bias_en, pump_en, preset, divider_sync, out_en, lock_enable,
                         centre, lock_fail);
    endfunction

    // output levels of each state
    task automatic check_levels();
        logic good;
        if (!bias_en)
            fail_check("bias_en low");
        case (state)
            BIAS, FAILED:
                good = !pump_en && preset && divider_sync && !out_en && !lock_enable;
            TRIM:
                good = !pump_en && !preset && !centre && !divider_sync && !out_en && !lock_enable;
            SEARCH:
                good = !pump_en && preset && centre && !divider_sync && !out_en && !lock_enable;
            ACQUIRE:
                good = !out_en && pump_en == lock_enable && preset == centre
                       && (!divider_sync || (preset == !after_trim && !pump_en))
                       && (!pump_en || (!preset && !divider_sync));
            LOCKED:
                good = pump_en && lock_enable && !preset && !centre && !divider_sync && out_en;
            default: begin
                good = 1'b1;
                fail_check($sformatf("state code %0d", state));
            end
        endcase
        if (!good)
            fail_check($sformatf("levels %s", levels()));
    endtask

    // one state change against its cause
    task automatic check_transition();
        logic good;
        logic restart;
        logic loss;
        restart = seen_changed || seen_ref_lost;
        loss = seen_lost || seen_ref_lost;
        case ({last_state, state})
            {BIAS, SEARCH}:    good = !override_en;
            {BIAS, ACQUIRE}:   good = override_en;
            {SEARCH, ACQUIRE}: good = (seen_search_done && !seen_search_fail) || (override_en && restart);
            {SEARCH, FAILED}:  good = seen_search_done && seen_search_fail;
            {ACQUIRE, SEARCH}: good = restart && !override_en;
            {ACQUIRE, TRIM}:   good = seen_locked && last_pump && !trimmed && !override_en;
            {ACQUIRE, LOCKED}: good = seen_locked && last_pump && (trimmed || override_en);
            {ACQUIRE, FAILED}: good = acquire_timed_out;
            {TRIM, ACQUIRE}:   good = seen_trim_done && !seen_trim_fail && !changed_in_trim && !restart;
            {TRIM, SEARCH}:    good = seen_trim_done && (changed_in_trim || restart);
            {TRIM, FAILED}:    good = seen_trim_done && seen_trim_fail && !changed_in_trim && !restart;
            {LOCKED, SEARCH}:  good = !override_en && (seen_changed || loss);
            {LOCKED, ACQUIRE}: good = override_en && (seen_changed || loss);
            {LOCKED, FAILED}:  good = loss && !seen_changed && loss_times.size() >= 3
                                      && edges - loss_times[loss_times.size() - 3] <= LOSS_SPAN;
            {FAILED, SEARCH}:  good = seen_changed && !override_en;
            {FAILED, ACQUIRE}: good = seen_changed && override_en;
            default:           good = 1'b0;
        endcase
        if (!good)
            fail_check($sformatf("state %0d to %0d", last_state, state));
        if (last_state == BIAS && edges != BIAS_CYCLES)
            fail_check($sformatf("BIAS lasted %0d cycles, expected %0d", edges, BIAS_CYCLES));
        if (state == FAILED && lock_fail != (last_state == ACQUIRE || last_state == LOCKED))
            fail_check($sformatf("lock_fail %b on FAILED from state %0d", lock_fail, last_state));
        if (state == LOCKED && first_lock < 0)
            first_lock = edges;
    endtask

    // the sync pulse first, then the preset let go, then the pump
    task automatic check_acquire();
        if (state != ACQUIRE)
            return;
        if (last_state != ACQUIRE) begin
            sync_run = 0;
            since_release = 0;
            if (!divider_sync)
                fail_check("ACQUIRE entered without the divider sync");
        end
        if (divider_sync) begin
            sync_run++;
            if (last_state == ACQUIRE && !last_sync)
                fail_check("divider sync again within ACQUIRE");
        end else begin
            since_release++;
            if (last_sync) begin
                sync_pulses++;
                if (sync_run != SYNC_CYCLES)
                    fail_check($sformatf("sync pulse of %0d cycles, expected %0d", sync_run, SYNC_CYCLES));
            end
            if (!pump_en && since_release > 2)
                fail_check("pump not on 2 cycles after the sync");
        end
    endtask

    // rules that hold on every clock
    always @(negedge clk) begin
        if (checking) begin
            if (outputs_unknown()) begin
                unknown_outputs++;
                fail_check($sformatf("unknown output, %s", levels()));
            end else begin
                if (state == ACQUIRE && last_state != ACQUIRE)
                    after_trim = last_state == TRIM;
                check_levels();

                if (trim_start) begin
                    trim_pulses++;
                    if (last_trim_start)
                        fail_check("trim_start longer than one cycle");
                    if (state != TRIM || last_state != ACQUIRE)
                        fail_check($sformatf("trim_start in state %0d after %0d", state, last_state));
                end
                if (state == FAILED && last_state == FAILED && lock_fail !== last_lock_fail)
                    fail_check("lock_fail moved in FAILED without a write");
                if (search_start) begin
                    if (last_search_start)
                        fail_check("search_start longer than one cycle");
                    if (state != SEARCH)
                        fail_check($sformatf("search_start in state %0d", state));
                end
                if (pump_en && !last_pump && (preset || last_preset))
                    fail_check("pump_en rose while preset was high");

                // the sequence's memory, from the inputs at the edge
                if (seen_changed)
                    loss_times.delete();
                if (last_state == LOCKED && (seen_lost || seen_ref_lost) && !seen_changed)
                    loss_times.push_back(edges);
                acquire_timed_out = last_state == ACQUIRE && acquire_cycles >= ACQUIRE_CYCLES;

                if (state != last_state) begin
                    check_transition();
                    durations[last_state] = samples;
                    samples = 1;
                end else if (state == SEARCH && search_start) begin
                    if (!seen_changed)
                        fail_check("search restarted without a write");
                    search_restarts++;
                    samples = 1;
                end else
                    samples++;
                check_acquire();
                if (state == ACQUIRE && last_state == ACQUIRE)
                    acquire_cycles++;
                else
                    acquire_cycles = 1;

                if (seen_changed)
                    trimmed = 1'b0;
                else if (last_state == TRIM && state == ACQUIRE)
                    trimmed = 1'b1;
                if (state == TRIM && last_state != TRIM)
                    changed_in_trim = 1'b0;
                else if (state == TRIM && (seen_changed || seen_ref_lost))
                    changed_in_trim = 1'b1;

                last_state = state;
                last_lock_fail = lock_fail;
                last_pump = pump_en;
                last_preset = preset;
                last_sync = divider_sync;
                last_trim_start = trim_start;
                last_search_start = search_start;
            end
        end
    end

    task automatic check_reset_levels(input string when);
        if (outputs_unknown()) begin
            unknown_outputs++;
            fail_check($sformatf("unknown output %s, %s", when, levels()));
        end else if ({state, bias_en, pump_en, preset, divider_sync, out_en, trim_start, search_start,
                      lock_enable, lock_fail} !== {BIAS, 1'b1, 1'b0, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0})
            fail_check($sformatf("%s: %s trim_start %b search_start %b", when, levels(), trim_start,
                                 search_start));
    endtask

    // Reset in the high half of a cycle, held over two rising edges and released on a falling one.
    // The levels are checked at once, since the reset is asynchronous. The first reset comes before
    // any clock edge, so a register left out of it stays unknown.
    task automatic reset_dut();
        if ($time > 0)
            @(posedge clk);
        #(HALF_PERIOD / 2);
        checking = 1'b0;
        rst_n = 1'b0;
        #1;
        check_reset_levels("right after reset");
        repeat (2) @(posedge clk);
        #1;
        check_reset_levels("in reset");
        @(negedge clk);
        rst_n = 1'b1;
        edges = 0;
        last_state = BIAS;
        last_pump = 1'b0;
        last_preset = 1'b1;
        last_sync = 1'b1;
        last_trim_start = 1'b0;
        last_search_start = 1'b0;
        samples = 0;
        trim_pulses = 0;
        first_lock = -1;
        trimmed = 1'b0;
        changed_in_trim = 1'b0;
        after_trim = 1'b0;
        acquire_cycles = 0;
        last_lock_fail = 1'b0;
        loss_times.delete();
        checking = 1'b1;
    endtask

    task automatic wait_state(input logic [2:0] code, input int limit, input string name);
        int waited = 0;
        @(negedge clk);
        while (state !== code && waited < limit) begin
            @(negedge clk);
            waited++;
        end
        if (state !== code)
            fail_check($sformatf("%s: no state %0d after %0d cycles, %s", name, code, limit, levels()));

        // the monitor takes this sample first
        #1;
    endtask

    task automatic hold_state(input logic [2:0] code, input int count, input string name);
        repeat (count) begin
            @(negedge clk);
            if (state !== code) begin
                fail_check($sformatf("%s: state %0d, expected %0d", name, state, code));
                return;
            end
        end
    endtask

    task automatic pulse_changed();
        @(negedge clk);
        changed = 1'b1;
        @(negedge clk);
        changed = 1'b0;
    endtask

    task automatic lose_lock();
        @(negedge clk);
        lost = 1'b1;
        lock_allowed = 1'b0;
        @(negedge clk);
        lost = 1'b0;
        lock_allowed = 1'b1;
    endtask

    task automatic expect_runs(input string name, input int trims_before, input int trims,
                               input int searches_before, input int searches);
        if (trim_runs - trims_before != trims)
            fail_check($sformatf("%s: %0d trims, expected %0d", name, trim_runs - trims_before, trims));
        if (search_runs - searches_before != searches)
            fail_check($sformatf("%s: %0d searches, expected %0d", name, search_runs - searches_before,
                                 searches));
    endtask

    task automatic expect_duration(input string name, input logic [2:0] code, input int want);
        if (durations[code] != want)
            fail_check($sformatf("%s: state %0d lasted %0d cycles, expected %0d", name, code, durations[code],
                                 want));
    endtask

    task automatic pulse_ref_lost();
        @(negedge clk);
        ref_lost = 1'b1;
        @(negedge clk);
        ref_lost = 1'b0;
    endtask

    // cycles of one pass from the search's start to the lock flag, and of a trim with its acquire
    localparam int PASS = SEARCH_LATENCY + 2 + SYNC_CYCLES + LOCK_LATENCY + 2;
    localparam int TRIM_PASS = TRIM_LATENCY + 2 + SYNC_CYCLES + LOCK_LATENCY + 2;

    // back to SEARCH at the next clock, then locked again with one search and the trims given
    task automatic research(input string name, input int trims_wanted);
        int trims = trim_runs;
        int searches = search_runs;
        @(negedge clk);
        if (state !== SEARCH)
            fail_check($sformatf("%s: state %0d, expected SEARCH", name, state));
        wait_state(LOCKED, 2 * (PASS + TRIM_PASS), name);
        expect_runs(name, trims, trims_wanted, searches, 1);
        expect_duration(name, SEARCH, SEARCH_LATENCY + 2);
        hold_state(LOCKED, 5, name);
    endtask

    task automatic nominal_start();
        int trims = trim_runs;
        int searches = search_runs;
        int syncs = sync_pulses;
        int expected = BIAS_CYCLES + PASS + TRIM_PASS;
        reset_dut();
        wait_state(TRIM, 2 * expected, "start");
        expect_duration("start", SEARCH, SEARCH_LATENCY + 2);
        expect_duration("start", ACQUIRE, SYNC_CYCLES + LOCK_LATENCY + 2);
        wait_state(LOCKED, 2 * expected, "start");
        expect_runs("start", trims, 1, searches, 1);
        expect_duration("start", TRIM, TRIM_LATENCY + 2);
        expect_duration("start", ACQUIRE, SYNC_CYCLES + LOCK_LATENCY + 2);
        if (sync_pulses - syncs != 2)
            fail_check($sformatf("start: %0d sync pulses, expected 2", sync_pulses - syncs));
        if (first_lock != expected)
            fail_check($sformatf("start: locked after %0d cycles, expected %0d", first_lock, expected));
        $display("cycles_to_lock = %0d", first_lock);
        hold_state(LOCKED, 20, "start");
    endtask

    task automatic writes_in_search_and_acquire();
        int trims = trim_runs;
        int searches = search_runs;
        int restarts = search_restarts;

        pulse_changed();
        @(negedge clk);
        if (state !== SEARCH)
            fail_check("write in LOCKED: not back to SEARCH");
        hold_state(SEARCH, 20, "write in SEARCH");
        pulse_changed();
        wait_state(ACQUIRE, 200, "write in SEARCH");
        expect_duration("write in SEARCH", SEARCH, SEARCH_LATENCY + 2);
        if (search_restarts - restarts != 1)
            fail_check("write in SEARCH: search not restarted");

        // write during the sync pulse
        changed = 1'b1;
        @(negedge clk);
        changed = 1'b0;
        @(negedge clk);
        if (state !== SEARCH)
            fail_check("write in the sync pulse: not back to SEARCH");
        wait_state(ACQUIRE, 200, "write in the sync pulse");

        // write with the pump on
        while (state === ACQUIRE && !pump_en)
            @(negedge clk);
        hold_state(ACQUIRE, 3, "pump on");
        pulse_changed();
        @(negedge clk);
        if (state !== SEARCH)
            fail_check("write with the pump on: not back to SEARCH");
        wait_state(LOCKED, 2 * (PASS + TRIM_PASS), "writes");
        expect_runs("writes", trims, 1, searches, 4);
    endtask

    // a write in the trim lets it end, then searches and trims again; so does a stopped reference
    task automatic writes_in_bias_and_trim();
        int trims;
        int searches;
        reset_dut();
        repeat (BIAS_CYCLES / 2) @(negedge clk);
        pulse_changed();
        wait_state(SEARCH, BIAS_CYCLES, "write in BIAS");
        wait_state(TRIM, 2 * PASS, "write in BIAS");
        trims = trim_runs;
        searches = search_runs;
        repeat (TRIM_LATENCY / 2) @(negedge clk);
        pulse_changed();
        hold_state(TRIM, TRIM_LATENCY / 2 - 2, "write in TRIM");
        wait_state(SEARCH, TRIM_LATENCY, "write in TRIM");
        expect_duration("write in TRIM", TRIM, TRIM_LATENCY + 2);
        wait_state(LOCKED, 2 * (PASS + TRIM_PASS), "write in TRIM");
        expect_runs("write in TRIM", trims, 2, searches, 1);

        // a stopped reference in the trim
        pulse_changed();
        wait_state(TRIM, 2 * PASS, "reference stop in TRIM");
        repeat (TRIM_LATENCY / 2) @(negedge clk);
        pulse_ref_lost();
        wait_state(SEARCH, TRIM_LATENCY, "reference stop in TRIM");
        expect_duration("reference stop in TRIM", TRIM, TRIM_LATENCY + 2);
        wait_state(LOCKED, 2 * (PASS + TRIM_PASS), "reference stop in TRIM");
    endtask

    task automatic early_locked();
        locked_forced = 1'b1;
        pulse_changed();
        wait_state(TRIM, 500, "early locked");
        expect_duration("early locked", SEARCH, SEARCH_LATENCY + 2);
        wait_state(LOCKED, 200, "early locked");
        locked_forced = 1'b0;
        hold_state(LOCKED, 5, "early locked");
    endtask

    // a trim failure stays until a write, which runs the whole sequence again
    task automatic trim_failure();
        int trims = trim_runs;
        int searches = search_runs;
        trim_will_fail = 1'b1;
        reset_dut();
        wait_state(FAILED, BIAS_CYCLES + 2 * (PASS + TRIM_PASS), "trim failure");
        trim_will_fail = 1'b0;
        lose_lock();
        pulse_ref_lost();
        hold_state(FAILED, 50, "trim failure");
        expect_runs("trim failure", trims, 1, searches, 1);
        pulse_changed();
        research("write after a trim failure", 1);
    endtask

    task automatic search_failure();
        int trims = trim_runs;
        int searches = search_runs;
        search_will_fail = 1'b1;
        reset_dut();
        wait_state(FAILED, BIAS_CYCLES + 2 * PASS, "search failure");
        search_will_fail = 1'b0;
        lose_lock();
        hold_state(FAILED, 20, "search failure");
        pulse_changed();
        research("write after a search failure", 1);
        expect_runs("search failure", trims, 1, searches, 2);
    endtask

    // an acquire that never locks stops in FAILED with lock_fail, and a write clears both
    task automatic acquire_time_out();
        lock_allowed = 1'b0;
        pulse_changed();
        wait_state(ACQUIRE, 2 * PASS, "acquire time-out");
        wait_state(FAILED, ACQUIRE_CYCLES + SYNC_CYCLES + 4, "acquire time-out");
        if (!lock_fail)
            fail_check("acquire time-out: no lock_fail");
        expect_duration("acquire time-out", ACQUIRE, SYNC_CYCLES + 1 + ACQUIRE_CYCLES);
        lock_allowed = 1'b1;
        hold_state(FAILED, 20, "acquire time-out");
        pulse_changed();
        @(negedge clk);
        if (lock_fail)
            fail_check("acquire time-out: lock_fail kept after a write");
        wait_state(LOCKED, 2 * (PASS + TRIM_PASS), "after the time-out");
    endtask

    // Losses 600 cycles apart never make three within the span; the fourth, 400 cycles after the
    // third, does, and so do three in a row.
    task automatic repeated_losses();
        int trims = trim_runs;
        for (int loss = 0; loss < 4; loss++) begin
            repeat (loss == 3 ? 400 - PASS - 2 : 600 - PASS - 2) @(negedge clk);
            if (loss == 1)
                pulse_ref_lost();
            else
                lose_lock();
            if (loss < 3) begin
                if (state !== SEARCH)
                    fail_check($sformatf("loss %0d: state %0d, expected SEARCH", loss + 1, state));
                wait_state(LOCKED, 2 * PASS, "spread losses");
            end
        end
        @(negedge clk);
        if (state !== FAILED || !lock_fail)
            fail_check($sformatf("fourth loss: %s, expected FAILED with lock_fail", levels()));
        expect_runs("spread losses", trims, 0, search_runs, 0);
        pulse_changed();
        wait_state(LOCKED, 2 * (PASS + TRIM_PASS), "after the spread losses");
        for (int loss = 0; loss < 3; loss++) begin
            lose_lock();
            if (loss < 2)
                wait_state(LOCKED, 2 * PASS, "three losses");
        end
        @(negedge clk);
        if (state !== FAILED || !lock_fail)
            fail_check($sformatf("third loss: %s, expected FAILED with lock_fail", levels()));
        pulse_changed();
        wait_state(LOCKED, 2 * (PASS + TRIM_PASS), "after three losses");
    endtask

    // Under override nothing is searched or trimmed. When the override drops, its write is a
    // change, so the search and the trim follow.
    task automatic override();
        int trims = trim_runs;
        int searches = search_runs;
        int syncs = sync_pulses;
        override_en = 1'b1;
        reset_dut();
        wait_state(ACQUIRE, BIAS_CYCLES + 2, "override");
        wait_state(LOCKED, 100, "override");
        pulse_changed();
        @(negedge clk);
        if (state !== ACQUIRE)
            fail_check("override: a write does not restart the sync");
        wait_state(LOCKED, 100, "override write");
        lose_lock();
        if (state !== ACQUIRE)
            fail_check("override: a loss of lock does not restart the sync");
        wait_state(LOCKED, 100, "override lost");
        expect_runs("override", trims, 0, searches, 0);
        if (sync_pulses - syncs != 3)
            fail_check($sformatf("override: %0d sync pulses, expected 3", sync_pulses - syncs));
        @(negedge clk);
        override_en = 1'b0;
        changed = 1'b1;
        @(negedge clk);
        changed = 1'b0;
        research("override dropped", 1);
    endtask

    // each state reached from reset, then reset within it
    task automatic reset_in_each_state();
        reset_dut();
        repeat (BIAS_CYCLES / 2) @(negedge clk);
        reset_dut();
        wait_state(SEARCH, BIAS_CYCLES + 2, "reset in SEARCH");
        @(negedge clk);
        reset_dut();
        wait_state(ACQUIRE, BIAS_CYCLES + 2 * PASS, "reset in the sync");
        reset_dut();
        wait_state(ACQUIRE, BIAS_CYCLES + 2 * PASS, "reset in ACQUIRE");
        while (state === ACQUIRE && !pump_en)
            @(negedge clk);
        @(negedge clk);
        reset_dut();
        wait_state(TRIM, BIAS_CYCLES + 2 * PASS, "reset in TRIM");
        reset_dut();
        wait_state(LOCKED, BIAS_CYCLES + 2 * (PASS + TRIM_PASS), "reset in LOCKED");
        search_will_fail = 1'b1;
        reset_dut();
        wait_state(FAILED, BIAS_CYCLES + 2 * PASS, "reset in FAILED");
        search_will_fail = 1'b0;
        reset_dut();
        wait_state(LOCKED, BIAS_CYCLES + 2 * (PASS + TRIM_PASS), "after the resets");
    endtask

    initial begin
        nominal_start();

        lose_lock();
        research("lost", 0);
        pulse_ref_lost();
        research("reference stopped", 0);
        pulse_changed();
        research("write in LOCKED", 1);
        writes_in_search_and_acquire();
        early_locked();
        acquire_time_out();
        repeated_losses();

        writes_in_bias_and_trim();
        trim_failure();
        search_failure();
        override();
        reset_in_each_state();

        $display("trims = %0d searches = %0d search restarts = %0d sync pulses = %0d", trim_runs, search_runs,
                 search_restarts, sync_pulses);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
