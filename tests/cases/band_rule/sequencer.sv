// ---------------------------------------------------------------------------
// sequencer.sv    band rule parser case: window and floor passed down
// ---------------------------------------------------------------------------
module sequencer #(
  parameter bit          CALIBRATE   = 1'b0,
  parameter int unsigned BAND_WINDOW = 1024,
  parameter int unsigned WAIT_CYCLES = 64,
  parameter logic [9:0]  FLOOR       = 10'd16
) (
  input logic clk
);
  band_search #(
    .WINDOW (BAND_WINDOW),
    .FLOOR  (FLOOR)
  ) u_band_search (
    .clk (clk)
  );
endmodule
