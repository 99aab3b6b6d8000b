// velsense_seq wrapper for ngspice d_cosim

`timescale 1ns / 1ps

// Pack the ports into one input and one output vector, because the
// co-simulation maps XSPICE nodes to ports by position. The first node of
// each XSPICE list is the most significant bit.
module velsense_seq_cosim (
    input  wire [11:0] inputs,
    output wire [3:0]  outputs
);

    velsense_seq sequencer (
        .clk           (inputs[11]),
        .rst_n         (inputs[10]),
        .wake          (inputs[9]),
        .run           (inputs[8]),
        .settle_cycles (inputs[7:0]),
        .en            (outputs[3]),
        .sample        (outputs[2]),
        .ready         (outputs[1]),
        .fault         (outputs[0])
    );

endmodule
