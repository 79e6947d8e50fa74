//------------------------------------------------------------------------------
// nanobias_ctrl_cosim.sv
// Code register on one input and one output vector
//------------------------------------------------------------------------------
// Icarus under d_cosim advances in ticks of the time unit. Without this line
// the unit is 1 s and the register never sees an input change, so the bench
// compiles this file ahead of the register, which takes the same unit.
`timescale 1ns / 1ps

// d_cosim through Icarus takes the ports in order and each vector MSB first,
// so the deck lists clk rst_n busy adc_valid adc3 adc2 adc1 adc0 in and
// k3 k2 k1 k0 out.
module nanobias_ctrl_cosim (
    input  logic [7:0] pins,
    output logic [3:0] k
);

    nanobias_ctrl ctrl (
        .clk       (pins[7]),
        .rst_n     (pins[6]),
        .busy      (pins[5]),
        .adc_valid (pins[4]),
        .adc       (pins[3:0]),
        .k         (k)
    );

endmodule
