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

    localparam logic [13:0] RESET_OUTPUTS = {5'd24, 9'd0};

    logic [4:0]  nint;
    logic [23:0] frac;
    int          steps;

    // Channel setting
    initial begin
        int value;
        nint  = 5'd24;
        frac  = 24'd335544;
        steps = 0;
        if ($value$plusargs("channel=%d", value))
            frac = 24'(((longint'(value) + 1) * (longint'(1) << 25) + 50) / 100);
        if ($value$plusargs("frac=%d", value))
            frac = 24'(value);
        if ($value$plusargs("nint=%d", value))
            nint = 5'(value);
        if ($value$plusargs("steps=%d", value))
            steps = value;
        $display("mash111_cosim: nint = %0d, frac = %0d, steps = %0d", nint, frac, steps);
    end

    // =========================================================================
    // Fast-forward
    // =========================================================================
    // With +steps=N, every assertion of rst_n resets the modulator and then
    // clocks it N times on the wrapper's own 2 ps clock while rst_n is still
    // low, so the release continues the sequence N steps past reset. The
    // outputs keep their reset values until the last of those steps, to
    // spare the deck one event per step. Without +steps the deck's rst_n
    // reaches the modulator as it is.
    logic own_clock   = 1'b0;
    logic own_reset_n = 1'b1;
    logic filling     = 1'b0;
    logic clk_div, rst_n, en;
    logic [4:0]  ndiv;
    logic [8:0]  qerr;

    assign clk_div = filling ? own_clock : controls[2];
    assign rst_n   = (steps > 0) ? own_reset_n : controls[1];
    assign en      = filling || controls[0];
    assign outputs = filling ? RESET_OUTPUTS : {ndiv, qerr};

    initial forever begin
        @(negedge controls[1]);
        if (steps > 0) begin
            filling     = 1'b1;
            own_reset_n = 1'b0;
            #0.001 own_reset_n = 1'b1;
            repeat (steps) begin
                #0.001 own_clock = 1'b1;
                #0.001 own_clock = 1'b0;
            end
            #0.001 filling = 1'b0;
            $display("mash111_cosim: %0d steps past reset at %0.3f ns, ndiv = %0d, qerr = %0d",
                     steps, $realtime, ndiv, $signed(qerr));
        end
    end

    // a release before the last step would start a sequence the bench does not expect
    always @(posedge controls[1])
        if (filling)
            $fatal(1, "mash111_cosim: rst_n released before the %0d steps were taken", steps);

    mash111 modulator (
        .clk_div  (clk_div),
        .rst_n    (rst_n),
        .en       (en),
        .restart  (1'b0),
        .nint     (nint),
        .frac     (frac),
        .ndiv     (ndiv),
        .qerr     (qerr),
        .clamp    (),
        .qerr_sat ()
    );

endmodule
