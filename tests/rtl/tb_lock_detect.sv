`timescale 1ns/1ps
// Self-checking bench of lock_detect.
module tb_lock_detect;

  logic        clk = 0, rst_n = 0, active = 0, count_valid = 0;
  logic signed [15:0] error = 0;
  logic [9:0]  count = 128;
  logic        count_restart, count_idle, locked, slip, loss;

  lock_detect dut (.*);

  always #10 clk = ~clk;

  `include "check.svh"

  // WINDOW MODEL
  // A 32-cycle window that starts again at every restart, as freq_counter does.
  int window = 0;
  logic [9:0] window_count = 128;

  always @(posedge clk) begin
    count_valid <= 1'b0;
    if (count_restart)
      window <= 0;
    else if (window == 31) begin
      window <= 0;
      count <= window_count;
      count_valid <= 1'b1;
    end else
      window <= window + 1;
  end

  // Runs a number of cycles at one error and returns the cycles until lock, or -1.
  task automatic hold_error(input int value, input int cycles, output int lock_at);
    lock_at = -1;
    for (int n = 1; n <= cycles; n++) begin
      @(negedge clk) error = 16'(value);
      @(posedge clk) #1;
      if (locked && lock_at < 0) lock_at = n;
    end
  endtask

  int  lock_at, slips;
  bit  lost;

  initial begin
    #1ms;
    $fatal(1, "lock_detect bench timed out");
  end

  always @(posedge clk) if (slip) slips++;

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1;

    // LOCK AFTER 32 CYCLES WITHIN ONE CODE AND A COUNT OF 128
    active = 1;
    hold_error(-7, 5, lock_at);
    hold_error(1, 40, lock_at);
    check(lock_at >= 33 && lock_at <= 35, $sformatf("lock after %0d cycles within one code", lock_at));
    check(locked, "locked");

    // THE COUNT STOPS IN LOCK ON TARGET, AND RUNS FROM THE FIRST CYCLE BEYOND FOUR CODES
    hold_error(1, 2, lock_at);
    check(count_idle, "count idle in lock");
    hold_error(-8, 1, lock_at);
    check(count_idle, "count idle at four codes");
    hold_error(9, 1, lock_at);
    check(!count_idle && locked, "count runs at the first cycle beyond four codes, lock held");
    hold_error(1, 1, lock_at);
    check(count_idle, "count idle again on target");
    check(dut.run == 6'd1 && dut.beyond == 2'd0, "run and loss counters start again");

    // LOSS AFTER FOUR CYCLES BEYOND FOUR CODES, NOT THREE, NOT AT FOUR CODES
    hold_error(9, 3, lock_at);
    check(dut.beyond == 2'd3 && !count_idle, "loss counter at three");
    hold_error(1, 1, lock_at);
    check(locked, "three cycles beyond four codes keep lock");
    hold_error(-8, 10, lock_at);
    check(locked, "exactly four codes keeps lock");
    fork
      begin
        lost = 0;
        repeat (8) @(posedge clk) if (loss) lost = 1;
      end
      hold_error(-9, 4, lock_at);
    join
    check(!locked && lost && !count_idle, "four cycles beyond four codes drop lock with a loss pulse");

    // TWO CODES OFF DOES NOT LOCK
    hold_error(3, 80, lock_at);
    check(lock_at < 0, "error of two codes never locks");
    hold_error(-3, 80, lock_at);
    check(lock_at < 0, "error of minus two codes never locks");

    // A SLIPPED LOOP HOLDS ITS PHASE WITH A COUNT OF 124 OR 132
    slips = 0;
    window_count = 124;
    hold_error(-1, 80, lock_at);
    check(lock_at < 0 && slips > 0, $sformatf("count 124 never locks and flags a slip (%0d)", slips));
    slips = 0;
    window_count = 132;
    hold_error(1, 80, lock_at);
    check(lock_at < 0 && slips > 0, "count 132 never locks and flags a slip");
    window_count = 129;
    hold_error(1, 40, lock_at);
    check(lock_at > 0, "count 129 locks");
    window_count = 127;
    active = 0;
    @(posedge clk) #1;
    check(!locked && !count_idle, "inactive clears lock and runs the count");
    active = 1;
    hold_error(-1, 40, lock_at);
    check(lock_at > 0, "count 127 locks");

    // AN INTERRUPTED RUN STARTS AGAIN
    window_count = 128;
    active = 0;
    @(posedge clk) #1;
    active = 1;
    hold_error(1, 20, lock_at);
    hold_error(5, 1, lock_at);
    hold_error(1, 31, lock_at);
    check(lock_at < 0, "31 cycles after an interruption do not lock");
    hold_error(1, 4, lock_at);
    check(lock_at > 0, "32 cycles after an interruption lock");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "lock_detect bench failed");
    $finish;
  end

endmodule
