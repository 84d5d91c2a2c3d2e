// ---------------------------------------------------------------------------
// kavrel_logic.sv    band rule parser case: top with a short window
// ---------------------------------------------------------------------------
module kavrel_logic #(
  parameter logic [4:0] N         = 5'd16,
  parameter logic       CALIBRATE = 1'b0
) (
  input logic clk
);
  localparam logic [2:0] OPEN_FINE = 3'd4;

  sequencer #(
    .CALIBRATE   (CALIBRATE),
    .BAND_WINDOW (512),
    .WAIT_CYCLES (2 * N)
  ) u_sequencer (
    .clk (clk)
  );
endmodule
