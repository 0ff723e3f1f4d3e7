// ----------------------------------------------------------------------------
// search_cosim.sv : search wrapper with one vector each way
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

// d_cosim maps the first node of a vector to its most significant bit:
// inputs [clk rst_n decision overload],
// outputs [code4..code0 fast cmp_enable done hold].
module search_cosim (
    input  logic [3:0] inputs,
    output logic [8:0] outputs
);

    search core (
        .clk        (inputs[3]),
        .rst_n      (inputs[2]),
        .decision   (inputs[1]),
        .overload   (inputs[0]),
        .code       (outputs[8:4]),
        .fast       (outputs[3]),
        .cmp_enable (outputs[2]),
        .done       (outputs[1]),
        .hold       (outputs[0])
    );

endmodule
