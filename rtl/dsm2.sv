// ---------------------------------------------------------------------------
// dsm2.sv    second-order modulator on the fine bank
// ---------------------------------------------------------------------------
module dsm2 #(
  parameter int unsigned FRAC_BITS    = 15,
  parameter int unsigned CODE_BITS    = 14,
  parameter int unsigned CODE_LOW     = 1,
  parameter int unsigned CODE_HIGH    = 8198,
  parameter logic [9:0]  RESET_COARSE = 10'd512
) (
  input  logic                           clk,
  input  logic                           rst_n,

  input  logic                           clear,
  input  logic [CODE_BITS+FRAC_BITS-1:0] code_in,

  output logic [9:0]                     coarse,
  output logic [3:0]                     fine
);

  localparam int unsigned WIDTH     = CODE_BITS + FRAC_BITS;
  localparam int unsigned SUM_WIDTH = WIDTH + 2;

  localparam int unsigned COARSE_MAX  = 1023;
  localparam int unsigned FINE_MAX    = 15;
  localparam int unsigned WINDOW_LOW  = 1;
  localparam int unsigned WINDOW_HIGH = 14;
  localparam int unsigned RECENTRE    = 3;

  localparam logic signed [SUM_WIDTH-1:0] LIMIT_LOW   = SUM_WIDTH'(WINDOW_LOW) << FRAC_BITS;
  localparam logic signed [SUM_WIDTH-1:0] LIMIT_HIGH  = SUM_WIDTH'(WINDOW_HIGH) << FRAC_BITS;
  localparam logic signed [SUM_WIDTH-1:0] OFFSET      = SUM_WIDTH'(RECENTRE) << FRAC_BITS;
  localparam logic signed [SUM_WIDTH-1:0] TOP_COUNT   = SUM_WIDTH'(COARSE_MAX);
  localparam logic [3:0]                  FINE_BOTTOM = 4'(CODE_LOW);
  localparam logic [3:0]                  FINE_TOP    = 4'(CODE_HIGH - 8 * COARSE_MAX);

  logic [9:0]           coarse_q, coarse_d;
  logic [FRAC_BITS-1:0] residue1_q, residue1_d;
  logic [FRAC_BITS-1:0] residue2_q, residue2_d;

  // ------------------------------------------------------------------------
  // Coarse count
  // ------------------------------------------------------------------------
  // The coarse count is held while the fine target y - 8 C stays within
  // WINDOW_LOW to WINDOW_HIGH fine codes, which leaves room for the dither's
  // -1 to +2 codes inside the 16 fine levels. Leaving the window recentres the
  // target RECENTRE to RECENTRE + 8 codes up, a move of one coarse step for any
  // departure under a column, so the move back needs 5 fine codes of travel.
  logic signed [SUM_WIDTH-1:0] level_in, held_target, recentred;
  logic signed [SUM_WIDTH-1:0] target;
  logic                        in_window;

  assign level_in    = $signed({2'b00, code_in});
  assign held_target = level_in - ($signed(SUM_WIDTH'(coarse_q)) <<< (FRAC_BITS + 3));
  assign in_window   = (held_target >= LIMIT_LOW) && (held_target < LIMIT_HIGH);
  assign recentred   = (level_in - OFFSET) >>> (FRAC_BITS + 3);

  always_comb begin
    coarse_d = coarse_q;
    if (clear || !in_window) begin
      if (recentred < 0) begin
        coarse_d = '0;
      end else if (recentred > TOP_COUNT) begin
        coarse_d = 10'(COARSE_MAX);
      end else begin
        coarse_d = 10'(recentred);
      end
    end
  end

  assign target = level_in - ($signed(SUM_WIDTH'(coarse_d)) <<< (FRAC_BITS + 3));

  // ------------------------------------------------------------------------
  // Error feedback on the fine target, NTF = (1 - z^-1)^2
  // ------------------------------------------------------------------------
  // The residue is the fraction dropped by the quantizer, so the quantization
  // error is its negative and the feedback is +2 r[n-1] - r[n-2]. A clear
  // passes a whole preset code unmodulated.
  logic signed [SUM_WIDTH-1:0] shaped;
  logic signed [SUM_WIDTH-1:0] level;

  assign shaped = clear ? target
                        : target + $signed(SUM_WIDTH'({residue1_q, 1'b0}))
                                 - $signed(SUM_WIDTH'(residue2_q));

  assign level      = shaped >>> FRAC_BITS;
  assign residue1_d = clear ? '0 : shaped[FRAC_BITS-1:0];
  assign residue2_d = clear ? '0 : residue1_q;

  // ------------------------------------------------------------------------
  // Fine clamp, one fine step inside both ends of the code
  // ------------------------------------------------------------------------
  logic signed [SUM_WIDTH-1:0] fine_low, fine_high;

  assign fine_low  = (coarse_d == '0)              ? SUM_WIDTH'(FINE_BOTTOM) : '0;
  assign fine_high = (coarse_d == 10'(COARSE_MAX)) ? SUM_WIDTH'(FINE_TOP)
                                                   : SUM_WIDTH'(FINE_MAX);

  always_comb begin
    fine = 4'(level);
    if (level > fine_high) begin
      fine = 4'(fine_high);
    end else if (level < fine_low) begin
      fine = 4'(fine_low);
    end
  end

  assign coarse = coarse_d;

  // ------------------------------------------------------------------------
  // State
  // ------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      coarse_q   <= RESET_COARSE;
      residue1_q <= '0;
      residue2_q <= '0;
    end else begin
      coarse_q   <= coarse_d;
      residue1_q <= residue1_d;
      residue2_q <= residue2_d;
    end
  end

endmodule
