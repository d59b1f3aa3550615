`timescale 1ns/1ps
// Random comparison of loop_filter with a behavioural model of its equations.
module tb_loop_filter_random;

  localparam int FRAC = 12;
  localparam int TOP = 8 + FRAC;
  localparam longint INTEGRAL_MAX = (64'd1 << TOP) - 1;

  logic        clk = 0, rst_n = 0;
  logic        enable = 0, hold = 0, reacquire = 0;
  logic        tdc_pol = 0;
  logic [4:0]  tdc_code = 0;
  logic [4:0]  span = 20, smallest = 0, target = 10;
  logic [7:0]  fine_preset = 128;
  logic [4:0]  coarse_preset = 16;
  logic [3:0]  kp_acquire = 11, ki_acquire = 6, kp_track = 9, ki_track = 3;
  logic [7:0]  acquire_cycles = 64, gain_scale = 64;
  logic        hop_up = 0, hop_down = 0;
  logic [11:0] hop_step = 0;
  logic [7:0]  hop_window = 0;
  logic [4:0]  dither = 0;
  logic [7:0]  fine, bank_fine, fine_held;
  logic [4:0]  fraction, coarse, dither_next, coarse_next;
  logic        gear;
  logic signed [15:0] error;
  logic [11:0] level;

  loop_filter #(.FRAC(FRAC)) dut (.*);

  always #10 clk = ~clk;

  `include "check.svh"

  // MODEL STATE
  bit          model_pol;
  int          model_code;
  bit          model_running;
  int          model_base;
  int          model_x_last;
  int          model_error, model_error_last;
  bit          model_gear;
  int          model_count, model_window;
  longint      model_integral;
  int          model_word;
  int          model_coarse;

  // MODEL OUTPUTS BEFORE THE EDGE
  int          expect_bank, expect_dither, expect_coarse;
  bit          stopped, next_running, next_gear;
  int          next_base, next_x, next_error;
  int          next_count, next_window;
  longint      next_integral;
  int          next_word, next_coarse;

  // Cases met, so that the run shows it reached each of them.
  int          cases_bang[2], cases_limit, cases_falling, cases_linear[2], cases_wrap[2];
  int          cases_base_limit, cases_word_low, cases_word_high, cases_integral_low, cases_integral_high;
  int          cases_wide, cases_quarter, cycles_compared;

  function automatic int limit_shift(input int shift);
    return shift > 12 ? 12 : shift;
  endfunction

  // One reference cycle of the equations, from the model state and the present inputs.
  task automatic model_step();
    int     x, moved, e2, target_code, sign, ki, kp, scale, period;
    bit     wrap_down, wrap_up, bang, beyond, falling, crossing, falling_step, negative;
    longint held, hop_row, dither_row, scaled, integral_term, word_term, proportional_term, word_total;
    longint integral_total, word_units, integral_units;
    int     word_next, bank_next, dither_after;

    stopped = !enable || hold || reacquire;
    scale = gain_scale;
    period = span;

    // Unwrap
    x = model_code + (model_pol ? period : 0);
    wrap_down = model_running && x - model_x_last >= period;
    wrap_up = model_running && !wrap_down && x - model_x_last < -period;
    moved = model_base + (wrap_down ? -4 * period : wrap_up ? 4 * period : 0);
    e2 = moved + 2 * x;
    negative = e2 < 0;
    sign = negative ? -1 : 1;
    scaled = longint'(scale) * e2;

    // Gear
    falling = model_running && (model_error < 0 ? -model_error : model_error) <
              (model_error_last < 0 ? -model_error_last : model_error_last);
    crossing = model_running && (negative != (model_error < 0));
    next_gear = model_gear || (crossing && model_count >= model_window);
    bang = e2 == 1 || e2 == -1;
    beyond = e2 > 5 || e2 < -5;
    falling_step = !next_gear && falling;
    ki = limit_shift(next_gear ? ki_track : ki_acquire);
    kp = limit_shift(next_gear ? kp_track : kp_acquire);

    // Integral and proportional terms
    if (bang) begin
      integral_term = (3 * sign * longint'(scale)) << ki;
      word_term = integral_term;
      if (next_gear) begin
        proportional_term = sign * ((longint'(scale) << kp) + ((longint'(scale) << kp) >> 2));
        if (kp < 2 && (scale << kp) % 4 != 0) cases_quarter++;
      end else
        proportional_term = (sign * longint'(scale)) << kp;
      cases_bang[next_gear]++;
    end else if (next_gear && beyond) begin
      integral_term = (5 * sign * longint'(scale)) << ki;
      word_term = integral_term;
      proportional_term = (5 * sign * longint'(scale)) << kp;
      cases_limit++;
    end else begin
      word_term = scaled << ki;
      proportional_term = scaled << kp;
      integral_term = falling_step ? (sign * longint'(scale)) << ki : word_term;
      if (falling_step) cases_falling++;
      else cases_linear[next_gear]++;
    end

    // Sums in 1/64 of an integral unit
    held = model_integral << 6;
    hop_row = hop_up ? -(longint'(hop_step) << 14) : hop_down ? longint'(hop_step) << 14 : 0;
    dither_row = longint'(dither) << 13;
    word_total = held + hop_row + 63 + dither_row - (word_term + proportional_term);
    integral_total = held + hop_row + 63 - integral_term;
    if (word_total != longint'($signed(word_total[31:0])) ||
        integral_total != longint'($signed(integral_total[31:0]))) cases_wide++;
    word_units = word_total >>> 6;
    integral_units = integral_total >>> 6;

    // Saturation
    if (integral_units < 0) begin
      next_integral = 0;
      cases_integral_low++;
    end else if (integral_units > INTEGRAL_MAX) begin
      next_integral = INTEGRAL_MAX;
      cases_integral_high++;
    end else
      next_integral = integral_units;

    if (word_units < 0) begin
      word_next = 0;
      bank_next = 0;
      dither_after = dither;
      cases_word_low++;
    end else if (word_units > INTEGRAL_MAX) begin
      word_next = 8191;
      bank_next = 255;
      dither_after = (dither + 31) % 32;
      cases_word_high++;
    end else begin
      word_next = int'(word_units >> (FRAC - 5));
      bank_next = int'(word_units >> FRAC);
      dither_after = int'(word_units >> (FRAC - 5)) % 32;
    end

    // Next words
    if (!enable) begin
      next_word = fine_preset << 5;
      next_coarse = coarse_preset;
      expect_bank = fine_preset;
      expect_dither = dither;
    end else if (hold || reacquire) begin
      next_word = model_word;
      next_coarse = model_coarse;
      expect_bank = model_word >> 5;
      expect_dither = dither;
    end else begin
      next_word = word_next;
      next_coarse = (model_coarse + hop_up - hop_down + 32) % 32;
      expect_bank = bank_next;
      expect_dither = dither_after;
    end
    expect_coarse = next_coarse;

    // Next state
    target_code = (target + smallest) % 32;
    if (stopped) begin
      next_running = 0;
      next_base = -(2 * target_code + 1);
      next_x = model_x_last;
      next_gear = 0;
      next_count = 0;
      next_window = acquire_cycles;
      next_error = 0;
    end else begin
      next_running = 1;
      next_base = moved > 1023 ? 1023 : moved < -1023 ? -1023 : moved;
      if (moved != next_base) cases_base_limit++;
      if (wrap_down) cases_wrap[0]++;
      if (wrap_up) cases_wrap[1]++;
      next_x = x;
      next_error = int'($signed(16'(e2)));
      next_gear = next_gear && !(hop_up || hop_down);
      next_count = (hop_up || hop_down) ? 0 : model_count == 255 ? 255 : model_count + 1;
      next_window = (hop_up || hop_down) ? hop_window : model_window;
    end
    if (!enable)
      next_integral = longint'(fine_preset) << FRAC;
    else if (stopped)
      next_integral = model_integral;
  endtask

  task automatic model_update();
    model_error_last = stopped ? 0 : model_error;
    model_running = next_running;
    model_base = next_base;
    model_x_last = next_x;
    model_error = next_error;
    model_gear = next_gear;
    model_count = next_count;
    model_window = next_window;
    model_integral = next_integral;
    model_word = next_word;
    model_coarse = next_coarse;
    model_pol = tdc_pol;
    model_code = tdc_code;
  endtask

  // STIMULUS
  // The span, gains, scale and target change only while the loop is stopped, as in the controller.
  // A run either hovers near the target, where the half-code, falling and limited steps happen, or
  // walks the phase off through many wraps until the base and the sums saturate. Some walks take the
  // largest acquisition gains, where the sums pass 32 bits; the filter before the shared datapath
  // wrapped its sums there.
  int  stop_cycles, run_cycles, stop_kind, walk, phase, seed;
  bit  near, steep;

  task automatic new_parameters();
    span = $urandom_range(31, 1);
    if ($urandom_range(15, 0) == 0) span = $urandom_range(3, 0);
    smallest = $urandom_range(31, 0) < 24 ? 5'($urandom_range(4, 0)) : 5'($urandom);
    target = 5'($urandom);
    {kp_acquire, ki_acquire, kp_track, ki_track} = $urandom;
    gain_scale = $urandom_range(7, 0) == 0 ? 8'($urandom_range(3, 0)) : 8'($urandom);
    acquire_cycles = $urandom_range(3, 0) == 0 ? 8'($urandom) : 8'($urandom_range(40, 0));
    fine_preset = $urandom;
    coarse_preset = $urandom;
    if (steep) begin
      kp_acquire = 4'($urandom_range(15, 12));
      ki_acquire = 4'($urandom_range(15, 12));
      gain_scale = 8'($urandom_range(255, 200));
      acquire_cycles = 255;
    end
  endtask

  task automatic new_word();
    int x, period;
    period = span;
    if (near) phase += $urandom_range(4, 0) - 2;
    else phase += walk + $urandom_range(2, 0) - 1;
    if ($urandom_range(63, 0) == 0) phase = $urandom_range(200, 0);
    if (period == 0) x = 0;
    else x = ((phase % (2 * period)) + 2 * period) % (2 * period);
    tdc_pol = x >= period;
    tdc_code = 5'(tdc_pol ? x - period : x);
    if ($urandom_range(255, 0) == 0) {tdc_pol, tdc_code} = $urandom;
  endtask

  task automatic drive();
    if (stop_cycles == 0 && run_cycles == 0) begin
      stop_cycles = $urandom_range(3, 1);
      run_cycles = $urandom_range(3, 0) == 0 ? $urandom_range(3000, 300) : $urandom_range(300, 2);
      stop_kind = $urandom_range(3, 0);
      steep = $urandom_range(11, 0) == 0;
      near = !steep && $urandom_range(2, 0) != 0;
      walk = steep ? ($urandom_range(1, 0) ? 3 : -3) : $urandom_range(6, 0) - 3;
    end
    if (stop_cycles > 0) begin
      case (stop_kind)
        0, 1: {enable, hold, reacquire} = 3'b000;
        2: {enable, hold, reacquire} = 3'b110;
        3: {enable, hold, reacquire} = 3'b101;
      endcase
      new_parameters();
      phase = target + smallest + $urandom_range(6, 0) - 3;
      stop_cycles--;
    end else begin
      {enable, hold, reacquire} = 3'b100;
      run_cycles--;
    end
    new_word();
    hop_up = $urandom_range(63, 0) == 0;
    hop_down = $urandom_range(63, 0) == 1 || (hop_up && $urandom_range(7, 0) == 0);
    hop_step = $urandom_range(3, 0) == 0 ? 12'($urandom) : 12'($urandom_range(300, 0));
    hop_window = $urandom_range(40, 0);
    dither = $urandom;
  endtask

  function automatic string state_text();
    return $sformatf("pol %0d code %0d span %0d gs %0d gains %0d/%0d %0d/%0d base %0d gear %0d",
                     model_pol, model_code, span, gain_scale, ki_acquire, kp_acquire, ki_track, kp_track,
                     model_base, model_gear);
  endfunction

  int cycles, misses;

  initial begin
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 1000000;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    void'($urandom(seed));

    // RESET
    model_running = 0; model_base = 0; model_x_last = 0; model_error = 0; model_error_last = 0;
    model_gear = 0; model_count = 0; model_window = 0; model_integral = 128 << FRAC;
    model_word = 128 << 5; model_coarse = 16; model_pol = 0; model_code = 0;
    repeat (2) @(posedge clk);
    #1 rst_n = 1;

    // RANDOM CYCLES
    for (int n = 0; n < cycles; n++) begin
      drive();
      #8;
      model_step();
      if (bank_fine !== 8'(expect_bank) || dither_next !== 5'(expect_dither) ||
          coarse_next !== 5'(expect_coarse)) begin
        misses++;
        if (misses <= 10)
          $display("FAIL cycle %0d next words %0d/%0d/%0d, model %0d/%0d/%0d; %s", n, bank_fine, dither_next,
                   coarse_next, expect_bank, expect_dither, expect_coarse, state_text());
      end
      @(posedge clk);
      model_update();
      #1;
      if (dut.integral !== TOP'(model_integral) || {fine, fraction} !== 13'(model_word) ||
          coarse !== 5'(model_coarse) || gear !== model_gear || error !== 16'(model_error)) begin
        misses++;
        if (misses <= 10)
          $display("FAIL cycle %0d integral %0d word %0d coarse %0d gear %0d error %0d, model %0d %0d %0d %0d %0d",
                   n, dut.integral, {fine, fraction}, coarse, gear, error, model_integral, model_word,
                   model_coarse, model_gear, model_error);
      end
      cycles_compared++;
    end

    $display("cycles %0d, misses %0d", cycles_compared, misses);
    $display("half-code steps %0d acquisition, %0d tracking; limited %0d; falling %0d; linear %0d/%0d",
             cases_bang[0], cases_bang[1], cases_limit, cases_falling, cases_linear[0], cases_linear[1]);
    $display("wraps %0d down, %0d up; base limited %0d", cases_wrap[0], cases_wrap[1], cases_base_limit);
    $display("word saturated %0d low, %0d high; integral saturated %0d low, %0d high", cases_word_low,
             cases_word_high, cases_integral_low, cases_integral_high);
    $display("sums beyond 32 bits %0d; quarter steps below the LSB %0d", cases_wide, cases_quarter);
    check(misses == 0, "filter equals its equations");
    check(cycles_compared == cycles && cycles >= 1000, "every cycle compared");
    check(cases_bang[0] > 0 && cases_bang[1] > 0 && cases_limit > 0 && cases_falling > 0, "fixed steps reached");
    check(cases_wrap[0] > 0 && cases_wrap[1] > 0 && cases_base_limit > 0, "wraps and the base limit reached");
    check(cases_word_low > 0 && cases_word_high > 0 && cases_integral_low > 0 && cases_integral_high > 0,
          "saturation reached");
    check(cases_wide > 0 && cases_quarter > 0, "sums beyond 32 bits and quarter steps reached");
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
