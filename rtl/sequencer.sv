// Start-up sequencer in the reference domain. After reset we wait for the bias, search the band with
// vctrl preset to vmid and the modulator at the spread centre, restart the divider on a reference edge
// and close the loop. The first lock after a new word or override opens the loop again for the pump
// trim at the lock point, where vctrl holds on the filter, and then we restart the divider and acquire
// once more. A loss returns to the search with the trim kept. An acquire that times out, a third loss
// within 1 ms, or a failed trim or search stops in FAILED, which any new word or override leaves.

`timescale 1ps / 1ps

module sequencer #(
    parameter int BIAS_CYCLES = 300,        // 3 us at 100 MHz
    parameter int SYNC_CYCLES = 4,
    parameter int ACQUIRE_CYCLES = 2048,    // 16 lock windows of 128 cycles
    parameter int LOSS_SPAN = 100000        // 1 ms
) (
    input  logic       clk,                 // reference clock
    input  logic       rst_n,
    input  logic       changed,             // accepted write of the word or an override
    input  logic       override_en,
    input  logic       trim_done,
    input  logic       trim_fail,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic       locked,
    input  logic       lost,
    input  logic       ref_lost,            // the reference came back after a stop
    output logic       bias_en,
    output logic       pump_en,
    output logic       preset,
    output logic       divider_sync,
    output logic       out_en,
    output logic       trim_start,
    output logic       search_start,
    output logic       lock_enable,
    output logic       centre,
    output logic       lock_fail,
    output logic [2:0] state                // status code
);

    localparam logic [2:0] STATUS_BIAS = 3'd0;
    localparam logic [2:0] STATUS_TRIM = 3'd1;
    localparam logic [2:0] STATUS_SEARCH = 3'd2;
    localparam logic [2:0] STATUS_ACQUIRE = 3'd3;
    localparam logic [2:0] STATUS_LOCKED = 3'd4;
    localparam logic [2:0] STATUS_FAILED = 3'd7;

    localparam int LONGEST = BIAS_CYCLES > ACQUIRE_CYCLES ? BIAS_CYCLES : ACQUIRE_CYCLES;
    localparam int COUNT_BITS = $clog2(LONGEST) + 1;
    localparam int AGE_BITS = $clog2(LOSS_SPAN) + 1;

    // SYNC, RELEASE and ACQUIRE all report ACQUIRE
    typedef enum logic [2:0] {BIAS, SEARCH, SYNC, RELEASE, ACQUIRE, TRIM, LOCKED, FAILED} step_t;

    step_t                 step, next_step;
    logic                  enter;
    logic                  new_search;
    logic                  restart;
    logic                  failing_lock;
    logic                  third_loss;
    logic [COUNT_BITS-1:0] count;
    logic [AGE_BITS-1:0]   last_loss_age, earlier_loss_age;
    logic                  trimmed;
    logic                  at_lock_point;
    logic                  restart_after_trim;

    logic                  next_pump, next_preset, next_sync, next_out;
    logic [2:0]            next_status;

    assign restart = changed || ref_lost;
    assign third_loss = earlier_loss_age < AGE_BITS'(LOSS_SPAN);

    // next step
    // We read done only once the start pulse is over, because the block clears it on the clock
    // that takes the start and until then still holds the last run's result.
    always_comb begin
        next_step = step;
        new_search = 1'b0;
        failing_lock = 1'b0;
        case (step)
            BIAS:
                if (count == COUNT_BITS'(BIAS_CYCLES - 1))
                    new_search = 1'b1;

            // A write seen with the start pulse is already in place when the search takes the
            // start, so we do not restart for it.
            SEARCH:
                if (restart && !search_start)
                    new_search = 1'b1;
                else if (search_done && !search_start) begin
                    if (search_fail)
                        next_step = FAILED;
                    else
                        next_step = SYNC;
                end

            SYNC:
                if (restart)
                    new_search = 1'b1;
                else if (count == COUNT_BITS'(SYNC_CYCLES - 1))
                    next_step = RELEASE;

            RELEASE:
                if (restart)
                    new_search = 1'b1;
                else
                    next_step = ACQUIRE;

            ACQUIRE:
                if (restart)
                    new_search = 1'b1;
                else if (locked) begin
                    if (trimmed || override_en)
                        next_step = LOCKED;
                    else
                        next_step = TRIM;
                end
                else if (count == COUNT_BITS'(ACQUIRE_CYCLES - 1)) begin
                    next_step = FAILED;
                    failing_lock = 1'b1;
                end

            // The trim cannot be stopped half-way, so a change during it waits for its end.
            TRIM:
                if (trim_done && !trim_start) begin
                    if (restart || restart_after_trim)
                        new_search = 1'b1;
                    else if (trim_fail)
                        next_step = FAILED;
                    else
                        next_step = SYNC;
                end

            LOCKED:
                if (changed)
                    new_search = 1'b1;
                else if (lost || ref_lost) begin
                    if (third_loss) begin
                        next_step = FAILED;
                        failing_lock = 1'b1;
                    end else
                        new_search = 1'b1;
                end

            FAILED:
                if (changed)
                    new_search = 1'b1;

            default:
                next_step = BIAS;
        endcase

        // under override the search and the trim are skipped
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
    // preset switch. After the trim vctrl stays at the lock point through the divider's restart.
    always_comb begin
        next_pump = 1'b0;
        next_preset = 1'b1;
        next_sync = 1'b1;
        next_out = 1'b0;
        case (next_step)
            BIAS:    next_status = STATUS_BIAS;
            SEARCH: begin
                next_status = STATUS_SEARCH;
                next_sync = 1'b0;
            end
            SYNC: begin
                next_status = STATUS_ACQUIRE;
                next_preset = !(at_lock_point && !new_search);
            end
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
            TRIM: begin
                next_status = STATUS_TRIM;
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
            step               <= BIAS;
            count              <= '0;
            last_loss_age      <= AGE_BITS'(LOSS_SPAN);
            earlier_loss_age   <= AGE_BITS'(LOSS_SPAN);
            trimmed            <= 1'b0;
            at_lock_point      <= 1'b0;
            restart_after_trim <= 1'b0;
            lock_fail          <= 1'b0;
            bias_en            <= 1'b1;
            pump_en            <= 1'b0;
            preset             <= 1'b1;
            divider_sync       <= 1'b1;
            out_en             <= 1'b0;
            trim_start         <= 1'b0;
            search_start       <= 1'b0;
            lock_enable        <= 1'b0;
            centre             <= 1'b1;
            state              <= STATUS_BIAS;
        end else begin
            step <= next_step;

            if (enter)
                count <= '0;
            else if (step == BIAS || step == SYNC || step == ACQUIRE)
                count <= count + 1'b1;

            // ages of the last two losses, held at the span
            if (changed) begin
                last_loss_age    <= AGE_BITS'(LOSS_SPAN);
                earlier_loss_age <= AGE_BITS'(LOSS_SPAN);
            end else if (step == LOCKED && (lost || ref_lost)) begin
                last_loss_age    <= '0;
                earlier_loss_age <= last_loss_age;
            end else begin
                if (last_loss_age != AGE_BITS'(LOSS_SPAN))
                    last_loss_age <= last_loss_age + 1'b1;
                if (earlier_loss_age != AGE_BITS'(LOSS_SPAN))
                    earlier_loss_age <= earlier_loss_age + 1'b1;
            end

            // trim state
            if (changed)
                trimmed <= 1'b0;
            else if (step == TRIM && next_step == SYNC)
                trimmed <= 1'b1;
            if (new_search)
                at_lock_point <= 1'b0;
            else if (next_step == TRIM)
                at_lock_point <= 1'b1;
            if (enter && next_step == TRIM)
                restart_after_trim <= 1'b0;
            else if (step == TRIM && restart)
                restart_after_trim <= 1'b1;

            if (failing_lock)
                lock_fail <= 1'b1;
            else if (changed)
                lock_fail <= 1'b0;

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
