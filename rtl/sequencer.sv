// ---------------------------------------------------------------------------
// sequencer.sv    start-up calibration sequence
// ---------------------------------------------------------------------------
module sequencer #(
  parameter int unsigned COARSE_BITS   = 10,
  parameter bit          CALIBRATE     = 1'b0,
  parameter logic [1:0]  RESET_BAND    = 2'd0,
  parameter bit          SHUNT_EN      = 1'b1,
  parameter int unsigned SSA_OFF       = 32,
  parameter int unsigned SSA_WAIT      = 1024,
  parameter int unsigned READY_WINDOW  = 1024,
  parameter int unsigned READY_WINDOWS = 8,
  parameter int unsigned READY_FLOOR   = 3,
  parameter int unsigned SETTLE        = 16,
  parameter int unsigned BAND_WINDOW   = 1024,
  parameter int unsigned PERIODS       = 64,
  parameter int unsigned ALIGN_CYCLES  = 512,
  parameter int unsigned ALIGN_STEPS   = 2,
  parameter int unsigned CLOSE_CYCLES  = 256,
  parameter int unsigned CLOSE_TIMEOUT = 4096,
  parameter int unsigned NORM_CYCLES   = 4096,
  // Band search's floor probe. Lower floors put band 3's floor under 5 GHz
  // at ff_m40c, whose drift there exceeds the settle_drift limit.
  parameter logic [COARSE_BITS-1:0] FLOOR     = 10'd16,
  parameter logic [COARSE_BITS-1:0] PARK      = 10'd16
) (
  input  logic                   clk,
  input  logic                   rst_n,

  input  logic                   restart,
  input  logic                   calibrate,
  input  logic [1:0]             preset_band,
  input  logic                   shunt_enable,
  input  logic                   loss,

  input  logic                   outq,
  input  logic [6:0]             tdc,
  input  logic                   early,

  output logic                   open_loop,
  output logic [COARSE_BITS-1:0] open_code,
  output logic                   load_preset,
  output logic                   load_found,
  output logic [COARSE_BITS-1:0] found_code,
  output logic                   safe_gains,
  output logic                   hold,
  output logic                   release_hold,
  output logic                   normalising,
  output logic                   offset_up,
  output logic                   gains_write,
  output logic [8:0]             kp,
  output logic [8:0]             ki,

  output logic [1:0]             band,
  output logic                   ssa_en,
  output logic                   lock_enable,
  output logic                   cal_fail,
  output logic [2:0]             step
);

  localparam int unsigned TARGET      = 16 * PERIODS;
  localparam int unsigned TIMER_BITS  = $clog2(CLOSE_TIMEOUT + SSA_WAIT + READY_WINDOW + 1);
  localparam int unsigned PERIOD_BITS = $clog2(PERIODS + 1);
  localparam int unsigned COUNT_BITS  = $clog2(READY_WINDOW + 1);
  localparam int unsigned WINDOW_BITS = $clog2(READY_WINDOWS + 1);

  // Step numbers, also reported with cal_fail
  localparam logic [2:0] STEP_START = 3'd0;
  localparam logic [2:0] STEP_BAND  = 3'd1;
  localparam logic [2:0] STEP_CODE  = 3'd2;
  localparam logic [2:0] STEP_CLOSE = 3'd3;
  localparam logic [2:0] STEP_NORM  = 3'd4;
  localparam logic [2:0] STEP_TRACK = 3'd5;
  localparam logic [2:0] STEP_WAIT  = 3'd6;

  typedef enum logic [3:0] {
    START,
    SSA_SETTLE,
    SSA_READY,
    BAND_SEARCH,
    CODE_SETTLE,
    CODE_WAIT,
    CODE_COUNT,
    CODE_DECIDE,
    ALIGN,
    CLOSE,
    NORMALISE,
    TRACK,
    FAILED
  } state_e;

  // A calibrating start waits for the SSA from reset, parked in band 0 with
  // the SSA's enable low. A preset start keeps the SSA enabled through reset.
  localparam state_e     RESET_STATE  = CALIBRATE ? START : TRACK;
  localparam logic [1:0] RESET_PARK   = CALIBRATE ? 2'd0 : RESET_BAND;
  localparam bit         RESET_SSA_EN = SHUNT_EN && !CALIBRATE;

  state_e                 state_q, state_d;
  logic [2:0]             fail_step_q, fail_step_d;
  logic [1:0]             band_q, band_d;
  logic [COARSE_BITS-1:0] low_q, low_d, high_q, high_d;
  logic [TIMER_BITS-1:0]  timer_q, timer_d;
  logic [TIMER_BITS-1:0]  run_q, run_d;
  logic [PERIOD_BITS-1:0] periods_q, periods_d;
  logic [COARSE_BITS-1:0] align_q, align_d;
  logic [COARSE_BITS:0]   align_wide, found_wide;
  logic                   retried_q, retried_d;
  logic [COUNT_BITS-1:0]  count_q, count_d, previous_q, previous_d;
  logic [WINDOW_BITS-1:0] windows_q, windows_d;
  logic                   ssa_en_q, ssa_en_d;

  // ------------------------------------------------------------------------
  // Divided clock synchroniser
  // ------------------------------------------------------------------------
  logic [2:0] outq_sync_q;
  logic       outq_rise;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      outq_sync_q <= '0;
    end else begin
      outq_sync_q <= {outq_sync_q[1:0], outq};
    end
  end

  assign outq_rise = outq_sync_q[1] && !outq_sync_q[2];

  // ------------------------------------------------------------------------
  // Band search and gain normalisation
  // ------------------------------------------------------------------------
  logic                   band_start, band_busy, band_done;
  logic [1:0]             search_band;
  logic [COARSE_BITS-1:0] band_probe, band_ceiling;
  logic                   norm_start, norm_busy, norm_done;

  band_search #(
    .COARSE_BITS (COARSE_BITS),
    .WINDOW      (BAND_WINDOW),
    .SETTLE      (SETTLE),
    .FLOOR       (FLOOR)
  ) u_band_search (
    .clk       (clk),
    .rst_n     (rst_n),
    .start     (band_start),
    .outq_rise (outq_rise),
    .busy      (band_busy),
    .done      (band_done),
    .band      (search_band),
    .probe     (band_probe),
    .ceiling   (band_ceiling)
  );

  gain_norm #(
    .CYCLES (NORM_CYCLES)
  ) u_gain_norm (
    .clk         (clk),
    .rst_n       (rst_n),
    .start       (norm_start),
    .tdc         (tdc),
    .early       (early),
    .busy        (norm_busy),
    .done        (norm_done),
    .offset_up   (offset_up),
    .kp          (kp),
    .ki          (ki)
  );

  // ------------------------------------------------------------------------
  // TDC classes
  // ------------------------------------------------------------------------
  logic saturated;

  tdc_error u_tdc_error (.tdc (tdc), .early (early), .saturated (saturated),
                         .within_one_lsb (), .error2 ());

  // ------------------------------------------------------------------------
  // Sequence
  // ------------------------------------------------------------------------
  // Code search halves [FLOOR, ceiling] by timing PERIODS periods of outq in
  // reference cycles, 16 * PERIODS at the target for every N, which resolves
  // 1/(16 * PERIODS) of frequency where a count of outq alone would give
  // 1/PERIODS. A run that passes twice the target is taken as slow, so a
  // stopped outq can't hang the search.
  logic [COARSE_BITS-1:0] middle;

  assign middle = COARSE_BITS'(({1'b0, low_q} + {1'b0, high_q}) >> 1);

  // The SSA counts as settled once two windows of outq at the parked code
  // agree within one count and both reach READY_FLOOR, so a stalled ring
  // never reads ready.
  logic [COUNT_BITS-1:0] window_count;
  logic                  windows_agree, ready;

  assign window_count  = count_q + COUNT_BITS'(outq_rise);
  assign windows_agree = ({1'b0, window_count} <= {1'b0, previous_q} + 1'b1) &&
                         ({1'b0, previous_q} <= {1'b0, window_count} + 1'b1);
  assign ready         = windows_agree && (windows_q != '0) &&
                         (window_count >= COUNT_BITS'(READY_FLOOR)) &&
                         (previous_q >= COUNT_BITS'(READY_FLOOR));

  always_comb begin
    state_d      = state_q;
    fail_step_d  = fail_step_q;
    band_d       = band_q;
    low_d        = low_q;
    high_d       = high_q;
    timer_d      = timer_q;
    run_d        = run_q;
    periods_d    = periods_q;
    align_d      = align_q;
    retried_d    = retried_q;
    count_d      = count_q;
    previous_d   = previous_q;
    windows_d    = windows_q;
    band_start   = 1'b0;
    norm_start   = 1'b0;
    load_found   = 1'b0;
    hold         = 1'b0;
    release_hold = 1'b0;
    gains_write  = 1'b0;

    // A register write that restarts the loop overrides every step.
    if (restart) begin
      state_d     = TRACK;
      fail_step_d = STEP_START;
      band_d      = preset_band;
      if (calibrate) begin
        state_d   = START;
        band_d    = 2'd0;
        timer_d   = '0;
        retried_d = 1'b0;
      end
    end else begin
      case (state_q)
        // The SSA's enable stays low for SSA_OFF cycles, so that it
        // precharges again on a retry or after a loss of lock.
        START: begin
          timer_d = timer_q + 1'b1;
          if (timer_q == TIMER_BITS'(SSA_OFF - 1)) begin
            state_d = SSA_SETTLE;
            timer_d = '0;
          end
        end

        SSA_SETTLE: begin
          timer_d = timer_q + 1'b1;
          if (timer_q == TIMER_BITS'(SSA_WAIT - 1)) begin
            state_d   = SSA_READY;
            timer_d   = '0;
            count_d   = '0;
            windows_d = '0;
          end
        end

        SSA_READY: begin
          timer_d = timer_q + 1'b1;
          count_d = window_count;
          if (timer_q == TIMER_BITS'(READY_WINDOW - 1)) begin
            timer_d    = '0;
            count_d    = '0;
            previous_d = window_count;
            windows_d  = windows_q + 1'b1;
            if (ready) begin
              state_d    = BAND_SEARCH;
              band_start = 1'b1;
            end else if (windows_q == WINDOW_BITS'(READY_WINDOWS - 1)) begin
              if (retried_q) begin
                state_d     = FAILED;
                fail_step_d = STEP_WAIT;
              end else begin
                state_d   = START;
                retried_d = 1'b1;
              end
            end
          end
        end

        BAND_SEARCH: begin
          band_d = search_band;
          if (!band_busy && !band_start) begin
            if (band_done) begin
              state_d = CODE_SETTLE;
              low_d   = FLOOR;
              high_d  = band_ceiling;
              timer_d = '0;
            end else if (!retried_q) begin
              state_d   = START;
              band_d    = 2'd0;
              timer_d   = '0;
              retried_d = 1'b1;
            end else begin
              state_d     = FAILED;
              fail_step_d = STEP_BAND;
              band_d      = 2'd0;
            end
          end
        end

        CODE_SETTLE: begin
          timer_d = timer_q + 1'b1;
          if (low_q == high_q) begin
            state_d = ALIGN;
            align_d = low_q - 1'b1;
            timer_d = '0;
            run_d   = '0;
          end else if (timer_q == TIMER_BITS'(SETTLE - 1)) begin
            state_d = CODE_WAIT;
            timer_d = '0;
          end
        end

        CODE_WAIT: begin
          timer_d = timer_q + 1'b1;
          if (outq_rise) begin
            state_d   = CODE_COUNT;
            timer_d   = '0;
            periods_d = '0;
          end else if (timer_q == TIMER_BITS'(2 * TARGET)) begin
            state_d = CODE_DECIDE;
          end
        end

        CODE_COUNT: begin
          timer_d = timer_q + 1'b1;
          if (outq_rise) begin
            periods_d = periods_q + 1'b1;
          end
          if (periods_d == PERIOD_BITS'(PERIODS) || timer_q == TIMER_BITS'(2 * TARGET)) begin
            state_d = CODE_DECIDE;
          end
        end

        CODE_DECIDE: begin
          state_d = CODE_SETTLE;
          timer_d = '0;
          if (timer_q >= TIMER_BITS'(TARGET)) begin
            low_d = middle + 1'b1;
          end else begin
            high_d = middle;
          end
        end

        // The loop is closed when the divided edge passes through the TDC's
        // range, so that it starts with a small phase error and no cycle of
        // the bang-bang pull-in from up to half a reference period. The code
        // sits half a column under the code found, within half a column of the
        // target, so the edge passes the 6-LSB window in steps of at most
        // 4 K LSB. A phase that has not crossed after ALIGN_CYCLES is nudged by
        // a column towards the nearer crossing, again every ALIGN_CYCLES and up
        // to ALIGN_STEPS columns from the code found. Code search resolves
        // 1/1024 of frequency, more than a column where the step is small, so
        // one nudge can leave a drift too slow to reach the crossing in time.
        ALIGN: begin
          timer_d = timer_q + 1'b1;
          run_d   = run_q + 1'b1;
          if (!saturated) begin
            state_d    = CLOSE;
            load_found = 1'b1;
            timer_d    = '0;
            run_d      = '0;
          end else if (timer_q == TIMER_BITS'(CLOSE_TIMEOUT - 1)) begin
            state_d     = FAILED;
            fail_step_d = STEP_CLOSE;
            band_d      = 2'd0;
          end else if (run_q == TIMER_BITS'(ALIGN_CYCLES - 1)) begin
            run_d = '0;
            if (early && align_wide + ALIGN_STEPS > found_wide && align_q != '0) begin
              align_d = align_q - 1'b1;
            end else if (!early && align_wide < found_wide + ALIGN_STEPS && align_q != '1) begin
              align_d = align_q + 1'b1;
            end
          end
        end

        // Safe gains until the TDC has stayed out of saturation for
        // CLOSE_CYCLES cycles in a row. At a quarter of the nominal loop gain
        // the integrator needs about 200 cycles to settle at the safe gains, and
        // normalisation holds it, so a shorter wait leaves a held frequency
        // error as large as the measurement offset.
        CLOSE: begin
          timer_d = timer_q + 1'b1;
          run_d   = saturated ? '0 : run_q + 1'b1;
          if (run_d == TIMER_BITS'(CLOSE_CYCLES)) begin
            state_d    = NORMALISE;
            norm_start = 1'b1;
            hold       = 1'b1;
          end else if (timer_q == TIMER_BITS'(CLOSE_TIMEOUT - 1)) begin
            state_d     = FAILED;
            fail_step_d = STEP_CLOSE;
            band_d      = 2'd0;
          end
        end

        NORMALISE: begin
          if (!norm_busy && !norm_start) begin
            if (norm_done) begin
              state_d      = TRACK;
              gains_write  = 1'b1;
              release_hold = 1'b1;
            end else begin
              state_d     = FAILED;
              fail_step_d = STEP_NORM;
              band_d      = 2'd0;
            end
          end
        end

        TRACK: begin
          if (loss) begin
            state_d   = START;
            band_d    = 2'd0;
            timer_d   = '0;
            retried_d = 1'b0;
          end
        end

        FAILED: begin
        end

        default: begin
          state_d = FAILED;
        end
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q     <= RESET_STATE;
      fail_step_q <= STEP_START;
      band_q      <= RESET_PARK;
      low_q       <= FLOOR;
      high_q      <= FLOOR;
      timer_q     <= '0;
      run_q       <= '0;
      periods_q   <= '0;
      align_q     <= FLOOR;
      retried_q   <= 1'b0;
      count_q     <= '0;
      previous_q  <= '0;
      windows_q   <= '0;
      ssa_en_q    <= RESET_SSA_EN;
    end else begin
      state_q     <= state_d;
      fail_step_q <= fail_step_d;
      band_q      <= band_d;
      low_q       <= low_d;
      high_q      <= high_d;
      timer_q     <= timer_d;
      run_q       <= run_d;
      periods_q   <= periods_d;
      align_q     <= align_d;
      retried_q   <= retried_d;
      count_q     <= count_d;
      previous_q  <= previous_d;
      windows_q   <= windows_d;
      ssa_en_q    <= ssa_en_d;
    end
  end

  // ------------------------------------------------------------------------
  // Outputs
  // ------------------------------------------------------------------------
  // The SSA's enable follows the shunt enable bit except in START. It is
  // registered from the next state, so a restarting write of the bit can't
  // pulse it for the cycle before START.
  assign ssa_en_d = shunt_enable && (state_d != START);

  // The SSA's wait, band search, code search and a failed calibration drive
  // the DCR open loop. The wait and a failed calibration park it at PARK in
  // band 0.
  always_comb begin
    open_loop = 1'b0;
    open_code = PARK;
    step      = STEP_START;
    case (state_q)
      START: begin
        open_loop = 1'b1;
        open_code = PARK;
        step      = STEP_START;
      end
      SSA_SETTLE, SSA_READY: begin
        open_loop = 1'b1;
        open_code = PARK;
        step      = STEP_WAIT;
      end
      BAND_SEARCH: begin
        open_loop = 1'b1;
        open_code = band_probe;
        step      = STEP_BAND;
      end
      CODE_SETTLE, CODE_WAIT, CODE_COUNT, CODE_DECIDE: begin
        open_loop = 1'b1;
        open_code = middle;
        step      = STEP_CODE;
      end
      ALIGN: begin
        open_loop = 1'b1;
        open_code = align_q;
        step      = STEP_CLOSE;
      end
      CLOSE: begin
        step = STEP_CLOSE;
      end
      NORMALISE: begin
        step = STEP_NORM;
      end
      TRACK: begin
        step = STEP_TRACK;
      end
      FAILED: begin
        open_loop = 1'b1;
        open_code = PARK;
        step      = fail_step_q;
      end
      default: begin
      end
    endcase
  end

  assign load_preset = restart && !calibrate;
  assign found_code  = low_q - 1'b1;
  assign align_wide  = {1'b0, align_q};
  assign found_wide  = {1'b0, found_code};
  assign safe_gains  = (state_q == CLOSE) || (state_q == NORMALISE);
  assign normalising = (state_q == NORMALISE);
  assign band        = band_q;
  assign ssa_en      = ssa_en_q;
  assign lock_enable = (state_q == TRACK) && !restart;
  assign cal_fail    = (state_q == FAILED);

endmodule
