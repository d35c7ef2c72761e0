// Self-checking testbench of the register block, against a model of its map and rules

`timescale 1ps / 1ps

module regs_tb;

    parameter int SEED = 11;
    parameter int RANDOM_WRITES = 3000;

    localparam int HALF_PERIOD = 5000;
    localparam longint ONE = 64'd1 << 24;
    localparam longint WORD_MIN = 458017997;
    localparam longint WORD_MAX = 481506099;
    localparam longint WORD_28 = 28 * ONE;
    localparam longint CENTRE_28 = (WORD_28 * 10486) >> 22;

    localparam logic [2:0] WORD = 3'd0;
    localparam logic [2:0] STEP = 3'd1;
    localparam logic [2:0] HALF = 3'd2;
    localparam logic [2:0] CONTROL = 3'd3;
    localparam logic [2:0] STATUS = 3'd4;
    localparam logic [2:0] CALIBRATION = 3'd5;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        write = 1'b0;
    logic [2:0]  address = 3'd0;
    logic [31:0] write_data = '0;
    logic [31:0] read_data;
    logic [28:0] word;
    logic [23:0] spread_step;
    logic [15:0] spread_half;
    logic        spread_en, dither_en, override_en;
    logic [3:0]  override_band;
    logic [4:0]  override_trim;
    logic [23:0] centre_offset;
    logic        changed, refused;
    logic [2:0]  state = 3'd0;
    logic        locked = 1'b0;
    logic        trim_fail = 1'b0;
    logic        band_fail = 1'b0;
    logic        lock_fail = 1'b0;
    logic        hold = 1'b0;
    logic [4:0]  trim_code = 5'd0;
    logic [3:0]  band = 4'd0;

    int failures = 0;
    int unknown_outputs = 0;
    int writes = 0;
    int accepted_writes = 0;
    int refused_writes = 0;
    int changes = 0;
    int expected_changes = 0;
    int seed = SEED;

    // model
    longint      model_word, model_step, model_half;
    logic        model_spread, model_dither, model_override, model_refused, model_changed;
    logic [3:0]  model_band;
    logic [4:0]  model_trim;
    logic        model_waiting, wait_override;
    logic [3:0]  wait_band;
    logic [4:0]  wait_trim;
    logic        last_accepted;
    logic        checking = 1'b0;

    regs dut (.*);

    always #(HALF_PERIOD) clk = ~clk;

    task automatic fail_check(input string message);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0t ps: %s", $time, message);
    endtask

    // Icarus 13's $isunknown misreads a concatenation, so the outputs are reduced first
    function automatic logic outputs_unknown();
        return (^{read_data, word, spread_step, spread_half, spread_en, dither_en, override_en,
                  override_band, override_trim, centre_offset, changed, refused}) === 1'bx;
    endfunction

    function automatic bit legal(input longint next_word, input longint next_step,
                                 input longint next_half, input bit next_spread);
        longint depth;
        depth = next_step * next_half;
        if (next_word < WORD_MIN || next_word > WORD_MAX)
            return 1'b0;
        if (next_spread && depth * 200 > next_word)
            return 1'b0;
        if (next_spread && next_word - depth < WORD_MIN)
            return 1'b0;
        return 1'b1;
    endfunction

    function automatic logic [31:0] model_read(input logic [2:0] at);
        case (at)
            WORD:        return 32'(model_word);
            STEP:        return 32'(model_step);
            HALF:        return 32'(model_half);
            CONTROL:     return {19'd0, model_trim, model_band, 1'b0, model_override, model_dither,
                                 model_spread};
            STATUS:      return {23'd0, model_waiting, lock_fail, state, model_refused, band_fail, trim_fail,
                                 locked};
            CALIBRATION: return {20'd0, band, 3'd0, trim_code};
            default:     return 32'd0;
        endcase
    endfunction

    task automatic model_reset();
        model_word = WORD_28;
        model_step = 1480;
        model_half = 1587;
        model_spread = 1'b0;
        model_dither = 1'b1;
        model_override = 1'b0;
        model_band = 4'd0;
        model_trim = 5'd16;
        model_refused = 1'b0;
        model_changed = 1'b0;
        model_waiting = 1'b0;
        wait_override = 1'b0;
        wait_band = 4'd0;
        wait_trim = 5'd16;
    endtask

    // override fields that take effect, and whether they move what the blocks get
    task automatic model_override_fields(input logic next_override, input logic [3:0] next_band,
                                         input logic [4:0] next_trim);
        if (next_override != model_override
                || (next_override && {next_band, next_trim} != {model_band, model_trim}))
            model_changed = 1'b1;
        model_override = next_override;
        model_band = next_band;
        model_trim = next_trim;
    endtask

    // model clocked with the design
    always @(posedge clk or negedge rst_n) begin
        longint next_word, next_step, next_half;
        bit     next_spread, accept, control_applied;
        if (!rst_n)
            model_reset();
        else begin
            model_changed = 1'b0;
            control_applied = 1'b0;
            if (write && address <= CONTROL) begin
                next_word = address == WORD ? longint'(write_data[28:0]) : model_word;
                next_step = address == STEP ? longint'(write_data[23:0]) : model_step;
                next_half = address == HALF ? longint'(write_data[15:0]) : model_half;
                next_spread = address == CONTROL ? write_data[0] : model_spread;
                accept = legal(next_word, next_step, next_half, next_spread);
                last_accepted = accept;
                model_refused = !accept;
                if (accept) begin
                    model_changed = address == WORD;
                    model_word = next_word;
                    model_step = next_step;
                    model_half = next_half;
                    model_spread = next_spread;
                    if (address == CONTROL) begin
                        model_dither = write_data[1];
                        if (hold) begin
                            model_waiting = 1'b1;
                            wait_override = write_data[2];
                            wait_band = write_data[7:4];
                            wait_trim = write_data[12:8];
                        end else begin
                            model_waiting = 1'b0;
                            control_applied = 1'b1;
                            model_override_fields(write_data[2], write_data[7:4], write_data[12:8]);
                        end
                    end
                    accepted_writes++;
                end else
                    refused_writes++;
            end
            if (model_waiting && !hold && !control_applied) begin
                model_waiting = 1'b0;
                model_override_fields(wait_override, wait_band, wait_trim);
            end
            if (model_changed)
                expected_changes++;
        end
    end

    // every output against the model on every clock
    // We look 1 ps after the falling edge, when the stimulus set on that edge has reached read_data.
    always @(negedge clk) begin
        #1;
        if (checking) begin
            if (changed === 1'b1)
                changes++;
            if (outputs_unknown()) begin
                unknown_outputs++;
                fail_check("unknown output");
            end else
                compare_outputs("");
        end
    end

    task automatic compare_outputs(input string name);
        if (word != model_word)
            fail_check($sformatf("%s word %0d, expected %0d", name, word, model_word));
        if (spread_step != model_step)
            fail_check($sformatf("%s step %0d, expected %0d", name, spread_step, model_step));
        if (spread_half != model_half)
            fail_check($sformatf("%s half %0d, expected %0d", name, spread_half, model_half));
        if ({spread_en, dither_en, override_en, override_band, override_trim}
                != {model_spread, model_dither, model_override, model_band, model_trim})
            fail_check($sformatf("%s control fields %b %b %b %0d %0d, expected %b %b %b %0d %0d", name,
                                 spread_en, dither_en, override_en, override_band, override_trim,
                                 model_spread, model_dither, model_override, model_band, model_trim));
        if (centre_offset != (longint'(word) * 10486) >> 22)
            fail_check($sformatf("%s centre offset %0d for word %0d", name, centre_offset, word));
        if (refused != model_refused)
            fail_check($sformatf("%s refused %b, expected %b", name, refused, model_refused));
        if (changed != model_changed)
            fail_check($sformatf("%s changed %b, expected %b", name, changed, model_changed));
        if (read_data != model_read(address))
            fail_check($sformatf("%s read %0d at address %0d, expected %0d", name, read_data, address,
                                 model_read(address)));
    endtask

    task automatic reset_dut();
        @(negedge clk);
        #2;
        checking = 1'b0;
        rst_n = 1'b0;
        #(HALF_PERIOD / 2);
        if (outputs_unknown()) begin
            unknown_outputs++;
            fail_check("unknown output in reset");
        end else begin
            if (word != WORD_28 || spread_step != 24'd1480 || spread_half != 16'd1587)
                fail_check($sformatf("reset word %0d step %0d half %0d", word, spread_step, spread_half));
            if ({spread_en, dither_en, override_en, override_band, override_trim}
                    != {1'b0, 1'b1, 1'b0, 4'd0, 5'd16})
                fail_check("reset control fields");
            if (centre_offset != CENTRE_28)
                fail_check($sformatf("reset centre offset %0d, expected %0d", centre_offset, CENTRE_28));
            if (changed || refused)
                fail_check("changed or refused set in reset");
        end
        @(negedge clk);
        rst_n = 1'b1;
        checking = 1'b1;
    endtask

    // One write strobe, with the outcome checked against what the case expects as well as the model.
    // want is 1 for accepted, 0 for refused and -1 for a write that must be ignored.
    task automatic write_register(input string name, input logic [2:0] at, input logic [31:0] data,
                                  input int want, input logic want_changed);
        logic was_refused;
        @(negedge clk);
        was_refused = refused;
        address = at;
        write_data = data;
        write = 1'b1;
        writes++;
        @(negedge clk);
        write = 1'b0;
        if (want == 1 && refused)
            fail_check($sformatf("%s: write refused", name));
        if (want == 0 && !refused)
            fail_check($sformatf("%s: write accepted", name));
        if (want == -1 && refused != was_refused)
            fail_check($sformatf("%s: ignored write moved refused", name));
        if (changed !== want_changed)
            fail_check($sformatf("%s: changed %b, expected %b", name, changed, want_changed));
        if (want >= 0 && last_accepted != want)
            fail_check($sformatf("%s: the model disagrees with the case", name));
    endtask

    task automatic expect_read(input string name, input logic [2:0] at, input logic [31:0] value);
        @(negedge clk);
        address = at;
        #1;
        if (read_data !== value)
            fail_check($sformatf("%s: read %h at address %0d, expected %h", name, read_data, at, value));
    endtask

    task automatic set_configuration(input longint next_word, input longint next_step,
                                     input longint next_half);
        write_register("setup step", STEP, 32'd1, 1, 1'b0);
        write_register("setup half", HALF, 32'd1, 1, 1'b0);
        write_register("setup word", WORD, 32'(next_word), 1, 1'b1);
        write_register("setup half", HALF, 32'(next_half), 1, 1'b0);
        write_register("setup step", STEP, 32'(next_step), 1, 1'b0);
    endtask

    // near-legal random writes, so both outcomes occur often
    task automatic random_writes(input int count);
        logic [2:0]  at;
        logic [31:0] data;
        for (int i = 0; i < count; i++) begin
            at = 3'($urandom(seed));
            data = $urandom(seed);
            case (at)
                WORD: data = 32'(WORD_MIN - 3 * ONE / 100 + longint'($urandom(seed)) % (16 * ONE / 10));
                STEP: data = {$urandom(seed) % 4 == 0 ? 8'(data[31:24]) : 8'd0, 24'(data % 2600)};
                HALF: data = {$urandom(seed) % 4 == 0 ? 16'(data[31:16]) : 16'd0, 16'(data % 2000)};
                default: ;
            endcase
            state = 3'($urandom(seed));
            {locked, trim_fail, band_fail, lock_fail} = 4'($urandom(seed));
            trim_code = 5'($urandom(seed));
            band = 4'($urandom(seed));
            hold = $urandom(seed) % 4 == 0;
            @(negedge clk);
            address = at;
            write_data = data;
            write = $urandom(seed) % 3 != 0;
            writes += write;
        end
        @(negedge clk);
        write = 1'b0;
    endtask

    initial begin
        reset_dut();

        // reset values
        expect_read("reset", WORD, 32'(WORD_28));
        expect_read("reset", STEP, 32'd1480);
        expect_read("reset", HALF, 32'd1587);
        expect_read("reset", CONTROL, 32'h0000_1002);
        expect_read("reset", STATUS, 32'd0);
        expect_read("reset", 3'd6, 32'd0);
        if (centre_offset != CENTRE_28)
            fail_check($sformatf("centre offset of 28.0 is %0d, expected %0d", centre_offset, CENTRE_28));

        // legal writes of each register, spare bits dropped
        write_register("word 28.25", WORD, 32'he000_0000 | 32'(WORD_28 + ONE / 4), 1, 1'b1);
        expect_read("word 28.25", WORD, 32'(WORD_28 + ONE / 4));
        write_register("step 1000", STEP, 32'hff00_0000 | 32'd1000, 1, 1'b0);
        expect_read("step 1000", STEP, 32'd1000);
        write_register("half 2000", HALF, 32'hffff_0000 | 32'd2000, 1, 1'b0);
        expect_read("half 2000", HALF, 32'd2000);
        write_register("control", CONTROL, 32'hffff_e008 | 32'h0000_0a95, 1, 1'b1);
        expect_read("control", CONTROL, 32'h0000_0a95);
        if (!spread_en || dither_en || !override_en || override_band != 4'd9 || override_trim != 5'd10)
            fail_check("control fields after write");
        write_register("control, spread kept", CONTROL, 32'h0000_1f03, 1, 1'b1);
        expect_read("control, spread kept", CONTROL, 32'h0000_1f03);
        write_register("word again", WORD, 32'(WORD_28 + ONE / 4), 1, 1'b1);
        write_register("spread off", CONTROL, 32'h0000_1002, 1, 1'b0);
        write_register("word 28.0", WORD, 32'(WORD_28), 1, 1'b1);
        if (centre_offset != CENTRE_28)
            fail_check($sformatf("centre offset of 28.0 is %0d, expected %0d", centre_offset, CENTRE_28));

        // word range ends at one LSB, spread off and a spread of 1 LSB
        write_register("step 1", STEP, 32'd1, 1, 1'b0);
        write_register("half 1", HALF, 32'd1, 1, 1'b0);
        write_register("just below 27.3", WORD, 32'(WORD_MIN - 1), 0, 1'b0);
        write_register("27.3", WORD, 32'(WORD_MIN), 1, 1'b1);
        write_register("just above 28.7", WORD, 32'(WORD_MAX + 1), 0, 1'b0);
        write_register("28.7", WORD, 32'(WORD_MAX), 1, 1'b1);
        write_register("far above", WORD, 32'h1fff_ffff, 0, 1'b0);
        write_register("zero word", WORD, 32'd0, 0, 1'b0);

        // depth against 0.5 % of the word at one LSB, with spread on
        write_register("word 28.0", WORD, 32'(WORD_28), 1, 1'b1);
        write_register("spread on, depth 1", CONTROL, 32'h0000_1003, 1, 1'b0);
        write_register("depth word / 200", STEP, 32'(WORD_28 / 200), 1, 1'b0);
        write_register("depth one over", STEP, 32'(WORD_28 / 200 + 1), 0, 1'b0);
        write_register("step 1480", STEP, 32'd1480, 1, 1'b0);
        write_register("half 1588", HALF, 32'd1588, 0, 1'b0);
        write_register("half 1587", HALF, 32'd1587, 1, 1'b0);
        write_register("step 1481", STEP, 32'd1481, 0, 1'b0);
        write_register("word at 200 depths", WORD, 32'(1480 * 1587 * 200), 1, 1'b1);
        write_register("word one below", WORD, 32'(1480 * 1587 * 200 - 1), 0, 1'b0);
        write_register("word 28.0", WORD, 32'(WORD_28), 1, 1'b1);

        // with spread off the depth does not limit the word
        write_register("spread off", CONTROL, 32'h0000_1002, 1, 1'b0);
        write_register("27.3, spread off, full depth", WORD, 32'(WORD_MIN), 1, 1'b1);
        write_register("spread on, too deep at 27.3", CONTROL, 32'h0000_1003, 0, 1'b0);
        write_register("step one over 0.5 %, spread off", STEP, 32'd1481, 1, 1'b0);
        write_register("step 1480", STEP, 32'd1480, 1, 1'b0);
        write_register("word 28.0", WORD, 32'(WORD_28), 1, 1'b1);

        // bottom of the spread against 27.3
        set_configuration(WORD_MIN + 1_000_000 - 1, 1000, 1000);
        write_register("spread on, bottom one below", CONTROL, 32'h0000_1003, 0, 1'b0);
        if (spread_en || !dither_en)
            fail_check("refused control write changed a field");
        write_register("word one up", WORD, 32'(WORD_MIN + 1_000_000), 1, 1'b1);
        write_register("spread on, bottom at 27.3", CONTROL, 32'h0000_1001, 1, 1'b0);
        write_register("word one down, spread on", WORD, 32'(WORD_MIN + 1_000_000 - 1), 0, 1'b0);
        write_register("step one up, spread on", STEP, 32'd1001, 0, 1'b0);
        write_register("half one up, spread on", HALF, 32'd1001, 0, 1'b0);
        write_register("step one down, spread on", STEP, 32'd999, 1, 1'b0);
        write_register("word 28.7, spread on", WORD, 32'(WORD_MAX), 1, 1'b1);
        write_register("spread off", CONTROL, 32'h0000_1002, 1, 1'b0);
        write_register("word 27.3, spread off", WORD, 32'(WORD_MIN), 1, 1'b1);
        write_register("spread on at 27.3", CONTROL, 32'h0000_1003, 0, 1'b0);

        // refused is sticky through ignored writes and cleared by an accepted one
        write_register("status write", STATUS, 32'hffff_ffff, -1, 1'b0);
        write_register("calibration write", CALIBRATION, 32'hffff_ffff, -1, 1'b0);
        write_register("spare write", 3'd6, 32'hffff_ffff, -1, 1'b0);
        write_register("spare write", 3'd7, 32'hffff_ffff, -1, 1'b0);
        if (!refused)
            fail_check("refused not sticky");
        expect_read("status with refused", STATUS, 32'h0000_0008);
        write_register("control, spread kept off", CONTROL, 32'h0000_1000, 1, 1'b0);
        if (refused)
            fail_check("refused not cleared by an accepted control write");
        write_register("spare write", 3'd7, 32'hffff_ffff, -1, 1'b0);
        write_register("status write", STATUS, 32'hffff_ffff, -1, 1'b0);
        if (refused)
            fail_check("refused set by an ignored write");
        write_register("word below", WORD, 32'(WORD_MIN - 1), 0, 1'b0);
        write_register("word 28.0", WORD, 32'(WORD_28), 1, 1'b1);
        write_register("word above", WORD, 32'(WORD_MAX + 1), 0, 1'b0);
        write_register("half 1587", HALF, 32'd1587, 1, 1'b0);

        // read-only registers follow their inputs
        for (int i = 0; i < 40; i++) begin
            state = 3'($urandom(seed));
            {locked, trim_fail, band_fail, lock_fail} = 4'($urandom(seed));
            trim_code = 5'($urandom(seed));
            band = 4'($urandom(seed));
            expect_read("status", STATUS, {23'd0, 1'b0, lock_fail, state, refused, band_fail, trim_fail, locked});
            expect_read("calibration", CALIBRATION, {20'd0, band, 3'd0, trim_code});
            expect_read("spare", 3'(6 + i % 2), 32'd0);
        end

        // override writes wait while hold is high, the last one kept
        lock_fail = 1'b0;
        hold = 1'b1;
        write_register("override held", CONTROL, 32'h0000_1536, 1, 1'b0);
        if (override_en || !dither_en)
            fail_check("held override write: override applied or dither not applied at once");
        expect_read("override held", STATUS, {23'd0, 1'b1, 1'b0, state, 1'b0, band_fail, trim_fail, locked});
        write_register("override held again", CONTROL, 32'h0000_0746, 1, 1'b0);
        repeat (5) @(negedge clk);
        if (changed || override_en)
            fail_check("held override write acted during the hold");
        hold = 1'b0;
        @(negedge clk);
        #1;
        if (!changed || !override_en || override_band != 4'd4 || override_trim != 5'd7)
            fail_check($sformatf("override after the hold: changed %b, override %b, band %0d, trim %0d", changed,
                                 override_en, override_band, override_trim));
        write_register("same override", CONTROL, 32'h0000_0746, 1, 1'b0);
        write_register("band moved under override", CONTROL, 32'h0000_0756, 1, 1'b1);
        write_register("override off", CONTROL, 32'h0000_1002, 1, 1'b1);
        write_register("band moved, override off", CONTROL, 32'h0000_1ff2, 1, 1'b0);
        hold = 1'b1;
        write_register("override off, band back, held", CONTROL, 32'h0000_1002, 1, 1'b0);
        hold = 1'b0;
        repeat (3) @(negedge clk);
        if (changed || override_band != 4'd0)
            fail_check("a held write that moves nothing pulsed changed or kept its band");

        random_writes(RANDOM_WRITES);
        hold = 1'b0;

        // reset after random writes
        reset_dut();
        expect_read("second reset", CONTROL, 32'h0000_1002);

        @(negedge clk);
        if (changes != expected_changes)
            fail_check($sformatf("%0d changed pulses, expected %0d", changes, expected_changes));
        $display("changes = %0d", changes);
        $display("accepted_writes = %0d", accepted_writes);
        $display("refused_writes = %0d", refused_writes);
        $display("writes = %0d", writes);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
