// ---------------------------------------------------------------------------
// band_search.sv    band choice by counting the divided clock
// ---------------------------------------------------------------------------
module band_search #(
  parameter int unsigned COARSE_BITS  = 10,
  parameter int unsigned WINDOW       = 1024,
  parameter int unsigned SETTLE       = 16,
  parameter int unsigned TOP_COUNT    = 68,
  parameter int unsigned BOTTOM_COUNT = 60,
  parameter logic [COARSE_BITS-1:0] FLOOR     = 10'd16,
  // Ceilings in coarse counts, K = 8 x count + 4. ss_m40c gives the lowest
  // 0.15 V drop ceiling of every band (lock estimate: 7114, 7142, 7052, 6845).
  // Bands 0 to 2 stay well under theirs, since the band overlap leaves their
  // top codes unused. Band 3 sits above its ss_m40c limit so that it reads
  // 2 counts over TOP_COUNT at ss_125c, N = 16. The limit binds lock codes
  // only, and band 3's at ss_m40c (N = 14 to 16) lie far under it.
  parameter logic [COARSE_BITS-1:0] CEILING_0 = 10'd720,
  parameter logic [COARSE_BITS-1:0] CEILING_1 = 10'd720,
  parameter logic [COARSE_BITS-1:0] CEILING_2 = 10'd720,
  parameter logic [COARSE_BITS-1:0] CEILING_3 = 10'd925
) (
  input  logic                   clk,
  input  logic                   rst_n,

  input  logic                   start,
  input  logic                   outq_rise,

  output logic                   busy,
  output logic                   done,
  output logic [1:0]             band,
  output logic [COARSE_BITS-1:0] probe,
  output logic [COARSE_BITS-1:0] ceiling
);

  localparam int unsigned TIMER_BITS = $clog2(WINDOW + SETTLE + 1);
  localparam int unsigned COUNT_BITS = $clog2(WINDOW + 1);

  typedef enum logic [1:0] {
    IDLE,
    SETTLING,
    COUNTING,
    DECIDING
  } state_e;

  state_e                state_q, state_d;
  logic [1:0]            band_q, band_d;
  logic                  bottom_q, bottom_d;
  logic [TIMER_BITS-1:0] timer_q, timer_d;
  logic [COUNT_BITS-1:0] count_q, count_d;
  logic                  done_q, done_d;

  // ------------------------------------------------------------------------
  // Ceiling of each band
  // ------------------------------------------------------------------------
  logic [COARSE_BITS-1:0] band_ceiling;

  always_comb begin
    case (band_q)
      2'd0:    band_ceiling = CEILING_0;
      2'd1:    band_ceiling = CEILING_1;
      2'd2:    band_ceiling = CEILING_2;
      default: band_ceiling = CEILING_3;
    endcase
  end

  // ------------------------------------------------------------------------
  // Search
  // ------------------------------------------------------------------------
  // The target gives WINDOW/16 rises of outq in the window at every N, because
  // outq runs at f/(16 N). A band is taken when its ceiling code runs at
  // least TOP_COUNT and the floor code at most BOTTOM_COUNT, so the bands are
  // tried from the slowest and the target lands high in the first that holds it.
  always_comb begin
    state_d  = state_q;
    band_d   = band_q;
    bottom_d = bottom_q;
    timer_d  = timer_q;
    count_d  = count_q;
    done_d   = done_q;

    case (state_q)
      IDLE: begin
      end

      SETTLING: begin
        timer_d = timer_q + 1'b1;
        if (timer_q == TIMER_BITS'(SETTLE - 1)) begin
          state_d = COUNTING;
          timer_d = '0;
          count_d = '0;
        end
      end

      COUNTING: begin
        timer_d = timer_q + 1'b1;
        if (outq_rise) begin
          count_d = count_q + 1'b1;
        end
        if (timer_q == TIMER_BITS'(WINDOW - 1)) begin
          state_d = DECIDING;
        end
      end

      DECIDING: begin
        state_d = SETTLING;
        timer_d = '0;
        if (bottom_q) begin
          state_d = IDLE;
          done_d  = (count_q <= COUNT_BITS'(BOTTOM_COUNT));
        end else if (count_q >= COUNT_BITS'(TOP_COUNT)) begin
          bottom_d = 1'b1;
        end else if (band_q == 2'd3) begin
          state_d = IDLE;
        end else begin
          band_d = band_q + 1'b1;
        end
      end

      default: begin
        state_d = IDLE;
      end
    endcase

    if (start) begin
      state_d  = SETTLING;
      band_d   = 2'd0;
      bottom_d = 1'b0;
      timer_d  = '0;
      done_d   = 1'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q  <= IDLE;
      band_q   <= 2'd0;
      bottom_q <= 1'b0;
      timer_q  <= '0;
      count_q  <= '0;
      done_q   <= 1'b0;
    end else begin
      state_q  <= state_d;
      band_q   <= band_d;
      bottom_q <= bottom_d;
      timer_q  <= timer_d;
      count_q  <= count_d;
      done_q   <= done_d;
    end
  end

  // ------------------------------------------------------------------------
  // Outputs
  // ------------------------------------------------------------------------
  assign busy    = (state_q != IDLE);
  assign done    = done_q;
  assign band    = band_q;
  assign probe   = bottom_q ? FLOOR : band_ceiling;
  assign ceiling = band_ceiling;

endmodule
