// Gear-shifting PI loop filter on the unwrapped TDC phase, clocked by the reference.
module loop_filter #(
  parameter int FRAC = 12,         // integrator fraction bits below the fine LSB
  parameter int BANG_SHIFT = 2     // tracking weight of a half-code error, 2^-BANG_SHIFT of linear
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              enable,
  input  logic              tdc_pol,
  input  logic [4:0]        tdc_code,
  input  logic [4:0]        span,
  input  logic [4:0]        target,
  input  logic [7:0]        fine_preset,
  input  logic [4:0]        coarse_preset,
  input  logic [3:0]        kp_acquire,      // proportional shift, acquisition gear
  input  logic [3:0]        ki_acquire,      // integral shift, acquisition gear
  input  logic [3:0]        kp_track,
  input  logic [3:0]        ki_track,
  input  logic [7:0]        acquire_cycles,  // least cycles before the gear shift
  output logic [7:0]        fine,
  output logic [4:0]        fraction,
  output logic [4:0]        coarse,
  output logic              gear,            // 0 acquisition, 1 tracking
  output logic signed [15:0] error           // phase error in half codes
);

  localparam int TOP = 8 + FRAC;
  localparam logic signed [31:0] WORD_MAX = (32'sd1 <<< TOP) - 1;
  localparam logic signed [15:0] THETA_MAX = 16'sd8191;

  // TDC WORD REGISTER
  logic       pol_q;
  logic [4:0] code_q;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pol_q  <= 1'b0;
      code_q <= '0;
    end else begin
      pol_q  <= tdc_pol;
      code_q <= tdc_code;
    end

  // UNWRAP
  logic               running;
  logic signed [15:0] x_prev, theta;
  logic signed [15:0] x, delta, delta_raw, theta_next, span_s;

  always_comb begin
    span_s    = {11'd0, span};
    x         = pol_q ? 16'(code_q) + span_s : 16'(code_q);
    delta_raw = x - x_prev;
    if (delta_raw >= span_s)
      delta = delta_raw - 2 * span_s;
    else if (delta_raw < -span_s)
      delta = delta_raw + 2 * span_s;
    else
      delta = delta_raw;
    theta_next = running ? theta + delta : x;
    if (theta_next > THETA_MAX)
      theta_next = THETA_MAX;
    else if (theta_next < -THETA_MAX)
      theta_next = -THETA_MAX;
  end

  // ERROR IN HALF CODES
  logic signed [16:0] e2_next;
  assign e2_next = 17'(2 * theta_next) - 17'(2 * target + 1);

  // GAINS
  // A half-code error in the tracking gear is the bang-bang region of the detector, where its slope is
  // set by noise, several times the linear slope. It is weighted down to keep the locked bandwidth.
  logic       gear_next, crossing;
  logic [7:0] count;
  logic [4:0] kp_shift, ki_shift;
  logic       bang;

  assign crossing  = running && (e2_next[16] != error[15]);
  assign gear_next = gear || (crossing && count >= acquire_cycles);
  assign bang      = gear_next && (e2_next == 17'sd1 || e2_next == -17'sd1);

  always_comb begin
    kp_shift = gear_next ? {1'b0, kp_track} : {1'b0, kp_acquire};
    ki_shift = gear_next ? {1'b0, ki_track} : {1'b0, ki_acquire};
    if (bang) begin
      kp_shift = (kp_shift > 5'(BANG_SHIFT)) ? kp_shift - 5'(BANG_SHIFT) : '0;
      ki_shift = (ki_shift > 5'(BANG_SHIFT)) ? ki_shift - 5'(BANG_SHIFT) : '0;
    end
  end

  // PI
  // A bit at 1 in the fine bank lowers the frequency, so a late oscillator (e2 > 0) needs a lower word.
  logic [TOP-1:0]     integral;
  logic [12:0]        word;            // fine word with five fraction bits
  logic signed [31:0] integral_next, word_next;

  always_comb begin
    integral_next = 32'(integral) - (32'(e2_next) <<< ki_shift);
    if (integral_next < 0)
      integral_next = '0;
    else if (integral_next > WORD_MAX)
      integral_next = WORD_MAX;
    word_next = integral_next - (32'(e2_next) <<< kp_shift);
    if (word_next < 0)
      word_next = '0;
    else if (word_next > WORD_MAX)
      word_next = WORD_MAX;
  end

  // STATE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      running  <= 1'b0;
      x_prev   <= '0;
      theta    <= '0;
      error    <= '0;
      gear     <= 1'b0;
      count    <= '0;
      integral <= '0;
      word     <= '0;
      coarse   <= '0;
    end else if (!enable) begin
      running  <= 1'b0;
      gear     <= 1'b0;
      count    <= '0;
      error    <= '0;
      integral <= {fine_preset, FRAC'(0)};
      word     <= {fine_preset, 5'd0};
      coarse   <= coarse_preset;
    end else begin
      running  <= 1'b1;
      x_prev   <= x;
      theta    <= theta_next;
      error    <= e2_next[15:0];
      gear     <= gear_next;
      count    <= (count == 8'hff) ? count : count + 8'd1;
      integral <= integral_next[TOP-1:0];
      word     <= word_next[TOP-1:FRAC-5];
      coarse   <= coarse_preset;
    end

  assign fine     = word[12:5];
  assign fraction = word[4:0];

endmodule
