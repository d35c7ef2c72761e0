// Start-up sequencer in the reference domain. After reset it waits for the bias, runs the pump
// trim once, searches the band with vctrl preset to vmid and the modulator at the spread centre,
// then restarts the divider aligned to ref and closes the loop. A loss of lock or a new word sends
// it back to the search with the trim kept, and a failed trim or search stops it in FAILED.

`timescale 1ps / 1ps

module sequencer #(
    parameter int BIAS_CYCLES = 300,    // 3 us at 100 MHz
    parameter int SYNC_CYCLES = 4
) (
    input  logic       clk,             // reference clock
    input  logic       rst_n,
    input  logic       changed,         // accepted write of the word
    input  logic       override_en,
    input  logic       trim_done,
    input  logic       trim_fail,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic       locked,
    input  logic       lost,
    output logic       bias_en,
    output logic       pump_en,
    output logic       preset,
    output logic       divider_sync,
    output logic       out_en,
    output logic       trim_start,
    output logic       search_start,
    output logic       lock_enable,
    output logic       centre,
    output logic [2:0] state            // status code
);

    localparam logic [2:0] STATUS_BIAS = 3'd0;
    localparam logic [2:0] STATUS_TRIM = 3'd1;
    localparam logic [2:0] STATUS_SEARCH = 3'd2;
    localparam logic [2:0] STATUS_ACQUIRE = 3'd3;
    localparam logic [2:0] STATUS_LOCKED = 3'd4;
    localparam logic [2:0] STATUS_FAILED = 3'd7;

    localparam int LONGEST = BIAS_CYCLES > SYNC_CYCLES ? BIAS_CYCLES : SYNC_CYCLES;
    localparam int COUNT_BITS = $clog2(LONGEST) + 1;

    // SYNC, RELEASE and ACQUIRE all report ACQUIRE
    typedef enum logic [2:0] {BIAS, TRIM, SEARCH, SYNC, RELEASE, ACQUIRE, LOCKED, FAILED} step_t;

    step_t                 step, next_step;
    logic                  enter;
    logic                  new_search;
    logic [COUNT_BITS-1:0] count;
    logic                  search_failed;

    logic                  next_pump, next_preset, next_sync, next_out;
    logic [2:0]            next_status;

    // next step
    // We read done only once the start pulse is over, because the block clears it on the clock
    // that takes the start and until then still holds the last run's result.
    always_comb begin
        next_step = step;
        new_search = 1'b0;
        case (step)
            BIAS:
                if (count == COUNT_BITS'(BIAS_CYCLES - 1)) begin
                    if (override_en)
                        next_step = SYNC;
                    else
                        next_step = TRIM;
                end

            TRIM:
                if (trim_done && !trim_start) begin
                    if (trim_fail)
                        next_step = FAILED;
                    else
                        new_search = 1'b1;
                end

            // A write seen with the start pulse is already in place when the search takes the
            // start, so we do not restart for it.
            SEARCH:
                if (changed && !search_start)
                    new_search = 1'b1;
                else if (search_done && !search_start) begin
                    if (search_fail)
                        next_step = FAILED;
                    else
                        next_step = SYNC;
                end

            SYNC:
                if (changed)
                    new_search = 1'b1;
                else if (count == COUNT_BITS'(SYNC_CYCLES - 1))
                    next_step = RELEASE;

            RELEASE:
                if (changed)
                    new_search = 1'b1;
                else
                    next_step = ACQUIRE;

            ACQUIRE:
                if (changed)
                    new_search = 1'b1;
                else if (locked)
                    next_step = LOCKED;

            LOCKED:
                if (changed || lost)
                    new_search = 1'b1;

            FAILED:
                if (changed && search_failed)
                    new_search = 1'b1;

            default:
                next_step = BIAS;
        endcase

        // under override the trim and the search are skipped
        if (new_search) begin
            if (override_en)
                next_step = SYNC;
            else
                next_step = SEARCH;
        end
    end

    assign enter = new_search || next_step != step;

    // levels of the next step
    // We let the preset go one clock before the pump starts, so the pump never drives against the
    // preset switch.
    always_comb begin
        next_pump = 1'b0;
        next_preset = 1'b1;
        next_sync = 1'b1;
        next_out = 1'b0;
        case (next_step)
            BIAS:    next_status = STATUS_BIAS;
            TRIM:    next_status = STATUS_TRIM;
            SEARCH: begin
                next_status = STATUS_SEARCH;
                next_sync = 1'b0;
            end
            SYNC:    next_status = STATUS_ACQUIRE;
            RELEASE: begin
                next_status = STATUS_ACQUIRE;
                next_preset = 1'b0;
                next_sync = 1'b0;
            end
            ACQUIRE: begin
                next_status = STATUS_ACQUIRE;
                next_pump = 1'b1;
                next_preset = 1'b0;
                next_sync = 1'b0;
            end
            LOCKED: begin
                next_status = STATUS_LOCKED;
                next_pump = 1'b1;
                next_preset = 1'b0;
                next_sync = 1'b0;
                next_out = 1'b1;
            end
            default: next_status = STATUS_FAILED;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step          <= BIAS;
            count         <= '0;
            search_failed <= 1'b0;
            bias_en       <= 1'b1;
            pump_en       <= 1'b0;
            preset        <= 1'b1;
            divider_sync  <= 1'b1;
            out_en        <= 1'b0;
            trim_start    <= 1'b0;
            search_start  <= 1'b0;
            lock_enable   <= 1'b0;
            centre        <= 1'b1;
            state         <= STATUS_BIAS;
        end else begin
            step <= next_step;

            if (enter)
                count <= '0;
            else if (step == BIAS || step == SYNC)
                count <= count + 1'b1;

            if (next_step == FAILED && step != FAILED)
                search_failed <= step == SEARCH;

            trim_start   <= enter && next_step == TRIM;
            search_start <= enter && next_step == SEARCH;

            bias_en      <= 1'b1;
            pump_en      <= next_pump;
            lock_enable  <= next_pump;
            preset       <= next_preset;
            centre       <= next_preset;
            divider_sync <= next_sync;
            out_en       <= next_out;
            state        <= next_status;
        end
    end

endmodule
