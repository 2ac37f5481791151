// Mapping check design

module map_top (
    input  wire a1,
    input  wire a2,
    input  wire b1,
    input  wire b2,
    input  wire c,
    output wire y,
    output wire z
);

  // and-or with inverted inputs
  assign y = (b1 & b2) | ~(a1 | a2);

  // inverter
  assign z = ~c;

endmodule
