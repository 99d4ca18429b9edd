// ------------------------------------------------------------------------------
// sustz_sequencer_cosim.sv    d_cosim wrapper of the sequencer
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

// d_cosim maps the first node of each bracket to the most significant bit.
module sustz_sequencer_cosim (
    input  wire [4:0] inputs,    // clk, rst_n, test_en, ready, ref_ok
    output wire [2:0] outputs    // inj_en, inj_on, valid
);

    sustz_sequencer sequencer (
        .clk     (inputs[4]),
        .rst_n   (inputs[3]),
        .test_en (inputs[2]),
        .ready   (inputs[1]),
        .ref_ok  (inputs[0]),
        .inj_en  (outputs[2]),
        .inj_on  (outputs[1]),
        .valid   (outputs[0])
    );

endmodule
