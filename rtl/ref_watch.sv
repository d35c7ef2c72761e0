// Watchdog of the reference, clocked by fb. The reference runs a two-bit Gray count, which fb takes
// through two flops; 16 fb edges with no change of it set missing, and the next change clears it.
// We watch a count rather than ref's own level because in lock the fb and ref edges line up, so
// fb would sample the same level of ref on every edge. Each stop flips a toggle that the reference
// domain reads through two flops once it runs again, as a one-cycle pulse on returned.

`timescale 1ps / 1ps

module ref_watch #(
    parameter int QUIET_EDGES = 16
) (
    input  logic ref_clk,
    input  logic ref_rst_n,
    input  logic fb,
    input  logic fb_rst_n,
    output logic missing,               // fb domain
    output logic returned               // reference domain
);

    logic [1:0] ref_gray;
    logic [1:0] gray_meta, gray_sync, gray_last;
    logic [4:0] quiet;
    logic       stop_toggle;
    logic       toggle_meta, toggle_sync, toggle_seen;

    // reference side count
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            ref_gray <= 2'b00;
        else
            ref_gray <= {ref_gray[0], !ref_gray[1]};
    end

    // fb side
    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            gray_meta   <= 2'b00;
            gray_sync   <= 2'b00;
            gray_last   <= 2'b00;
            quiet       <= '0;
            missing     <= 1'b0;
            stop_toggle <= 1'b0;
        end else begin
            gray_meta <= ref_gray;
            gray_sync <= gray_meta;
            gray_last <= gray_sync;
            if (gray_sync != gray_last) begin
                quiet   <= '0;
                missing <= 1'b0;
            end else if (quiet != 5'(QUIET_EDGES - 1))
                quiet <= quiet + 5'd1;
            else if (!missing) begin
                missing     <= 1'b1;
                stop_toggle <= !stop_toggle;
            end
        end
    end

    // stop seen, back in the reference domain
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            toggle_meta <= 1'b0;
            toggle_sync <= 1'b0;
            toggle_seen <= 1'b0;
            returned    <= 1'b0;
        end else begin
            toggle_meta <= stop_toggle;
            toggle_sync <= toggle_meta;
            toggle_seen <= toggle_sync;
            returned    <= toggle_sync != toggle_seen;
        end
    end

endmodule
