// -----------------------------------------------------------------------------
// pfd_b.v   Behavioural tri-state PFD for loop debugging
// -----------------------------------------------------------------------------
`timescale 1ps/1ps

// The reset has no width here: the later edge clears the earlier pulse.
module pfd_b (input ref_clk, input div_clk, input en, output [3:0] dout);
  reg  up, dn;

  initial begin
    up = 0;
    dn = 0;
  end

  always @(posedge ref_clk or posedge div_clk or negedge en) begin
    if (!en) begin
      up <= 0;
      dn <= 0;
    end else if (ref_clk && div_clk) begin
      up <= 0;
      dn <= 0;
    end else if (ref_clk) begin
      if (dn) dn <= 0;
      else up <= 1;
    end else begin
      if (up) up <= 0;
      else dn <= 1;
    end
  end

  assign dout = {~dn, dn, ~up, up};
endmodule
