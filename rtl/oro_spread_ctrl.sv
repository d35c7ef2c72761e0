// Controller of oro-spread. The reference clock runs the register port, the start-up sequencer, the pump
// trim, the band search and the lock detector; the divider output fb runs the MASH 1-1 and the triangle,
// which are the only logic that acts inside a locked loop, and the watchdog of the reference. fb is
// counted in Gray code and read on the falling reference edge, and the configuration reaches fb through
// a held copy and a toggle handshake.

`timescale 1ps / 1ps

module oro_spread_ctrl (
    input  logic        ref_clk,
    input  logic        fb,
    input  logic        rst_n,

    input  logic        write,
    input  logic [2:0]  address,
    input  logic [31:0] write_data,
    output logic [31:0] read_data,

    input  logic        cmp_out,
    output logic        en,
    output logic        pump_en,
    output logic        force_pfd,
    output logic        preset,
    output logic [4:0]  trim,
    output logic        trim_mode,
    output logic [3:0]  band,
    output logic [3:0]  p,
    output logic        sync,
    output logic [1:0]  tap,
    output logic        cmp_clk,
    output logic        out_en,
    output logic        locked
);

    localparam logic [2:0] STATE_TRIM   = 3'd1;
    localparam logic [2:0] STATE_SEARCH = 3'd2;
    localparam logic [2:0] STATE_LOCKED = 3'd4;

    // reset release, one synchroniser a domain
    // The fb domain is never reset by the sequencer. While the divider's sync holds the chain, fb stops
    // and the modulator keeps its state and its last ratio, so the chain restarts near the word and
    // the fb counter's Gray code never jumps.
    logic ref_rst_n, ref_rst_meta;
    logic fb_rst_n, fb_rst_meta;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) {ref_rst_n, ref_rst_meta} <= 2'b00;
        else        {ref_rst_n, ref_rst_meta} <= {ref_rst_meta, 1'b1};
    end

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) {fb_rst_n, fb_rst_meta} <= 2'b00;
        else        {fb_rst_n, fb_rst_meta} <= {fb_rst_meta, 1'b1};
    end

    // reference domain
    logic [28:0] word;
    logic [23:0] spread_step, centre_offset;
    logic [15:0] spread_half;
    logic        spread_en, dither_en, changed, refused;
    logic        override_en;
    logic [3:0]  override_band;
    logic [4:0]  override_trim;
    logic [2:0]  state;
    logic        trim_start, trim_done, trim_fail;
    logic        search_start, search_busy, search_done, search_fail;
    logic        lock_enable, lock_found, lost, lock_fail;
    logic        sequence_out_en, ref_missing, ref_returned;
    logic        centre;
    logic        loop_pump_en;
    logic [4:0]  trim_code;
    logic [3:0]  search_band;
    logic [1:0]  watch_tap, trim_tap;
    logic        watch_enable;
    logic [11:0] fb_gray, fb_count;
    logic        compare;

    // The comparator decides within 2 ns of its clock's rising edge, which is a reference edge, so its
    // output is read straight at the next edge, as the trim and the window watch count on.
    assign compare = cmp_out;

    regs registers (
        .clk           (ref_clk),
        .rst_n         (ref_rst_n),
        .write         (write),
        .address       (address),
        .write_data    (write_data),
        .read_data     (read_data),
        .word          (word),
        .spread_step   (spread_step),
        .spread_half   (spread_half),
        .spread_en     (spread_en),
        .dither_en     (dither_en),
        .override_en   (override_en),
        .override_band (override_band),
        .override_trim (override_trim),
        .centre_offset (centre_offset),
        .changed       (changed),
        .refused       (refused),
        .hold          (state == STATE_TRIM || state == STATE_SEARCH),
        .state         (state),
        .locked        (locked),
        .trim_fail     (trim_fail),
        .band_fail     (search_fail),
        .lock_fail     (lock_fail),
        .trim_code     (trim),
        .band          (band)
    );

    sequencer start_up (
        .clk          (ref_clk),
        .rst_n        (ref_rst_n),
        .changed      (changed),
        .override_en  (override_en),
        .trim_done    (trim_done),
        .trim_fail    (trim_fail),
        .search_done  (search_done),
        .search_fail  (search_fail),
        .locked       (lock_found),
        .lost         (lost),
        .ref_lost     (ref_returned),
        .bias_en      (en),
        .pump_en      (loop_pump_en),
        .preset       (preset),
        .divider_sync (sync),
        .out_en       (sequence_out_en),
        .trim_start   (trim_start),
        .search_start (search_start),
        .lock_enable  (lock_enable),
        .centre       (centre),
        .lock_fail    (lock_fail),
        .state        (state)
    );

    trim pump_trim (
        .clk       (ref_clk),
        .rst_n     (ref_rst_n),
        .start     (trim_start),
        .compare   (compare),
        .watch_tap (watch_tap),
        .force_pfd (force_pfd),
        .trim_mode (trim_mode),
        .tap       (trim_tap),
        .code      (trim_code),
        .done      (trim_done),
        .fail      (trim_fail)
    );

    count_sync fb_count_read (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .gray  (fb_gray),
        .count (fb_count)
    );

    band_search search (
        .clk      (ref_clk),
        .rst_n    (ref_rst_n),
        .start    (search_start),
        .fb_count (fb_count),
        .band     (search_band),
        .busy     (search_busy),
        .done     (search_done),
        .fail     (search_fail)
    );

    lock_detect lock (
        .clk        (ref_clk),
        .rst_n      (ref_rst_n),
        .enable     (lock_enable),
        .fb_count   (fb_count),
        .compare    (compare),
        .locked     (lock_found),
        .lost       (lost),
        .tap        (watch_tap),
        .cmp_enable (watch_enable)
    );

    // The trim runs the pump with equal detector inputs onto its own capacitor while the filter holds vctrl.
    assign pump_en = loop_pump_en || force_pfd;
    assign trim   = override_en ? override_trim : trim_code;
    // The watch's tap goes straight to the comparator, so it leads the decision read by two clocks.
    assign tap    = force_pfd ? trim_tap : watch_tap;
    assign band   = override_en ? override_band : search_band;

    // A stopped reference leaves every reference flop as it was, so the fb watchdog gates the two
    // outputs that the system trusts.
    assign locked = lock_found && state == STATE_LOCKED && !ref_missing;
    assign out_en = sequence_out_en && !ref_missing;

    // comparator clock
    // The trim reads the comparator at every reference cycle; in lock it clocks only for the window
    // watch. The enable is latched while the reference is low, so the gated clock has no runt pulse.
    logic cmp_gate_enable, cmp_gate;

    assign cmp_gate_enable = (state == STATE_TRIM) || watch_enable;

    always_latch begin
        if (!ref_clk) cmp_gate = cmp_gate_enable;
    end

    assign cmp_clk = ref_clk & cmp_gate;

    // fb domain
    logic [28:0] fb_word, modulator_word;
    logic [23:0] fb_spread_step, fb_centre_offset, spread_offset;
    logic [15:0] fb_spread_half;
    logic        fb_spread_en, fb_dither_en, fb_centre, spread_active;

    cross_to_fb crossing (
        .ref_clk          (ref_clk),
        .ref_rst_n        (ref_rst_n),
        .fb               (fb),
        .fb_rst_n         (fb_rst_n),
        .word             (word),
        .spread_step      (spread_step),
        .spread_half      (spread_half),
        .spread_en        (spread_en),
        .dither_en        (dither_en),
        .centre           (centre),
        .centre_offset    (centre_offset),
        .fb_word          (fb_word),
        .fb_spread_step   (fb_spread_step),
        .fb_spread_half   (fb_spread_half),
        .fb_spread_en     (fb_spread_en),
        .fb_dither_en     (fb_dither_en),
        .fb_centre        (fb_centre),
        .fb_centre_offset (fb_centre_offset)
    );

    ref_watch watchdog (
        .ref_clk   (ref_clk),
        .ref_rst_n (ref_rst_n),
        .fb        (fb),
        .fb_rst_n  (fb_rst_n),
        .missing   (ref_missing),
        .returned  (ref_returned)
    );

    fb_counter fb_count_gray (
        .fb    (fb),
        .rst_n (fb_rst_n),
        .gray  (fb_gray)
    );

    triangle spread (
        .fb     (fb),
        .rst_n  (fb_rst_n),
        .enable (fb_spread_en && !fb_centre),
        .step   (fb_spread_step),
        .half   (fb_spread_half),
        .offset (spread_offset),
        .active (spread_active)
    );

    assign modulator_word = fb_word - 29'(fb_centre ? fb_centre_offset : spread_offset);

    mash11 modulator (
        .fb        (fb),
        .rst_n     (fb_rst_n),
        .dither_en (fb_dither_en),
        .n_int     (modulator_word[28:24]),
        .frac      (modulator_word[23:0]),
        .p         (p)
    );

endmodule
