// ------------------------------------------------------------------------------
// sustz_sequencer_reset_tb.sv    power-up and reset test, counts unknowns
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module sustz_sequencer_reset_tb;

    localparam real HALF_PERIOD = 62.5;

    logic clk = 1'b0;
    logic rst_n_low  = 1'b0, rst_n_high  = 1'b1, rst_n_run = 1'b0;
    logic test_off   = 1'b0, test_on     = 1'b1;
    logic ready_low  = 1'b0, ready_high  = 1'b1, ready_run = 1'b0;
    logic ref_ok_low = 1'b0, ref_ok_high = 1'b1, ref_ok_run = 1'b0;
    logic [2:0] both_low, reset_only, test_only, ready_only, ref_ok_only, wrapped, running, ready_late,
                ref_ok_late;

    int unknowns = 0;

    // Power-up cases
    // Each instance starts with its inputs already at their first value, so
    // no edge reaches the flops at time zero except through the clear.
    sustz_sequencer both_low_dut (
        .clk(clk), .rst_n(rst_n_low), .test_en(test_off), .ready(ready_low), .ref_ok(ref_ok_low),
        .inj_en(both_low[2]), .inj_on(both_low[1]), .valid(both_low[0]));

    sustz_sequencer reset_only_dut (
        .clk(clk), .rst_n(rst_n_low), .test_en(test_on), .ready(ready_high), .ref_ok(ref_ok_high),
        .inj_en(reset_only[2]), .inj_on(reset_only[1]), .valid(reset_only[0]));

    sustz_sequencer test_only_dut (
        .clk(clk), .rst_n(rst_n_high), .test_en(test_off), .ready(ready_high), .ref_ok(ref_ok_high),
        .inj_en(test_only[2]), .inj_on(test_only[1]), .valid(test_only[0]));

    sustz_sequencer ready_only_dut (
        .clk(clk), .rst_n(rst_n_high), .test_en(test_on), .ready(ready_low), .ref_ok(ref_ok_high),
        .inj_en(ready_only[2]), .inj_on(ready_only[1]), .valid(ready_only[0]));

    sustz_sequencer ref_ok_only_dut (
        .clk(clk), .rst_n(rst_n_high), .test_en(test_on), .ready(ready_high), .ref_ok(ref_ok_low),
        .inj_en(ref_ok_only[2]), .inj_on(ref_ok_only[1]), .valid(ref_ok_only[0]));

    sustz_sequencer_cosim wrapped_dut (
        .inputs({clk, rst_n_low, test_off, ready_low, ref_ok_low}), .outputs(wrapped));

    // Reset then run
    sustz_sequencer running_dut (
        .clk(clk), .rst_n(rst_n_run), .test_en(test_on), .ready(ready_high), .ref_ok(ref_ok_high),
        .inj_en(running[2]), .inj_on(running[1]), .valid(running[0]));

    // Test mode through power-up, READY late
    sustz_sequencer ready_late_dut (
        .clk(clk), .rst_n(rst_n_high), .test_en(test_on), .ready(ready_run), .ref_ok(ref_ok_high),
        .inj_en(ready_late[2]), .inj_on(ready_late[1]), .valid(ready_late[0]));

    // Test mode and READY through power-up, REF_OK late
    sustz_sequencer ref_ok_late_dut (
        .clk(clk), .rst_n(rst_n_high), .test_en(test_on), .ready(ready_high), .ref_ok(ref_ok_run),
        .inj_en(ref_ok_late[2]), .inj_on(ref_ok_late[1]), .valid(ref_ok_late[0]));

    task automatic count_unknowns(logic [2:0] outputs, string label);
        foreach (outputs[bit_index])
            if ($isunknown(outputs[bit_index])) begin
                unknowns++;
                $display("UNKNOWN %s output %0d at %t ns", label, bit_index, $realtime);
            end
    endtask

    task automatic count_all(string label);
        count_unknowns(both_low,    {label, ", RST_N and TEST_EN low"});
        count_unknowns(reset_only,  {label, ", RST_N low"});
        count_unknowns(test_only,   {label, ", TEST_EN low"});
        count_unknowns(ready_only,  {label, ", READY low"});
        count_unknowns(ref_ok_only, {label, ", REF_OK low"});
        count_unknowns(wrapped,     {label, ", d_cosim wrapper"});
        count_unknowns(running,     {label, ", RST_N low then released"});
        count_unknowns(ready_late,  {label, ", READY low then released"});
        count_unknowns(ref_ok_late, {label, ", REF_OK low then released"});
    endtask

    initial begin
        $timeformat(-9, 3, "", 0);

        // Power-up, no clock
        #1 count_all("power-up");

        // Reset held with the clock running
        repeat (4) begin
            #(HALF_PERIOD) clk = 1'b1;
            #(HALF_PERIOD) clk = 1'b0;
        end
        count_all("after reset");

        // Released, every cycle
        rst_n_run  = 1'b1;
        ready_run  = 1'b1;
        ref_ok_run = 1'b1;
        repeat (200) begin
            #(HALF_PERIOD) clk = 1'b1;
            #(HALF_PERIOD) clk = 1'b0;
            count_unknowns(running,     "running");
            count_unknowns(ready_late,  "running after READY");
            count_unknowns(ref_ok_late, "running after REF_OK");
        end

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
