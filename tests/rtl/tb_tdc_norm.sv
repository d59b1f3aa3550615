`timescale 1ns/1ps
// Self-checking bench of tdc_norm: span acceptance, fine gain, gain scale and band steps.
module tb_tdc_norm;

  logic        clk = 0, rst_n = 1, abort = 0, span_start = 0, gain_start = 0;
  logic        tdc_pol = 0;
  logic [4:0]  tdc_code = 0, span = 20;
  logic [9:0]  count = 128, gain_reference = 295;
  logic        count_valid = 0, has_low = 1, has_high = 1;
  logic signed [15:0] drift_low = 0, drift_mid = 0, drift_high = 0;
  logic        meter_start, meter_done, count_restart, span_done, gain_done, fail, steps_done;
  logic signed [7:0]  meter_center;
  logic signed [15:0] meter_drift;
  logic [7:0]  fine, gain_scale;
  logic [9:0]  ramp_count, fine_gain;
  logic [4:0]  span_found, smallest_found;
  logic [5:0]  codes_seen;
  logic [2:0]  fail_reason;
  logic [11:0] step_up, step_down;

  tdc_norm dut (.*);

  drift_meter meter (
    .clk, .rst_n, .start(meter_start), .cycles(7'd16), .center(meter_center), .span, .tdc_pol, .tdc_code,
    .drift(meter_drift), .done(meter_done)
  );

  always #10 clk = ~clk;

  `include "check.svh"

  // WORD SOURCES
  // A ramp case is a list of codes, pol in bit 5, fed in turn one a cycle. The gain case is a phase
  // that advances by base + slope * (fine - 128) codes a cycle and is read as a TDC word of span 20.
  int   pattern[$];
  int   position;
  bit   phase_mode = 0;
  real  phase, base, slope;

  always @(posedge clk) begin
    #1;
    if (phase_mode) begin
      phase = phase + base + slope * (dut.fine - 128.0);
      phase = phase - 40.0 * $floor(phase / 40.0);
      tdc_pol  = phase >= 20.0;
      tdc_code = 5'($rtoi(tdc_pol ? phase - 20.0 : phase));
    end else if (pattern.size() > 0) begin
      tdc_pol  = pattern[position % pattern.size()] >= 32;
      tdc_code = 5'(pattern[position % pattern.size()] % 32);
      position++;
    end
  end

  task automatic ramp(output int found, output int reason, output int seen);
    position = 0;
    @(negedge clk) span_start = 1;
    @(negedge clk) span_start = 0;
    wait (span_done);
    @(negedge clk);
    found = span_found;
    reason = fail ? fail_reason : 0;
    seen = codes_seen;
  endtask

  // Codes bottom to top in both polarities, in an order that is not monotonic.
  task automatic sweep_from(input int bottom, input int top);
    int size;
    size = top - bottom + 1;
    pattern = {};
    for (int i = 0; i < size; i++) begin
      pattern.push_back(bottom + (i * 7) % size);
      pattern.push_back(32 + bottom + (i * 11) % size);
    end
  endtask

  task automatic sweep(input int top);
    sweep_from(0, top);
  endtask

  // A count arrives every 32 cycles, as from the frequency counter.
  int count_cycles = 0;

  always @(posedge clk) begin
    #1;
    count_cycles = (count_cycles + 1) % 32;
    count_valid = count_cycles == 0;
  end

  initial begin
    #2ms;
    $fatal(1, "tdc_norm bench timed out");
  end

  int found, reason, seen;
  real expected, numerator;

  initial begin
    // A falling reset, so that the clock-gated registers reset with their gates closed
    #1 rst_n = 0;
    repeat (2) @(negedge clk);
    rst_n = 1;

    // SPAN ACCEPTANCE
    sweep(19);
    ramp(found, reason, seen);
    check(found == 20 && reason == 0 && seen == 20, $sformatf("span 20 read %0d reason %0d seen %0d", found, reason, seen));
    check(fine == 128, "fine word back at mid-scale");

    sweep(15);
    ramp(found, reason, seen);
    check(found == 16 && reason == 0, $sformatf("span 16 accepted, read %0d reason %0d", found, reason));
    sweep(24);
    ramp(found, reason, seen);
    check(found == 25 && reason == 0, $sformatf("span 25 accepted, read %0d reason %0d", found, reason));
    sweep(14);
    ramp(found, reason, seen);
    check(found == 15 && reason == 1, $sformatf("span 15 fails range, read %0d reason %0d", found, reason));
    sweep(25);
    ramp(found, reason, seen);
    check(found == 26 && reason == 1, $sformatf("span 26 fails range, read %0d reason %0d", found, reason));

    // LOWEST CODES HIDDEN BY AN OFFSET
    // The span runs from the smallest code seen, and the largest code is held to the timing count of 24.
    sweep_from(3, 22);
    ramp(found, reason, seen);
    check(found == 20 && smallest_found == 3 && reason == 0 && seen == 20,
          $sformatf("codes 3 to 22 read span %0d from %0d, reason %0d seen %0d", found, smallest_found, reason, seen));
    sweep_from(5, 24);
    ramp(found, reason, seen);
    check(found == 20 && smallest_found == 5 && reason == 0,
          $sformatf("codes 5 to 24 read span %0d from %0d, reason %0d", found, smallest_found, reason));
    sweep_from(5, 25);
    ramp(found, reason, seen);
    check(found == 21 && reason == 7,
          $sformatf("largest code 25 fails the timing count, span %0d reason %0d", found, reason));
    sweep_from(4, 28);
    ramp(found, reason, seen);
    check(found == 25 && reason == 7,
          $sformatf("codes 4 to 28 fail the timing count, span %0d reason %0d", found, reason));
    sweep_from(2, 17);
    ramp(found, reason, seen);
    check(found == 16 && smallest_found == 2 && reason == 0,
          $sformatf("codes 2 to 17 read span %0d reason %0d", found, reason));
    sweep_from(3, 17);
    ramp(found, reason, seen);
    check(found == 15 && reason == 1,
          $sformatf("codes 3 to 17 fail range, span %0d reason %0d", found, reason));
    sweep_from(6, 31);
    ramp(found, reason, seen);
    check(found == 26 && reason == 1,
          $sformatf("span 26 past the timing count gives the range reason, reason %0d", reason));

    // Coverage counts over the seen range: 16 of codes 4 to 23 is 80 %, 15 is not.
    pattern = {};
    for (int i = 0; i < 16; i++) pattern.push_back(i < 15 ? 4 + i : 23);
    pattern.push_back(32 + 7);
    ramp(found, reason, seen);
    check(found == 20 && reason == 0 && seen == 16,
          $sformatf("16 of codes 4 to 23 accepted, reason %0d seen %0d", reason, seen));
    pattern = {};
    for (int i = 0; i < 15; i++) pattern.push_back(i < 14 ? 4 + i : 23);
    pattern.push_back(32 + 7);
    ramp(found, reason, seen);
    check(found == 20 && reason == 2 && seen == 15, $sformatf("15 of codes 4 to 23 fail coverage, reason %0d seen %0d", reason, seen));

    // 16 of 20 codes is 80 %, 15 is not
    pattern = {};
    for (int i = 0; i < 16; i++) pattern.push_back(i < 15 ? i : 19);
    pattern.push_back(32 + 3);
    ramp(found, reason, seen);
    check(found == 20 && reason == 0 && seen == 16, $sformatf("16 of 20 codes accepted, reason %0d seen %0d", reason, seen));
    pattern = {};
    for (int i = 0; i < 15; i++) pattern.push_back(i < 14 ? i : 19);
    pattern.push_back(32 + 3);
    ramp(found, reason, seen);
    check(found == 20 && reason == 2 && seen == 15, $sformatf("15 of 20 codes fail coverage, reason %0d seen %0d", reason, seen));

    // Aliased ramp: two codes only
    pattern = '{3, 32 + 19};
    ramp(found, reason, seen);
    check(reason == 2, $sformatf("aliased ramp fails coverage, reason %0d", reason));

    // One polarity only
    pattern = {};
    for (int i = 0; i < 20; i++) pattern.push_back(i);
    ramp(found, reason, seen);
    check(reason == 2, $sformatf("one polarity fails coverage, reason %0d", reason));

    // The retry adds its codes to the first ramp's: 0 to 9 in the first, 10 to 19 in the second.
    pattern = {};
    for (int i = 0; i < 67; i++) pattern.push_back(i % 10);
    for (int i = 0; i < 67; i++) pattern.push_back(32 + 10 + i % 10);
    ramp(found, reason, seen);
    check(found == 20 && reason == 0 && seen == 20, $sformatf("retry merges codes, read %0d reason %0d seen %0d", found, reason, seen));

    // FINE GAIN AND GAIN SCALE
    // 0.1 codes a cycle a LSB: 128 LSB over 16 cycles is a drift difference of 204.8 codes.
    span = 20;
    drift_mid = 16'sd64 * 16'sd3;
    drift_low = drift_mid - 16'sd640;
    drift_high = drift_mid + 16'sd660;
    phase_mode = 1;
    phase = 7.0;
    base = 3.0;
    slope = 0.1;
    @(negedge clk) gain_start = 1;
    @(negedge clk) gain_start = 0;
    wait (gain_done);
    @(negedge clk);
    check(!fail, "gain accepted");
    check(fine_gain >= 204 && fine_gain <= 206, $sformatf("fine gain %0d, expected 205", fine_gain));
    expected = 64.0 * 295.0 / fine_gain;
    check(gain_scale == $rtoi(expected + 0.5), $sformatf("gain scale %0d, expected %0.2f", gain_scale, expected));

    // Steps: S = 32 dN / G (1 +- 3 dN / (8192 span)), in 1/16 LSB
    wait (steps_done);
    @(negedge clk);
    numerator = 660.0;
    expected = 16.0 * 32.0 * numerator / fine_gain * (1.0 + 3.0 * numerator / (8192.0 * 20.0));
    check(step_up >= $rtoi(expected) - 1 && step_up <= $rtoi(expected) + 1,
          $sformatf("step up %0d, expected %0.1f", step_up, expected));
    numerator = 640.0;
    expected = 16.0 * 32.0 * numerator / fine_gain * (1.0 - 3.0 * numerator / (8192.0 * 20.0));
    check(step_down >= $rtoi(expected) - 1 && step_down <= $rtoi(expected) + 1,
          $sformatf("step down %0d, expected %0.1f", step_down, expected));

    // Equal drift steps: the step towards the lower frequency is the larger.
    drift_low = drift_mid - 16'sd650;
    drift_high = drift_mid + 16'sd650;
    @(negedge clk) gain_start = 1;
    @(negedge clk) gain_start = 0;
    wait (steps_done);
    @(negedge clk);
    check(step_up > step_down + 8, $sformatf("curvature: step up %0d above step down %0d", step_up, step_down));

    // No band above: no step up.
    has_high = 0;
    @(negedge clk) gain_start = 1;
    @(negedge clk) gain_start = 0;
    wait (steps_done);
    @(negedge clk);
    check(step_up == 0 && step_down != 0, "no step to a missing band");
    has_high = 1;

    // A step past the quotient's range saturates: 512 x 2000 / 205 is about 5000 sixteenths. The
    // step down of 640 stays exact beside it.
    drift_high = drift_mid + 16'sd2000;
    drift_low = drift_mid - 16'sd640;
    @(negedge clk) gain_start = 1;
    @(negedge clk) gain_start = 0;
    wait (steps_done);
    @(negedge clk);
    numerator = 640.0;
    expected = 16.0 * 32.0 * numerator / fine_gain * (1.0 - 3.0 * numerator / (8192.0 * 20.0));
    check(step_up == 12'hfff && step_down >= $rtoi(expected) - 1 && step_down <= $rtoi(expected) + 1,
          $sformatf("saturated step up %0d, step down %0d, expected %0.1f", step_up, step_down, expected));
    drift_high = drift_mid + 16'sd650;

    // Fine gain of the wrong sign fails with reason 3.
    slope = -0.1;
    @(negedge clk) gain_start = 1;
    @(negedge clk) gain_start = 0;
    wait (gain_done);
    @(negedge clk);
    check(fail && fail_reason == 3, $sformatf("reversed fine bank fails, reason %0d", fail_reason));

    // Mid-scale 130 LSB from the target fails with reason 4, 120 LSB passes.
    slope = 0.1;
    drift_mid = 16'sd832;
    base = 13.0;
    @(negedge clk) gain_start = 1;
    @(negedge clk) gain_start = 0;
    wait (gain_done);
    @(negedge clk);
    check(fail && fail_reason == 4, $sformatf("target outside the band fails, reason %0d", fail_reason));
    drift_mid = -16'sd768;
    base = -12.0;
    @(negedge clk) gain_start = 1;
    @(negedge clk) gain_start = 0;
    wait (gain_done);
    @(negedge clk);
    check(!fail, "target 120 LSB from mid-scale accepted");

    // A ramp count more than three from 128 puts the target outside every band, and that reason wins
    // over a gain that could not be measured there. Three counts off leaves the gain reason.
    phase_mode = 0;
    sweep(19);
    count = 124;
    ramp(found, reason, seen);
    phase_mode = 1;
    slope = -0.1;
    drift_mid = 16'sd0;
    base = 0.0;
    @(negedge clk) gain_start = 1;
    @(negedge clk) gain_start = 0;
    wait (gain_done);
    @(negedge clk);
    check(fail && fail_reason == 4, $sformatf("count 124 fails with the band reason, reason %0d", fail_reason));
    phase_mode = 0;
    count = 125;
    ramp(found, reason, seen);
    phase_mode = 1;
    @(negedge clk) gain_start = 1;
    @(negedge clk) gain_start = 0;
    wait (gain_done);
    @(negedge clk);
    check(fail && fail_reason == 3, $sformatf("count 125 and a reversed bank fail with the gain reason, reason %0d", fail_reason));
    count = 128;

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "tdc_norm bench failed");
    $finish;
  end

endmodule
