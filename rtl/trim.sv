// Pump trim: sets the up source's 5-bit code so that the pump's net charge at zero phase error is nil.
// On start we force equal detector inputs, hold the 0.5 pF trim capacitor at vctrl for three cycles,
// let the pump charge it for 32 reference cycles and read the comparator against vctrl, then step the
// code one LSB against the sign of the drift and hold again, until the comparator's decision changes
// sign. The hold before every integration keeps the drifts of earlier codes from adding up.
// A sign-only decision cannot tell which of the last two codes lies nearer the balance, and both are
// within one code of it, so we keep the last. After 16 steps without a change of sign, fail is set
// with the last code kept, and done is set at the end of every trim.

`timescale 1ps / 1ps

module trim #(
    parameter int CYCLES = 32,          // integration length in reference cycles
    parameter int PRESET_CYCLES = 3,    // trim capacitor held at vctrl before each integration
    parameter int MAX_STEPS = 16
) (
    input  logic       clk,             // reference clock
    input  logic       rst_n,
    input  logic       start,
    input  logic       compare,         // high when the selected input is above its reference
    input  logic [1:0] watch_tap,       // window watch's tap, passed on while idle
    output logic       force_pfd,       // detector's force input
    output logic       trim_mode,
    output logic [1:0] tap,
    output logic [4:0] code,
    output logic       done,
    output logic       fail
);

    localparam logic [4:0] NOMINAL = 5'd16;
    localparam logic [1:0] TAP_TCAP = 2'b00;

    typedef enum logic [1:0] {IDLE, PRESET, INTEGRATE} state_t;

    state_t     state;
    logic [5:0] count;
    logic [4:0] steps;
    logic       first;
    logic       last_above;
    logic       changed;
    logic [4:0] next_code;

    // comparator decision
    // The decision read at the end of an integration was made on the clock before, 32 clocks after
    // the last change of tcap's preset and more after the tap change at start, so the comparator's
    // wrong first decision after a change never reaches the search.
    assign changed = !first && (compare != last_above);

    // one code against the drift, held at the ends of the range
    always_comb begin
        if (compare)
            next_code = code == 5'd0 ? code : code - 5'd1;
        else
            next_code = code == 5'd31 ? code : code + 5'd1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            count      <= '0;
            steps      <= '0;
            first      <= 1'b1;
            last_above <= 1'b0;
            force_pfd  <= 1'b0;
            trim_mode  <= 1'b0;
            tap        <= TAP_TCAP;
            code       <= NOMINAL;
            done       <= 1'b0;
            fail       <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    tap <= watch_tap;
                    if (start) begin
                        state     <= PRESET;
                        count     <= '0;
                        steps     <= '0;
                        first     <= 1'b1;
                        force_pfd <= 1'b1;
                        trim_mode <= 1'b0;
                        tap       <= TAP_TCAP;
                        code      <= NOMINAL;
                        done      <= 1'b0;
                        fail      <= 1'b0;
                    end
                end

                PRESET: begin
                    if (count == 6'(PRESET_CYCLES - 1)) begin
                        state     <= INTEGRATE;
                        count     <= '0;
                        trim_mode <= 1'b1;
                    end else
                        count <= count + 6'd1;
                end

                INTEGRATE: begin
                    if (count == 6'(CYCLES)) begin
                        count     <= '0;
                        trim_mode <= 1'b0;
                        if (changed || steps == 5'(MAX_STEPS)) begin
                            state     <= IDLE;
                            force_pfd <= 1'b0;
                            done      <= 1'b1;
                            fail      <= !changed;
                        end else begin
                            state      <= PRESET;
                            code       <= next_code;
                            steps      <= steps + 5'd1;
                            first      <= 1'b0;
                            last_above <= compare;
                        end
                    end else
                        count <= count + 6'd1;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
