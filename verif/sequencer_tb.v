// ==============================================================================
// sequencer_tb.v  Self-checking testbench of the sequencer
// ==============================================================================

`timescale 1ns / 1ps

module sequencer_tb;

    // ------------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------------

    parameter integer OSC_COUNT = 64;
    parameter integer DEGLITCH  = 8;
    parameter integer TIMEOUT   = 400;

    // times in ns, clk_ref at 32.15 kHz against the crystal's 32.768 kHz,
    // and at the ends of its assumed range
    localparam real REF_PERIOD  = 31100.0;
    localparam real SLOW_PERIOD = 99700.0;
    localparam real FAST_PERIOD = 9970.0;
    localparam real OSC_PERIOD  = 30517.578;
    localparam real START_DELAY = 25.0 * OSC_PERIOD;
    localparam real RING_DOWN   = 4.0 * OSC_PERIOD;
    localparam real WATCHDOG    = 400.0e6;

    // ------------------------------------------------------------------------------
    // Block and clocks
    // ------------------------------------------------------------------------------

    reg  clk_ref   = 1'b0;
    reg  osc_clk   = 1'b0;
    reg  rst_n     = 1'b0;
    reg  enable    = 1'b0;
    reg  pg        = 1'b0;
    reg  osc_stuck = 1'b0;
    wire osc_en;
    wire clk_ok;
    wire fault;

    sequencer #(
        .OSC_COUNT (OSC_COUNT),
        .DEGLITCH  (DEGLITCH),
        .TIMEOUT   (TIMEOUT)
    ) dut (
        .clk_ref (clk_ref),
        .rst_n   (rst_n),
        .enable  (enable),
        .pg      (pg),
        .osc_clk (osc_clk),
        .osc_en  (osc_en),
        .clk_ok  (clk_ok),
        .fault   (fault)
    );

    real ref_period = REF_PERIOD;

    always #(ref_period / 2.0) clk_ref = ~clk_ref;

    // oscillator model
    realtime rise_time = 0.0;
    realtime fall_time = -1.0e12;

    always @(posedge osc_en) rise_time = $realtime;
    always @(negedge osc_en) fall_time = $realtime;

    // The crystal starts START_DELAY after osc_en rises and rings on for
    // RING_DOWN after it falls, and osc_stuck stops it at once.
    always begin
        #(OSC_PERIOD / 2.0);
        if (!osc_stuck && (osc_en === 1'b1 ? $realtime - rise_time >= START_DELAY
                                           : $realtime - fall_time < RING_DOWN))
            osc_clk = ~osc_clk;
        else
            osc_clk = 1'b0;
    end

    // ------------------------------------------------------------------------------
    // Bookkeeping
    // ------------------------------------------------------------------------------

    string  case_name     = "start";
    string  case_reason   = "";
    integer case_failures = 0;
    integer failures      = 0;

    // clk_ref cycles, and oscillator cycles since osc_en last rose
    integer ref_cycles = 0;
    integer osc_edges  = 0;

    always @(posedge clk_ref) ref_cycles = ref_cycles + 1;
    always @(posedge osc_clk) osc_edges = osc_edges + 1;
    always @(posedge osc_en)  osc_edges = 0;

    // first clk_ok since osc_en rose
    reg counted = 1'b0;

    always @(posedge osc_en) counted = 1'b0;

    // outputs seen high in the case
    reg osc_en_seen = 1'b0;
    reg clk_ok_seen = 1'b0;

    always @(posedge osc_en) osc_en_seen = 1'b1;

    task check(input ok, input string reason);
        if (!ok) begin
            if (case_failures == 0)
                case_reason = reason;
            case_failures = case_failures + 1;
            failures      = failures + 1;
        end
    endtask

    // ------------------------------------------------------------------------------
    // Checks throughout
    // ------------------------------------------------------------------------------

    reg pair_flagged  = 1'b0;
    reg fault_flagged = 1'b0;

    always @(negedge clk_ref) begin
        if (rst_n === 1'b1 && clk_ok === 1'b1 && osc_en !== 1'b1 && !pair_flagged) begin
            pair_flagged = 1'b1;
            check(1'b0, "clk_ok high with osc_en low");
        end
        if (fault === 1'b1 && (osc_en !== 1'b0 || clk_ok !== 1'b0) && !fault_flagged) begin
            fault_flagged = 1'b1;
            check(1'b0, "fault high with osc_en or clk_ok high");
        end
    end

    // The crystal starts after count_run is set, so the first clk_ok comes
    // two cycles of the run synchroniser and OSC_COUNT counted cycles after
    // its first cycle, and two to three clk_ref cycles later.
    integer least;
    integer most;

    always @(posedge clk_ok) begin
        #1;
        clk_ok_seen = 1'b1;
        check(osc_en === 1'b1, "clk_ok rose with osc_en low");
        check(osc_edges >= OSC_COUNT,
              $sformatf("clk_ok rose after %0d oscillator cycles", osc_edges));
        if (!counted) begin
            counted = 1'b1;
            least   = OSC_COUNT + 2 + $rtoi(2.0 * ref_period / OSC_PERIOD);
            most    = OSC_COUNT + 2 + $rtoi(3.0 * ref_period / OSC_PERIOD);
            check(osc_edges >= least && osc_edges <= most,
                  $sformatf("clk_ok rose after %0d oscillator cycles, not %0d to %0d",
                            osc_edges, least, most));
        end
    end

    // ------------------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------------------

    // number of cycles in a window with each output high
    integer osc_en_high;
    integer clk_ok_high;
    integer fault_high;

    task observe(input integer cycles);
        integer n;
        osc_en_high = 0;
        clk_ok_high = 0;
        fault_high  = 0;
        for (n = 0; n < cycles; n = n + 1) begin
            @(negedge clk_ref);
            if (osc_en === 1'b1) osc_en_high = osc_en_high + 1;
            if (clk_ok === 1'b1) clk_ok_high = clk_ok_high + 1;
            if (fault === 1'b1)  fault_high  = fault_high + 1;
        end
    endtask

    // every output low over the window
    task expect_off(input integer cycles, input string where);
        observe(cycles);
        check(osc_en_high == 0 && clk_ok_high == 0 && fault_high == 0,
              $sformatf("%s: osc_en, clk_ok, fault high for %0d, %0d, %0d of %0d cycles",
                        where, osc_en_high, clk_ok_high, fault_high, cycles));
    endtask

    task begin_case(input string name);
        @(negedge clk_ref);
        case_name     = name;
        case_reason   = "";
        case_failures = 0;
        rst_n     = 1'b0;
        enable    = 1'b0;
        pg        = 1'b0;
        osc_stuck = 1'b0;
        repeat (4) @(negedge clk_ref);
        check(osc_en === 1'b0 && clk_ok === 1'b0 && fault === 1'b0, "outputs not low in reset");
        rst_n = 1'b1;
        repeat (4) @(negedge clk_ref);
        osc_en_seen   = 1'b0;
        clk_ok_seen   = 1'b0;
        pair_flagged  = 1'b0;
        fault_flagged = 1'b0;
    endtask

    task end_case;
        if (case_failures == 0)
            $display("case %s: pass", case_name);
        else
            $display("case %s: FAIL, %s", case_name, case_reason);
    endtask

    task reach_ready;
        enable = 1'b1;
        pg     = 1'b1;
        wait (clk_ok === 1'b1);
        @(negedge clk_ref);
    endtask

    // enable and pg high, then half the count
    task reach_count;
        enable = 1'b1;
        pg     = 1'b1;
        wait (osc_en === 1'b1);
        wait (osc_edges >= OSC_COUNT / 2);
        @(negedge clk_ref);
        check(dut.state === dut.COUNT, "not in COUNT at half the count");
    endtask

    integer start;
    integer delay;

    task start_normally;
        enable = 1'b1;
        repeat (5) @(negedge clk_ref);
        pg    = 1'b1;
        start = ref_cycles;
        wait (osc_en === 1'b1);
        delay = ref_cycles - start;
        check(delay >= DEGLITCH + 2 && delay <= DEGLITCH + 4,
              $sformatf("osc_en rose %0d cycles after pg", delay));
        wait (clk_ok === 1'b1 || fault === 1'b1);
        check(clk_ok === 1'b1, "fault before clk_ok");
        observe(50);
        check(osc_en_high == 50 && clk_ok_high == 50 && fault_high == 0, "READY not held");
    endtask

    // ------------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------------

    initial begin

        // reset to clk_ok
        begin_case("normal");
        start_normally;
        end_case;

        ref_period = SLOW_PERIOD;
        begin_case("normal_slow_ref");
        start_normally;
        end_case;

        ref_period = FAST_PERIOD;
        begin_case("normal_fast_ref");
        start_normally;
        end_case;
        ref_period = REF_PERIOD;

        // enable held low in OFF
        begin_case("drop_off");
        pg = 1'b1;
        expect_off(TIMEOUT + 20, "OFF with pg high");
        check(dut.state === dut.OFF, "not in OFF");
        end_case;

        // pg pulse in WAIT_PG one cycle shorter than the deglitch
        begin_case("pg_short_wait");
        enable = 1'b1;
        repeat (5) @(negedge clk_ref);
        pg = 1'b1;
        repeat (DEGLITCH - 1) @(negedge clk_ref);
        pg = 1'b0;
        expect_off(3 * DEGLITCH, "after the short pulse");
        check(dut.state === dut.WAIT_PG, "not in WAIT_PG");
        end_case;

        // pg pulse in WAIT_PG one cycle longer, then the loss before READY
        begin_case("pg_long_wait");
        enable = 1'b1;
        repeat (5) @(negedge clk_ref);
        pg = 1'b1;
        observe(DEGLITCH + 1);
        pg = 1'b0;
        check(osc_en_high == 0, "osc_en rose before the deglitch");
        observe(4);
        check(osc_en_high > 0, "the long pulse was not taken");
        observe(DEGLITCH + 4);
        check(osc_en === 1'b0 && clk_ok_seen === 1'b0 && fault === 1'b0,
              "pg loss before READY did not return to WAIT_PG");
        pg = 1'b1;
        wait (clk_ok === 1'b1);
        end_case;

        // pg loss in READY one cycle shorter than the deglitch
        begin_case("pg_glitch_ready");
        reach_ready;
        pg = 1'b0;
        repeat (DEGLITCH - 1) @(negedge clk_ref);
        pg = 1'b1;
        observe(3 * DEGLITCH);
        check(osc_en_high == 3 * DEGLITCH && clk_ok_high == 3 * DEGLITCH,
              $sformatf("clk_ok low for %0d cycles", 3 * DEGLITCH - clk_ok_high));
        end_case;

        // pg loss in READY one cycle longer, then a long one
        begin_case("pg_loss_ready");
        reach_ready;
        pg = 1'b0;
        observe(DEGLITCH + 1);
        pg = 1'b1;
        check(osc_en_high == DEGLITCH + 1, "osc_en fell during the loss");
        observe(3 * DEGLITCH);
        check(osc_en_high == 3 * DEGLITCH, "osc_en fell after the loss");
        check(3 * DEGLITCH - clk_ok_high >= DEGLITCH,
              $sformatf("clk_ok returned %0d cycles after pg", 3 * DEGLITCH - clk_ok_high));
        check(clk_ok === 1'b1, "clk_ok did not return");
        pg = 1'b0;
        observe(TIMEOUT + 2 * DEGLITCH);
        pg = 1'b1;
        check(osc_en_high == TIMEOUT + 2 * DEGLITCH && fault_high == 0,
              "osc_en fell or fault rose in a long loss");
        check(clk_ok === 1'b0, "clk_ok stayed high in a long loss");
        observe(3 * DEGLITCH);
        check(osc_en_high == 3 * DEGLITCH && clk_ok === 1'b1, "clk_ok did not return after a long loss");
        end_case;

        // pg loss in COUNT
        begin_case("pg_loss_count");
        reach_count;
        pg = 1'b0;
        observe(DEGLITCH + 4);
        check(osc_en === 1'b0 && fault === 1'b0, "osc_en held after pg loss in COUNT");
        check(dut.state === dut.WAIT_PG, "not back in WAIT_PG");
        pg = 1'b1;
        wait (clk_ok === 1'b1);
        end_case;

        // oscillator that never toggles
        begin_case("osc_stuck");
        osc_stuck = 1'b1;
        enable    = 1'b1;
        pg        = 1'b1;
        wait (osc_en === 1'b1);
        start = ref_cycles;
        wait (fault === 1'b1);
        delay = ref_cycles - start;
        check(delay == TIMEOUT, $sformatf("fault rose %0d cycles after osc_en", delay));
        osc_stuck = 1'b0;
        observe(TIMEOUT + 50);
        check(fault_high == TIMEOUT + 50 && osc_en_high == 0, "FAULT not held with enable high");
        check(clk_ok_seen === 1'b0, "clk_ok rose");
        end_case;

        // pg that never rises
        begin_case("pg_timeout");
        enable = 1'b1;
        start  = ref_cycles;
        wait (fault === 1'b1);
        delay = ref_cycles - start;
        check(delay >= TIMEOUT + 2 && delay <= TIMEOUT + 4,
              $sformatf("fault rose %0d cycles after enable", delay));
        check(osc_en_seen === 1'b0, "osc_en rose");
        end_case;

        // enable dropped in WAIT_PG
        begin_case("drop_wait_pg");
        enable = 1'b1;
        repeat (10) @(negedge clk_ref);
        check(dut.state === dut.WAIT_PG, "not in WAIT_PG");
        enable = 1'b0;
        repeat (4) @(negedge clk_ref);
        pg = 1'b1;
        expect_off(TIMEOUT + 20, "after the drop");
        end_case;

        // enable dropped in OSC_START
        begin_case("drop_osc_start");
        enable = 1'b1;
        pg     = 1'b1;
        wait (osc_en === 1'b1);
        @(negedge clk_ref);
        enable = 1'b0;
        repeat (2) @(negedge clk_ref);
        check(dut.state === dut.OSC_START, "the drop did not reach OSC_START");
        observe(1);
        check(osc_en_high == 0, "osc_en held after the drop");
        expect_off(TIMEOUT, "after the drop");
        check(clk_ok_seen === 1'b0, "clk_ok rose");
        end_case;

        // enable dropped in COUNT, then a full count again
        begin_case("drop_count");
        reach_count;
        enable = 1'b0;
        repeat (2) @(negedge clk_ref);
        check(dut.state === dut.COUNT, "the drop did not reach COUNT");
        observe(1);
        check(osc_en_high == 0, "osc_en held after the drop");
        expect_off(3 * DEGLITCH, "after the drop");
        check(clk_ok_seen === 1'b0, "clk_ok rose");
        enable = 1'b1;
        wait (clk_ok === 1'b1);
        end_case;

        // enable dropped in READY
        begin_case("drop_ready");
        reach_ready;
        enable = 1'b0;
        observe(3);
        check(osc_en === 1'b0 && clk_ok === 1'b0, "outputs held after the drop");
        check(osc_en_high == clk_ok_high, "osc_en and clk_ok fell apart");
        expect_off(3 * DEGLITCH, "after the drop");
        end_case;

        // enable dropped in FAULT, then a normal start
        begin_case("drop_fault");
        osc_stuck = 1'b1;
        enable    = 1'b1;
        pg        = 1'b1;
        wait (fault === 1'b1);
        @(negedge clk_ref);
        osc_stuck = 1'b0;
        enable    = 1'b0;
        observe(3);
        check(fault === 1'b0 && fault_high <= 2, "fault held after the drop");
        expect_off(TIMEOUT + 20, "after the drop");
        enable = 1'b1;
        wait (clk_ok === 1'b1);
        check(fault === 1'b0, "fault with clk_ok");
        end_case;

        // reset in the middle of COUNT
        begin_case("reset_count");
        reach_count;
        #(REF_PERIOD / 4.0) rst_n = 1'b0;
        #1;
        check(osc_en === 1'b0 && clk_ok === 1'b0 && fault === 1'b0, "outputs held in reset");
        repeat (3) @(negedge clk_ref);
        rst_n = 1'b1;
        start = ref_cycles;
        wait (osc_en === 1'b1);
        delay = ref_cycles - start;
        check(delay >= DEGLITCH + 2, $sformatf("osc_en rose %0d cycles after reset", delay));
        wait (clk_ok === 1'b1);
        end_case;

        // count left done while the oscillator is stopped
        begin_case("stale_count");
        reach_ready;
        enable    = 1'b0;
        osc_stuck = 1'b1;
        observe(3);
        expect_off(3 * DEGLITCH, "after the drop");
        clk_ok_seen = 1'b0;
        enable      = 1'b1;
        wait (fault === 1'b1 || clk_ok === 1'b1);
        #1;
        check(fault === 1'b1 && clk_ok_seen === 1'b0, "clk_ok rose from the old count");
        end_case;

        if (failures == 0) begin
            $display("PASS");
            $finish(0);
        end else begin
            $display("FAIL %0d checks failed", failures);
            $fatal(1, "sequencer_tb failed");
        end
    end

    // ------------------------------------------------------------------------------
    // Watchdog
    // ------------------------------------------------------------------------------

    initial begin
        #(WATCHDOG);
        failures = failures + 1;
        if (case_failures == 0)
            $display("case %s: FAIL, watchdog at %0.1f ms", case_name, $realtime / 1.0e6);
        else
            $display("case %s: FAIL, watchdog at %0.1f ms after %s",
                     case_name, $realtime / 1.0e6, case_reason);
        $display("FAIL %0d checks failed", failures);
        $fatal(1, "sequencer_tb stopped by its watchdog");
    end

endmodule
