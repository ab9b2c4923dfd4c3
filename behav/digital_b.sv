// -----------------------------------------------------------------------------
// digital_b.sv   Modulator and digital stand-ins in one co-simulation
// -----------------------------------------------------------------------------
`timescale 1ps/1ps

// ngspice runs one Icarus simulation a process, so the modulator and every
// behavioural digital block share this one module; unused parts idle.
module digital_b (input [15:0] din, output [21:0] dout);
  reg [23:0] frac;
  reg [4:0]  nint;
  wire [4:0] ndiv;
  wire [8:0] qerr;
  wire       clamp;
  wire       pre, mc;
  wire [2:0] counter_out;
  wire [3:0] pfd_out;

  initial begin
    if (!$value$plusargs("frac=%d", frac)) frac = 24'd0;
    if (!$value$plusargs("nint=%d", nint)) nint = 5'd24;
  end

  // din: 0 clk_div, 1 rst_n, 2 mash en, 3 vco, 4 mc, 5 div23 en, 6 counter clk,
  // 7..11 ratio, 12 counter en, 13 ref, 14 div, 15 pfd en
  mash111 modulator (.clk_div(din[0]), .rst_n(din[1]), .en(din[2]), .nint(nint),
                     .frac(frac), .ndiv(ndiv), .qerr(qerr), .clamp(clamp));
  div23_b prescaler (.vco(din[3]), .mc(din[4]), .en(din[5]), .dout(pre));
  counter_b counter (.clk(din[6]), .ratio(din[11:7]), .en(din[12]), .dout(counter_out));
  pfd_b detector (.ref_clk(din[13]), .div_clk(din[14]), .en(din[15]), .dout(pfd_out));

  // dout: 0..4 ndiv, 5..13 qerr, 14 prescaler, 15 mc, 16 divout, 17 win,
  // 18 up, 19 upb, 20 dn, 21 dnb
  assign dout = {pfd_out, counter_out[2], counter_out[1], counter_out[0], pre, qerr, ndiv};
endmodule
