// Carries the reference-domain configuration into the fb domain as one held copy.
// When the inputs differ from the copy and no transfer is in flight, we load the copy and flip a
// request toggle. fb takes the toggle through two flops and loads its outputs from the copy when it
// changes, then hands it back through two reference flops as the acknowledge, which ends the transfer.

`timescale 1ps / 1ps

module cross_to_fb (
    input  logic        ref_clk,
    input  logic        ref_rst_n,
    input  logic        fb,
    input  logic        fb_rst_n,
    input  logic [28:0] word,
    input  logic [23:0] spread_step,
    input  logic [15:0] spread_half,
    input  logic        spread_en,
    input  logic        dither_en,
    input  logic        centre,
    input  logic [23:0] centre_offset,
    output logic [28:0] fb_word,
    output logic [23:0] fb_spread_step,
    output logic [15:0] fb_spread_half,
    output logic        fb_spread_en,
    output logic        fb_dither_en,
    output logic        fb_centre,
    output logic [23:0] fb_centre_offset
);

    localparam int WIDTH = 96;

    // register block's reset values, centre offset of 28.0 included
    localparam logic [WIDTH-1:0] RESET_VALUE = {29'd28 << 24, 24'd1480, 16'd1587, 1'b0, 1'b1, 1'b0,
                                                24'd1174432};

    logic [WIDTH-1:0] inputs, held, taken;
    logic             request, acknowledge_meta, acknowledge, busy;
    logic             request_meta, request_sync, request_seen;

    assign inputs = {word, spread_step, spread_half, spread_en, dither_en, centre, centre_offset};
    assign busy = request != acknowledge;

    // reference side
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            held             <= RESET_VALUE;
            request          <= 1'b0;
            acknowledge_meta <= 1'b0;
            acknowledge      <= 1'b0;
        end else begin
            acknowledge_meta <= request_seen;
            acknowledge      <= acknowledge_meta;
            if (!busy && inputs != held) begin
                held    <= inputs;
                request <= !request;
            end
        end
    end

    // fb side
    // held is read only after the toggle has passed both flops, so it has been still for at least
    // one fb cycle and stays still until the acknowledge is back.
    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            request_meta <= 1'b0;
            request_sync <= 1'b0;
            request_seen <= 1'b0;
            taken        <= RESET_VALUE;
        end else begin
            request_meta <= request;
            request_sync <= request_meta;
            request_seen <= request_sync;
            if (request_sync != request_seen)
                taken <= held;
        end
    end

    assign {fb_word, fb_spread_step, fb_spread_half, fb_spread_en, fb_dither_en, fb_centre,
            fb_centre_offset} = taken;

endmodule
