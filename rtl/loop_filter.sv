// ---------------------------------------------------------------------------
// loop_filter.sv    PI loop filter on the TDC thermometer code
// ---------------------------------------------------------------------------
module loop_filter #(
  parameter int unsigned FRAC_BITS        = 15,
  parameter int unsigned CODE_BITS        = 14,
  parameter int unsigned CODE_LOW         = 1,
  parameter int unsigned CODE_HIGH        = 8198,
  parameter int unsigned PERSISTENCE      = 8,
  parameter logic [CODE_BITS+FRAC_BITS-1:0] RESET_INTEGRATOR = '0
) (
  input  logic                           clk,
  input  logic                           rst_n,

  input  logic [6:0]                     tdc,
  input  logic                           early,

  input  logic [8:0]                     kp,           // {shift, mantissa}
  input  logic [8:0]                     ki,

  input  logic                           load,
  input  logic [CODE_BITS+FRAC_BITS-1:0] load_integrator,

  output logic [CODE_BITS+FRAC_BITS-1:0] code_out,
  output logic [CODE_BITS+FRAC_BITS-1:0] integrator,
  output logic                           saturated,
  output logic                           persistent
);

  localparam int unsigned WIDTH      = CODE_BITS + FRAC_BITS;
  localparam int unsigned SUM_WIDTH  = WIDTH + 2;
  localparam int unsigned TERM_WIDTH = 26;
  localparam int unsigned RUN_WIDTH  = $clog2(PERSISTENCE + 1);

  localparam logic signed [SUM_WIDTH-1:0] LOW  = SUM_WIDTH'(CODE_LOW)  << FRAC_BITS;
  localparam logic signed [SUM_WIDTH-1:0] HIGH = SUM_WIDTH'(CODE_HIGH) << FRAC_BITS;
  localparam logic [RUN_WIDTH-1:0]        RUN_FULL = RUN_WIDTH'(PERSISTENCE);

  logic [WIDTH-1:0]     integrator_q, integrator_d;
  logic [RUN_WIDTH-1:0] run_q, run_d;
  logic                 run_early_q, run_early_d;

  // ------------------------------------------------------------------------
  // Phase error in half LSB
  // ------------------------------------------------------------------------
  logic signed [4:0] error2;

  tdc_error u_tdc_error (.tdc (tdc), .early (early), .saturated (saturated),
                         .within_one_lsb (), .error2 (error2));

  // ------------------------------------------------------------------------
  // Saturation persistence
  // ------------------------------------------------------------------------
  // A saturated error reaches the integrator only once saturation of one sign
  // has lasted PERSISTENCE cycles. A phase step then leaves the integrator
  // alone, while a frequency error beyond the proportional reach is still
  // integrated away.
  always_comb begin
    run_d       = '0;
    run_early_d = early;
    if (saturated) begin
      if ((run_q != '0) && (early == run_early_q)) begin
        run_d = (run_q == RUN_FULL) ? RUN_FULL : run_q + 1'b1;
      end else begin
        run_d = RUN_WIDTH'(1);
      end
    end
  end

  assign persistent = (run_d == RUN_FULL);

  // ------------------------------------------------------------------------
  // Proportional and integral terms, 2^-FRAC_BITS fine codes
  // ------------------------------------------------------------------------
  logic signed [TERM_WIDTH-1:0] error_wide, kp_wide, ki_wide;
  logic signed [TERM_WIDTH-1:0] proportional, increment;

  assign error_wide   = error2;
  assign kp_wide      = $signed(TERM_WIDTH'(kp[4:0]));
  assign ki_wide      = $signed(TERM_WIDTH'(ki[4:0]));
  assign proportional = (error_wide * kp_wide) <<< kp[8:5];
  assign increment    = (error_wide * ki_wide) <<< ki[8:5];

  // ------------------------------------------------------------------------
  // Integrator with anti-windup
  // ------------------------------------------------------------------------
  logic signed [SUM_WIDTH-1:0] present, proportional_sum, increment_sum;
  logic signed [SUM_WIDTH-1:0] present_sum, candidate, output_sum;
  logic                        integrate, hold_windup;

  assign present          = $signed({2'b00, integrator_q});
  assign proportional_sum = proportional;
  assign increment_sum    = increment;
  assign present_sum      = present + proportional_sum;
  assign candidate        = present + increment_sum;

  assign integrate   = !saturated || persistent;
  assign hold_windup = ((increment > 0) && (present_sum >= HIGH)) ||
                       ((increment < 0) && (present_sum <= LOW));

  always_comb begin
    integrator_d = integrator_q;
    if (load) begin
      integrator_d = load_integrator;
    end else if (integrate && !hold_windup) begin
      if (candidate > HIGH) begin
        integrator_d = WIDTH'(HIGH);
      end else if (candidate < LOW) begin
        integrator_d = WIDTH'(LOW);
      end else begin
        integrator_d = WIDTH'(candidate);
      end
    end
  end

  // ------------------------------------------------------------------------
  // Output code, clamped
  // ------------------------------------------------------------------------
  assign output_sum = $signed({2'b00, integrator_d}) + proportional_sum;

  always_comb begin
    code_out = WIDTH'(output_sum);
    if (output_sum > HIGH) begin
      code_out = WIDTH'(HIGH);
    end else if (output_sum < LOW) begin
      code_out = WIDTH'(LOW);
    end
  end

  // ------------------------------------------------------------------------
  // State
  // ------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integrator_q <= RESET_INTEGRATOR;
      run_q        <= '0;
      run_early_q  <= 1'b0;
    end else begin
      integrator_q <= integrator_d;
      run_q        <= load ? '0 : run_d;
      run_early_q  <= run_early_d;
    end
  end

  assign integrator = integrator_q;

endmodule
