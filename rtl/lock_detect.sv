// Lock detector. Before lock we count fb over successive windows of WINDOW reference cycles, and
// WINDOWS windows in a row within one count of WINDOW set locked. In lock a slip of two counts
// between fb and the reference since lock is a loss, and every WATCH_PERIOD cycles we check vctrl
// against the comparator's low and high window taps, reading only the third decision after a tap
// change.

`timescale 1ps / 1ps

module lock_detect #(
    parameter int WINDOW = 128,
    parameter int WINDOWS = 4,
    parameter int WATCH_PERIOD = 256
) (
    input  logic        clk,            // reference clock
    input  logic        rst_n,
    input  logic        enable,
    input  logic [11:0] fb_count,       // from the synchroniser, steady at the rising edge
    input  logic        compare,        // high when the selected input is above its reference
    output logic        locked,
    output logic        lost,
    output logic [1:0]  tap,
    output logic        cmp_enable      // gates the comparator clock
);

    localparam logic [1:0] TAP_LOW = 2'b01;
    localparam logic [1:0] TAP_HIGH = 2'b10;

    // watch steps at the end of each watch period
    // The top gates the comparator clock with cmp_enable, so the comparator clocks on the three
    // rising edges after the one that raises it, and its decision is read on the edge after those.
    localparam logic [11:0] LOW_START = 12'(WATCH_PERIOD - 9);
    localparam logic [11:0] LOW_STOP = 12'(WATCH_PERIOD - 6);
    localparam logic [11:0] LOW_READ = 12'(WATCH_PERIOD - 5);
    localparam logic [11:0] HIGH_STOP = 12'(WATCH_PERIOD - 2);
    localparam logic [11:0] HIGH_READ = 12'(WATCH_PERIOD - 1);

    logic [11:0] timer;
    logic [7:0]  run;
    logic [11:0] window_start;
    logic [11:0] expected;

    logic [11:0]        count;
    logic               good;
    logic signed [11:0] slip;
    logic               slipped;
    logic               outside;

    // window count before lock
    assign count = fb_count - window_start;
    assign good = count >= 12'(WINDOW - 1) && count <= 12'(WINDOW + 1);

    // slip since lock, read signed
    assign slip = fb_count - expected;
    assign slipped = slip > 12'sd1 || slip < -12'sd1;

    // vctrl below vlow or above vhigh
    assign outside = (timer == LOW_READ && !compare) || (timer == HIGH_READ && compare);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            timer        <= '0;
            run          <= '0;
            window_start <= '0;
            expected     <= '0;
            locked       <= 1'b0;
            lost         <= 1'b0;
            tap          <= TAP_LOW;
            cmp_enable   <= 1'b0;
        end else begin
            lost <= 1'b0;

            // While disabled we follow the count, so the first window opens with enable.
            if (!enable) begin
                timer        <= '0;
                run          <= '0;
                window_start <= fb_count;
                expected     <= '0;
                locked       <= 1'b0;
                tap          <= TAP_LOW;
                cmp_enable   <= 1'b0;
            end

            // windows before lock
            else if (!locked) begin
                if (timer == 12'(WINDOW - 1)) begin
                    timer        <= '0;
                    window_start <= fb_count;
                    if (!good)
                        run <= '0;
                    else if (run == 8'(WINDOWS - 1)) begin
                        run      <= '0;
                        locked   <= 1'b1;
                        expected <= fb_count + 12'd1;
                    end else
                        run <= run + 8'd1;
                end else
                    timer <= timer + 12'd1;
            end

            // loss, then windows again
            else if (slipped || outside) begin
                timer        <= '0;
                window_start <= fb_count;
                locked       <= 1'b0;
                lost         <= 1'b1;
                tap          <= TAP_LOW;
                cmp_enable   <= 1'b0;
            end

            // window watch
            else begin
                expected <= expected + 12'd1;
                timer    <= timer == HIGH_READ ? '0 : timer + 12'd1;
                case (timer)
                    LOW_START: cmp_enable <= 1'b1;
                    LOW_STOP:  cmp_enable <= 1'b0;
                    LOW_READ: begin
                        tap        <= TAP_HIGH;
                        cmp_enable <= 1'b1;
                    end
                    HIGH_STOP: cmp_enable <= 1'b0;
                    HIGH_READ: tap <= TAP_LOW;
                    default: ;
                endcase
            end
        end
    end

endmodule
