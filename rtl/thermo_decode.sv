// ---------------------------------------------------------------------------
// thermo_decode.sv    DCO code to registered thermometer lines
// ---------------------------------------------------------------------------
module thermo_decode #(
  parameter logic [9:0] RESET_COARSE = 10'd512,
  parameter logic [3:0] RESET_FINE   = 4'd0
) (
  input  logic        clk,
  input  logic        rst_n,

  input  logic [9:0]  coarse,
  input  logic [3:0]  fine_count,

  output logic [30:0] row,
  output logic [30:0] col,
  output logic [14:0] fine,
  output logic [13:0] code
);

  logic [30:0] row_q, row_d;
  logic [30:0] col_q, col_d;
  logic [14:0] fine_q, fine_d;
  logic [13:0] code_q, code_d;

  // ------------------------------------------------------------------------
  // Decode
  // ------------------------------------------------------------------------
  function automatic logic [30:0] thermometer31(logic [4:0] count);
    logic [30:0] lines;
    lines = '0;
    for (int k = 0; k < 31; k++) begin
      lines[k] = (5'(k) < count);
    end
    return lines;
  endfunction

  function automatic logic [14:0] thermometer15(logic [3:0] count);
    logic [14:0] lines;
    lines = '0;
    for (int k = 0; k < 15; k++) begin
      lines[k] = (4'(k) < count);
    end
    return lines;
  endfunction

  function automatic logic [13:0] conductance(logic [9:0] count, logic [3:0] lines);
    return {1'b0, count, 3'b000} + 14'(lines);
  endfunction

  assign row_d  = thermometer31(coarse[9:5]);
  assign col_d  = thermometer31(coarse[4:0]);
  assign fine_d = thermometer15(fine_count);
  assign code_d = conductance(coarse, fine_count);

  // ------------------------------------------------------------------------
  // Output register
  // ------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      row_q  <= thermometer31(RESET_COARSE[9:5]);
      col_q  <= thermometer31(RESET_COARSE[4:0]);
      fine_q <= thermometer15(RESET_FINE);
      code_q <= conductance(RESET_COARSE, RESET_FINE);
    end else begin
      row_q  <= row_d;
      col_q  <= col_d;
      fine_q <= fine_d;
      code_q <= code_d;
    end
  end

  assign row  = row_q;
  assign col  = col_q;
  assign fine = fine_q;
  assign code = code_q;

endmodule
