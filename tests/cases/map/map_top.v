// Mapping check design

module map_top (
    input  wire a1,
    input  wire a2,
    input  wire b1,
    input  wire b2,
    input  wire c,
    input  wire d1,
    input  wire d2,
    output wire y,
    output wire z,
    output wire w
);

  // and-or with inverted inputs
  assign y = (b1 & b2) | ~(a1 | a2);

  // inverter
  assign z = ~c;

  // two-input nand
  assign w = ~(d1 & d2);

endmodule
