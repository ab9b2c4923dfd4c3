// -----------------------------------------------------------------------------
// div23_b.v   Behavioural divide-by-2/3 for loop debugging
// -----------------------------------------------------------------------------
`timescale 1ps/1ps

module div23_b (input vco, input mc, input en, output reg dout);
  reg [1:0] remaining;

  initial begin
    dout = 0;
    remaining = 0;
  end

  // new output period: modulus taken from mc at its start
  always @(posedge vco or negedge en) begin
    if (!en) begin
      remaining <= 0;
      dout <= 0;
    end else if (remaining <= 1) begin
      remaining <= mc ? 2'd3 : 2'd2;
      dout <= 1;
    end else begin
      remaining <= remaining - 1;
      dout <= 0;
    end
  end
endmodule
