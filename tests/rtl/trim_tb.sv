// Self-checking testbench of the pump trim, against a model of the trim capacitor and comparator

`timescale 1ps / 1ps

module trim_tb;

    parameter int SEED = 7;

    localparam int HALF_PERIOD = 5000;
    localparam int DECISION_DELAY = 1500;
    localparam int MIN_WINDOW = 32;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;   // in reset from the start, so no register is cleaned up before it
    logic       start = 1'b0;
    logic       compare = 1'b0;
    logic [1:0] watch_tap = 2'b00;
    logic       force_pfd, trim_mode, done, fail;
    logic [1:0] tap;
    logic [4:0] code;

    int     failures = 0;
    int     unknown_outputs = 0;
    longint cycles = 0;

    // model state
    // Drift and balance are in tenths of a code. The comparator's first decision after a change of
    // its tap or of the trim capacitor's mode is wrong in 5 of 8 cases, as in the transistor block.
    int   balance = 160;
    int   drift = 0;
    int   window = 0;
    int   windows = 0;
    int   short_windows = 0;
    logic checking = 1'b0;
    logic last_mode = 1'b0;
    logic [1:0] last_tap = 2'b00;
    logic [4:0] window_code;
    int   seed = SEED;

    trim dut (.*);

    always #(HALF_PERIOD) clk = ~clk;

    task automatic fail_check(input string message);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0t ps: %s", $time, message);
    endtask

    // pump and trim capacitor
    always @(posedge clk) begin
        logic inputs_moved;
        logic decision;
        cycles++;
        inputs_moved = (trim_mode != last_mode) || (tap != last_tap);
        if (trim_mode) begin
            drift += 10 * int'(code) - balance;
            window++;
        end else
            drift = 0;
        decision = tap == 2'b00 ? drift > 0 : 1'b0;
        if (inputs_moved && $urandom(seed) % 8 < 5)
            decision = ~decision;
        last_mode = trim_mode;
        last_tap = tap;
        compare <= #(DECISION_DELAY) decision;
    end

    // rules that hold on every clock
    always @(negedge clk) begin
        if (checking) begin
            if (outputs_unknown()) begin
                unknown_outputs++;
                fail_check("unknown output");
            end
            if (trim_mode && !force_pfd)
                fail_check("trim mode without force_pfd");
            if (force_pfd && tap != 2'b00)
                fail_check($sformatf("tap %b during the trim", tap));
            if (trim_mode && code != window_code)
                fail_check("code changed during an integration");
            if (done && (force_pfd || trim_mode))
                fail_check("done while the trim still runs");
        end
    end

    // integration windows
    always @(posedge trim_mode) begin
        window = 0;
        window_code = code;
        windows++;
    end

    always @(negedge trim_mode) begin
        if (window < MIN_WINDOW + 1)
            short_windows++;
    end

    // Icarus 13's $isunknown misreads a concatenation, so the outputs are reduced first
    function automatic logic outputs_unknown();
        return (^{force_pfd, trim_mode, tap, code, done, fail}) === 1'bx;
    endfunction

    task automatic clock_cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic reset_dut();
        @(negedge clk);
        rst_n = 1'b0;
        #(HALF_PERIOD / 2);
        if (outputs_unknown()) begin
            unknown_outputs++;
            fail_check("unknown output in reset");
        end else if ({force_pfd, trim_mode, code, done, fail} !== {1'b0, 1'b0, 5'd16, 1'b0, 1'b0})
            fail_check($sformatf("reset values force_pfd %b mode %b code %0d done %b fail %b",
                                 force_pfd, trim_mode, code, done, fail));
        @(negedge clk);
        rst_n = 1'b1;
        checking = 1'b1;
    endtask

    task automatic start_trim(input int balance_tenths);
        balance = balance_tenths;
        windows = 0;
        short_windows = 0;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
    endtask

    // one trim to its end, checked for code, flags and number of integrations
    task automatic run_case(input string name, input int balance_tenths, input int want_code,
                            input logic want_fail, input int want_windows);
        int waited = 0;
        start_trim(balance_tenths);
        while (!done && waited < 2000) begin
            @(negedge clk);
            waited++;
        end
        if (!done)
            fail_check($sformatf("%s: no done after %0d cycles", name, waited));
        else begin
            if (code != want_code)
                fail_check($sformatf("%s: code %0d, expected %0d", name, code, want_code));
            if (fail !== want_fail)
                fail_check($sformatf("%s: fail %b, expected %b", name, fail, want_fail));
            if (windows != want_windows)
                fail_check($sformatf("%s: %0d integrations, expected %0d", name, windows, want_windows));
            if (short_windows != 0)
                fail_check($sformatf("%s: %0d integrations shorter than %0d cycles", name, short_windows,
                                     MIN_WINDOW));
        end
        $display("%s: code %0d fail %b integrations %0d", name, code, fail, windows);
        clock_cycles(3);
        if (!done || code != want_code)
            fail_check($sformatf("%s: result not held", name));
    endtask

    initial begin
        reset_dut();
        clock_cycles(3);

        // window watch's tap passes while idle
        watch_tap = 2'b10;
        clock_cycles(2);
        @(negedge clk);
        if (tap != 2'b10)
            fail_check($sformatf("idle tap %b, expected 10", tap));
        watch_tap = 2'b01;
        clock_cycles(2);
        @(negedge clk);
        if (tap != 2'b01)
            fail_check($sformatf("idle tap %b, expected 01", tap));

        run_case("from_below", 194, 20, 1'b0, 5);
        run_case("from_above", 126, 12, 1'b0, 5);
        run_case("one_step_up", 165, 17, 1'b0, 2);
        run_case("one_step_down", 155, 15, 1'b0, 2);
        run_case("never_up", 450, 31, 1'b1, 17);
        run_case("never_down", -100, 0, 1'b1, 17);
        run_case("after_fail", 194, 20, 1'b0, 5);

        // reset in the middle of an integration, then a whole trim
        start_trim(126);
        clock_cycles(60);
        if (!trim_mode || code == 5'd16)
            fail_check("second integration not under way at the reset");
        reset_dut();
        clock_cycles(2);
        if (force_pfd || trim_mode || done || fail || code != 5'd16)
            fail_check("trim went on after a reset");
        run_case("after_reset", 194, 20, 1'b0, 5);

        $display("cycles = %0d", cycles);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
