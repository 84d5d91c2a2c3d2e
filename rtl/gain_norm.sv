// ---------------------------------------------------------------------------
// gain_norm.sv    loop gain measurement and gain setting
// ---------------------------------------------------------------------------
module gain_norm #(
  parameter int unsigned CYCLES    = 1024,
  parameter int unsigned ALPHA_Q16 = 12911,
  parameter int unsigned BETA_Q16  = 623
) (
  input  logic       clk,
  input  logic       rst_n,

  input  logic       start,
  input  logic [6:0] tdc,
  input  logic       early,

  output logic       busy,
  output logic       done,
  output logic       offset_up,

  output logic [8:0] kp,
  output logic [8:0] ki
);

  localparam int unsigned TIMER_BITS = $clog2(CYCLES + 1);
  localparam int unsigned WIDTH      = 28;
  localparam int unsigned STEP_BITS  = $clog2(WIDTH + 1);

  // Half-LSB thresholds: the offset turns beyond +/-2 LSB, and a traversal is
  // timed from the first sample within +/-2 LSB after a turn to the next turn,
  // which is exactly 4 LSB of phase.
  localparam logic signed [4:0] TURN   = 5'sd5;
  localparam logic signed [4:0] CENTRE = 5'sd3;

  typedef enum logic [2:0] {
    IDLE,
    MEASURE,
    DIVIDE_UP,
    DIVIDE_DOWN,
    DIVIDE_KP,
    DIVIDE_KI,
    CONVERT
  } state_e;

  state_e                state_q, state_d;
  logic [TIMER_BITS-1:0] timer_q, timer_d;
  logic                  up_q, up_d;
  logic                  armed_q, armed_d;
  logic                  timing_q, timing_d;
  logic [TIMER_BITS-1:0] length_q, length_d;
  logic [TIMER_BITS-1:0] up_count_q, up_count_d, down_count_q, down_count_d;
  logic [TIMER_BITS-1:0] up_cycles_q, up_cycles_d, down_cycles_q, down_cycles_d;
  logic [WIDTH-1:0]      rate_sum_q, rate_sum_d;
  logic [WIDTH-1:0]      kp_gain_q, kp_gain_d, ki_gain_q, ki_gain_d;
  logic                  done_q, done_d;
  logic [8:0]            kp_q, kp_d, ki_q, ki_d;

  // ------------------------------------------------------------------------
  // Phase error in half LSB
  // ------------------------------------------------------------------------
  logic signed [4:0] error2;

  tdc_error u_tdc_error (.tdc (tdc), .early (early), .saturated (),
                         .within_one_lsb (), .error2 (error2));

  // ------------------------------------------------------------------------
  // Sequential divider
  // ------------------------------------------------------------------------
  logic                 divide_start;
  logic [WIDTH-1:0]     numerator_q, numerator_d, denominator_q, denominator_d;
  logic [WIDTH-1:0]     remainder_q, remainder_d, quotient_q, quotient_d;
  logic [STEP_BITS-1:0] step_q, step_d;
  logic                 dividing_q, dividing_d;
  logic [WIDTH:0]       shifted, difference;
  logic                 fits;
  logic [WIDTH-1:0]     numerator_next, denominator_next;
  logic [WIDTH-1:0]     numerator_shifted, remainder_fits, remainder_keeps, quotient_next;

  assign shifted           = {remainder_q, numerator_q[WIDTH-1]};
  assign difference        = shifted - {1'b0, denominator_q};
  assign fits              = (shifted >= {1'b0, denominator_q});
  assign numerator_shifted = numerator_q << 1;
  assign remainder_fits    = difference[WIDTH-1:0];
  assign remainder_keeps   = shifted[WIDTH-1:0];
  assign quotient_next     = {quotient_q[WIDTH-2:0], fits};

  always_comb begin
    numerator_d   = numerator_q;
    denominator_d = denominator_q;
    remainder_d   = remainder_q;
    quotient_d    = quotient_q;
    step_d        = step_q;
    dividing_d    = dividing_q;

    if (divide_start) begin
      numerator_d   = numerator_next;
      denominator_d = denominator_next;
      remainder_d   = '0;
      quotient_d    = '0;
      step_d        = '0;
      dividing_d    = 1'b1;
    end else if (dividing_q) begin
      numerator_d = numerator_shifted;
      remainder_d = fits ? remainder_fits : remainder_keeps;
      quotient_d  = quotient_next;
      step_d      = step_q + 1'b1;
      if (step_q == STEP_BITS'(WIDTH - 1)) begin
        dividing_d = 1'b0;
      end
    end
  end

  // ------------------------------------------------------------------------
  // Gain to mantissa and shift
  // ------------------------------------------------------------------------
  // The register gain is m * 2^(s - 14) fine codes per LSB, and the gains
  // here are held as gain * 2^14, so m * 2^s is the nearest match with
  // m from 16 to 31.
  function automatic logic [9:0] gain_pair(logic [WIDTH-1:0] gain);
    logic [4:0]       top;
    logic [5:0]       mantissa;
    logic [4:0]       shift;
    logic [WIDTH-1:0] rounded;
    logic             legal;

    top = '0;
    for (int k = 0; k < WIDTH; k++) begin
      if (gain[k]) begin
        top = 5'(k);
      end
    end

    legal    = (top >= 5'd4);
    shift    = legal ? top - 5'd4 : 5'd0;
    rounded  = (shift == 5'd0) ? gain : gain + (WIDTH'(1) << (shift - 5'd1));
    mantissa = 6'(rounded >> shift);
    if (mantissa == 6'd32) begin
      mantissa = 6'd16;
      shift    = shift + 5'd1;
    end
    legal = legal && (shift <= 5'd15);
    return {legal, shift[3:0], mantissa[4:0]};
  endfunction

  logic [8:0] kp_word, ki_word;
  logic       kp_legal, ki_legal;

  assign {kp_legal, kp_word} = gain_pair(kp_gain_q);
  assign {ki_legal, ki_word} = gain_pair(ki_gain_q);

  // ------------------------------------------------------------------------
  // Measurement
  // ------------------------------------------------------------------------
  // The integrator holds the frequency found at the safe gain, and the code
  // carries a known offset of one fine code whose sign turns whenever the
  // phase passes +/-2 LSB. The phase then runs between the turns at K LSB a
  // cycle either way, so K follows from the traversal times, and the rates
  // up and down are averaged so that a held integrator slightly off the
  // centre cancels. The first cycle after a turn, where the VRING pole takes
  // part of the step, lies outside the timed traversal.
  logic turn_up, turn_down, centre;

  assign turn_up   = (error2 >=  TURN) && !up_q;
  assign turn_down = (error2 <= -TURN) &&  up_q;
  assign centre    = (error2 <= CENTRE) && (error2 >= -CENTRE);

  always_comb begin
    state_d        = state_q;
    timer_d        = timer_q;
    up_d           = up_q;
    armed_d        = armed_q;
    timing_d       = timing_q;
    length_d       = length_q;
    up_count_d     = up_count_q;
    down_count_d   = down_count_q;
    up_cycles_d    = up_cycles_q;
    down_cycles_d  = down_cycles_q;
    rate_sum_d     = rate_sum_q;
    kp_gain_d      = kp_gain_q;
    ki_gain_d      = ki_gain_q;
    done_d         = done_q;
    kp_d           = kp_q;
    ki_d           = ki_q;
    divide_start     = 1'b0;
    numerator_next   = '0;
    denominator_next = '1;

    case (state_q)
      IDLE: begin
      end

      MEASURE: begin
        timer_d = timer_q + 1'b1;
        if (timing_q) begin
          length_d = length_q + 1'b1;
        end

        if (turn_up || turn_down) begin
          up_d     = turn_up;
          armed_d  = 1'b1;
          timing_d = 1'b0;
          if (timing_q && turn_down) begin
            up_count_d  = up_count_q + 1'b1;
            up_cycles_d = up_cycles_q + length_d;
          end
          if (timing_q && turn_up) begin
            down_count_d  = down_count_q + 1'b1;
            down_cycles_d = down_cycles_q + length_d;
          end
        end else if (centre && armed_q && !timing_q) begin
          timing_d = 1'b1;
          length_d = '0;
        end

        if (timer_q == TIMER_BITS'(CYCLES - 1)) begin
          if (up_count_d == '0 || down_count_d == '0) begin
            state_d = IDLE;
          end else begin
            state_d          = DIVIDE_UP;
            divide_start     = 1'b1;
            numerator_next   = WIDTH'(up_count_d) << 16;
            denominator_next = WIDTH'(up_cycles_d);
          end
        end
      end

      DIVIDE_UP: begin
        if (!dividing_q) begin
          state_d          = DIVIDE_DOWN;
          rate_sum_d       = quotient_q;
          divide_start     = 1'b1;
          numerator_next   = WIDTH'(down_count_q) << 16;
          denominator_next = WIDTH'(down_cycles_q);
        end
      end

      DIVIDE_DOWN: begin
        if (!dividing_q) begin
          state_d          = DIVIDE_KP;
          rate_sum_d       = rate_sum_q + quotient_q;
          divide_start     = 1'b1;
          numerator_next   = WIDTH'(ALPHA_Q16) << 13;
          denominator_next = rate_sum_q + quotient_q;
        end
      end

      DIVIDE_KP: begin
        if (!dividing_q) begin
          state_d          = DIVIDE_KI;
          kp_gain_d        = quotient_q;
          divide_start     = 1'b1;
          numerator_next   = WIDTH'(BETA_Q16) << 13;
          denominator_next = rate_sum_q;
        end
      end

      DIVIDE_KI: begin
        if (!dividing_q) begin
          state_d   = CONVERT;
          ki_gain_d = quotient_q;
        end
      end

      CONVERT: begin
        state_d = IDLE;
        if (kp_legal && ki_legal) begin
          done_d = 1'b1;
          kp_d   = kp_word;
          ki_d   = ki_word;
        end
      end

      default: begin
        state_d = IDLE;
      end
    endcase

    if (start) begin
      state_d       = MEASURE;
      timer_d       = '0;
      up_d          = 1'b1;
      armed_d       = 1'b0;
      timing_d      = 1'b0;
      length_d      = '0;
      up_count_d    = '0;
      down_count_d  = '0;
      up_cycles_d   = '0;
      down_cycles_d = '0;
      done_d        = 1'b0;
    end
  end

  // ------------------------------------------------------------------------
  // State
  // ------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q       <= IDLE;
      timer_q       <= '0;
      up_q          <= 1'b1;
      armed_q       <= 1'b0;
      timing_q      <= 1'b0;
      length_q      <= '0;
      up_count_q    <= '0;
      down_count_q  <= '0;
      up_cycles_q   <= '0;
      down_cycles_q <= '0;
      rate_sum_q    <= '0;
      kp_gain_q     <= '0;
      ki_gain_q     <= '0;
      done_q        <= 1'b0;
      kp_q          <= 9'd16;
      ki_q          <= 9'd16;
      numerator_q   <= '0;
      denominator_q <= '1;
      remainder_q   <= '0;
      quotient_q    <= '0;
      step_q        <= '0;
      dividing_q    <= 1'b0;
    end else begin
      state_q       <= state_d;
      timer_q       <= timer_d;
      up_q          <= up_d;
      armed_q       <= armed_d;
      timing_q      <= timing_d;
      length_q      <= length_d;
      up_count_q    <= up_count_d;
      down_count_q  <= down_count_d;
      up_cycles_q   <= up_cycles_d;
      down_cycles_q <= down_cycles_d;
      rate_sum_q    <= rate_sum_d;
      kp_gain_q     <= kp_gain_d;
      ki_gain_q     <= ki_gain_d;
      done_q        <= done_d;
      kp_q          <= kp_d;
      ki_q          <= ki_d;
      numerator_q   <= numerator_d;
      denominator_q <= denominator_d;
      remainder_q   <= remainder_d;
      quotient_q    <= quotient_d;
      step_q        <= step_d;
      dividing_q    <= dividing_d;
    end
  end

  // ------------------------------------------------------------------------
  // Outputs
  // ------------------------------------------------------------------------
  assign busy        = (state_q != IDLE);
  assign done        = done_q;
  assign offset_up   = up_q;
  assign kp          = kp_q;
  assign ki          = ki_q;

endmodule
