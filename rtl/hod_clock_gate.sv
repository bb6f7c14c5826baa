// Hodtherm clock gate
`timescale 1ns / 1ps

module hod_clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated_clock
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 kit_gate (
        .CLK(clock),
        .GATE(enable),
        .GCLK(gated_clock)
    );
`else
    logic enable_latched;

    // Latch while low, as the kit cell does
    always_latch
        if (!clock)
            enable_latched = enable;

    assign gated_clock = clock & enable_latched;
`endif

endmodule
