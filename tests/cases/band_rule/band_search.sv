// ---------------------------------------------------------------------------
// band_search.sv    band rule parser case: ceilings in hex and decimal
// ---------------------------------------------------------------------------
module band_search #(
  parameter int unsigned WINDOW       = 2048,
  parameter int unsigned TOP_COUNT    = 34,
  parameter int unsigned BOTTOM_COUNT = 30,
  parameter logic [9:0]  FLOOR        = 10'd8,
  parameter logic [9:0]  CEILING_0    = 10'd700,
  parameter logic [9:0]  CEILING_1    = 10'h2c0,
  parameter logic [9:0]  CEILING_2    = 720,
  parameter logic [9:0]  CEILING_3    = 10'd850  // band 3 apart
) (
  input logic clk
);
endmodule
