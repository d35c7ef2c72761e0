// Reset test of the controller: every output known from the first reference edge in reset onwards, through
// a reset during the search and then the whole sequence to lock

`timescale 1ps / 1ps

module reset_tb;

    parameter int SEED = 11;
    parameter int CYCLES = 600;
    parameter int SEQUENCE_LIMIT = 8000;    // cycles to reach lock after the second release

    localparam int REF_HALF = 5000;

    logic        ref_clk = 1'b0;
    logic        fb = 1'b0;
    logic        rst_n = 1'b0;
    logic        write = 1'b0;
    logic [2:0]  address = 3'd0;
    logic [31:0] write_data = 32'd0;
    logic        cmp_out = 1'b0;

    logic [31:0] read_data;
    logic        en, pump_en, force_pfd, preset, trim_mode, sync, cmp_clk, out_en, locked;
    logic [4:0]  trim;
    logic [3:0]  band, p;
    logic [1:0]  tap;

    int failures = 0;
    int unknown_outputs = 0;
    int seed = SEED;
    int fb_half = 5037;
    int cycles = 0;

    oro_spread_ctrl dut (.*);

    always #(REF_HALF) ref_clk = !ref_clk;

    // fb from a free-running divider at the reference frequency whose half period wanders by up to 40 ps
    initial begin
        #(1234);
        forever begin
            #(fb_half) fb = !fb;
            fb_half = 4960 + $urandom(seed) % 81;
        end
    end

    // comparator 1.5 ns after its clock: vctrl inside the window, the trim capacitor at random
    always @(posedge cmp_clk)
        case (tap)
            2'b01:   cmp_out <= #(1500) 1'b1;
            2'b10:   cmp_out <= #(1500) 1'b0;
            default: cmp_out <= #(1500) 1'(($urandom(seed) % 2));
        endcase

    // steps of the sequence as the status reports them
    localparam logic [2:0] BIAS = 3'd0, TRIM = 3'd1, SEARCH = 3'd2, ACQUIRE = 3'd3, LOCKED = 3'd4;
    logic [2:0] steps [$];

    localparam logic [17:0] EXPECTED = {BIAS, SEARCH, ACQUIRE, TRIM, ACQUIRE, LOCKED};

    always @(posedge ref_clk)
        if (rst_n && (steps.size() == 0 || steps[steps.size() - 1] !== dut.state))
            steps.push_back(dut.state);

    function automatic logic sequence_seen();
        string text = "";
        logic same = steps.size() == 6;
        for (int index = 0; index < steps.size(); index++) begin
            text = {text, $sformatf(" %0d", steps[index])};
            if (index < 6 && steps[index] !== EXPECTED[17 - 3 * index -: 3])
                same = 1'b0;
        end
        $display("steps after the second release:%s", text);
        return same;
    endfunction

    // each output counted once, at its first unknown sample
    localparam int OUTPUTS = 14;
    string names [OUTPUTS] = '{"read_data", "en", "pump_en", "force_pfd", "preset", "trim", "trim_mode", "band",
                               "p", "sync", "tap", "cmp_clk", "out_en", "locked"};
    logic [OUTPUTS-1:0] seen_unknown = '0;

    task automatic check_outputs();
        logic [OUTPUTS-1:0] now;
        now = {$isunknown(read_data), $isunknown(en), $isunknown(pump_en), $isunknown(force_pfd),
               $isunknown(preset), $isunknown(trim), $isunknown(trim_mode), $isunknown(band), $isunknown(p),
               $isunknown(sync), $isunknown(tap), $isunknown(cmp_clk), $isunknown(out_en), $isunknown(locked)};
        for (int index = 0; index < OUTPUTS; index++)
            if (now[OUTPUTS - 1 - index] && !seen_unknown[index]) begin
                seen_unknown[index] = 1'b1;
                unknown_outputs++;
                $display("unknown output at %0t ps: %s", $time, names[index]);
            end
    endtask

    // register reads after reset: the reset values of the map
    task automatic read_check(input logic [2:0] where, input logic [31:0] mask, input logic [31:0] expected);
        address = where;
        #1;
        if ((read_data & mask) !== expected) begin
            failures++;
            $display("register %0d reads %h, expected %h under mask %h", where, read_data, expected, mask);
        end
    endtask

    initial begin
        // in reset, from the first reference edge
        repeat (2) @(posedge ref_clk);
        #(1000);
        check_outputs();
        repeat (3) @(negedge ref_clk) check_outputs();

        // released, and a second reset in the middle of the search
        rst_n = 1'b1;
        repeat (CYCLES) @(negedge ref_clk) check_outputs();
        cycles += CYCLES;
        read_check(3'd0, 32'h1fff_ffff, {3'b0, 5'd28, 24'd0});
        read_check(3'd1, 32'h00ff_ffff, 32'd1480);
        read_check(3'd2, 32'h0000_ffff, 32'd1587);
        #(777) rst_n = 1'b0;
        #(1000);
        check_outputs();
        if (pump_en !== 1'b0 || out_en !== 1'b0 || locked !== 1'b0 || preset !== 1'b1) begin
            failures++;
            $display("in reset: pump_en %b, out_en %b, locked %b, preset %b", pump_en, out_en, locked, preset);
        end

        // released again, through search, acquire, trim, acquire again and lock
        steps.delete();
        @(negedge ref_clk) rst_n = 1'b1;
        while (!(locked === 1'b1 && out_en === 1'b1) && cycles < CYCLES + SEQUENCE_LIMIT) begin
            @(negedge ref_clk) check_outputs();
            cycles++;
        end
        repeat (CYCLES) @(negedge ref_clk) check_outputs();
        cycles += CYCLES;
        if (!sequence_seen()) begin
            failures++;
            $display("the sequence after the release was not bias, search, acquire, trim, acquire, locked");
        end

        failures += unknown_outputs;
        $display("cycles = %0d", cycles);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
