// ------------------------------------------------------------------------------
// sustz_sequencer.sv    test-mode sequencer for the current injector
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module sustz_sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic test_en,
    input  logic ready,
    input  logic ref_ok,
    output logic inj_en,
    output logic inj_on,
    output logic valid
);

    logic       clear_n;
    logic [1:0] sync;
    logic [5:0] count;

    // Asynchronous clear
    // TEST_EN low must clear every flop with the clock stopped. The clear is
    // an always_comb so that it also evaluates once at time zero, which puts
    // the flops out of X when an input starts low.
    // READY joins the clear, so the injector stays off until the core has
    // settled. Steps while the bias filters charge would only disturb IN, and
    // the first INJ_ON period then starts from the settled dark level.
    // REF_OK from the injector joins it as well, because a tester current that
    // arrives after READY would otherwise be read as steps of almost nothing.
    always_comb clear_n = rst_n & test_en & ready & ref_ok;

    // Enable synchroniser
    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n) sync <= 2'b00;
        else          sync <= {sync[0], 1'b1};

    assign inj_en = sync[1];

    // Toggle counter
    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n)    count <= '0;
        else if (inj_en) count <= count + 6'd1;

    assign inj_on = count[5];

    // Valid after the first full period
    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n)                        valid <= 1'b0;
        else if (inj_en && count == 6'd63)   valid <= 1'b1;

endmodule
