// Gear-shifting PI loop filter on the unwrapped TDC phase, clocked by the reference.
module loop_filter #(
  parameter int FRAC = 12          // integrator fraction bits below the fine LSB
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              enable,
  input  logic              hold,            // words frozen while the reference is lost
  input  logic              reacquire,       // acquisition gear again from the present integral
  input  logic              tdc_pol,
  input  logic [4:0]        tdc_code,
  input  logic [4:0]        span,
  input  logic [4:0]        smallest,        // smallest code seen, where the half period starts
  input  logic [4:0]        target,          // codes above the smallest
  input  logic [7:0]        fine_preset,
  input  logic [4:0]        coarse_preset,
  input  logic [3:0]        kp_acquire,      // proportional shift, acquisition gear
  input  logic [3:0]        ki_acquire,      // integral shift, acquisition gear
  input  logic [3:0]        kp_track,
  input  logic [3:0]        ki_track,
  input  logic [7:0]        acquire_cycles,  // least cycles before the gear shift
  input  logic [7:0]        gain_scale,      // both gains times gain_scale / 64
  input  logic              hop_up,          // band hop at this edge
  input  logic              hop_down,
  input  logic [11:0]       hop_step,        // integral move of the hop, 1/16 fine LSB
  input  logic [7:0]        hop_window,      // least acquisition cycles after the hop
  input  logic [4:0]        dither,          // sigma-delta accumulator, zero for no dither
  output logic [7:0]        fine,
  output logic [4:0]        fraction,
  output logic [4:0]        coarse,
  output logic              gear,            // 0 acquisition, 1 tracking
  output logic signed [15:0] error,          // phase error in half codes
  output logic [7:0]        bank_fine,       // dithered fine word for the banks at the next edge
  output logic [4:0]        dither_next,     // accumulator at the next edge
  output logic [4:0]        coarse_next,     // coarse word at the next edge
  output logic [7:0]        fine_held,       // integral rounded to a fine LSB
  output logic [11:0]       level            // integral with four fraction bits
);

  localparam int TOP = 8 + FRAC;
  localparam int SCALED = 20;                          // gain_scale times the error, signed
  localparam int ERROR = 12;                           // half codes, signed
  localparam logic signed [ERROR-1:0] BASE_MAX = 12'sd1023;
  localparam logic [3:0] SHIFT_MAX = 4'd12;
  localparam int TRACK_LIMIT = 5;                      // largest error of the tracking gear, half codes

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

  // STATIC TERMS
  // These follow the span, the gains and the scale, which change only while the loop is stopped, so
  // they are formed without registers. Shifts above 12 act as 12.
  logic [3:0]              ki_a, kp_a, ki_t, kp_t;
  logic [7:0]              span_2, span_4;
  logic signed [11:0]      scale_1, scale_3, scale_5;  // small multiples of gain_scale
  logic signed [11:0]      scale_1_minus, scale_3_minus, scale_5_minus;

  function automatic logic [3:0] limit_shift(input logic [3:0] shift);
    return shift > SHIFT_MAX ? SHIFT_MAX : shift;
  endfunction

  assign ki_a = limit_shift(ki_acquire);
  assign kp_a = limit_shift(kp_acquire);
  assign ki_t = limit_shift(ki_track);
  assign kp_t = limit_shift(kp_track);

  assign span_2 = {2'd0, span, 1'b0};
  assign span_4 = {1'b0, span, 2'b0};

  assign scale_1       = 12'(gain_scale);
  assign scale_3       = 12'(gain_scale) + 12'({gain_scale, 1'b0});
  assign scale_5       = 12'(gain_scale) + 12'({gain_scale, 2'b0});
  assign scale_1_minus = -scale_1;
  assign scale_3_minus = -scale_3;
  assign scale_5_minus = -scale_5;

  // UNWRAP
  // The phase is theta = base + x, x = pol ? code + span : code, and a step of x beyond half a period
  // wraps by a whole one. The error e2 = 2 theta - 2 target - 1 is kept as its base part, so that only
  // the new code, its polarity and the wrap come late, and gain_scale is applied once to e2. The wrap
  // thresholds of the last x are registered for each polarity. The target is read at the start of each
  // run. A TDC offset hides the codes below the smallest, so the phase counts from the smallest code,
  // which the base subtracts when it starts.
  logic               running;
  logic signed [ERROR-1:0] base_error, base_error_next;
  logic signed [7:0]  up_low, up_high, down_low, down_high;
  logic [4:0]         target_code;
  logic               wrap_down, wrap_up;
  logic signed [ERROR-1:0] e2_next;
  logic [7:0]         x;

  assign wrap_down = running && $signed({3'd0, code_q}) >= (pol_q ? up_high : up_low);
  assign wrap_up   = running && $signed({3'd0, code_q}) < (pol_q ? down_high : down_low);
  assign x         = {3'd0, code_q} + (pol_q ? {3'd0, span} : 8'd0);
  assign target_code = target + smallest;

  logic [ERROR-1:0]         error_wrap;
  logic signed [SCALED-1:0] scaled;                    // gain_scale e2

  // The base stays within 1023 half codes and a wrap and x add at most 248, so twelve bits hold the
  // error.
  assign error_wrap = wrap_down ? -ERROR'(span_4) : wrap_up ? ERROR'(span_4) : '0;
  assign e2_next    = base_error + ERROR'({code_q, 1'b0}) + (pol_q ? ERROR'(span_2) : '0) + error_wrap;
  assign scaled     = SCALED'(e2_next * $signed({1'b0, gain_scale}));

  // A wrap moves the base by a whole period. The base is limited to 1023 half codes, a phase that only a
  // loop that never locks reaches.
  logic signed [ERROR-1:0] base_moved;

  always_comb begin
    base_moved = base_error + error_wrap;
    if (base_moved > BASE_MAX)
      base_error_next = BASE_MAX;
    else if (base_moved < -BASE_MAX)
      base_error_next = -BASE_MAX;
    else
      base_error_next = base_moved;
  end

  // GEAR
  // A half-code error is the bang-bang region of the detector, which gives only the sign of an error
  // anywhere in the code, so its steps are raised above the linear ones. In the tracking gear the phase
  // then moves faster than the oscillator's own random walk, and the integral follows a temperature ramp
  // without leaving the code. In the acquisition gear the integral gives back what a phase step left in
  // it before the phase slides out of the code next to the target.
  // While the error falls in the acquisition gear, the phase is coming back on the proportional path, and
  // the integral takes only a half-code error of the same sign. A full step would only store the
  // overshoot that a type-II loop must then work off, one half code at a time once inside the target's
  // codes.
  // One wild edge in lock, such as a late reference edge, would move the word by its whole error. In the
  // tracking gear an error beyond the limit therefore takes the limit's steps. A locked loop's own errors
  // stay well inside it, and a loss of lock returns to the acquisition gear, which has no limit.
  logic        gear_next, crossing, hop, bang, beyond, limited, falling_step, negative;
  logic [7:0]  count, window;
  logic signed [ERROR-1:0] error_q;
  logic [ERROR-2:0]        error_size, error_last_size;
  logic                    falling;

  assign error_size = error_q[ERROR-1] ? (ERROR - 1)'(-error_q) : error_q[ERROR-2:0];
  assign falling    = running && error_size < error_last_size;
  assign error      = 16'(error_q);

  assign negative     = e2_next[ERROR-1];
  assign hop          = hop_up || hop_down;
  assign crossing     = running && (negative != error_q[ERROR-1]);
  assign gear_next    = gear || (crossing && count >= window);
  assign bang         = e2_next == 12'sd1 || e2_next == -12'sd1;
  assign beyond       = e2_next > ERROR'(TRACK_LIMIT) || e2_next < -ERROR'(TRACK_LIMIT);
  assign limited      = gear_next && beyond && !bang;
  assign falling_step = !gear_next && falling && !bang;

  // PI
  // A bit at 1 in the fine bank lowers the frequency, so a late oscillator (e2 > 0) needs a lower word.
  // A hop to the next band up in code adds coarse capacitance, so the integral gives back its step.
  // Both gears share one datapath. The fixed steps are small multiples of gain_scale that replace the
  // scaled error ahead of the shifts. The proportional term is formed in quarters, which holds the
  // tracking gear's 1.25 half-code step exactly; its floor towards zero becomes the 3 that a negative
  // error adds below the integral unit.
  logic [3:0]               ki, kp;
  logic signed [SCALED-1:0] error_integral, error_proportional;
  logic signed [11:0]       error_sign_1, error_sign_5;
  logic signed [SCALED+1:0] error_quarters;
  logic signed [31:0]       shifted_integral;
  logic signed [33:0]       shifted_proportional;
  logic signed [28:0]       term_integral, term_falling, term_held;
  logic signed [30:0]       term_proportional;
  logic                     overflow, overflow_held;

  assign ki = gear_next ? ki_t : ki_a;
  assign kp = gear_next ? kp_t : kp_a;

  assign error_sign_1 = negative ? scale_1_minus : scale_1;
  assign error_sign_5 = negative ? scale_5_minus : scale_5;

  always_comb begin
    if (bang)
      error_integral = SCALED'(negative ? scale_3_minus : scale_3);
    else if (limited)
      error_integral = SCALED'(error_sign_5);
    else
      error_integral = scaled;
    if (bang)
      error_proportional = SCALED'(gear_next ? error_sign_5 : error_sign_1);
    else if (limited)
      error_proportional = SCALED'(error_sign_5);
    else
      error_proportional = scaled;
    error_quarters = bang && gear_next ? (SCALED + 2)'(error_proportional) : {error_proportional, 2'b00};
  end

  assign shifted_integral     = 32'(error_integral) <<< ki;
  assign shifted_proportional = 34'(error_quarters) <<< kp;
  assign term_integral        = shifted_integral[28:0];
  assign term_proportional    = shifted_proportional[30:0];
  assign term_falling         = 29'(error_sign_1) <<< ki_a;
  assign term_held            = falling_step ? term_falling : term_integral;

  // Both terms take the sign of the error. A term beyond these widths therefore saturates both sums
  // whatever the rest, and the sums need not carry it.
  assign overflow      = shifted_integral[31:28] != {4{shifted_integral[28]}} ||
                         shifted_proportional[33:30] != {4{shifted_proportional[30]}};
  assign overflow_held = !falling_step && shifted_integral[31:28] != {4{shifted_integral[28]}};

  // SUMS AND SATURATION
  // The word sum includes the dither. Its top bits are the dithered bank word and the next five bits
  // the new accumulator, so the sigma-delta adds no carry of its own.
  logic [TOP-1:0]           integral;
  logic [12:0]              word;                      // fine word with five fraction bits
  logic [22:0]              hop_add, hop_take;
  logic signed [32:0]       word_total;
  logic signed [29:0]       integral_total;
  logic signed [24:FRAC-5]  word_units;                // bits below the fraction dropped
  logic signed [23:0]       integral_units;
  logic                     word_low, word_high, integral_low, integral_high;
  logic [TOP-1:0]           integral_next;
  logic [12:0]              word_next;
  logic [7:0]               bank_next;
  logic [4:0]               dither_after;

  assign hop_take = hop_up ? 23'({hop_step, 8'd0}) : '0;
  assign hop_add  = hop_down && !hop_up ? 23'({hop_step, 8'd0}) : '0;

  // In units of 1/256 and 1/64 of the integral. The low ones floor the terms together.
  assign word_total     = 33'({integral, 8'hff}) + 33'({hop_add, 8'd0}) - 33'({hop_take, 8'd0})
                          + 33'({dither, 15'd0}) - (33'(term_integral) <<< 2) - 33'(term_proportional)
                          - 33'({negative, negative});
  assign integral_total = 30'({integral, 6'h3f}) + 30'({hop_add, 6'd0}) - 30'({hop_take, 6'd0})
                          - 30'(term_held);

  assign word_units     = (25 - FRAC + 5)'(word_total >>> (FRAC + 3));
  assign integral_units = 24'(integral_total >>> 6);
  assign word_low       = overflow ? !negative : word_units[24];
  assign word_high      = overflow ? negative : !word_units[24] && word_units[23:TOP] != '0;
  assign integral_low   = overflow_held ? !negative : integral_units[23];
  assign integral_high  = overflow_held ? negative : !integral_units[23] && integral_units[22:TOP] != '0;

  logic [TOP-1:0] integral_value;
  logic [12:0]    word_value;
  logic [7:0]     bank_value;
  logic [4:0]     dither_value;

  assign integral_value = integral_units[TOP-1:0];
  assign word_value     = word_units[TOP-1:FRAC-5];
  assign bank_value     = word_units[TOP-1:FRAC];
  assign dither_value   = word_units[FRAC-1:FRAC-5];

  always_comb
    if (integral_low)
      integral_next = '0;
    else if (integral_high)
      integral_next = '1;
    else
      integral_next = integral_value;

  always_comb
    if (word_low) begin
      word_next    = '0;
      bank_next    = '0;
      dither_after = dither;
    end else if (word_high) begin
      word_next    = '1;
      bank_next    = '1;
      dither_after = dither - 5'd1;
    end else begin
      word_next    = word_value;
      bank_next    = bank_value;
      dither_after = dither_value;
    end

  // NEXT WORDS
  logic [12:0] word_load;
  logic [4:0]  coarse_load;

  always_comb
    if (!enable) begin
      word_load   = {fine_preset, 5'd0};
      coarse_load = coarse_preset;
      bank_fine   = fine_preset;
      dither_next = dither;
    end else if (hold || reacquire) begin
      word_load   = word;
      coarse_load = coarse;
      bank_fine   = fine;
      dither_next = dither;
    end else begin
      word_load   = word_next;
      coarse_load = coarse + (hop_up ? 5'd1 : '0) - (hop_down ? 5'd1 : '0);
      bank_fine   = bank_next;
      dither_next = dither_after;
    end

  assign coarse_next = coarse_load;

  // STATE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      running     <= 1'b0;
      base_error  <= '0;
      up_low      <= '0;
      up_high     <= '0;
      down_low    <= '0;
      down_high   <= '0;
      error_q     <= '0;
      error_last_size <= '0;
      gear        <= 1'b0;
      count       <= '0;
      window      <= '0;
      integral    <= {8'd128, FRAC'(0)};
      word        <= {8'd128, 5'd0};
      coarse      <= 5'd16;
    end else begin
      if (!enable || hold || reacquire) begin
        running     <= 1'b0;
        base_error  <= -ERROR'({target_code, 1'b1});
        gear        <= 1'b0;
        count       <= '0;
        window      <= acquire_cycles;
        error_q     <= '0;
        error_last_size <= '0;
      end else begin
        running     <= 1'b1;
        base_error  <= base_error_next;
        up_low      <= $signed(x + {3'd0, span});
        up_high     <= $signed(x);
        down_low    <= $signed(x - {3'd0, span});
        down_high   <= $signed(x - {2'd0, span, 1'b0});
        error_q     <= e2_next;
        error_last_size <= error_size;
        gear        <= gear_next && !hop;
        count       <= hop ? '0 : (count == 8'hff) ? count : count + 8'd1;
        window      <= hop ? hop_window : window;
        integral    <= integral_next;
      end
      if (!enable)
        integral <= {fine_preset, FRAC'(0)};
      word   <= word_load;
      coarse <= coarse_load;
    end

  assign fine     = word[12:5];
  assign fraction = word[4:0];

  // HELD WORD AND HOP LEVEL
  logic [8:0] rounded;

  assign rounded   = {1'b0, integral[TOP-1:FRAC]} + {8'd0, integral[FRAC-1]};
  assign fine_held = rounded[8] ? 8'hff : rounded[7:0];
  assign level     = integral[TOP-1:FRAC-4];

endmodule
