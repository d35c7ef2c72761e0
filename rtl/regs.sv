// Configuration and status registers of the controller, on the reference clock.
// A write to WORD, STEP, HALF or CONTROL is checked on the configuration it would leave behind. If
// that puts the word outside 27.3 to 28.7, makes the spread deeper than 0.5 % of the word, or lets
// an enabled spread reach below 27.3, we drop the whole write and set refused. A new word, or a
// CONTROL write that changes what the overrides put on the blocks, pulses changed; while hold is
// high (trim or search running) the override fields of such a write wait and take effect after.

`timescale 1ps / 1ps

module regs (
    input  logic        clk,                // reference clock
    input  logic        rst_n,
    input  logic        write,
    input  logic [2:0]  address,
    input  logic [31:0] write_data,
    output logic [31:0] read_data,
    output logic [28:0] word,
    output logic [23:0] spread_step,
    output logic [15:0] spread_half,
    output logic        spread_en,
    output logic        dither_en,
    output logic        override_en,
    output logic [3:0]  override_band,
    output logic [4:0]  override_trim,
    output logic [23:0] centre_offset,
    output logic        changed,
    output logic        refused,
    input  logic        hold,               // override changes wait
    input  logic [2:0]  state,
    input  logic        locked,
    input  logic        trim_fail,
    input  logic        band_fail,
    input  logic        lock_fail,
    input  logic [4:0]  trim_code,
    input  logic [3:0]  band
);

    localparam logic [2:0] WORD = 3'd0;
    localparam logic [2:0] STEP = 3'd1;
    localparam logic [2:0] HALF = 3'd2;
    localparam logic [2:0] CONTROL = 3'd3;
    localparam logic [2:0] STATUS = 3'd4;
    localparam logic [2:0] CALIBRATION = 3'd5;

    localparam logic [28:0] WORD_MIN = 29'd458017997;   // ceil(27.3 * 2^24)
    localparam logic [28:0] WORD_MAX = 29'd481506099;   // floor(28.7 * 2^24)
    localparam logic [28:0] WORD_RESET = 29'd28 << 24;

    // (word * 10486) >> 22 lies within 0.01 % of word / 400
    localparam logic [13:0] CENTRE_SCALE = 14'd10486;
    localparam logic [42:0] CENTRE_RESET_PRODUCT = 43'(WORD_RESET) * 43'(CENTRE_SCALE);
    localparam logic [23:0] CENTRE_RESET = 24'(CENTRE_RESET_PRODUCT >> 22);

    logic [28:0] next_word;
    logic [23:0] next_step;
    logic [15:0] next_half;
    logic        next_spread;
    logic [39:0] depth;
    logic        in_range, shallow, bottom_in_range;
    logic        configures, accept;
    logic [42:0] centre_product;
    logic        waiting;
    logic        wait_en;
    logic [3:0]  wait_band;
    logic [4:0]  wait_trim;
    logic        new_en;
    logic [3:0]  new_band;
    logic [4:0]  new_trim;
    logic        apply, overrides_move;
    logic        written_en;
    logic [3:0]  written_band;
    logic [4:0]  written_trim;

    // configuration after the write
    assign next_word   = address == WORD ? write_data[28:0] : word;
    assign next_step   = address == STEP ? write_data[23:0] : spread_step;
    assign next_half   = address == HALF ? write_data[15:0] : spread_half;
    assign next_spread = address == CONTROL ? write_data[0] : spread_en;

    // rules
    // The depth and bottom rules apply while spread is on, so the reset step and half (0.5 % of 28.0)
    // never stop a word below 28.0 with spread off; enabling spread then checks them.
    assign depth = 40'(next_step) * 40'(next_half);
    assign in_range = next_word >= WORD_MIN && next_word <= WORD_MAX;
    assign shallow = !next_spread || 48'(depth) * 48'd200 <= 48'(next_word);
    assign bottom_in_range = !next_spread || 41'(next_word) >= 41'(WORD_MIN) + 41'(depth);

    assign configures = write && address <= CONTROL;
    assign accept = configures && in_range && shallow && bottom_in_range;

    // We take the centre offset from the written word, so it changes on the same clock as the word
    // and the crossing to fb never carries a word with the last word's centre offset.
    assign centre_product = 43'(next_word) * 43'(CENTRE_SCALE);

    assign {written_trim, written_band, written_en} = {write_data[12:4], write_data[2]};

    // override fields to apply: a waiting write first, once the hold is over
    always_comb begin
        apply = 1'b0;
        {new_en, new_band, new_trim} = {wait_en, wait_band, wait_trim};
        if (accept && address == CONTROL && !hold) begin
            apply = 1'b1;
            {new_en, new_band, new_trim} = {written_en, written_band, written_trim};
        end else if (waiting && !hold)
            apply = 1'b1;
    end

    // A change of the band or trim fields moves nothing while the override is off.
    assign overrides_move = apply && (new_en != override_en
                                      || (new_en && {new_band, new_trim} != {override_band, override_trim}));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word          <= WORD_RESET;
            spread_step   <= 24'd1480;
            spread_half   <= 16'd1587;
            spread_en     <= 1'b0;
            dither_en     <= 1'b1;
            override_en   <= 1'b0;
            override_band <= 4'd0;
            override_trim <= 5'd16;
            centre_offset <= CENTRE_RESET;
            changed       <= 1'b0;
            refused       <= 1'b0;
            waiting       <= 1'b0;
            wait_en       <= 1'b0;
            wait_band     <= 4'd0;
            wait_trim     <= 5'd16;
        end else begin
            // Spread settings keep the band and the lock, since the search already aims at the
            // centre of the reserved spread.
            changed <= (accept && address == WORD) || overrides_move;
            if (configures)
                refused <= !accept;
            if (accept) begin
                word          <= next_word;
                spread_step   <= next_step;
                spread_half   <= next_half;
                spread_en     <= next_spread;
                centre_offset <= 24'(centre_product >> 22);
                if (address == CONTROL)
                    dither_en <= write_data[1];
            end

            // override fields, held while the trim or the search runs
            if (accept && address == CONTROL && hold) begin
                waiting   <= 1'b1;
                wait_en   <= written_en;
                wait_band <= written_band;
                wait_trim <= written_trim;
            end else if (apply)
                waiting <= 1'b0;
            if (apply) begin
                override_en   <= new_en;
                override_band <= new_band;
                override_trim <= new_trim;
            end
        end
    end

    // read port
    always_comb begin
        read_data = '0;
        case (address)
            WORD:        read_data[28:0] = word;
            STEP:        read_data[23:0] = spread_step;
            HALF:        read_data[15:0] = spread_half;
            CONTROL:     read_data[12:0] = {override_trim, override_band, 1'b0, override_en, dither_en,
                                            spread_en};
            STATUS:      read_data[8:0] = {waiting, lock_fail, state, refused, band_fail, trim_fail, locked};
            CALIBRATION: read_data[11:0] = {band, 3'b0, trim_code};
            default:     ;
        endcase
    end

endmodule
