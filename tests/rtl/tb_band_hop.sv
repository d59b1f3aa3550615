`timescale 1ns/1ps
// Self-checking bench of band_hop: window, spread, step table, learning and band ends.
module tb_band_hop;

  logic        clk = 0, rst_n = 1, clear = 1, load = 0, run = 1, allow = 1;
  logic [4:0]  band = 13, load_band = 13;
  logic [11:0] level = 12'd2048, step_up = 12'd1440, step_down = 12'd1456;
  logic [7:0]  hop_cycles = 8'd64;
  logic        hop_up, hop_down;
  logic [11:0] hop_step, learned_step;
  logic [7:0]  hop_window, hop_count;

  band_hop dut (.*);

  always #10 clk = ~clk;

  `include "check.svh"

  // LOOP STAND-IN
  // The loop applies each change of band at the edge after the request: band and level move together
  // by the step in use, and the level then settles over 40 cycles to a true_step away from where it was.
  localparam int RAMP = 512;

  real true_step = 91.0;
  real target_level;
  int  changes = 0, split = 0;

  always @(posedge clk)
    if (hop_up || hop_down) begin : apply
      logic down;
      logic [11:0] step;
      down = hop_down;
      step = hop_step;
      changes++;
      if (hop_up && hop_down) split++;
      #1;
      target_level = target_level + (down ? true_step : -true_step);
      level = level + (down ? step : -step);
      band = down ? band - 5'd1 : band + 5'd1;
    end

  task automatic settle(input int cycles);
    repeat (cycles) begin
      @(posedge clk) #2;
      level = 12'($rtoi((level / 16.0 + (target_level - level / 16.0) / 8.0) * 16.0 + 0.5));
    end
  endtask

  // Holds the level for a number of cycles and returns the cycle at which a spread starts, or -1.
  task automatic hold_level(input real lsb, input int cycles, output int hop_at);
    hop_at = -1;
    level = 12'($rtoi(lsb * 16.0));
    target_level = lsb;
    for (int n = 1; n <= cycles && hop_at < 0; n++) begin
      @(posedge clk) #2;
      if (dut.spreading) hop_at = n;
    end
  endtask

  // SPREAD RECORD
  // Follows one spread from its start to its end: the band at every edge in quarters of the ramp, and
  // the largest distance between the edges spent in the new band and the ramp's running sum.
  int   quarter_edges [4];
  real  residual;
  int   spread_edges;

  task automatic follow_spread(input logic [4:0] from, input logic [4:0] to);
    real due;
    int  k;
    due = 0.0;
    residual = 0.0;
    spread_edges = 0;
    for (int q = 0; q < 4; q++)
      quarter_edges[q] = 0;
    k = 0;
    // The band of ramp cycle k is the bank word that the loop holds after it, two edges later.
    @(posedge clk) #2;
    while (k < RAMP + 4) begin
      @(posedge clk) #2;
      if (k < RAMP) begin
        due = due + k / real'(RAMP);
        if (band == to) begin
          quarter_edges[k / (RAMP / 4)]++;
          spread_edges++;
        end
        if (band != to && band != from)
          check(0, $sformatf("band %0d in a spread from %0d to %0d", band, from, to));
        if (spread_edges - due > residual) residual = spread_edges - due;
        if (due - spread_edges > residual) residual = due - spread_edges;
      end
      k++;
    end
  endtask

  initial begin
    #3ms;
    $fatal(1, "band_hop bench timed out");
  end

  int hop_at, changes_before;

  initial begin
    // A falling reset, so that the clock-gated registers reset with their gates closed
    #1 rst_n = 0;
    repeat (2) @(negedge clk);
    rst_n = 1;
    @(negedge clk) clear = 0;

    // WINDOW 128 +- (S/2 + 16)
    // S up 90 LSB puts the upper edge at 189, S down 91 the lower edge at 66.5.
    hold_level(188.9, 100, hop_at);
    check(hop_at < 0, "no hop inside the upper edge");
    hold_level(66.6, 100, hop_at);
    check(hop_at < 0, "no hop inside the lower edge");
    hold_level(190.0, 30, hop_at);
    hold_level(150.0, 1, hop_at);
    hold_level(190.0, 63, hop_at);
    check(hop_at < 0, "63 cycles outside after a return do not hop");
    changes_before = changes;
    hold_level(190.0, 2, hop_at);
    check(hop_at == 1 && hop_step == 12'd1440 && hop_window == 8'd64 && hop_count == 1,
          $sformatf("spread up after 64 cycles outside (at %0d), step %0d window %0d count %0d", hop_at, hop_step,
                    hop_window, hop_count));

    // SPREAD
    // The share of edges in the new band ramps as 1/8, 3/8, 5/8 and 7/8 over the quarters, and the
    // edges spent there stay within half an edge of the ramp's running sum.
    target_level = 190.0;
    follow_spread(13, 14);
    check(band == 14 && !dut.spreading, $sformatf("band %0d after the spread", band));
    for (int q = 0; q < 4; q++)
      check(quarter_edges[q] >= (2 * q + 1) * RAMP / 32 - 1 && quarter_edges[q] <= (2 * q + 1) * RAMP / 32 + 1,
            $sformatf("quarter %0d: %0d edges in the new band, ramp %0d", q, quarter_edges[q], (2 * q + 1) * RAMP / 32));
    check(residual <= 0.5 + 1e-9, $sformatf("dither residual %0.3f edges", residual));
    check((changes - changes_before) % 2 == 1 && changes - changes_before > 100,
          $sformatf("%0d changes of band", changes - changes_before));
    check(split == 0, "up and down in one cycle");
    check(hop_count == 1, "one spread counts one hop");

    // LEARNING
    // The level settles to the true step; 128 cycles after the spread the table holds it.
    settle(120);
    check(learned_step == 0, "nothing learned before 128 cycles");
    level = 12'($rtoi(target_level * 16.0));
    settle(10);
    check(learned_step > 12'($rtoi((true_step - 0.2) * 16.0)) && learned_step < 12'($rtoi((true_step + 0.2) * 16.0)),
          $sformatf("learned %0.2f LSB, made %0.2f", learned_step / 16.0, true_step));

    // TWO STEPS ABOUT THE NEW CENTER
    // The step back to 13 is the learned one and known, the step onwards a copy that is not.
    check(dut.center == 14 && dut.step_below == learned_step && dut.known_below,
          $sformatf("center %0d, step back %0d known %b", dut.center, dut.step_below, dut.known_below));
    check(dut.step_above == learned_step && !dut.known_above,
          $sformatf("step onwards %0d known %b", dut.step_above, dut.known_above));

    // A NEVER-TAKEN TRANSITION RUNS THE LONG WINDOW, THE LEARNED ONE BACK THE SHORT ONE
    // The step onwards from 14 starts as the step learned from 13, not the calibrated one.
    hold_level(200.0, 70, hop_at);
    check(hop_at == 64 && hop_window == 8'd128 && hop_step == learned_step && hop_step != 12'd1440,
          $sformatf("untaken 14 to 15: step %0d window %0d", hop_step, hop_window));
    settle(RAMP + 140);
    check(band == 15, "band 15");
    hold_level(40.0, 70, hop_at);
    check(hop_at == 64 && hop_window == 8'd64, $sformatf("learned 15 to 14: window %0d", hop_window));
    check(hop_step > 12'($rtoi((true_step - 0.3) * 16.0)) && hop_step < 12'($rtoi((true_step + 0.3) * 16.0)),
          $sformatf("learned step used, %0.2f LSB", hop_step / 16.0));
    settle(RAMP + 140);
    check(band == 14, "band 14");

    // NO HOP WHILE LEARNING, NONE WHEN NOT ALLOWED OR NOT RUNNING
    hold_level(30.0, 70, hop_at);
    check(hop_at == 64, "spread down");
    settle(RAMP + 4);
    check(band == 13 && hop_count == 4, $sformatf("band %0d after %0d hops", band, hop_count));
    hold_level(30.0, 100, hop_at);
    check(hop_at < 0, "no hop while the last is learned");
    settle(60);
    allow = 0;
    hold_level(30.0, 100, hop_at);
    check(hop_at < 0, "no hop when not allowed");
    allow = 1;
    run = 0;
    hold_level(30.0, 100, hop_at);
    check(hop_at < 0, "no hop while held");
    run = 1;

    // A HOLD ENDS A SPREAD
    hold_level(30.0, 70, hop_at);
    check(hop_at == 64, "spread down before a hold");
    settle(RAMP / 2);
    run = 0;
    @(posedge clk) #2;
    changes_before = changes;
    settle(10);
    check(!dut.spreading && changes == changes_before, "no change of band after a hold");
    run = 1;

    // BAND ENDS
    clear = 1;
    band = 0;
    load_band = 0;
    @(posedge clk) #2;
    clear = 0;
    hold_level(20.0, 100, hop_at);
    check(hop_at < 0, "no hop below band 0");
    check(hop_count == 0, "clear empties the hop count");
    clear = 1;
    band = 31;
    load_band = 31;
    @(posedge clk) #2;
    clear = 0;
    hold_level(240.0, 100, hop_at);
    check(hop_at < 0, "no hop above band 31");

    // NO STEP, NO HOP
    clear = 1;
    band = 13;
    load_band = 13;
    step_up = 0;
    @(posedge clk) #2;
    clear = 0;
    hold_level(250.0, 100, hop_at);
    check(hop_at < 0, "a zero step disables the hop");

    // TWENTY PERCENT OVERLAP
    // S = 205 LSB puts the edges at 9.5 and 246.5. A hop from 246.6 lands at 41.6, inside, and there
    // is no hop back.
    clear = 1;
    step_up = 12'd3280;
    step_down = 12'd3280;
    true_step = 205.0;
    @(posedge clk) #2;
    clear = 0;
    hold_level(246.6, 70, hop_at);
    check(hop_at == 64, "hop at the 20 % overlap limit");
    settle(RAMP + 300);
    check(band == 14 && hop_count == 1, $sformatf("band %0d after %0d hops, no hop back", band, hop_count));
    check(level > 12'd640 && level < 12'd690, $sformatf("landed at %0.2f LSB", level / 16.0));

    // STEPS RELOADED
    load = 1;
    load_band = band;
    step_up = 12'd1000;
    @(posedge clk) #2;
    load = 0;
    check(dut.step_above == 12'd1000 && dut.known_above && dut.center == band, "load writes the calibrated step up");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "band_hop bench failed");
    $finish;
  end

endmodule
