// Counter of fb rising edges, held in Gray code so that the ref domain may sample it at any time

`timescale 1ps / 1ps

module fb_counter (
    input  logic        fb,
    input  logic        rst_n,
    output logic [11:0] gray
);

    logic [11:0] count;
    logic [11:0] next;

    // back to binary, one more, Gray again
    always_comb
        for (int i = 0; i < 12; i++)
            count[i] = ^(gray >> i);

    assign next = count + 12'd1;

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n)
            gray <= '0;
        else
            gray <= next ^ (next >> 1);
    end

endmodule
