// Self-checking testbench of the crossing to fb, with fb's phase drifting against the reference

`timescale 1ps / 1ps

module cross_to_fb_tb;

    parameter int SEED = 3;
    parameter int FB_PERIOD = 9930;
    parameter int FB_START = 1234;
    parameter int BURSTS = 600;

    localparam int WIDTH = 96;
    localparam int REF_HALF_PERIOD = 5000;
    localparam int CLOCK_TO_OUTPUT = 500;
    localparam int QUIET_CYCLES = 30;
    localparam int LATENCY_LIMIT = 12;
    localparam logic [WIDTH-1:0] RESET_VALUE = {29'd28 << 24, 24'd1480, 16'd1587, 1'b0, 1'b1, 1'b0,
                                                24'd1174432};

    logic        ref_clk = 1'b0;
    logic        fb = 1'b0;
    logic        ref_rst_n = 1'b1;
    logic        fb_rst_n = 1'b1;
    logic [28:0] word;
    logic [23:0] spread_step;
    logic [15:0] spread_half;
    logic        spread_en, dither_en, centre;
    logic [23:0] centre_offset;
    logic [28:0] fb_word;
    logic [23:0] fb_spread_step;
    logic [15:0] fb_spread_half;
    logic        fb_spread_en, fb_dither_en, fb_centre;
    logic [23:0] fb_centre_offset;

    logic [WIDTH-1:0] inputs, outputs;

    int failures = 0;
    int unknown_outputs = 0;
    int changes = 0;
    int transfers = 0;
    int latency_max = 0;
    int seed = SEED;

    // Every copy the reference side has held, in order. We read the copy through the hierarchy,
    // because the rules are about it and it is not a port.
    logic [WIDTH-1:0] held_copies[$];
    logic [WIDTH-1:0] last_held = RESET_VALUE;
    logic [WIDTH-1:0] last_seen = RESET_VALUE;
    int               last_seen_place = 0;
    logic             checking = 1'b0;

    cross_to_fb dut (.*);

    assign {word, spread_step, spread_half, spread_en, dither_en, centre, centre_offset} = inputs;
    assign outputs = {fb_word, fb_spread_step, fb_spread_half, fb_spread_en, fb_dither_en, fb_centre,
                      fb_centre_offset};

    always #(REF_HALF_PERIOD) ref_clk = ~ref_clk;

    initial begin
        #(FB_START);
        forever begin
            #(FB_PERIOD / 2) fb = 1'b1;
            #(FB_PERIOD - FB_PERIOD / 2) fb = 1'b0;
        end
    end

    task automatic fail_check(input string message);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0t ps: %s", $time, message);
    endtask

    // Icarus 13's $isunknown misreads a concatenation, so the outputs are reduced first
    function automatic logic outputs_unknown();
        return (^outputs) === 1'bx;
    endfunction

    // The held copy may move on only once fb has taken the one before.
    always @(dut.held) begin
        if (checking) begin
            if (outputs != last_held)
                fail_check("held copy moved before fb took the previous one");
            held_copies.push_back(dut.held);
            last_held = dut.held;
        end
    end

    // latest place of a copy among those held, or -1
    function automatic int held_place(input logic [WIDTH-1:0] value);
        for (int i = held_copies.size() - 1; i >= 0; i--)
            if (held_copies[i] == value)
                return i;
        return -1;
    endfunction

    // Each new value on the fb side is a whole held copy, never older than the one before.
    always @(negedge fb) begin
        int place;
        if (checking) begin
            if (outputs_unknown()) begin
                unknown_outputs++;
                fail_check("unknown output");
            end else if (outputs != last_seen) begin
                transfers++;
                place = held_place(outputs);
                if (place < 0)
                    fail_check($sformatf("fb took %h, which was never held", outputs));
                else if (place < last_seen_place)
                    fail_check("fb went back to an older copy");
                else
                    last_seen_place = place;
                last_seen = outputs;
            end
        end
    end

    task automatic reset_dut();
        checking = 1'b0;
        inputs = RESET_VALUE;
        @(negedge ref_clk);
        ref_rst_n = 1'b0;
        fb_rst_n = 1'b0;
        #(3 * REF_HALF_PERIOD);
        if (outputs_unknown()) begin
            unknown_outputs++;
            fail_check("unknown output in reset");
        end else if (outputs != RESET_VALUE)
            fail_check($sformatf("outputs %h in reset, expected %h", outputs, RESET_VALUE));

        // each domain leaves reset on its own clock
        @(posedge ref_clk);
        #(CLOCK_TO_OUTPUT) ref_rst_n = 1'b1;
        @(posedge fb);
        #(CLOCK_TO_OUTPUT) fb_rst_n = 1'b1;

        held_copies.delete();
        held_copies.push_back(RESET_VALUE);
        last_held = RESET_VALUE;
        last_seen = RESET_VALUE;
        last_seen_place = 0;
        checking = 1'b1;
    endtask

    // a new input value, a whole new configuration or one field
    function automatic logic [WIDTH-1:0] next_inputs(input logic [WIDTH-1:0] now);
        logic [WIDTH-1:0] value;
        value = {$urandom(seed), $urandom(seed), $urandom(seed)};
        case ($urandom(seed) % 8)
            0:       return {value[95:67], now[66:0]};
            1:       return {now[95:67], value[66:43], now[42:0]};
            2:       return {now[95:43], value[42:27], now[26:0]};
            3:       return {now[95:27], ~now[26], now[25:0]};
            4:       return {now[95:24], value[23:0]};
            default: return value;
        endcase
    endfunction

    // A burst of changes, some closer than a transfer, then a quiet spell in which the last one must
    // reach fb within the limit and stay.
    task automatic run_burst();
        int count, latency;
        count = 1 + $urandom(seed) % 6;
        for (int i = 0; i < count; i++) begin
            repeat ($urandom(seed) % 3 == 0 ? 1 : 1 + $urandom(seed) % 8) @(posedge ref_clk);
            #(CLOCK_TO_OUTPUT) inputs = next_inputs(inputs);
            changes++;
        end
        latency = 0;
        while (outputs != inputs && latency <= LATENCY_LIMIT) begin
            @(posedge fb);
            #1;
            latency++;
        end
        if (outputs != inputs)
            fail_check($sformatf("last value not on fb after %0d fb cycles", LATENCY_LIMIT));
        if (latency > latency_max)
            latency_max = latency;
        repeat (QUIET_CYCLES) @(posedge ref_clk);
        if (outputs != inputs)
            fail_check("last value did not stay on fb");
    endtask

    initial begin
        reset_dut();
        repeat (20) @(posedge ref_clk);
        if (outputs != RESET_VALUE || held_copies.size() != 1)
            fail_check("a transfer ran with the inputs at their reset values");

        for (int i = 0; i < BURSTS / 2; i++)
            run_burst();

        // reset in the middle of a burst, then the rest
        repeat (2) begin
            @(posedge ref_clk);
            #(CLOCK_TO_OUTPUT) inputs = next_inputs(inputs);
        end
        reset_dut();
        for (int i = 0; i < BURSTS / 2; i++)
            run_burst();

        $display("changes = %0d", changes);
        $display("transfers = %0d", transfers);
        $display("latency_max = %0d", latency_max);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
