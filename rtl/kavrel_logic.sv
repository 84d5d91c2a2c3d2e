// ---------------------------------------------------------------------------
// kavrel_logic.sv    ADPLL logic top, reference clock domain
// ---------------------------------------------------------------------------
module kavrel_logic #(
  parameter logic [4:0]  N                 = 5'd16,
  parameter logic [1:0]  BAND              = 2'd0,
  parameter logic [12:0] PRESET_CODE       = 13'd4096,
  parameter logic [27:0] PRESET_INTEGRATOR = 28'd4096 << 15,
  parameter logic [4:0]  KP_MANTISSA       = 5'd16,
  parameter logic [3:0]  KP_SHIFT          = 4'd10,
  parameter logic [4:0]  KI_MANTISSA       = 5'd24,
  parameter logic [3:0]  KI_SHIFT          = 4'd5,
  parameter logic        SHUNT_EN          = 1'b1,
  parameter logic [2:0]  SEL_CLK           = 3'd0,
  parameter logic [2:0]  SEL_STROBE        = 3'd2
) (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        early,
  input  logic [6:0]  tdc,

  input  logic        we,
  input  logic [3:0]  addr,
  input  logic [31:0] wdata,
  output logic        write_error,

  output logic [30:0] row,
  output logic [30:0] col,
  output logic [14:0] fine,
  output logic [1:0]  band,
  output logic        shunt_en,
  output logic [4:0]  n,
  output logic [2:0]  sel_clk,
  output logic [2:0]  sel_strobe,
  output logic [13:0] code
);

  // ------------------------------------------------------------------------
  // Registers
  // ------------------------------------------------------------------------
  logic [12:0] preset_code;
  logic [27:0] preset_integrator;
  logic [4:0]  kp_mantissa, ki_mantissa;
  logic [3:0]  kp_shift, ki_shift;
  logic        restart;

  registers #(
    .RESET_N                 (N),
    .RESET_BAND              (BAND),
    .RESET_PRESET_CODE       (PRESET_CODE),
    .RESET_PRESET_INTEGRATOR (PRESET_INTEGRATOR),
    .RESET_KP_MANTISSA       (KP_MANTISSA),
    .RESET_KP_SHIFT          (KP_SHIFT),
    .RESET_KI_MANTISSA       (KI_MANTISSA),
    .RESET_KI_SHIFT          (KI_SHIFT),
    .RESET_SHUNT_EN          (SHUNT_EN),
    .RESET_SEL_CLK           (SEL_CLK),
    .RESET_SEL_STROBE        (SEL_STROBE)
  ) u_registers (
    .clk               (clk),
    .rst_n             (rst_n),
    .we                (we),
    .addr              (addr),
    .wdata             (wdata),
    .write_error       (write_error),
    .restart           (restart),
    .n                 (n),
    .band              (band),
    .preset_code       (preset_code),
    .preset_integrator (preset_integrator),
    .kp_mantissa       (kp_mantissa),
    .kp_shift          (kp_shift),
    .ki_mantissa       (ki_mantissa),
    .ki_shift          (ki_shift),
    .shunt_en          (shunt_en),
    .sel_clk           (sel_clk),
    .sel_strobe        (sel_strobe)
  );

  // ------------------------------------------------------------------------
  // Start-up control
  // ------------------------------------------------------------------------
  // The sequencer, band search, gain normalisation and lock detection take
  // over load. Here the loop starts from the preset when reset is released,
  // and a restarting register write reloads the preset.
  logic load;

  assign load = restart;

  // ------------------------------------------------------------------------
  // Loop filter
  // ------------------------------------------------------------------------
  logic [28:0] filter_code;

  loop_filter #(
    .RESET_INTEGRATOR ({1'b0, PRESET_INTEGRATOR})
  ) u_loop_filter (
    .clk             (clk),
    .rst_n           (rst_n),
    .tdc             (tdc),
    .early           (early),
    .kp_mantissa     (kp_mantissa),
    .kp_shift        (kp_shift),
    .ki_mantissa     (ki_mantissa),
    .ki_shift        (ki_shift),
    .load            (load),
    .load_integrator ({1'b0, preset_integrator}),
    .code_out        (filter_code),
    .integrator      (),
    .saturated       (),
    .persistent      ()
  );

  // ------------------------------------------------------------------------
  // Modulator and decode
  // ------------------------------------------------------------------------
  // A preset K is split as the modulator recentres a code, three to ten fine
  // lines on, and clamped one fine step inside the ends.
  localparam int PRESET_SPLIT  = (int'(PRESET_CODE) - 3) >>> 3;
  localparam int PRESET_COUNT  = (PRESET_SPLIT < 0) ? 0 : (PRESET_SPLIT > 1023) ? 1023 : PRESET_SPLIT;
  localparam int PRESET_REST   = int'(PRESET_CODE) - 8 * PRESET_COUNT;
  localparam int PRESET_LINES  = (PRESET_COUNT == 0 && PRESET_REST < 1) ? 1 : PRESET_REST;

  localparam logic [9:0] PRESET_COARSE = 10'(PRESET_COUNT);
  localparam logic [3:0] PRESET_FINE   = 4'(PRESET_LINES);

  logic [28:0] modulator_in;
  logic [9:0]  coarse;
  logic [3:0]  fine_count;

  assign modulator_in = load ? {1'b0, preset_code, 15'd0} : filter_code;

  dsm2 #(
    .RESET_COARSE (PRESET_COARSE)
  ) u_dsm2 (
    .clk     (clk),
    .rst_n   (rst_n),
    .clear   (load),
    .code_in (modulator_in),
    .coarse  (coarse),
    .fine    (fine_count)
  );

  thermo_decode #(
    .RESET_COARSE (PRESET_COARSE),
    .RESET_FINE   (PRESET_FINE)
  ) u_thermo_decode (
    .clk        (clk),
    .rst_n      (rst_n),
    .coarse     (coarse),
    .fine_count (fine_count),
    .row        (row),
    .col        (col),
    .fine       (fine),
    .code       (code)
  );

endmodule
