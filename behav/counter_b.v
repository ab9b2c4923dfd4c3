// -----------------------------------------------------------------------------
// counter_b.v   Behavioural pulse-swallow counter for loop debugging
// -----------------------------------------------------------------------------
`timescale 1ps/1ps

module counter_b (input clk, input [4:0] ratio, input en, output reg [2:0] dout);
  reg  [3:0] remaining;
  reg        swallow;
  reg  [2:0] window;

  // dout: mc, divout, win
  initial begin
    dout = 0;
    remaining = 1;
    swallow = 0;
    window = 0;
  end

  always @(posedge clk or negedge en) begin
    if (!en) begin
      remaining <= 1;
      swallow <= 0;
      window <= 0;
      dout <= 0;
    end else begin
      // terminal count: load ratio, open the window
      if (remaining == 1) begin
        remaining <= ratio[4:1];
        swallow <= ratio[0];
        window <= 4;
        dout[1] <= 1;
        dout[2] <= 1;
        dout[0] <= 0;
      end else begin
        remaining <= remaining - 1;
        dout[0] <= swallow && (remaining == 3);
        if (window == 1) begin
          dout[1] <= 0;
          dout[2] <= 0;
        end
        if (window != 0) window <= window - 1;
      end
    end
  end
endmodule
