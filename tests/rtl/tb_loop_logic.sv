`timescale 1ns/1ps
// Self-checking bench of loop_filter and sigma_delta.
module tb_loop_logic;

  localparam int FRAC = 12;

  logic       clk = 0, rst_n = 0, enable = 0;
  logic       tdc_pol = 0;
  logic [4:0] tdc_code = 0;
  logic [4:0] span = 20, smallest = 0, target = 10;
  logic [7:0] fine_preset = 128;
  logic [4:0] coarse_preset = 5'd17;
  logic [3:0] kp_acquire = 11, ki_acquire = 6, kp_track = 9, ki_track = 3;
  logic [7:0] acquire_cycles = 255;
  logic [7:0] fine, fine_out;
  logic [4:0] fraction, coarse;
  logic       gear;
  logic signed [15:0] error;

  loop_filter #(.FRAC(FRAC)) dut (
    .*, .hold(1'b0), .reacquire(1'b0), .gain_scale(8'd64), .hop_up(1'b0), .hop_down(1'b0), .hop_step(12'd0),
    .hop_window(8'd0), .dither(5'd0), .bank_fine(), .dither_next(), .coarse_next(), .fine_held(), .level()
  );
  sigma_delta dither (.clk, .rst_n, .fine_in(fine), .fraction, .fine_out);

  always #10 clk = ~clk;

  `include "check.svh"

  int unknown = 0;

  // UNKNOWN OUTPUTS AFTER RESET
  always @(negedge clk)
    if (rst_n && ^{fine, fraction, coarse, gear, error, fine_out} === 1'bx) begin
      unknown++;
      $display("FAIL %0t unknown output", $time);
    end

  task automatic tdc_word(input int x);
    tdc_pol  = (x >= span);
    tdc_code = 5'(tdc_pol ? x - span : x);
  endtask

  task automatic tick();
    @(posedge clk);
    #1;
  endtask

  // The loop filter uses the word registered at the edge before, so the first update uses x.
  task automatic restart(input logic [7:0] preset, input int x);
    enable      = 0;
    fine_preset = preset;
    tdc_word(x);
    tick();
    tick();
    enable = 1;
    tick();
  endtask

  int theta, x_prev, delta, start, stop, word;
  int xs[$];

  initial begin
    // RESET AND PRESETS
    repeat (3) @(posedge clk);
    #1 rst_n = 1;
    @(posedge clk) #1;
    check(fine == 128 && fraction == 0 && coarse == 17 && gear == 0 && error == 0, "preset words");
    check(fine_out == 128, "dither output at preset");

    // UNWRAP ACROSS BOTH POLARITIES AND THE PERIOD WRAP
    xs = '{10, 15, 19, 22, 39, 1, 5, 38, 30, 21, 19, 3, 37};
    restart(128, xs[0]);
    check(error == 2 * xs[0] - 21, "first cycle takes x as it is");
    theta = xs[0];
    x_prev = xs[0];
    foreach (xs[i]) begin
      if (i == 0) continue;
      delta = xs[i] - x_prev;
      if (delta >= 20) delta -= 40;
      else if (delta < -20) delta += 40;
      theta += delta;
      x_prev = xs[i];
      tdc_word(xs[i]);
      tick();
      tick();
      check(error == 2 * theta - 21, $sformatf("unwrap x=%0d theta=%0d error=%0d", xs[i], theta, error));
    end

    // OFFSET TDC
    // Codes 4 to 23 in each polarity: a target 10 codes above the smallest is the 14/15 boundary, and the
    // unwrap runs on across both polarity boundaries.
    smallest = 4;
    restart(128, 14);
    check(error == -1, $sformatf("code 14 with smallest 4, error %0d", error));
    restart(128, 15);
    check(error == 1, $sformatf("code 15 with smallest 4, error %0d", error));
    xs = '{14, 23, 24, 30, 43, 4, 10};
    restart(128, xs[0]);
    theta = xs[0];
    x_prev = xs[0];
    foreach (xs[i]) begin
      if (i == 0) continue;
      delta = xs[i] - x_prev;
      if (delta >= 20) delta -= 40;
      else if (delta < -20) delta += 40;
      theta += delta;
      x_prev = xs[i];
      tdc_word(xs[i]);
      tick();
      tick();
      check(error == 2 * theta - 29, $sformatf("unwrap from smallest 4, x=%0d theta=%0d error=%0d", xs[i], theta, error));
    end
    smallest = 0;

    // SIGN AND SIZE OF THE ACQUISITION STEP
    // x = 12 is 1.5 codes late: e2 = 3, word = 128 - 3 * 2^-6 - 3 * 2^-1 LSB.
    restart(128, 12);
    word = (128 << FRAC) - (3 << 6) - (3 << 11);
    check(error == 3, "late error");
    check({fine, fraction} == word >> (FRAC - 5), $sformatf("late word %0d.%0d", fine, fraction));
    check(fine < 128, "late oscillator lowers the fine word");
    restart(128, 8);
    word = (128 << FRAC) + (5 << 6) + (5 << 11);
    check(error == -5, "early error");
    check({fine, fraction} == word >> (FRAC - 5), $sformatf("early word %0d.%0d", fine, fraction));
    check(fine > 128, "early oscillator raises the fine word");

    // GEAR SHIFT
    // A crossing before the least count keeps the gear, the first one after it shifts with no transfer.
    acquire_cycles = 8;
    restart(128, 11);
    repeat (3) tick();
    tdc_word(10);
    repeat (2) tick();
    check(gear == 0 && error == -1, "no shift at a crossing before the least count");
    tdc_word(11);
    repeat (4) tick();
    check(gear == 0 && error == 1, "no shift without a crossing");
    tdc_word(10);
    tick();
    start = dut.integral;
    tick();
    stop = dut.integral;
    check(gear == 1 && error == -1, "shift at the first crossing after the least count");
    check(stop - start == (3 << 3), $sformatf("integrator step at the shift %0d", stop - start));
    check({fine, fraction} == (stop + (5 << 7)) >> (FRAC - 5), "tracking word at the shift");

    // TRACKING GAINS AND THE HALF-CODE STEPS
    tdc_word(13);
    tick();
    start = dut.integral;
    tick();
    stop = dut.integral;
    check(error == 5 && stop - start == -(5 << 3), $sformatf("tracking integral step %0d", stop - start));
    check({fine, fraction} == (stop - (5 << 9)) >> (FRAC - 5), "tracking proportional step");
    tdc_word(11);
    tick();
    start = dut.integral;
    tick();
    stop = dut.integral;
    check(error == 1 && stop - start == -(3 << 3), $sformatf("half-code integral step %0d", stop - start));
    check({fine, fraction} == (stop - (5 << 7)) >> (FRAC - 5), "half-code proportional step");

    // TRACKING LIMIT
    // x = 18 and x = 3 are 7.5 codes from the target, and the steps stop at those of five half codes.
    tdc_word(18);
    tick();
    start = dut.integral;
    tick();
    stop = dut.integral;
    check(error == 15 && stop - start == -(5 << 3), $sformatf("limited integral step %0d, late", stop - start));
    check({fine, fraction} == (stop - (5 << 9)) >> (FRAC - 5), "limited proportional step, late");
    tdc_word(3);
    tick();
    start = dut.integral;
    tick();
    stop = dut.integral;
    check(error == -15 && stop - start == (5 << 3), $sformatf("limited integral step %0d, early", stop - start));
    check({fine, fraction} == (stop + (5 << 9)) >> (FRAC - 5), "limited proportional step, early");
    acquire_cycles = 255;
    restart(128, 18);
    word = (128 << FRAC) - (15 << 6) - (15 << 11);
    check(gear == 0 && error == 15 && {fine, fraction} == word >> (FRAC - 5), "no limit in the acquisition gear");

    // SATURATION
    restart(255, 0);
    repeat (6) tick();
    check(fine == 255 && fraction == 31 && fine_out == 255, "saturates at 255");
    restart(0, 35);
    repeat (6) tick();
    check(fine == 0 && fraction == 0 && fine_out == 0, "saturates at 0");

    // DITHER MEAN
    // Hold the filter in preset and force a fraction to check the modulator over one full period.
    enable = 0;
    fine_preset = 100;
    @(posedge clk);
    force dut.word = {8'd100, 5'd11};
    #1;
    start = 0;
    repeat (32) begin
      @(negedge clk);
      start += fine_out;
      check(fine_out == 100 || fine_out == 101, "dither stays within one LSB");
    end
    check(start == 32 * 100 + 11, $sformatf("dither mean %0d", start));
    force dut.word = {8'd255, 5'd31};
    repeat (3) @(negedge clk);
    check(fine_out == 255, "dither saturates at 255");
    release dut.word;

    closed_loop();

    check(unknown == 0, "no unknown output after reset");
    $display("%0d passed, %0d failed", passed, failed);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

  // CLOSED LOOP ON A PHASE MODEL
  // The TDC quantises the phase at each edge, the word reaches the loop one edge later, and the dithered
  // fine word steers the frequency over the next cycle. 180 kHz a fine LSB is 0.144 codes a cycle.
  task automatic closed_loop();
    real phase, gain, centre;
    int  held, late;

    gain = 0.144;
    centre = 128.3;
    phase = 14.5;
    acquire_cycles = 32;
    restart(128, 14);
    held = 0;
    for (int n = 0; n < 200; n++) begin
      @(posedge clk);
      #1;
      late = $rtoi($floor(phase));
      tdc_word(((late % 40) + 40) % 40);
      phase += gain * (fine_out - centre);
      if (n > 20 && dut.pol_q == 0 && (dut.code_q == 10 || dut.code_q == 11)) held++;
      else held = 0;
    end
    check(gear == 1, "closed loop reached the tracking gear");
    check(held >= 100, $sformatf("closed loop held %0d cycles", held));
  endtask

endmodule
