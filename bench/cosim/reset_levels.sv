// ---------------------------------------------------------------------------
// reset_levels.sv    logic outputs held in reset, for the deck's start
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module reset_levels #(
  parameter int N                 = 16,
  parameter int BAND              = 0,
  parameter int PRESET_CODE       = 4096,
  parameter int PRESET_INTEGRATOR = 4096 * 32768,
  parameter int KP_MANTISSA       = 16,
  parameter int KP_SHIFT          = 10,
  parameter int KI_MANTISSA       = 24,
  parameter int KI_SHIFT          = 5,
  parameter int SHUNT_EN          = 1,
  parameter int SEL_CLK           = 0,
  parameter int SEL_STROBE        = 2
);

  localparam int WIDTH = $bits(dut.dout);

  logic [10:0] din;
  wire  [WIDTH-1:0] dout;

  kavrel_cosim #(
    .N                 (N),
    .BAND              (BAND),
    .PRESET_CODE       (PRESET_CODE),
    .PRESET_INTEGRATOR (PRESET_INTEGRATOR),
    .KP_MANTISSA       (KP_MANTISSA),
    .KP_SHIFT          (KP_SHIFT),
    .KI_MANTISSA       (KI_MANTISSA),
    .KI_SHIFT          (KI_SHIFT),
    .SHUNT_EN          (SHUNT_EN),
    .SEL_CLK           (SEL_CLK),
    .SEL_STROBE        (SEL_STROBE)
  ) dut (
    .din   (din),
    .dout3 (),
    .dout2 (),
    .dout1 (),
    .dout0 ()
  );

  assign dout = dut.dout;

  // clock low and reset asserted, as the deck holds them at its start
  initial begin
    din = '0;
    #100;
    $display("dout %0d %b", WIDTH, dout);
    $finish;
  end

endmodule
