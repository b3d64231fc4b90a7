// ==============================================================================
// sequencer.v  Power-good and clock-ready sequencer of the oscillator
// ==============================================================================

module sequencer #(
    parameter integer OSC_COUNT = 4096,
    parameter integer DEGLITCH  = 8,
    parameter integer TIMEOUT   = 200000
) (
    input  wire clk_ref,
    input  wire rst_n,
    input  wire enable,
    input  wire pg,
    input  wire osc_clk,
    output reg  osc_en,
    output reg  clk_ok,
    output reg  fault
);

    // ------------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------------

    // counter widths
    localparam integer HOLD_BITS  = (DEGLITCH  > 1) ? $clog2(DEGLITCH)  : 1;
    localparam integer TIMER_BITS = (TIMEOUT   > 1) ? $clog2(TIMEOUT)   : 1;
    localparam integer CYCLE_BITS = (OSC_COUNT > 1) ? $clog2(OSC_COUNT) : 1;

    // last value of each count
    localparam integer          HOLD_END    = DEGLITCH - 1;
    localparam integer          TIMER_END   = TIMEOUT - 1;
    localparam integer          CYCLE_END   = OSC_COUNT - 1;
    localparam [HOLD_BITS-1:0]  HOLD_LAST   = HOLD_END[HOLD_BITS-1:0];
    localparam [TIMER_BITS-1:0] TIMER_LAST  = TIMER_END[TIMER_BITS-1:0];
    localparam [TIMER_BITS-1:0] SETTLE_LAST = 3;
    localparam [CYCLE_BITS-1:0] CYCLE_LAST  = CYCLE_END[CYCLE_BITS-1:0];

    // states
    localparam [2:0] OFF       = 3'd0;
    localparam [2:0] WAIT_PG   = 3'd1;
    localparam [2:0] OSC_START = 3'd2;
    localparam [2:0] COUNT     = 3'd3;
    localparam [2:0] READY     = 3'd4;
    localparam [2:0] FAULT     = 3'd5;

    // ------------------------------------------------------------------------------
    // Reset release in the clk_ref domain
    // ------------------------------------------------------------------------------

    reg  ref_reset_meta;
    reg  ref_reset_n;

    always @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            ref_reset_meta <= 1'b0;
            ref_reset_n    <= 1'b0;
        end else begin
            ref_reset_meta <= 1'b1;
            ref_reset_n    <= ref_reset_meta;
        end
    end

    // ------------------------------------------------------------------------------
    // Synchronisers into clk_ref
    // ------------------------------------------------------------------------------

    reg  enable_meta, enable_sync;
    reg  pg_meta, pg_sync;
    reg  done_meta, done_sync;
    reg  count_done;

    always @(posedge clk_ref or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
            pg_meta     <= 1'b0;
            pg_sync     <= 1'b0;
            done_meta   <= 1'b0;
            done_sync   <= 1'b0;
        end else begin
            enable_meta <= enable;
            enable_sync <= enable_meta;
            pg_meta     <= pg;
            pg_sync     <= pg_meta;
            done_meta   <= count_done;
            done_sync   <= done_meta;
        end
    end

    // ------------------------------------------------------------------------------
    // Power-good deglitch
    // ------------------------------------------------------------------------------

    // pg_ok takes the synchronised pg once it has differed for DEGLITCH
    // consecutive clk_ref cycles, in either direction.
    reg                  pg_ok;
    reg  [HOLD_BITS-1:0] hold;
    reg                  pg_ok_next;
    reg  [HOLD_BITS-1:0] hold_next;

    always @* begin
        pg_ok_next = pg_ok;
        hold_next  = {HOLD_BITS{1'b0}};
        if (pg_sync != pg_ok) begin
            if (hold == HOLD_LAST)
                pg_ok_next = pg_sync;
            else
                hold_next = hold + 1'b1;
        end
    end

    // ------------------------------------------------------------------------------
    // State machine
    // ------------------------------------------------------------------------------

    reg  [2:0]            state;
    reg  [2:0]            state_next;
    reg  [TIMER_BITS-1:0] timer;
    reg  [TIMER_BITS-1:0] timer_next;
    reg                   count_run;

    // OSC_START lasts four cycles (SETTLE_LAST), longer than the two
    // flip-flops that bring back count_done after count_run has cleared it.
    always @* begin
        state_next = state;
        case (state)
            OFF:
                if (enable_sync)
                    state_next = WAIT_PG;
            WAIT_PG:
                if (!enable_sync)
                    state_next = OFF;
                else if (pg_ok)
                    state_next = OSC_START;
                else if (timer == TIMER_LAST)
                    state_next = FAULT;
            OSC_START:
                if (!enable_sync)
                    state_next = OFF;
                else if (!pg_ok)
                    state_next = WAIT_PG;
                else if (timer == SETTLE_LAST)
                    state_next = COUNT;
            COUNT:
                if (!enable_sync)
                    state_next = OFF;
                else if (!pg_ok)
                    state_next = WAIT_PG;
                else if (done_sync)
                    state_next = READY;
                else if (timer == TIMER_LAST)
                    state_next = FAULT;
            READY, FAULT:
                if (!enable_sync)
                    state_next = OFF;
            default:
                state_next = OFF;
        endcase
    end

    // The time-out runs from the entry to WAIT_PG and again from the entry to
    // OSC_START, so it bounds the wait for pg and then the start-up and count
    // of the oscillator.
    always @* begin
        case (state_next)
            WAIT_PG, OSC_START:
                timer_next = (state_next == state) ? timer + 1'b1 : {TIMER_BITS{1'b0}};
            COUNT:
                timer_next = timer + 1'b1;
            default:
                timer_next = {TIMER_BITS{1'b0}};
        endcase
    end

    always @(posedge clk_ref or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            pg_ok     <= 1'b0;
            hold      <= {HOLD_BITS{1'b0}};
            state     <= OFF;
            timer     <= {TIMER_BITS{1'b0}};
            count_run <= 1'b0;
            osc_en    <= 1'b0;
            clk_ok    <= 1'b0;
            fault     <= 1'b0;
        end else begin
            pg_ok     <= pg_ok_next;
            hold      <= hold_next;
            state     <= state_next;
            timer     <= timer_next;
            count_run <= (state_next == COUNT) || (state_next == READY);
            osc_en    <= (state_next == OSC_START) || (state_next == COUNT) || (state_next == READY);
            clk_ok    <= (state_next == READY) && pg_ok_next;
            fault     <= (state_next == FAULT);
        end
    end

    // ------------------------------------------------------------------------------
    // Oscillator cycle count in the osc_clk domain
    // ------------------------------------------------------------------------------

    // count_run clears the count asynchronously, because osc_clk is stopped
    // whenever osc_en is low and a clocked clear would wait for the next start.
    // Its rise is taken through two flip-flops on osc_clk.
    wire                  run_reset_n = rst_n & count_run;
    reg                   run_meta;
    reg                   run_sync;
    reg  [CYCLE_BITS-1:0] cycles;

    always @(posedge osc_clk or negedge run_reset_n) begin
        if (!run_reset_n) begin
            run_meta <= 1'b0;
            run_sync <= 1'b0;
        end else begin
            run_meta <= 1'b1;
            run_sync <= run_meta;
        end
    end

    always @(posedge osc_clk or negedge run_sync) begin
        if (!run_sync) begin
            cycles     <= {CYCLE_BITS{1'b0}};
            count_done <= 1'b0;
        end else if (!count_done) begin
            if (cycles == CYCLE_LAST)
                count_done <= 1'b1;
            else
                cycles <= cycles + 1'b1;
        end
    end

endmodule
