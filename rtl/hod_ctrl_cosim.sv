// Hodtherm control for co-simulation
`timescale 1ns / 1ps

module hod_ctrl_cosim (
    input  logic [6:0]  inputs,
    output logic [16:0] outputs
);

    // Order bits as the SPICE vectors list them
    // d_cosim gives the first node of a vector its most significant bit.
    hod_ctrl control (
        .rst_n(inputs[6]),
        .start(inputs[5]),
        .nsel(inputs[4:2]),
        .clk_fast(inputs[1]),
        .clk_slow(inputs[0]),
        .ring_en(outputs[16]),
        .code(outputs[15:2]),
        .ready(outputs[1]),
        .ovf(outputs[0])
    );

endmodule
