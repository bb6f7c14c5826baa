// Hodtherm ripple counter
`timescale 1ns / 1ps

module hod_ripple_counter #(
    parameter int WIDTH = 8
) (
    input  logic             clock,
    input  logic             clear_n,
    output logic [WIDTH-1:0] count
);

    for (genvar bit_index = 0; bit_index < WIDTH; bit_index++) begin : stage
        logic state;
        logic stage_clock;

        // Clock each stage on the fall of the one below
        if (bit_index == 0) begin : first
            assign stage_clock = clock;
        end else begin : later
            assign stage_clock = ~stage[bit_index-1].state;
        end

        always_ff @(posedge stage_clock or negedge clear_n)
            if (!clear_n)
                state <= 1'b0;
            else
                state <= ~state;

        assign count[bit_index] = state;
    end

endmodule
