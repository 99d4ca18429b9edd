// ------------------------------------------------------------------------------
// sustz_sequencer_tb.sv    self-checking sequencer testbench
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module sustz_sequencer_tb;

    localparam real HALF_PERIOD = 62.5;
    localparam real PERIOD      = 2.0 * HALF_PERIOD;

    logic clk     = 1'b0;
    logic rst_n   = 1'b0;
    logic test_en = 1'b0;
    logic ready   = 1'b0;
    logic ref_ok  = 1'b0;
    logic inj_en, inj_on, valid;

    int failures = 0;

    sustz_sequencer dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .test_en (test_en),
        .ready   (ready),
        .ref_ok  (ref_ok),
        .inj_en  (inj_en),
        .inj_on  (inj_on),
        .valid   (valid)
    );

    // ---- Reference model -----------------------------------------------------
    // Counts rising clock edges since the clear was released. INJ_EN follows
    // two edges later, and every output is a function of that count alone.
    int unsigned edges = 0;

    always @(posedge clk or negedge rst_n or negedge test_en or negedge ready or negedge ref_ok)
        if (!rst_n || !test_en || !ready || !ref_ok) edges = 0;
        else if (edges < 1_000_000) edges = edges + 1;

    function automatic logic [2:0] model_outputs();
        int unsigned phase;
        if (!rst_n || !test_en || !ready || !ref_ok || edges < 2) return 3'b000;
        phase = edges - 2;
        return {1'b1, 1'(phase / 32 % 2), 1'(phase >= 64)};
    endfunction

    // ---- Comparison ----------------------------------------------------------
    task automatic compare(string label);
        logic [2:0] expected;
        expected = model_outputs();
        if ({inj_en, inj_on, valid} !== expected) begin
            failures++;
            $display("FAIL %s at %t ns: inj_en inj_on valid = %b, model %b",
                     label, $realtime, {inj_en, inj_on, valid}, expected);
        end
    endtask

    bit clocking_checks = 1'b1;
    always @(negedge clk) if (clocking_checks) compare("clocked");

    task automatic check(bit condition, string label);
        if (!condition) begin
            failures++;
            $display("FAIL %s at %t ns", label, $realtime);
        end
    endtask

    // ---- Edge times ----------------------------------------------------------
    realtime inj_en_rise, valid_rise, ready_rise, ref_ok_rise;
    realtime on_rises[$], on_falls[$];

    always @(posedge inj_en) inj_en_rise = $realtime;
    always @(posedge valid)  valid_rise  = $realtime;
    always @(posedge ready)  ready_rise  = $realtime;
    always @(posedge ref_ok) ref_ok_rise = $realtime;
    always @(posedge inj_on) on_rises.push_back($realtime);
    always @(negedge inj_on) on_falls.push_back($realtime);

    // ---- Clock ---------------------------------------------------------------
    task automatic run_clocks(int count);
        repeat (count) begin
            clk = 1'b1;
            #(HALF_PERIOD);
            clk = 1'b0;
            #(HALF_PERIOD);
        end
    endtask

    task automatic expect_idle(string label);
        compare(label);
        check({inj_en, inj_on, valid} === 3'b000, {label, ": outputs not all 0"});
    endtask

    // ---- Stimulus ------------------------------------------------------------
    initial begin
        realtime period, high_time;

        $timeformat(-9, 3, "", 0);

        // Power-up and reset, the core not yet ready
        #1 expect_idle("power-up");
        run_clocks(4);
        rst_n = 1'b1;
        run_clocks(4);
        expect_idle("idle after reset");
        ready  = 1'b1;
        ref_ok = 1'b1;
        run_clocks(4);
        expect_idle("idle with READY and REF_OK, test mode off");

        // Normal entry and steady toggling
        on_rises.delete();
        on_falls.delete();
        #(HALF_PERIOD / 2) test_en = 1'b1;
        #(HALF_PERIOD / 2);
        run_clocks(300);
        check(on_rises.size() >= 3 && on_falls.size() >= 3, "INJ_ON toggles");
        if (on_rises.size() >= 3 && on_falls.size() >= 3) begin
            period    = on_rises[2] - on_rises[1];
            high_time = on_falls[1] - on_rises[1];
            check(period == 64 * PERIOD, "INJ_ON period of 64 clocks");
            check(high_time == 32 * PERIOD, "INJ_ON high for 32 clocks");
            check(on_rises[0] - inj_en_rise == 32 * PERIOD, "first INJ_ON rise 32 clocks after INJ_EN");
            check(valid_rise == on_falls[0], "VALID with the first INJ_ON fall");
            check(valid_rise - inj_en_rise == 64 * PERIOD, "VALID 64 clocks after INJ_EN");
        end

        // Exit with the clock stopped on the same edge
        run_clocks(10);
        clk     = 1'b1;
        #(HALF_PERIOD);
        clocking_checks = 1'b0;
        clk     = 1'b0;
        test_en = 1'b0;
        #1 expect_idle("exit, clock stopped");
        #1000 expect_idle("exit, 1 us later");

        // Re-entry
        on_rises.delete();
        on_falls.delete();
        valid_rise = 0;
        #(HALF_PERIOD / 2) test_en = 1'b1;
        #(HALF_PERIOD / 2);
        clocking_checks = 1'b1;
        run_clocks(1);
        check(valid === 1'b0 && inj_en === 1'b0, "re-entry, nothing before the synchroniser");
        run_clocks(100);
        check(valid_rise - inj_en_rise == 64 * PERIOD, "re-entry, VALID a full INJ_ON period after INJ_EN");

        // RST_N mid-run
        run_clocks(7);
        #(HALF_PERIOD / 3) rst_n = 1'b0;
        #1 expect_idle("RST_N asserted, no clock");
        #(HALF_PERIOD / 3);
        run_clocks(3);
        expect_idle("RST_N held");
        rst_n = 1'b1;
        run_clocks(1);
        check(inj_en === 1'b0, "RST_N release goes through the synchroniser");
        run_clocks(100);
        check(valid_rise - inj_en_rise == 64 * PERIOD, "after RST_N, VALID 64 clocks after INJ_EN");

        // TEST_EN glitch low 0.1 ns before a rising edge
        run_clocks(5);
        clk = 1'b1;
        #(HALF_PERIOD) clk = 1'b0;
        #(HALF_PERIOD - 0.2) test_en = 1'b0;
        #0.1 test_en = 1'b1;
        #0.1 clk = 1'b1;
        #0.5 check({inj_en, inj_on, valid} === 3'b000 && dut.sync === 2'b01,
                   "glitch low before an edge clears, edge restarts the synchroniser");
        compare("glitch low before an edge");
        #(HALF_PERIOD - 0.5) clk = 1'b0;
        #(HALF_PERIOD);
        run_clocks(1);
        check(inj_en === 1'b1 && valid === 1'b0, "glitch low, re-synchronised");

        // TEST_EN glitch low 0.05 ns after a rising edge
        run_clocks(5);
        clk = 1'b1;
        #0.05 test_en = 1'b0;
        #0.1  test_en = 1'b1;
        #0.5 expect_idle("glitch low after an edge");
        #(HALF_PERIOD - 0.65) clk = 1'b0;
        #(HALF_PERIOD);
        run_clocks(80);
        check(valid === 1'b1, "glitch low after an edge, VALID again");

        // TEST_EN glitch high across a rising edge, test mode off
        test_en = 1'b0;
        run_clocks(2);
        clk = 1'b1;
        #(HALF_PERIOD) clk = 1'b0;
        #(HALF_PERIOD - 0.1) test_en = 1'b1;
        #0.1 clk = 1'b1;
        #0.1 test_en = 1'b0;
        #0.5 expect_idle("glitch high across an edge");
        #(HALF_PERIOD - 0.6) clk = 1'b0;
        #(HALF_PERIOD);
        run_clocks(10);
        expect_idle("glitch high, stays idle");

        // TEST_EN rising 50 ps before an edge
        clk = 1'b1;
        #(HALF_PERIOD) clk = 1'b0;
        #(HALF_PERIOD - 0.05) test_en = 1'b1;
        #0.05 clk = 1'b1;
        #(HALF_PERIOD) clk = 1'b0;
        #1 check(dut.sync === 2'b01, "TEST_EN 50 ps before an edge is taken");
        #(HALF_PERIOD - 1);
        run_clocks(70);

        // TEST_EN rising 50 ps after an edge
        test_en = 1'b0;
        clk = 1'b1;
        #0.05 test_en = 1'b1;
        #(HALF_PERIOD - 0.05) clk = 1'b0;
        #1 check(dut.sync === 2'b00, "TEST_EN 50 ps after an edge waits for the next");
        #(HALF_PERIOD - 1);
        run_clocks(70);
        check(valid === 1'b1, "late entry reaches VALID");

        // READY late after TEST_EN, as at a power-up in test mode
        test_en = 1'b0;
        ready   = 1'b0;
        #(HALF_PERIOD / 2) test_en = 1'b1;
        #(HALF_PERIOD / 2);
        run_clocks(150);
        expect_idle("TEST_EN without READY");
        #(HALF_PERIOD / 3) ready = 1'b1;
        #(HALF_PERIOD * 2 / 3);
        run_clocks(1);
        check(inj_en === 1'b0, "READY goes through the synchroniser");
        run_clocks(100);
        check(inj_en_rise - ready_rise > PERIOD && inj_en_rise - ready_rise < 2 * PERIOD,
              "INJ_EN two edges after READY");
        check(valid_rise - inj_en_rise == 64 * PERIOD, "late READY, VALID a full INJ_ON period after INJ_EN");

        // READY dropping mid-count, INJ_ON high, clock stopped
        test_en = 1'b0;
        run_clocks(2);
        #(HALF_PERIOD / 2) test_en = 1'b1;
        #(HALF_PERIOD / 2);
        run_clocks(40);
        check(inj_on === 1'b1 && valid === 1'b0, "mid-count, INJ_ON high before VALID");
        clocking_checks = 1'b0;
        #(HALF_PERIOD / 3) ready = 1'b0;
        #1 expect_idle("READY low mid-count, no clock");
        #1000 expect_idle("READY low mid-count, 1 us later");
        clocking_checks = 1'b1;
        run_clocks(20);
        expect_idle("READY held low");
        #(HALF_PERIOD / 2) ready = 1'b1;
        #(HALF_PERIOD / 2);
        run_clocks(1);
        check(inj_en === 1'b0, "READY back, nothing before the synchroniser");
        run_clocks(100);
        check(valid_rise - inj_en_rise == 64 * PERIOD, "READY back, VALID a full INJ_ON period after INJ_EN");

        // READY dropping after VALID, as when the bias dies
        run_clocks(3);
        check(valid === 1'b1, "VALID before READY drops");
        #(HALF_PERIOD / 2) ready = 1'b0;
        #1 expect_idle("READY low after VALID, no clock");
        #(HALF_PERIOD / 2 - 1);
        run_clocks(5);
        expect_idle("READY low after VALID, clock running");

        // READY and TEST_EN together
        #(HALF_PERIOD / 2) test_en = 1'b0;
        #(HALF_PERIOD / 2);
        run_clocks(3);
        #(HALF_PERIOD / 2);
        test_en = 1'b1;
        ready   = 1'b1;
        #(HALF_PERIOD / 2);
        run_clocks(1);
        check(inj_en === 1'b0, "READY with TEST_EN, nothing before the synchroniser");
        run_clocks(100);
        check(inj_en_rise - ready_rise > PERIOD && inj_en_rise - ready_rise < 2 * PERIOD,
              "READY with TEST_EN, INJ_EN two edges later");
        check(valid_rise - inj_en_rise == 64 * PERIOD, "READY with TEST_EN, VALID a full INJ_ON period after INJ_EN");

        // REF_OK dropping after VALID, as when the tester current stops
        run_clocks(3);
        check(valid === 1'b1, "VALID before REF_OK drops");
        #(HALF_PERIOD / 2) ref_ok = 1'b0;
        #1 expect_idle("REF_OK low after VALID, no clock");
        #(HALF_PERIOD / 2 - 1);
        run_clocks(150);
        expect_idle("REF_OK held low, clock running");

        // REF_OK late, as with a tester current applied after READY
        #(HALF_PERIOD / 3) ref_ok = 1'b1;
        #(HALF_PERIOD * 2 / 3);
        run_clocks(1);
        check(inj_en === 1'b0, "REF_OK goes through the synchroniser");
        run_clocks(100);
        check(inj_en_rise - ref_ok_rise > PERIOD && inj_en_rise - ref_ok_rise < 2 * PERIOD,
              "INJ_EN two edges after REF_OK");
        check(valid_rise - inj_en_rise == 64 * PERIOD, "late REF_OK, VALID a full INJ_ON period after INJ_EN");

        // REF_OK dropping mid-count, INJ_ON high, clock stopped
        #(HALF_PERIOD / 2) ref_ok = 1'b0;
        #(HALF_PERIOD / 2);
        run_clocks(2);
        #(HALF_PERIOD / 2) ref_ok = 1'b1;
        #(HALF_PERIOD / 2);
        run_clocks(40);
        check(inj_on === 1'b1 && valid === 1'b0, "REF_OK mid-count, INJ_ON high before VALID");
        clocking_checks = 1'b0;
        #(HALF_PERIOD / 3) ref_ok = 1'b0;
        #1 expect_idle("REF_OK low mid-count, no clock");
        #1000 expect_idle("REF_OK low mid-count, 1 us later");
        check(dut.sync === 2'b00 && dut.count === 6'd0, "REF_OK low clears the synchroniser and the counter");
        clocking_checks = 1'b1;
        run_clocks(20);
        expect_idle("REF_OK held low mid-count");

        // REF_OK back, the count restarts from zero
        on_rises.delete();
        on_falls.delete();
        #(HALF_PERIOD / 2) ref_ok = 1'b1;
        #(HALF_PERIOD / 2);
        run_clocks(1);
        check(inj_en === 1'b0, "REF_OK back, nothing before the synchroniser");
        run_clocks(100);
        check(on_rises.size() >= 1 && on_rises[0] - inj_en_rise == 32 * PERIOD,
              "REF_OK back, first INJ_ON rise 32 clocks after INJ_EN");
        check(valid_rise - inj_en_rise == 64 * PERIOD, "REF_OK back, VALID a full INJ_ON period after INJ_EN");

        // READY and TEST_EN falling together with the clock stopped
        clocking_checks = 1'b0;
        #(HALF_PERIOD / 3);
        test_en = 1'b0;
        ready   = 1'b0;
        #1 expect_idle("READY and TEST_EN low together, no clock");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
