// Down-spread triangle on fb, the offset that the modulator takes from the word.
// From a zero point with enable high we take step and half and start a period, in which the offset
// rises by step on each fb edge for half edges and falls by step for half edges back to 0. The
// period ends on a count of 2 * half edges, and at its zero point the next one starts only if
// enable is still high.

`timescale 1ps / 1ps

module triangle (
    input  logic        fb,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [23:0] step,
    input  logic [15:0] half,
    output logic [23:0] offset,
    output logic        active
);

    logic        running;
    logic [16:0] count;         // edges done in the period
    logic [23:0] step_held;
    logic [15:0] half_held;
    logic [16:0] last;

    assign last = {half_held, 1'b0} - 17'd1;

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            running   <= 1'b0;
            count     <= '0;
            step_held <= '0;
            half_held <= '0;
            offset    <= '0;
            active    <= 1'b0;
        end else if (!running) begin
            if (enable && half != 16'd0) begin
                running   <= 1'b1;
                count     <= 17'd1;
                step_held <= step;
                half_held <= half;
                offset    <= step;
                active    <= 1'b1;
            end else
                active <= 1'b0;
        end else begin
            count <= count + 17'd1;
            if (count < 17'(half_held))
                offset <= offset + step_held;
            else
                offset <= offset - step_held;
            if (count == last) begin
                running <= 1'b0;
                active  <= enable;
            end
        end
    end

endmodule
