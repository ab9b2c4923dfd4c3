// -----------------------------------------------------------------------------
// clock_gate.sv   Latch-based clock gate
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    logic enable_latched;

    // transparent while clk is low, so the gate never cuts a high phase
    always_latch begin
        if (!clk)
            enable_latched = enable;
    end

    assign gated_clk = clk & enable_latched;

endmodule
