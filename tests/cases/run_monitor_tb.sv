// ---------------------------------------------------------------------------
// run_monitor_tb.sv    drives the wrapper's run monitor with set TDC codes
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module run_monitor_tb #(
  parameter int CENTRAL_FROM = 0,
  parameter int CENTRAL_TO   = 1000,
  parameter int OUTSIDE_AT   = -1
);

  logic [10:0] din;
  wire  [110:0] dout;
  int cycle;

  kavrel_cosim #(.PRESET_CODE(4000), .PRESET_INTEGRATOR(4000 * 32768)) dut (
    .din   (din),
    .dout3 (dout[110:96]),
    .dout2 (dout[95:64]),
    .dout1 (dout[63:32]),
    .dout0 (dout[31:0])
  );

  // cycle k's code is present at the k-th rising edge after release
  initial begin
    din = 11'b0;
    #1000 din[1] = 1'b1;
    for (cycle = 0; cycle < 120; cycle++) begin
      din[9:3] = (cycle >= CENTRAL_FROM && cycle < CENTRAL_TO && cycle != OUTSIDE_AT)
                 ? 7'b0001111 : 7'b1111111;
      #1000 din[0] = 1'b1;
      #10;
      if (dout[110]) begin
        $display("done %0d", cycle);
        $finish;
      end
      #990 din[0] = 1'b0;
    end
    $display("done never");
    $finish;
  end

endmodule
