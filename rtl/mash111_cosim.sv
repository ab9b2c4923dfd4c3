// -----------------------------------------------------------------------------
// mash111_cosim.sv   mash111 wrapped for ngspice d_cosim
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// The cosim library orders ports by itself, so each direction is one vector
// with its first SPICE node on the MSB. The channel comes from plusargs
// (+frac=N or +channel=K, and +nint=N) because d_cosim passes no parameters
// to the Verilog.
module mash111_cosim (
    input  logic [2:0]  controls,   // clk_div rst_n en
    output logic [13:0] outputs     // ndiv[4:0] qerr[8:0]
);

    logic [4:0]  nint;
    logic [23:0] frac;

    // Channel setting
    initial begin
        int value;
        nint = 5'd24;
        frac = 24'd335544;
        if ($value$plusargs("channel=%d", value))
            frac = 24'(((longint'(value) + 1) * (longint'(1) << 25) + 50) / 100);
        if ($value$plusargs("frac=%d", value))
            frac = 24'(value);
        if ($value$plusargs("nint=%d", value))
            nint = 5'(value);
        $display("mash111_cosim: nint = %0d, frac = %0d", nint, frac);
    end

    mash111 modulator (
        .clk_div  (controls[2]),
        .rst_n    (controls[1]),
        .en       (controls[0]),
        .restart  (1'b0),
        .nint     (nint),
        .frac     (frac),
        .ndiv     (outputs[13:9]),
        .qerr     (outputs[8:0]),
        .clamp    (),
        .qerr_sat ()
    );

endmodule
