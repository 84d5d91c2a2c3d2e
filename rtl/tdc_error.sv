// ---------------------------------------------------------------------------
// tdc_error.sv    TDC thermometer to phase error classes
// ---------------------------------------------------------------------------
module tdc_error (
  input  logic        [6:0] tdc,
  input  logic              early,

  output logic              saturated,
  output logic              within_one_lsb,
  output logic signed [4:0] error2
);

  logic [2:0] ones;

  always_comb begin
    ones = '0;
    for (int k = 0; k < 7; k++) begin
      ones = ones + 3'(tdc[k]);
    end
  end

  // Within +/-1 LSB means the two central bins (3 or 4 ones), and a saturated
  // sample has no ones or all seven. Beyond the TDC range the early/late sign
  // sets the error, in half LSB, at its saturated value.
  assign within_one_lsb = (ones == 3'd3) || (ones == 3'd4);
  assign saturated      = (ones == 3'd0) || (ones == 3'd7);
  assign error2         = saturated ? (early ? -5'sd7 : 5'sd7)
                                    : $signed({1'b0, ones, 1'b0}) - 5'sd7;

endmodule
