`timescale 1ns/1ps
// hm_clkgen: the bit outputs of Heitrim's clkgen, real-number model.
//
// Phases: P1 = CLK high (branch A samples, B transfers), P2 = CLK low.
// BS = Q. a_k, decided at CLK's fall in period k, is caught by RA on the
// strobe that follows the decision (10 ns after the edge); b_k, decided at
// the rise that ends period k, by RB on the strobe after that rise, where
// RA2 takes a_k from RA. At the next rising edge of CLK, a non-overlap gap
// late (P1's rise, about 10 ns; the output registers' masters take RA2 and
// RB while P2 is high), D0 = RA2 and D1 = RB: D[1:0] presents a_k (D0) and
// b_k (D1) of one period, one period late. The registers have no reset (as in clkgen); the model starts them
// at 0.
module hm_clkgen (
  input  wire clk,
  input  wire q,
  output wire bs,
  output reg  [1:0] d
);
  reg ra = 1'b0, ra2 = 1'b0, rb = 1'b0;
  initial d = 2'b00;
  assign bs = q;
  reg [1:0] dm = 2'b00;       // the output registers' masters
  always @(negedge clk) dm <= {rb, ra2};   // open while P2 is high
  always @(posedge clk) begin
    #10;                     // P1's rise: the slaves pass the masters
    d <= dm;
    #9;                      // strobe ST1, about 9 ns after P1's rise
    rb <= q;
    ra2 <= ra;
  end
  always @(negedge clk) begin
    #10;                     // strobe ST2 after P2's rise
    ra <= q;
  end
endmodule
