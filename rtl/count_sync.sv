// Synchroniser of the fb counter into the ref domain, read out in binary

`timescale 1ps / 1ps

module count_sync (
    input  logic        clk,            // reference clock
    input  logic        rst_n,
    input  logic [11:0] gray,           // fb domain
    output logic [11:0] count
);

    logic [11:0] sampled;
    logic [11:0] synced;
    logic [11:0] binary;

    // two flops on the falling edge
    // In lock every fb edge lies within about 0.35 ns of a rising ref edge, so we sample on the
    // falling edge, where no bit of the counter is moving. Away from lock the Gray code keeps any
    // sample within one count of the truth.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sampled <= '0;
            synced  <= '0;
        end else begin
            sampled <= gray;
            synced  <= sampled;
        end
    end

    // Gray to binary
    always_comb
        for (int i = 0; i < 12; i++)
            binary[i] = ^(synced >> i);

    // Registered on the falling edge as well, so the count is steady at every rising edge.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= '0;
        else
            count <= binary;
    end

endmodule
