`timescale 1ns/1ps
// Self-checking bench of freq_counter and ref_monitor across the two clock domains.
module tb_ref_monitor;

  logic       ref_clk = 0, div8_clk = 0, rst_n = 1, restart = 0, idle = 0;
  logic       ref_run = 1;
  real        div8_half = 2.5, ref_half = 10.0;
  logic [9:0] count;
  logic       valid, ref_lost, hold;

  freq_counter counter (
    .div8_clk, .div8_rst_n(rst_n), .ref_clk, .ref_rst_n(rst_n), .restart, .idle, .count, .valid
  );
  ref_monitor monitor (.ref_clk, .ref_rst_n(rst_n), .div8_clk, .div8_rst_n(rst_n), .ref_lost, .hold);

  initial forever #(div8_half) div8_clk = ~div8_clk;
  initial forever begin
    #(ref_half);
    if (ref_run || ref_clk) ref_clk = ~ref_clk;
  end

  `include "check.svh"

  // Counts of the next windows, smallest and largest.
  task automatic counts(input int windows, output int low, output int high);
    low = 1024;
    high = -1;
    repeat (windows) begin
      do @(posedge ref_clk); while (!valid);
      if (int'(count) < low) low = count;
      if (int'(count) > high) high = count;
    end
  endtask

  // ONE BIT A DIV8 CYCLE
  // Behavioural flops never go metastable, so the Gray property is checked on the word itself. The word
  // stands still exactly while the synchronised idle was high before the edge.
  logic [9:0] gray_before, gray_change;
  logic       running = 1;
  bit         reset_done = 0;
  int         gray_errors = 0, changed, idle_valids = 0, first, second;

  always @(negedge div8_clk) running = !counter.idle_sync;

  always @(posedge div8_clk) begin
    gray_before = counter.gray;
    #0.1;
    gray_change = counter.gray ^ gray_before;
    changed = 0;
    for (int i = 0; i < 10; i++) changed += gray_change[i];
    if (reset_done && changed != int'(running)) gray_errors++;
  end

  always @(posedge ref_clk) if (idle && valid) idle_valids++;

  int   low, high, edges;
  real  stopped, took;

  initial begin
    #2ms;
    $fatal(1, "ref_monitor bench timed out");
  end

  initial begin
    #3 rst_n = 0;
    #30 rst_n = 1;
    reset_done = 1;
    repeat (40) @(posedge ref_clk);

    // GRAY COUNT ACROSS THE DOMAINS
    // 200 MHz is 128 a window, within one count at any sampling phase. 31 and 33 times the reference
    // read 124 and 132.
    for (int phase = 0; phase < 5; phase++) begin
      #(0.9);
      counts(6, low, high);
      check(low >= 127 && high <= 129 && low <= 128 && high >= 128,
            $sformatf("200 MHz reads %0d to %0d", low, high));
    end
    div8_half = 1000.0 / 193.75 / 2.0;
    counts(2, low, high);
    counts(10, low, high);
    check(low >= 123 && high <= 125, $sformatf("31 times the reference reads %0d to %0d", low, high));
    div8_half = 1000.0 / 206.25 / 2.0;
    counts(2, low, high);
    counts(10, low, high);
    check(low >= 131 && high <= 133, $sformatf("33 times the reference reads %0d to %0d", low, high));
    div8_half = 1000.0 / 220.0 / 2.0;
    counts(2, low, high);
    counts(10, low, high);
    check(low >= 139 && high <= 142, $sformatf("220 MHz reads %0d to %0d", low, high));

    // RESTART
    @(negedge ref_clk) restart = 1;
    @(negedge ref_clk) restart = 0;
    edges = 0;
    while (!valid) begin
      @(posedge ref_clk) #0.1;
      edges++;
    end
    check(edges == 32, $sformatf("window of %0d cycles after a restart", edges));
    check(!ref_lost && !hold, "no loss while the reference runs at 220 MHz div8");

    // IDLE STOPS BOTH SIDES, AND THE FIRST WINDOW AFTER IT IS WHOLE
    div8_half = 2.5;
    counts(2, low, high);
    @(negedge ref_clk) idle = 1;
    repeat (3) @(posedge ref_clk);
    gray_before = counter.gray;
    repeat (100) @(posedge ref_clk);
    check(counter.gray == gray_before, "the div8 count stands still while idle");
    check(idle_valids == 0, $sformatf("%0d counts while idle", idle_valids));
    for (int phase = 0; phase < 5; phase++) begin
      #(0.9);
      @(negedge ref_clk) idle = 0;
      edges = 0;
      do begin
        @(posedge ref_clk) #0.1;
        edges++;
      end while (!valid);
      first = count;
      counts(1, second, second);
      check(first >= 127 && first <= 129 && second >= 127 && second <= 129 && edges >= 33 && edges <= 37,
            $sformatf("first counts %0d and %0d, %0d edges after idle", first, second, edges));
      @(negedge ref_clk) idle = 1;
      repeat (20) @(posedge ref_clk);
    end
    @(negedge ref_clk) idle = 0;
    counts(2, low, high);

    // LOSS
    repeat (4) @(posedge ref_clk);
    @(negedge ref_clk);
    ref_run = 0;
    stopped = $realtime - 10.0;
    wait (ref_lost);
    took = $realtime - stopped;
    #0.1;
    check(took > 80.0 && took < 100.0, $sformatf("ref_lost %0.1f ns after the last edge", took));
    check(hold, "hold set with no reference edge");

    // RETURN AFTER FOUR EDGES, AND HOLD TWO EDGES LATER
    #500;
    ref_run = 1;
    repeat (3) @(posedge ref_clk);
    #19;
    check(ref_lost, "still lost after three edges");
    @(posedge ref_clk);
    #19;
    check(!ref_lost, "found again after four edges");
    @(posedge ref_clk) #0.1;
    check(hold, "hold still set at the first edge after the return");
    @(posedge ref_clk) #0.1;
    check(!hold, "hold released at the second edge");

    // SPORADIC EDGES DO NOT CLEAR A LOSS
    @(negedge ref_clk) ref_run = 0;
    wait (ref_lost);
    #200;
    repeat (2) begin
      ref_run = 1;
      repeat (2) @(posedge ref_clk);
      @(negedge ref_clk) ref_run = 0;
      #200;
    end
    check(ref_lost && hold, "two and two edges with gaps keep the loss");

    // A SLOW REFERENCE IS LOST
    ref_half = 45.0;
    ref_run = 1;
    #3000;
    check(ref_lost, "an 11 MHz reference is lost");
    ref_half = 10.0;
    #400;
    check(!ref_lost && !hold, "a 50 MHz reference is found");

    check(gray_errors == 0, $sformatf("%0d div8 cycles changed other than one Gray bit", gray_errors));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "ref_monitor bench failed");
    $finish;
  end

endmodule
