// -----------------------------------------------------------------------------
// settle_b.sv   Modulator and phase-domain divider for the settling run
// -----------------------------------------------------------------------------
`timescale 1ps/1ps

// The divider is modelled in the phase domain: edge k comes when the VCO has
// run sum(N_j) cycles since start, which the deck's comparator reports on
// raw once N0*saw + phase - error crosses zero. error is that sum less k*N0,
// in cycles, sent to the deck on err as a 14-bit count of 1/1024 cycle.
module settle_b (input [1:0] din, output [24:0] dout);
  wire raw     = din[0];
  wire start = din[1];

  reg  [23:0] frac;
  reg  [4:0]  nint;
  integer     window_ps;
  integer     blank_ps;
  wire [4:0]  ndiv;
  wire [8:0]  qerr;
  reg         divout;
  reg  signed [35:0] error;
  wire signed [35:0] nominal = {6'd0, nint, 24'd0} + {12'd0, frac};
  wire signed [35:0] loaded = {7'd0, ndiv, 24'd0};
  wire signed [35:0] rounded = error + 36'sd8192;
  realtime    last_edge;

  initial begin
    if (!$value$plusargs("frac=%d", frac)) frac = 24'd0;
    if (!$value$plusargs("nint=%d", nint)) nint = 5'd24;
    if (!$value$plusargs("window_ps=%d", window_ps)) window_ps = 820;
    if (!$value$plusargs("blank_ps=%d", blank_ps)) blank_ps = 5000;
    divout = 0;
    error = 0;
    last_edge = 0;
  end

  mash111 modulator (.clk_div(divout), .rst_n(start), .en(start), .nint(nint),
                     .frac(frac), .ndiv(ndiv), .qerr(qerr), .clamp(), .qerr_sat());

  // release: the first period takes the ratio presented then
  always @(posedge start) begin
    error <= loaded - nominal;
    last_edge = $realtime;
  end

  // divider edge: open the window, take the next ratio
  always @(posedge raw) begin
    if (start && ($realtime - last_edge) > blank_ps) begin
      last_edge = $realtime;
      divout <= 1'b1;
      divout <= #(window_ps) 1'b0;
      error <= error + loaded - nominal;
    end
  end

  // dout: 0 divout, 1 win, 2..10 qerr, 11..24 error in 1/1024 cycle
  assign dout = {rounded[27:14], qerr, divout, divout};
endmodule
