// ----------------------------------------------------------------------------
// edelna_seq_tb.sv : self-checking bench of the sequencer with bias
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module edelna_seq_tb;

    // ========================================================================
    // Timing and limits
    // ========================================================================

    localparam int  FAST_CHARGE = 16;
    localparam int  CHARGE_TAIL = 9;
    localparam int  SETTLE      = 12;
    localparam int  HOLD        = 8;         // cycles checked after ready
    localparam real PERIOD      = 31.25;     // ns, 32 MHz
    localparam real SAMPLE      = 2.0;       // ns after a rising edge
    localparam real LATE        = 7.0;       // ns after an edge, for inputs
    localparam real IC_BAND     = 0.02;
    localparam real IC_OFF_MA   = 0.01;
    localparam real WAKE_NS     = 2000.0;
    localparam real RUN_LIMIT   = 200000.0;  // ns

    // Every input moves on a multiple of 1/8 ns, so the checker, which
    // samples at 0.3 ns past each whole ns, never lands on a change.
    localparam real CHECK_PHASE = 0.3;

    // ========================================================================
    // Device and bias
    // ========================================================================

    logic       clk = 1'b0;
    logic       rst_n, en;
    logic [3:0] code;
    logic       pd, fc, charge_all, ready;
    logic [3:0] code_q;

    edelna_seq dut (
        .clk, .rst_n, .en, .code,
        .pd, .fc, .charge_all, .code_q, .ready
    );

    edelna_bias_model bias (.pd, .fc, .charge_all, .code_q);

    // ========================================================================
    // Clock
    // ========================================================================

    // The half-period time base keeps running while the clock is stopped,
    // so clk holds whichever level it had when clock_on fell.
    bit  clock_on = 1'b0;
    int  edges    = 0;
    real edge_ns  = -1.0;

    always begin
        #(PERIOD / 2);
        if (clock_on) clk = ~clk;
    end

    always @(posedge clk) begin
        edges   += 1;
        edge_ns  = $realtime;
    end

    // ========================================================================
    // Failure count
    // ========================================================================

    int    failures  = 0;
    string case_name = "power-up";

    task automatic fail(input string message);
        failures += 1;
        if (failures <= 60) $display("FAIL %0.3f ns [%s] %s", $realtime, case_name, message);
    endtask

    task automatic check(input bit condition, input string message);
        if (!condition) fail(message);
    endtask

    function automatic logic [3:0] outputs();
        return {pd, fc, charge_all, ready};
    endfunction

    function automatic bit ic_in_band();
        real ic, final_ma;
        ic       = bias.ic_at($realtime);
        final_ma = bias.final_ma();
        return final_ma > 0.0 && (ic - final_ma <= IC_BAND * final_ma)
                              && (final_ma - ic <= IC_BAND * final_ma);
    endfunction

    // ========================================================================
    // Checker
    // ========================================================================

    // sleep and mode rules, charge_all only in the first charge phase after
    // pd falls, ready only with Ic in its band
    bit first_charge = 1'b0;
    bit checking     = 1'b0;

    always @(negedge pd) first_charge = 1'b1;
    always @(negedge fc) first_charge = 1'b0;

    always @(posedge checking) begin
        #(CHECK_PHASE);
        while (checking) begin
            if ((^{pd, fc, charge_all, ready, code_q}) === 1'bx) begin
                fail($sformatf("unknown output pd fc charge_all ready = %b code_q = %b",
                               outputs(), code_q));
            end else begin
                if (!(en === 1'b1 && rst_n === 1'b1))
                    check(outputs() == 4'b1000 && code_q == 4'd0,
                          $sformatf("not asleep with en %b rst_n %b: pd fc charge_all ready = %b code_q = %0d",
                                    en, rst_n, outputs(), code_q));
                if (pd) check(!fc && !charge_all && !ready, "fc, charge_all or ready with pd");
                if (charge_all) check(fc, "charge_all without fc");
                if (charge_all) check(first_charge, "charge_all outside the charge phase of a wake-up");
                if (ready) check(!fc, "ready with fc");
                if (ready) check(ic_in_band(),
                                 $sformatf("ready with Ic %0.4f mA against %0.4f mA",
                                           bias.ic_at($realtime), bias.final_ma()));
            end
            #1;
        end
    end

    // code_q may move only on a clock edge or at sleep entry
    always @(code_q) begin
        if (checking && $realtime != edge_ns && en === 1'b1 && rst_n === 1'b1)
            fail($sformatf("code_q moved to %b between clock edges", code_q));
    end

    // ========================================================================
    // Stimulus helpers
    // ========================================================================

    task automatic next_sample();
        @(posedge clk);
        #(SAMPLE);
    endtask

    task automatic after_edge(input real delay);
        @(posedge clk);
        #(delay);
    endtask

    task automatic after_fall(input real delay);
        @(negedge clk);
        #(delay);
    endtask

    // Checks the outputs after each rising edge from the call on. The count
    // starts on edge lead: fc for FAST_CHARGE edges, with charge_all in the
    // first FAST_CHARGE - CHARGE_TAIL when all_units is set, then SETTLE
    // edges with everything low, then ready. Before lead, the outputs and
    // code_q are held to early and early_code where their masks are set.
    task automatic expect_run(input int lead, input logic [3:0] early, input logic [3:0] early_mask,
                              input logic [3:0] early_code, input bit early_code_known,
                              input bit all_units, input logic [3:0] new_code,
                              input real start_ns, input bit wake);
        int         last;
        logic [3:0] want;
        bit         reported;
        real        ready_ns;

        last     = lead + FAST_CHARGE + SETTLE;
        reported = 1'b0;
        for (int k = 1; k <= last + HOLD; k++) begin
            next_sample();
            if (k < lead) begin
                if (!reported && ((outputs() ^ early) & early_mask) != 4'b0000) begin
                    fail($sformatf("edge %0d: pd fc charge_all ready = %b, expected %b (mask %b)",
                                   k, outputs(), early, early_mask));
                    reported = 1'b1;
                end
                if (!reported && early_code_known && code_q !== early_code) begin
                    fail($sformatf("edge %0d: code_q = %0d, expected %0d", k, code_q, early_code));
                    reported = 1'b1;
                end
                continue;
            end

            if (k < lead + FAST_CHARGE)
                want = {1'b0, 1'b1, all_units && (k < lead + FAST_CHARGE - CHARGE_TAIL), 1'b0};
            else if (k < last)
                want = 4'b0000;
            else
                want = 4'b0001;
            if (!reported && outputs() !== want) begin
                fail($sformatf("edge %0d: pd fc charge_all ready = %b, expected %b", k, outputs(), want));
                reported = 1'b1;
            end
            if (!reported && code_q !== new_code) begin
                fail($sformatf("edge %0d: code_q = %0d, expected %0d", k, code_q, new_code));
                reported = 1'b1;
            end
            if (k == last) begin
                ready_ns = edge_ns;
                check(ic_in_band(), $sformatf("Ic %0.4f mA at ready against %0.4f mA",
                                              bias.ic_at($realtime), bias.final_ma()));
                if (wake) check(ready_ns - start_ns <= WAKE_NS,
                                $sformatf("ready %0.1f ns after en", ready_ns - start_ns));
            end
        end
    endtask

    task automatic wake(input logic [3:0] wake_code);
        real start_ns;
        code = wake_code;
        repeat (4) @(posedge clk);
        after_edge(LATE);
        en       = 1'b1;
        start_ns = $realtime;
        expect_run(3, 4'b1000, 4'b1111, 4'd0, 1'b1, 1'b1, wake_code, start_ns, 1'b1);
    endtask

    task automatic sleep_now();
        after_edge(LATE);
        en = 1'b0;
        #1;
        check(outputs() == 4'b1000 && code_q == 4'd0, "not asleep 1 ns after en fell");
        repeat (20) @(posedge clk);
    endtask

    task automatic into_settle(input logic [3:0] wake_code, input logic [3:0] new_code,
                               input int extra);
        sleep_now();
        wake(wake_code);
        code = new_code;
        repeat (2 + FAST_CHARGE + extra) next_sample();
        check(fc === 1'b0 && ready === 1'b0 && code_q === new_code, "not in the settle phase");
        after_edge(LATE);
    endtask

    task automatic change_code(input logic [3:0] new_code, input logic [3:0] old_code);
        after_edge(LATE);
        code = new_code;
        #1;
        check(ready === 1'b1, "ready fell before the edge after a code change");
        expect_run(2, 4'b0000, 4'b1111, old_code, 1'b1, 1'b0, new_code, $realtime, 1'b0);
    endtask

    // ========================================================================
    // Cases
    // ========================================================================

    initial begin : cases
        if (dut.FAST_CHARGE != FAST_CHARGE || dut.CHARGE_TAIL != CHARGE_TAIL || dut.SETTLE != SETTLE)
            fail("the sequencer's parameters differ from the bench's");

        // power-up with en low, without reset or clock
        #1;
        rst_n    = 1'b1;
        en       = 1'b0;
        code     = 4'd5;
        checking = 1'b1;
        #500;
        check(outputs() == 4'b1000 && code_q == 4'd0, "not asleep at power-up with en low, without reset or clock");
        check(edges == 0, "the clock ran during power-up");

        // wake-ups
        clock_on = 1'b1;
        case_name = "wake-up at code 0";
        wake(4'd0);
        sleep_now();
        case_name = "wake-up at code 5";
        wake(4'd5);
        sleep_now();
        case_name = "wake-up at code 15";
        wake(4'd15);
        sleep_now();

        // en falls in the all-units part of fast-charge, then in its tail
        case_name = "en falls during fast-charge";
        code = 4'd5;
        repeat (4) @(posedge clk);
        after_edge(LATE);
        en = 1'b1;
        repeat (3 + 5) next_sample();
        check(charge_all === 1'b1, "charge_all low five edges into fast-charge");
        sleep_now();
        after_edge(LATE);
        en = 1'b1;
        repeat (3 + FAST_CHARGE - 2) next_sample();
        check(fc === 1'b1 && charge_all === 1'b0, "not in the tail of fast-charge");
        sleep_now();
        case_name = "wake-up after en fell during fast-charge";
        wake(4'd5);
        sleep_now();

        // clock stopped zero or one rising edge after en falls, high or low
        for (int edges_after = 0; edges_after <= 1; edges_after++) begin
            for (int level = 0; level <= 1; level++) begin
                if (level) case_name = "clock stopped high";
                else       case_name = "clock stopped low";
                if (edges_after) case_name = {case_name, ", one edge after en falls"};
                else             case_name = {case_name, ", no edge after en falls"};
                wake(4'd5);
                if (edges_after == 0 && level == 1) after_edge(LATE);
                if (edges_after == 0 && level == 0) after_fall(LATE);
                if (edges_after == 1)               after_fall(LATE);
                en = 1'b0;
                if (edges_after == 1) begin
                    @(posedge clk);
                    if (level == 0) @(negedge clk);
                    #(LATE);
                end
                clock_on = 1'b0;
                #1;
                check(clk === logic'(level), "clock stopped at the wrong level");
                check(outputs() == 4'b1000 && code_q == 4'd0, "not asleep after the clock stopped");
                #2000;
                check(outputs() == 4'b1000, "sleep did not hold with the clock stopped");
                check(bias.ic_at($realtime) < IC_OFF_MA, "Ic still flows with the clock stopped");
                clock_on = 1'b1;
                case_name = {case_name, ", then a wake-up"};
                wake(4'd5);
                sleep_now();
            end
        end

        // rst_n low while awake, with and without an edge inside the pulse
        case_name = "rst_n low while ready";
        wake(4'd5);
        after_edge(LATE);
        rst_n = 1'b0;
        #1;
        check(outputs() == 4'b1000 && code_q == 4'd0, "not asleep 1 ns after rst_n fell");
        repeat (4) @(posedge clk);
        after_edge(LATE);
        rst_n = 1'b1;
        case_name = "wake-up after rst_n";
        expect_run(3, 4'b1000, 4'b1111, 4'd0, 1'b1, 1'b1, 4'd5, $realtime, 1'b1);

        case_name = "rst_n pulse between edges during settle";
        into_settle(4'd5, 4'd9, 3);
        rst_n = 1'b0;
        #5;
        rst_n = 1'b1;
        case_name = "wake-up after the rst_n pulse";
        expect_run(3, 4'b1000, 4'b1111, 4'd0, 1'b1, 1'b1, 4'd9, $realtime, 1'b1);
        sleep_now();

        // code changes while ready
        case_name = "code change 15 to 0 while ready";
        wake(4'd15);
        change_code(4'd0, 4'd15);
        case_name = "code change 0 to 15 while ready";
        change_code(4'd15, 4'd0);
        case_name = "code change 5 to 6 while ready";
        change_code(4'd5, 4'd15);
        change_code(4'd6, 4'd5);
        sleep_now();

        // code bits on two successive edges, while ready and in settle
        case_name = "code 5 to 9 over two edges while ready";
        wake(4'd5);
        after_edge(LATE);
        code[3] = 1'b1;
        fork
            expect_run(2, 4'b0000, 4'b1111, 4'd5, 1'b1, 1'b0, 4'd9, $realtime, 1'b0);
            begin
                after_edge(LATE);
                code[2] = 1'b0;
            end
        join

        case_name = "code 4 to 3 over two edges in settle";
        into_settle(4'd12, 4'd4, SETTLE / 2);
        code[1:0] = 2'b11;
        after_edge(SAMPLE);
        check(fc === 1'b1 && charge_all === 1'b0 && code_q === 4'd7,
              "first landing did not restart fast-charge with code 7");
        #(LATE - SAMPLE);
        code[2] = 1'b0;
        expect_run(1, 4'b0000, 4'b0000, 4'd0, 1'b0, 1'b0, 4'd3, $realtime, 1'b0);

        // code change in the all-units part of a wake-up
        case_name = "code change during the all-units part";
        sleep_now();
        code = 4'd2;
        repeat (4) @(posedge clk);
        after_edge(LATE);
        en = 1'b1;
        repeat (3 + 4) @(posedge clk);
        after_edge(LATE);
        code = 4'd8;
        expect_run(1, 4'b0000, 4'b0000, 4'd0, 1'b0, 1'b1, 4'd8, $realtime, 1'b0);
        sleep_now();

        checking = 1'b0;
        $display("failures = %0d", failures);
        $finish;
    end

    // no figure on a time-out, so the run cannot pass
    initial begin : time_limit
        #(RUN_LIMIT);
        $fatal(1, "edelna_seq_tb: ran past %0.0f ns in case %s", RUN_LIMIT, case_name);
    end

endmodule
