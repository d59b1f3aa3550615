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
  localparam int W = 32;                               // sums in 1/64 of an integral unit
  localparam logic signed [16:0] BASE_MAX = 17'sd1023;
  localparam logic [3:0] SHIFT_MAX = 4'd12;
  localparam int FALLING_ERROR = 1;                    // integral's error while the error falls, half codes
  localparam int BANG_ACQUIRE = 3;                     // half-code integral step over the linear one
  localparam int TRACK_LIMIT = 5;                      // largest error of the tracking gear, half codes

  // ARITHMETIC
  // The loop has one reference cycle from the TDC register to the bank register, which the slow corner
  // cannot meet with ripple carries. The sums are therefore built as carry-save trees that end in one
  // parallel-prefix adder.
  function automatic logic [2*W-1:0] compress(input logic [W-1:0] a, b, c);
    return {((a & b) | (a & c) | (b & c)) << 1, a ^ b ^ c};
  endfunction

  function automatic logic [W-1:0] prefix_add(input logic [W-1:0] a, b);
    logic [W-1:0] carry_generate, carry_propagate;
    carry_generate  = a & b;
    carry_propagate = a ^ b;
    for (int distance = 1; distance < W; distance = distance * 2) begin
      carry_generate  = carry_generate | (carry_propagate & (carry_generate << distance));
      carry_propagate = carry_propagate & (carry_propagate << distance);
    end
    return a ^ b ^ (carry_generate << 1);
  endfunction

  // Shifts by a register are built from fixed stages, so that synthesis does not share one shifter
  // between the gears behind the late gear select.
  function automatic logic [W-1:0] shift_left(input logic [W-1:0] value, input logic [4:0] amount);
    logic [W-1:0] result;
    result = value;
    for (int stage = 0; stage < 5; stage++)
      if (amount[stage])
        result = result << (1 << stage);
    return result;
  endfunction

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
  // Registered from the span, the gains and the scale, which change only while the loop is stopped.
  // Shifts above 12 act as 12, which keeps every sum within 32 bits.
  logic [3:0]  ki_a, kp_a, ki_t, kp_t;
  logic [7:0]  span_2, span_4, span_6;
  logic [15:0] step_1, step_2;                        // 2 span gain_scale and twice that
  logic [25:0] code_gain [2];                         // 2 gain_scale (2^ki + 2^kp), each gear
  logic [W-1:0] wrap_gain [2];                        // 4 span gain_scale (2^ki + 2^kp), each gear
  logic [W-1:0] bang_i [2], bang_p [2];               // half-code steps, each gear
  logic [W-1:0] falling_i [2];                        // integral step while the error falls
  logic [W-1:0] limit_i, limit_p;                     // steps of the tracking gear's largest error

  function automatic logic [3:0] limit_shift(input logic [3:0] shift);
    return shift > SHIFT_MAX ? SHIFT_MAX : shift;
  endfunction

  assign ki_a = limit_shift(ki_acquire);
  assign kp_a = limit_shift(kp_acquire);
  assign ki_t = limit_shift(ki_track);
  assign kp_t = limit_shift(kp_track);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      span_2    <= '0;
      span_4    <= '0;
      span_6    <= '0;
      step_1    <= '0;
      step_2    <= '0;
      code_gain[0] <= '0;
      code_gain[1] <= '0;
      wrap_gain[0] <= '0;
      wrap_gain[1] <= '0;
      falling_i[0]    <= '0;
      falling_i[1]    <= '0;
      bang_i[0]    <= '0;
      bang_i[1]    <= '0;
      bang_p[0]    <= '0;
      bang_p[1]    <= '0;
      limit_i      <= '0;
      limit_p      <= '0;
    end else begin
      span_2       <= {2'd0, span, 1'b0};
      span_4       <= {1'b0, span, 2'b0};
      span_6       <= {2'd0, span, 1'b0} + {1'b0, span, 2'b0};
      step_1       <= 16'({span, 1'b0} * gain_scale);
      step_2       <= 16'({span, 2'b0} * gain_scale);
      code_gain[0] <= (26'(gain_scale) << (ki_a + 4'd1)) + (26'(gain_scale) << (kp_a + 4'd1));
      code_gain[1] <= (26'(gain_scale) << (ki_t + 4'd1)) + (26'(gain_scale) << (kp_t + 4'd1));
      wrap_gain[0] <= (W'(step_2) << ki_a) + (W'(step_2) << kp_a);
      wrap_gain[1] <= (W'(step_2) << ki_t) + (W'(step_2) << kp_t);
      falling_i[0]    <= W'(W'(gain_scale) * FALLING_ERROR) << ki_a;
      falling_i[1]    <= W'(W'(gain_scale) * FALLING_ERROR) << ki_t;
      bang_i[0]    <= W'(W'(gain_scale) * BANG_ACQUIRE) << ki_a;
      bang_p[0]    <= W'(gain_scale) << kp_a;
      bang_i[1]    <= (W'(gain_scale) << ki_t) + (W'(gain_scale) << (ki_t + 4'd1));
      bang_p[1]    <= (W'(gain_scale) << kp_t) + ((W'(gain_scale) << kp_t) >> 2);
      limit_i      <= W'(W'(gain_scale) * TRACK_LIMIT) << ki_t;
      limit_p      <= W'(W'(gain_scale) * TRACK_LIMIT) << kp_t;
    end

  // UNWRAP
  // The phase is theta = base + x, x = pol ? code + span : code, and a step of x beyond half a period
  // wraps by a whole one. The error e2 = 2 theta - 2 target - 1 is kept as its base part, e2 = base_error
  // + (pick - 2) 2 span + 2 code, and again scaled by gain_scale, so that only the new code and the pick
  // of wrap and polarity come late. The wrap thresholds of the last x are registered for each polarity.
  // The target is read at the start of each run. A TDC offset hides the codes below the smallest, so the
  // phase counts from the smallest code, which the base subtracts when it starts.
  logic               running;
  logic signed [16:0] base_error, base_error_next;
  logic signed [21:0] base_scaled, base_scaled_next;  // gain_scale base_error
  logic signed [7:0]  up_low, up_high, down_low, down_high;
  logic [4:0]         target_code;
  logic               wrap_down, wrap_up;
  logic [2:0]         pick;
  logic signed [16:0] e2_next;
  logic [7:0]         x;

  assign wrap_down = running && $signed({3'd0, code_q}) >= (pol_q ? up_high : up_low);
  assign wrap_up   = running && $signed({3'd0, code_q}) < (pol_q ? down_high : down_low);
  assign pick      = {2'd0, pol_q} + (wrap_down ? 3'd0 : wrap_up ? 3'd4 : 3'd2);
  assign x         = {3'd0, code_q} + (pol_q ? {3'd0, span} : 8'd0);
  assign target_code = target + smallest;

  // The error of each pick is formed at once, and the pick selects among them, as it does their
  // comparisons with the tracking gear's limit.
  logic signed [16:0] e2_pick [6];
  logic [5:0]         beyond_pick;
  logic               beyond;

  for (genvar j = 0; j < 6; j++) begin : picks
    logic signed [16:0] offset;

    assign offset = j == 0 ? -17'(span_4) : j == 1 ? -17'(span_2) : j == 2 ? '0 : j == 3 ? 17'(span_2) :
                    j == 4 ? 17'(span_4) : 17'(span_6);
    assign e2_pick[j] = base_error + offset + 17'({code_q, 1'b0});
    assign beyond_pick[j] = e2_pick[j] > 17'(TRACK_LIMIT) || e2_pick[j] < -17'(TRACK_LIMIT);
  end

  assign e2_next = e2_pick[pick];
  assign beyond  = beyond_pick[pick];

  // A wrap moves the base by a whole period. The base is limited to 1023 half codes, a phase that only a
  // loop that never locks reaches, and its scaled copy with it.
  logic signed [16:0] base_moved;
  logic signed [21:0] scaled_moved, scaled_limit;

  always_comb begin
    base_moved   = base_error + (wrap_down ? -17'(span_4) : wrap_up ? 17'(span_4) : '0);
    scaled_moved = base_scaled + (wrap_down ? -22'(step_2) : wrap_up ? 22'(step_2) : '0);
    scaled_limit = 22'(BASE_MAX * $signed({1'b0, gain_scale}));
    if (base_moved > BASE_MAX) begin
      base_error_next  = BASE_MAX;
      base_scaled_next = scaled_limit;
    end else if (base_moved < -BASE_MAX) begin
      base_error_next  = -BASE_MAX;
      base_scaled_next = -scaled_limit;
    end else begin
      base_error_next  = base_moved;
      base_scaled_next = scaled_moved;
    end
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
  logic        gear_next, crossing, hop, bang, falling_step;
  logic [7:0]  count, window;
  logic [15:0] error_last;
  logic        falling;

  assign falling = running && ((error[15] ? -error : error) < (error_last[15] ? -error_last : error_last));

  assign hop          = hop_up || hop_down;
  assign crossing     = running && (e2_next[16] != error[15]);
  assign gear_next    = gear || (crossing && count >= window);
  assign bang         = e2_next == 17'sd1 || e2_next == -17'sd1;
  assign falling_step = !gear_next && falling;

  // PI
  // A bit at 1 in the fine bank lowers the frequency, so a late oscillator (e2 > 0) needs a lower word.
  // A hop to the next band up in code adds coarse capacitance, so the integral gives back its step.
  // With s = gain_scale e2, the integral takes floor(s 2^ki / 64) and the word a further s 2^kp / 64;
  // both sums carry 63/64 so that the floor of the integral is exact. Each gear has its own tree, and
  // the half-code error of each gear, a constant, its own adder.
  logic [TOP-1:0]   integral;
  logic [12:0]      word;              // fine word with five fraction bits
  logic [W-1:0]     held, hop_row, dither_row;
  // Every alternative is kept as a net of its own. Otherwise synthesis merges the adders behind the
  // late selects and puts the selects back in front of them.
  (* keep *) logic [W-1:0] word_sum [2][3], integral_sum [2][3];   // gear, then no wrap, down and up
  (* keep *) logic [W-1:0] bang_word [2][2], bang_integral [2][2];  // gear, then sign
  (* keep *) logic [W-1:0] falling_integral [2][2];
  (* keep *) logic [W-1:0] limit_word [2], limit_integral [2];      // sign

  assign held       = W'({integral, 6'd0});
  assign hop_row    = hop_up ? ~W'({hop_step, (FRAC + 2)'(0)}) : hop_down ? W'({hop_step, (FRAC + 2)'(0)}) : '0;
  assign dither_row = W'({dither, (FRAC + 1)'(0)});

  for (genvar g = 0; g < 2; g++) begin : gears
    logic [3:0]   ki, kp;
    logic [W-1:0] base_i, base_p, step_i, step_p, pol_i, pol_p, wrap_i, scale_i;
    logic [W-1:0] code_word [5], code_integral [5];
    logic [W-1:0] constant_word, constant_integral;

    assign ki = g == 0 ? ki_a : ki_t;
    assign kp = g == 0 ? kp_a : kp_t;

    // The pick adds (pol + 2 wrap) 2 span gain_scale to the scaled error. The polarity part is a row of
    // the tree. A wrap adds or takes a whole period, so each tree ends in three adders, one for each wrap,
    // and the wrap selects among them, which keeps the wrap decision out of the tree.
    always_comb begin
      base_i   = ~shift_left(W'(base_scaled), {1'b0, ki});
      base_p   = ~shift_left(W'(base_scaled), {1'b0, kp});
      step_i   = shift_left(W'(step_1), {1'b0, ki});
      step_p   = shift_left(W'(step_1), {1'b0, kp});
      pol_i    = ~(pol_q ? step_i : '0);
      pol_p    = ~(pol_q ? step_p : '0);
      wrap_i   = step_i << 1;
      scale_i  = shift_left(W'(gain_scale), 5'(ki) + 5'd1);
      for (int i = 0; i < 5; i++) begin
        code_word[i]     = ~(code_q[i] ? W'(code_gain[g]) << i : '0);
        code_integral[i] = ~(code_q[i] ? scale_i << i : '0);
      end
      constant_word     = W'(63 + 9) + W'(hop_up);
      constant_integral = W'(63 + 7) + W'(hop_up);
    end

    // WORD TREE
    logic [W-1:0] a [2], b [2], c [2], d [2], e [2], f [2], h [2], j [2], k [2], l [2], n [2];

    always_comb begin
      {a[1], a[0]} = compress(held, hop_row, constant_word);
      {b[1], b[0]} = compress(base_i, base_p, dither_row);
      {c[1], c[0]} = compress(pol_i, pol_p, code_word[0]);
      {d[1], d[0]} = compress(code_word[1], code_word[2], code_word[3]);
      {e[1], e[0]} = compress(a[0], a[1], b[0]);
      {f[1], f[0]} = compress(b[1], c[0], c[1]);
      {h[1], h[0]} = compress(d[0], d[1], code_word[4]);
      {j[1], j[0]} = compress(e[0], e[1], f[0]);
      {k[1], k[0]} = compress(f[1], h[0], h[1]);
      {l[1], l[0]} = compress(j[0], j[1], k[0]);
      {n[1], n[0]} = compress(l[0], l[1], k[1]);
    end

    logic [W-1:0] down [2], up [2];

    always_comb begin
      {down[1], down[0]} = compress(n[0], n[1], wrap_gain[g]);
      {up[1], up[0]}     = compress(n[0], n[1], ~wrap_gain[g]);
    end

    assign word_sum[g][0] = prefix_add(n[0], n[1]);
    assign word_sum[g][1] = prefix_add(down[0], down[1]);
    assign word_sum[g][2] = prefix_add(up[0], up[1] | W'(1));

    // INTEGRAL TREE
    logic [W-1:0] ia [2], ib [2], ic [2], id [2], ie [2], if_ [2], ig [2], ih [2];

    always_comb begin
      {ia[1], ia[0]} = compress(held, hop_row, constant_integral);
      {ib[1], ib[0]} = compress(base_i, pol_i, code_integral[0]);
      {ic[1], ic[0]} = compress(code_integral[1], code_integral[2], code_integral[3]);
      {id[1], id[0]} = compress(ia[0], ia[1], ib[0]);
      {ie[1], ie[0]} = compress(ib[1], ic[0], ic[1]);
      {if_[1], if_[0]} = compress(id[0], id[1], ie[0]);
      {ig[1], ig[0]} = compress(if_[0], if_[1], ie[1]);
      {ih[1], ih[0]} = compress(ig[0], ig[1], code_integral[4]);
    end

    logic [W-1:0] integral_down [2], integral_up [2];

    always_comb begin
      {integral_down[1], integral_down[0]} = compress(ih[0], ih[1], wrap_i);
      {integral_up[1], integral_up[0]}     = compress(ih[0], ih[1], ~wrap_i);
    end

    assign integral_sum[g][0] = prefix_add(ih[0], ih[1]);
    assign integral_sum[g][1] = prefix_add(integral_down[0], integral_down[1]);
    assign integral_sum[g][2] = prefix_add(integral_up[0], integral_up[1] | W'(1));
  end

  // A half-code error of either sign moves both sums by a constant.
  logic [W-1:0] bang_base;

  assign bang_base = held + hop_row + W'(63) + W'(hop_up);

  for (genvar g = 0; g < 2; g++) begin : bangs
    assign bang_integral[g][0] = bang_base - bang_i[g];
    assign bang_integral[g][1] = bang_base + bang_i[g];
    assign bang_word[g][0]     = bang_base + dither_row - bang_i[g] - bang_p[g];
    assign bang_word[g][1]     = bang_base + dither_row + bang_i[g] + bang_p[g];
    assign falling_integral[g][0] = bang_base - falling_i[g];
    assign falling_integral[g][1] = bang_base + falling_i[g];
  end

  // One wild edge in lock, such as a late reference edge, would move the word by its whole error. In the
  // tracking gear an error beyond the limit therefore takes the limit's steps. A locked loop's own errors
  // stay well inside it, and a loss of lock returns to the acquisition gear, which has no limit.
  assign limit_integral[0] = bang_base - limit_i;
  assign limit_integral[1] = bang_base + limit_i;
  assign limit_word[0]     = bang_base + dither_row - limit_i - limit_p;
  assign limit_word[1]     = bang_base + dither_row + limit_i + limit_p;

  // SELECTION AND SATURATION
  // The word sum includes the dither. Its top bits are the dithered bank word and the next five bits
  // the new accumulator, so the sigma-delta adds no carry of its own.
  logic [W-1:0]   word_total, integral_total;
  logic [W-7:0]   word_units, integral_units;
  logic [1:0]     wrap_pick;
  logic           e2_negative, word_low, word_high, integral_low, integral_high;
  logic [TOP-1:0] integral_next, integral_value;
  logic [12:0]    word_next, word_value;
  logic [7:0]     bank_next, bank_value;
  logic [4:0]     dither_after, dither_value;

  assign e2_negative = e2_next[16];
  assign wrap_pick   = wrap_down ? 2'd1 : wrap_up ? 2'd2 : 2'd0;

  // Both fixed steps are picked ahead of the trees' sums, so that the sums pass one select alone.
  logic         fixed_step;
  logic [W-1:0] fixed_word, fixed_integral;

  assign fixed_step = bang || (gear_next && beyond);

  always_comb
    if (bang) begin
      fixed_word     = bang_word[gear_next][e2_negative];
      fixed_integral = bang_integral[gear_next][e2_negative];
    end else begin
      fixed_word     = limit_word[e2_negative];
      fixed_integral = limit_integral[e2_negative];
    end

  always_comb
    if (fixed_step) begin
      word_total     = fixed_word;
      integral_total = fixed_integral;
    end else begin
      word_total     = word_sum[gear_next][wrap_pick];
      integral_total = falling_step ? falling_integral[gear_next][e2_negative] : integral_sum[gear_next][wrap_pick];
    end

  assign word_units     = (W - 6)'(word_total >> 6);
  assign integral_units = (W - 6)'(integral_total >> 6);
  assign word_low       = word_units[W-7];
  assign word_high      = word_units[W-8:TOP] != '0;
  assign integral_low   = integral_units[W-7];
  assign integral_high  = integral_units[W-8:TOP] != '0;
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
      base_scaled <= '0;
      up_low      <= '0;
      up_high     <= '0;
      down_low    <= '0;
      down_high   <= '0;
      error       <= '0;
      error_last  <= '0;
      gear        <= 1'b0;
      count       <= '0;
      window      <= '0;
      integral    <= {8'd128, FRAC'(0)};
      word        <= {8'd128, 5'd0};
      coarse      <= 5'd16;
    end else begin
      if (!enable || hold || reacquire) begin
        running     <= 1'b0;
        base_error  <= -17'(2 * target_code + 1);
        base_scaled <= -22'($signed({1'b0, gain_scale}) * $signed({11'd0, target_code, 1'b1}));
        gear        <= 1'b0;
        count       <= '0;
        window      <= acquire_cycles;
        error       <= '0;
        error_last  <= '0;
      end else begin
        running     <= 1'b1;
        base_error  <= base_error_next;
        base_scaled <= base_scaled_next;
        up_low      <= $signed(x + {3'd0, span});
        up_high     <= $signed(x);
        down_low    <= $signed(x - {3'd0, span});
        down_high   <= $signed(x - {2'd0, span, 1'b0});
        error       <= e2_next[15:0];
        error_last  <= error;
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
