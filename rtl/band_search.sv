// Coarse band search, run with the pump off, vctrl preset to vmid and the modulator at the spread
// centre. For each trial code we count fb over a window of reference cycles, and a count above the
// window means the oscillator runs fast, so the trial bit stays set to add bank capacitance. A
// binary search over windows of 128, 128, 128 and 512 cycles can end one code off, so we then count
// the chosen code and its neighbour on the target side over 512 cycles, taking the last trial's count
// where that trial is the neighbour, and keep the nearer. When both long counts fall on one side of
// the target, we count the next code on that side over 256 cycles, not a third long count, and keep
// the nearer of the last two.

`timescale 1ps / 1ps

module band_search #(
    parameter int SETTLE_CYCLES = 16
) (
    input  logic        clk,            // reference clock
    input  logic        rst_n,
    input  logic        start,
    input  logic [11:0] fb_count,       // from the synchroniser, steady at the rising edge
    output logic [3:0]  band,
    output logic        busy,
    output logic        done,
    output logic        fail
);

    localparam logic [3:0]  FIRST_TRIAL = 4'b1000;
    localparam logic [9:0]  SHORT_WINDOW = 10'd128;
    localparam logic [9:0]  HALF_WINDOW = 10'd256;
    localparam logic [9:0]  LONG_WINDOW = 10'd512;
    localparam logic [11:0] TARGET = 12'd512;
    localparam logic [11:0] TOLERANCE = 12'd4;

    typedef enum logic [1:0] {IDLE, SETTLE, COUNT} state_t;
    typedef enum logic [1:0] {SEARCH, CHOSEN, NEIGHBOUR, FURTHER} phase_t;

    state_t      state;
    phase_t      phase;
    logic [1:0]  trial_bit;
    logic [9:0]  timer;
    logic [11:0] window_start;
    logic [3:0]  chosen;
    logic [11:0] chosen_count;
    logic [11:0] trial_count;

    logic [9:0]  window;
    logic [11:0] count;
    logic [11:0] scaled;
    logic        fast;
    logic [3:0]  cleared;
    logic [11:0] distance;
    logic [11:0] chosen_distance;
    logic [11:0] trial_distance;

    // window just ended
    // We take the difference modulo 4096, far beyond any count of a 512-cycle window.
    always_comb
        if (phase == SEARCH && trial_bit != 2'd0)
            window = SHORT_WINDOW;
        else if (phase == FURTHER)
            window = HALF_WINDOW;
        else
            window = LONG_WINDOW;
    assign count = fb_count - window_start;
    assign scaled = phase == FURTHER ? count << 1 : count;
    assign fast = count > 12'(window);
    assign cleared = band & ~(4'd1 << trial_bit);

    // distances from the long window's target
    assign distance = scaled > TARGET ? scaled - TARGET : TARGET - scaled;
    assign chosen_distance = chosen_count > TARGET ? chosen_count - TARGET : TARGET - chosen_count;
    assign trial_distance = trial_count > TARGET ? trial_count - TARGET : TARGET - trial_count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            phase        <= SEARCH;
            trial_bit    <= 2'd3;
            timer        <= '0;
            window_start <= '0;
            chosen       <= FIRST_TRIAL;
            chosen_count <= '0;
            trial_count  <= '0;
            band         <= FIRST_TRIAL;
            busy         <= 1'b0;
            done         <= 1'b0;
            fail         <= 1'b0;
        end else if (start) begin
            state     <= SETTLE;
            phase     <= SEARCH;
            trial_bit <= 2'd3;
            timer     <= '0;
            band      <= FIRST_TRIAL;
            busy      <= 1'b1;
            done      <= 1'b0;
            fail      <= 1'b0;
        end else begin
            case (state)
                IDLE: ;

                SETTLE: begin
                    if (timer == 10'(SETTLE_CYCLES - 1)) begin
                        state        <= COUNT;
                        timer        <= '0;
                        window_start <= fb_count;
                    end else
                        timer <= timer + 10'd1;
                end

                COUNT: begin
                    if (timer == window - 10'd1) begin
                        state <= SETTLE;
                        timer <= '0;

                        // binary search, MSB first
                        if (phase == SEARCH && trial_bit != 2'd0) begin
                            band      <= (fast ? band : cleared) | (4'd1 << (trial_bit - 2'd1));
                            trial_bit <= trial_bit - 2'd1;
                        end

                        // chosen code's own count
                        else if (phase == SEARCH && !fast) begin
                            band        <= cleared;
                            phase       <= CHOSEN;
                            trial_count <= count;
                        end

                        // The neighbour above a chosen code that reads fast is the last trial, so
                        // we take its count from the trial.
                        else if (phase == CHOSEN && count > TARGET) begin
                            state <= IDLE;
                            busy  <= 1'b0;
                            done  <= 1'b1;
                            if (trial_distance < distance) begin
                                band <= band + 4'd1;
                                fail <= trial_distance > TOLERANCE;
                            end else
                                fail <= distance > TOLERANCE;
                        end

                        // neighbour above a last trial that read fast
                        else if (phase == SEARCH && band != 4'd15) begin
                            chosen       <= band;
                            chosen_count <= count;
                            band         <= band + 4'd1;
                            phase        <= NEIGHBOUR;
                        end

                        // next code beyond two long counts on one side
                        // A neighbour reads fast when a short trial read it slow, which it may do
                        // up to 0.71 steps fast, and a chosen code reads slow only after a drift.
                        // The code beyond is then counted over the half window, which keeps the
                        // worst search within the lock time, and its count is doubled.
                        else if (phase == NEIGHBOUR && count > TARGET && band != 4'd15) begin
                            chosen       <= band;
                            chosen_count <= count;
                            band         <= band + 4'd1;
                            phase        <= FURTHER;
                        end else if (phase == CHOSEN && count < TARGET && band != 4'd0) begin
                            chosen       <= band;
                            chosen_count <= count;
                            band         <= band - 4'd1;
                            phase        <= FURTHER;
                        end

                        // nearer code, chosen on a tie
                        else begin
                            state <= IDLE;
                            busy  <= 1'b0;
                            done  <= 1'b1;
                            if ((phase == NEIGHBOUR || phase == FURTHER) && distance >= chosen_distance) begin
                                band <= chosen;
                                fail <= chosen_distance > TOLERANCE;
                            end else
                                fail <= distance > TOLERANCE;
                        end
                    end else
                        timer <= timer + 10'd1;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
