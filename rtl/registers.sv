// ---------------------------------------------------------------------------
// registers.sv    configuration registers with range-checked writes
// ---------------------------------------------------------------------------
module registers #(
  parameter logic [4:0]  RESET_N                 = 5'd16,
  parameter logic [1:0]  RESET_BAND              = 2'd0,
  parameter logic [12:0] RESET_PRESET_CODE       = 13'd4096,
  parameter logic [27:0] RESET_PRESET_INTEGRATOR = 28'd4096 << 15,
  parameter logic [4:0]  RESET_KP_MANTISSA       = 5'd16,
  parameter logic [3:0]  RESET_KP_SHIFT          = 4'd10,
  parameter logic [4:0]  RESET_KI_MANTISSA       = 5'd24,
  parameter logic [3:0]  RESET_KI_SHIFT          = 4'd5,
  parameter logic        RESET_SHUNT_EN          = 1'b1,
  parameter logic [2:0]  RESET_SEL_CLK           = 3'd0,
  parameter logic [2:0]  RESET_SEL_STROBE        = 3'd2,
  parameter logic        RESET_CALIBRATE         = 1'b0
) (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        we,
  input  logic [3:0]  addr,
  input  logic [31:0] wdata,
  output logic        write_error,
  output logic        restart,

  input  logic        gains_write,
  input  logic [8:0]  kp_in,
  input  logic [8:0]  ki_in,

  output logic [4:0]  n,
  output logic [1:0]  band,
  output logic [12:0] preset_code,
  output logic [27:0] preset_integrator,
  output logic [8:0]  kp,
  output logic [8:0]  ki,
  output logic        shunt_en,
  output logic [2:0]  sel_clk,
  output logic [2:0]  sel_strobe,
  output logic        calibrate
);

  // ------------------------------------------------------------------------
  // Register map
  // ------------------------------------------------------------------------
  localparam logic [3:0] ADDR_N                 = 4'd0;
  localparam logic [3:0] ADDR_BAND              = 4'd1;
  localparam logic [3:0] ADDR_PRESET_CODE       = 4'd2;
  localparam logic [3:0] ADDR_PRESET_INTEGRATOR = 4'd3;
  localparam logic [3:0] ADDR_KP                = 4'd4;
  localparam logic [3:0] ADDR_KI                = 4'd5;
  localparam logic [3:0] ADDR_SHUNT_EN          = 4'd6;
  localparam logic [3:0] ADDR_SEL_CLK           = 4'd7;
  localparam logic [3:0] ADDR_SEL_STROBE        = 4'd8;
  localparam logic [3:0] ADDR_CALIBRATE         = 4'd9;

  localparam logic [31:0] N_MIN        = 32'd10;
  localparam logic [31:0] N_MAX        = 32'd16;
  localparam logic [31:0] CODE_MIN     = 32'd8;
  localparam logic [31:0] CODE_MAX     = 32'd8168;
  localparam logic [31:0] MANTISSA_MIN = 32'd16;

  logic [4:0]  n_q;
  logic [1:0]  band_q;
  logic [12:0] preset_code_q;
  logic [27:0] preset_integrator_q;
  logic [4:0]  kp_mantissa_q, ki_mantissa_q;
  logic [3:0]  kp_shift_q, ki_shift_q;
  logic        shunt_en_q;
  logic [2:0]  sel_clk_q, sel_strobe_q;
  logic        calibrate_q;
  logic        write_error_q, write_error_d;
  logic        restart_q, restart_d;

  // ------------------------------------------------------------------------
  // Range check
  // ------------------------------------------------------------------------
  // Gains are written as {shift[8:5], mantissa[4:0]} and need a normalised
  // mantissa, so that every setting has the same relative resolution.
  logic       legal;
  logic       restarts;
  logic       fits_one_bit, fits_two_bits, fits_three_bits, fits_nine_bits;
  logic [4:0] mantissa;

  assign fits_one_bit    = (wdata[31:1] == '0);
  assign fits_two_bits   = (wdata[31:2] == '0);
  assign fits_three_bits = (wdata[31:3] == '0);
  assign fits_nine_bits  = (wdata[31:9] == '0);
  assign mantissa        = wdata[4:0];

  always_comb begin
    legal    = 1'b0;
    restarts = 1'b0;
    case (addr)
      ADDR_N: begin
        legal    = (wdata >= N_MIN) && (wdata <= N_MAX);
        restarts = 1'b1;
      end
      ADDR_BAND: begin
        legal    = fits_two_bits;
        restarts = 1'b1;
      end
      ADDR_PRESET_CODE: begin
        legal    = (wdata >= CODE_MIN) && (wdata <= CODE_MAX);
        restarts = 1'b1;
      end
      ADDR_PRESET_INTEGRATOR: begin
        legal    = (wdata >= (CODE_MIN << 15)) && (wdata <= (CODE_MAX << 15));
        restarts = 1'b1;
      end
      ADDR_KP, ADDR_KI: begin
        legal    = fits_nine_bits && (32'(mantissa) >= MANTISSA_MIN);
      end
      ADDR_SHUNT_EN, ADDR_CALIBRATE: begin
        legal    = fits_one_bit;
        restarts = 1'b1;
      end
      ADDR_SEL_CLK, ADDR_SEL_STROBE: begin
        legal    = fits_three_bits;
      end
      default: begin
        legal    = 1'b0;
      end
    endcase
  end

  assign write_error_d = we ? !legal : write_error_q;
  assign restart_d     = we && legal && restarts;

  // ------------------------------------------------------------------------
  // Registers
  // ------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      n_q                 <= RESET_N;
      band_q              <= RESET_BAND;
      preset_code_q       <= RESET_PRESET_CODE;
      preset_integrator_q <= RESET_PRESET_INTEGRATOR;
      kp_mantissa_q       <= RESET_KP_MANTISSA;
      kp_shift_q          <= RESET_KP_SHIFT;
      ki_mantissa_q       <= RESET_KI_MANTISSA;
      ki_shift_q          <= RESET_KI_SHIFT;
      shunt_en_q          <= RESET_SHUNT_EN;
      sel_clk_q           <= RESET_SEL_CLK;
      sel_strobe_q        <= RESET_SEL_STROBE;
      calibrate_q         <= RESET_CALIBRATE;
      write_error_q       <= 1'b0;
      restart_q           <= 1'b0;
    end else begin
      write_error_q <= write_error_d;
      restart_q     <= restart_d;
      if (we && legal) begin
        case (addr)
          ADDR_N:                 n_q                 <= wdata[4:0];
          ADDR_BAND:              band_q              <= wdata[1:0];
          ADDR_PRESET_CODE:       preset_code_q       <= wdata[12:0];
          ADDR_PRESET_INTEGRATOR: preset_integrator_q <= wdata[27:0];
          ADDR_KP:                {kp_shift_q, kp_mantissa_q} <= wdata[8:0];
          ADDR_KI:                {ki_shift_q, ki_mantissa_q} <= wdata[8:0];
          ADDR_SHUNT_EN:          shunt_en_q          <= wdata[0];
          ADDR_SEL_CLK:           sel_clk_q           <= wdata[2:0];
          ADDR_SEL_STROBE:        sel_strobe_q        <= wdata[2:0];
          ADDR_CALIBRATE:         calibrate_q         <= wdata[0];
          default:                ;
        endcase
      end else if (gains_write) begin
        {kp_shift_q, kp_mantissa_q} <= kp_in;
        {ki_shift_q, ki_mantissa_q} <= ki_in;
      end
    end
  end

  // ------------------------------------------------------------------------
  // Outputs
  // ------------------------------------------------------------------------
  assign write_error       = write_error_q;
  assign restart           = restart_q;
  assign n                 = n_q;
  assign band              = band_q;
  assign preset_code       = preset_code_q;
  assign preset_integrator = preset_integrator_q;
  assign kp                = {kp_shift_q, kp_mantissa_q};
  assign ki                = {ki_shift_q, ki_mantissa_q};
  assign shunt_en          = shunt_en_q;
  assign sel_clk           = sel_clk_q;
  assign sel_strobe        = sel_strobe_q;
  assign calibrate         = calibrate_q;

endmodule
