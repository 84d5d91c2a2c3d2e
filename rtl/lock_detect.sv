// ---------------------------------------------------------------------------
// lock_detect.sv    lock and loss-of-lock detector
// ---------------------------------------------------------------------------
module lock_detect #(
  parameter int unsigned LOCK_CYCLES = 32,
  parameter int unsigned LOSS_CYCLES = 16
) (
  input  logic       clk,
  input  logic       rst_n,

  input  logic       enable,
  input  logic [6:0] tdc,
  input  logic       integrating,

  output logic       lock,
  output logic       loss
);

  localparam int unsigned COUNT_BITS = $clog2(LOCK_CYCLES + 1);

  logic [COUNT_BITS-1:0] inside_q, inside_d;
  logic [COUNT_BITS-1:0] saturated_q, saturated_d;
  logic                  lock_q, lock_d;
  logic                  loss_d;

  // ------------------------------------------------------------------------
  // TDC classes
  // ------------------------------------------------------------------------
  logic within_one_lsb, saturated;

  tdc_error u_tdc_error (.tdc (tdc), .early (1'b0), .saturated (saturated),
                         .within_one_lsb (within_one_lsb), .error2 ());

  // ------------------------------------------------------------------------
  // Lock and loss of lock
  // ------------------------------------------------------------------------
  // Loss of lock is armed only while lock is asserted, so the saturated
  // cycles of a normal pull-in never restart calibration. It counts the
  // saturated cycles that the integrator can't act on: those before a
  // saturation of one sign has persisted long enough to reach it, and those
  // with the filter at a code clamp. A 1 % supply step saturates the TDC for
  // 60 to 70 cycles while the integrator removes it, and keeps lock, whereas
  // cycle slips keep breaking the saturation of one sign and a clamped code
  // never moves, and both lose lock. The count restarts at every
  // unsaturated cycle.
  always_comb begin
    inside_d    = '0;
    saturated_d = '0;
    lock_d      = lock_q;
    loss_d      = 1'b0;

    if (!enable) begin
      lock_d = 1'b0;
    end else if (!lock_q) begin
      if (within_one_lsb) begin
        inside_d = inside_q + 1'b1;
      end
      if (inside_d == COUNT_BITS'(LOCK_CYCLES)) begin
        lock_d = 1'b1;
      end
    end else begin
      if (saturated) begin
        saturated_d = integrating ? saturated_q : saturated_q + 1'b1;
      end
      if (saturated_d == COUNT_BITS'(LOSS_CYCLES)) begin
        lock_d      = 1'b0;
        loss_d      = 1'b1;
        saturated_d = '0;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      inside_q    <= '0;
      saturated_q <= '0;
      lock_q      <= 1'b0;
    end else begin
      inside_q    <= inside_d;
      saturated_q <= saturated_d;
      lock_q      <= lock_d;
    end
  end

  assign lock = lock_q;
  assign loss = loss_d;

endmodule
