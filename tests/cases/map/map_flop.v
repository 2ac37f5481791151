// Mapping check design with one flop

module map_flop (
    input  wire clk,
    input  wire a,
    input  wire b,
    input  wire c,
    output reg  q,
    output wire qn
);

  // D flop on the rising edge
  always @(posedge clk)
    q <= (a & b) | ~c;

  // inverted output
  assign qn = ~q;

endmodule
