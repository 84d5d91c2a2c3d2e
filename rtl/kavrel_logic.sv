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
  parameter logic [2:0]  SEL_STROBE        = 3'd2,
  parameter logic        CALIBRATE         = 1'b0
) (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        early,
  input  logic [6:0]  tdc,
  input  logic        outq,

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
  output logic [13:0] code,

  output logic        lock,
  output logic        cal_fail,
  output logic [2:0]  step
);

  // The safe gains are half the design gains at a loop gain of 0.2 LSB a fine
  // code, so the loop stays stable up to four times that gain. Open-loop codes
  // sit half way up a column's fine codes.
  localparam logic [8:0] SAFE_KP   = {4'd9, 5'd16};
  localparam logic [8:0] SAFE_KI   = {4'd4, 5'd24};
  localparam logic [2:0] OPEN_FINE = 3'd4;

  // ------------------------------------------------------------------------
  // Registers
  // ------------------------------------------------------------------------
  logic [12:0] preset_code;
  logic [27:0] preset_integrator;
  logic [8:0]  kp, ki;
  logic        restart;
  logic        calibrate;
  logic        shunt_enable;
  logic [1:0]  preset_band;
  logic        gains_write;
  logic [8:0]  norm_kp, norm_ki;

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
    .RESET_SEL_STROBE        (SEL_STROBE),
    .RESET_CALIBRATE         (CALIBRATE)
  ) u_registers (
    .clk               (clk),
    .rst_n             (rst_n),
    .we                (we),
    .addr              (addr),
    .wdata             (wdata),
    .write_error       (write_error),
    .restart           (restart),
    .gains_write       (gains_write),
    .kp_in             (norm_kp),
    .ki_in             (norm_ki),
    .n                 (n),
    .band              (preset_band),
    .preset_code       (preset_code),
    .preset_integrator (preset_integrator),
    .kp                (kp),
    .ki                (ki),
    .shunt_en          (shunt_enable),
    .sel_clk           (sel_clk),
    .sel_strobe        (sel_strobe),
    .calibrate         (calibrate)
  );

  // ------------------------------------------------------------------------
  // Start-up sequence and lock
  // ------------------------------------------------------------------------
  logic        open_loop, load_preset, load_found, safe_gains;
  logic        hold, release_hold, normalising, offset_up;
  logic [9:0]  open_coarse, found_coarse;
  logic        lock_enable, loss;

  sequencer #(
    .CALIBRATE  (CALIBRATE),
    .RESET_BAND (BAND),
    .SHUNT_EN   (SHUNT_EN)
  ) u_sequencer (
    .clk          (clk),
    .rst_n        (rst_n),
    .restart      (restart),
    .calibrate    (calibrate),
    .preset_band  (preset_band),
    .shunt_enable (shunt_enable),
    .loss         (loss),
    .outq         (outq),
    .tdc          (tdc),
    .early        (early),
    .open_loop    (open_loop),
    .open_code    (open_coarse),
    .load_preset  (load_preset),
    .load_found   (load_found),
    .found_code   (found_coarse),
    .safe_gains   (safe_gains),
    .hold         (hold),
    .release_hold (release_hold),
    .normalising  (normalising),
    .offset_up    (offset_up),
    .gains_write  (gains_write),
    .kp           (norm_kp),
    .ki           (norm_ki),
    .band         (band),
    .ssa_en       (shunt_en),
    .lock_enable  (lock_enable),
    .cal_fail     (cal_fail),
    .step         (step)
  );

  logic integrating;

  lock_detect u_lock_detect (
    .clk         (clk),
    .rst_n       (rst_n),
    .enable      (lock_enable),
    .tdc         (tdc),
    .integrating (integrating),
    .lock        (lock),
    .loss        (loss)
  );

  // ------------------------------------------------------------------------
  // Filter load and gains
  // ------------------------------------------------------------------------
  // The integrator is loaded with the preset at a preset start, with the code
  // found when the loop closes at the safe gains, and with the integrator held
  // through normalisation when the final gains take over.
  logic [13:0] found_code, open_code;
  logic        load;
  logic [28:0] load_integrator, filter_integrator;
  logic [28:0] held_q;
  logic [8:0]  loop_kp, loop_ki;

  assign found_code = {1'b0, found_coarse, OPEN_FINE};
  assign open_code  = {1'b0, open_coarse, OPEN_FINE};
  assign load       = load_preset || load_found || release_hold;

  always_comb begin
    load_integrator = held_q;
    if (load_preset) begin
      load_integrator = {1'b0, preset_integrator};
    end else if (load_found) begin
      load_integrator = {found_code, 15'd0};
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      held_q <= {1'b0, PRESET_INTEGRATOR};
    end else if (hold) begin
      held_q <= filter_integrator;
    end
  end

  assign loop_kp = safe_gains ? SAFE_KP : kp;
  assign loop_ki = safe_gains ? SAFE_KI : ki;

  // ------------------------------------------------------------------------
  // Loop filter
  // ------------------------------------------------------------------------
  localparam int unsigned LOOP_CODE_LOW  = 1;
  localparam int unsigned LOOP_CODE_HIGH = 8198;

  logic [28:0] filter_code;
  logic        persistent;
  logic        filter_clamped;

  loop_filter #(
    .RESET_INTEGRATOR ({1'b0, PRESET_INTEGRATOR})
  ) u_loop_filter (
    .clk             (clk),
    .rst_n           (rst_n),
    .tdc             (tdc),
    .early           (early),
    .kp              (loop_kp),
    .ki              (loop_ki),
    .load            (load),
    .load_integrator (load_integrator),
    .code_out        (filter_code),
    .integrator      (filter_integrator),
    .saturated       (),
    .persistent      (persistent)
  );

  // the filter output sits at a clamp when the integrator can't move further
  assign filter_clamped = (filter_code == 29'(LOOP_CODE_LOW) << 15) ||
                          (filter_code == 29'(LOOP_CODE_HIGH) << 15);
  assign integrating    = persistent && !filter_clamped;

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

  // Open-loop codes and loaded codes pass the modulator's clear whole. During
  // normalisation the modulator takes the held integrator with its known
  // offset of one fine code, which stays inside the clamps because the
  // integrator is clamped at K = 1 to 8198 and the modulator's fine window
  // keeps the coarse count.
  logic [28:0] modulator_in;
  logic        modulator_clear;
  logic [9:0]  coarse;
  logic [3:0]  fine_count;

  always_comb begin
    modulator_in = filter_code;
    if (open_loop) begin
      modulator_in = {open_code, 15'd0};
    end else if (load_preset) begin
      modulator_in = {1'b0, preset_code, 15'd0};
    end else if (load_found) begin
      modulator_in = {found_code, 15'd0};
    end else if (normalising) begin
      modulator_in = offset_up ? held_q + 29'(1 << 15) : held_q - 29'(1 << 15);
    end
  end

  assign modulator_clear = open_loop || load_preset || load_found;

  dsm2 #(
    .RESET_COARSE (PRESET_COARSE)
  ) u_dsm2 (
    .clk     (clk),
    .rst_n   (rst_n),
    .clear   (modulator_clear),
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
