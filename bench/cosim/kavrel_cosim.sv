// ---------------------------------------------------------------------------
// kavrel_cosim.sv    d_cosim wrapper of the logic for ngspice
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

// d_cosim maps the instance's digital nodes onto the ports in order, most
// significant bit first, so the deck lists din[10] first and dout[110] first.
// The Icarus shim passes at most 32 bits a port, so dout[110:0] leaves in
// four words that keep its bit order.
module kavrel_cosim #(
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
  parameter int SEL_STROBE        = 2,
  parameter int LOCK_STAY         = 32,
  parameter int HOLD_WINDOW       = 16,
  parameter int LOCK_LIMIT        = 40
) (
  input  wire [10:0]  din,
  output wire [110:96] dout3,
  output wire [95:64] dout2,
  output wire [63:32] dout1,
  output wire [31:0]  dout0
);

  wire [110:0] dout;

  wire [30:0] row;
  wire [30:0] col;
  wire [14:0] fine;
  wire [1:0]  band;
  wire        shunt_en;
  wire [4:0]  n;
  wire [2:0]  sel_clk;
  wire [2:0]  sel_strobe;
  wire [13:0] code;
  wire        lock;
  wire        cal_fail;
  wire [2:0]  step;
  wire        done;

  kavrel_logic #(
    .N                 (5'(N)),
    .BAND              (2'(BAND)),
    .PRESET_CODE       (13'(PRESET_CODE)),
    .PRESET_INTEGRATOR (28'(PRESET_INTEGRATOR)),
    .KP_MANTISSA       (5'(KP_MANTISSA)),
    .KP_SHIFT          (4'(KP_SHIFT)),
    .KI_MANTISSA       (5'(KI_MANTISSA)),
    .KI_SHIFT          (4'(KI_SHIFT)),
    .SHUNT_EN          (1'(SHUNT_EN)),
    .SEL_CLK           (3'(SEL_CLK)),
    .SEL_STROBE        (3'(SEL_STROBE))
  ) u_logic (
    .clk         (din[0]),
    .rst_n       (din[1]),
    .early       (din[2]),
    .tdc         (din[9:3]),
    .outq        (din[10]),
    .we          (1'b0),
    .addr        (4'd0),
    .wdata       (32'd0),
    .write_error (),
    .row         (row),
    .col         (col),
    .fine        (fine),
    .band        (band),
    .shunt_en    (shunt_en),
    .n           (n),
    .sel_clk     (sel_clk),
    .sel_strobe  (sel_strobe),
    .code        (code),
    .lock        (lock),
    .cal_fail    (cal_fail),
    .step        (step)
  );

  // ------------------------------------------------------------------------
  // Run monitor
  // ------------------------------------------------------------------------
  // Raises done once the bench's lock and hold are decided, so that ngspice
  // can stop the run: HOLD_WINDOW cycles after the first LOCK_STAY cycles in
  // the two central bins, or once no such stay can start by cycle LOCK_LIMIT.
  // It rises one cycle late so that the record holds the last divided edge,
  // and the bench judges the record on its own.
  logic [7:0] cycle_q;
  logic [7:0] stay_q;
  logic [7:0] after_q;
  logic       locked_q;
  logic       done_q;
  logic       central;

  assign central = (din[9:3] == 7'b0000111) || (din[9:3] == 7'b0001111);

  always_ff @(posedge din[0] or negedge din[1]) begin
    if (!din[1]) begin
      cycle_q  <= '0;
      stay_q   <= '0;
      after_q  <= '0;
      locked_q <= 1'b0;
      done_q   <= 1'b0;
    end else begin
      if (cycle_q != 8'hff) cycle_q <= cycle_q + 8'd1;
      if (!locked_q) begin
        stay_q <= central ? stay_q + 8'd1 : 8'd0;
        if (central && stay_q + 8'd1 == 8'(LOCK_STAY)) locked_q <= 1'b1;
        if (cycle_q >= 8'(LOCK_LIMIT + LOCK_STAY)) done_q <= 1'b1;
      end else begin
        if (after_q != 8'hff) after_q <= after_q + 8'd1;
        if (after_q > 8'(HOLD_WINDOW)) done_q <= 1'b1;
      end
    end
  end

  assign done = done_q;

  // ------------------------------------------------------------------------
  // Output vector
  // ------------------------------------------------------------------------
  assign dout = {done, step, cal_fail, lock, code, sel_strobe, sel_clk, n, shunt_en, band, fine, col, row};

  assign dout3 = dout[110:96];
  assign dout2 = dout[95:64];
  assign dout1 = dout[63:32];
  assign dout0 = dout[31:0];

endmodule
