// ==============================================================================
// control_cosim.sv  Control logic with one input and one output vector
// ==============================================================================

`timescale 1ns / 1ps

// ngspice's d_cosim maps a vector's nodes from its top bit down.
module control_cosim (
    input  logic [4:0] inputs,
    output logic [1:0] outputs
);

    control dut (
        .clock         (inputs[4]),
        .reset_n       (inputs[3]),
        .range_request (inputs[2]),
        .ovl           (inputs[1]),
        .under         (inputs[0]),
        .range         (outputs[1]),
        .settle        (outputs[0])
    );

endmodule
