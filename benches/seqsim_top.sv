// ---------------------------------------------------------------------------
// seqsim_top.sv  Sequencer's ports in fixed order for d_cosim
// ---------------------------------------------------------------------------
// ngspice's Icarus shim maps the d_cosim instance's input vector onto the top
// module's inputs, and its output vector onto its outputs, in the order of
// declaration. This wrapper fixes that order and the time unit, whatever the
// sequencer's own port order.

`timescale 1ns / 1ps

module jabot_seq_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic bias_good,
    output logic bias_en,
    output logic gate_release,
    output logic out_release,
    output logic ready
);

    jabot_seq sequencer (
        .clk          (clk),
        .rst_n        (rst_n),
        .en           (en),
        .bias_good    (bias_good),
        .bias_en      (bias_en),
        .gate_release (gate_release),
        .out_release  (out_release),
        .ready        (ready)
    );

endmodule
