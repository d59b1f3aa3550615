`timescale 1ns/1ps
// Self-checking bench of wicta_seq: start-up, calibration steps, FAIL, hold, the calibrated flag and bounds.
module tb_seq;

  logic       clk = 0, rst_n = 1, hold = 0, enable = 1, start = 0, preset = 0;
  logic       search_done = 0, span_done = 0, walk_done = 0, gain_done = 0, cal_fail = 0;
  logic [2:0] cal_fail_reason = 0;
  logic       gear = 0, locked = 0, loss = 0, slip = 0, at_end = 0;
  logic [3:0] state;
  logic [1:0] step;
  logic [2:0] fail_reason;
  logic       calibrated, slipped, recalibrated, calibrating, search_start, span_start, walk_start, gain_start, clear;
  logic       span_write, result_write, loop_enable, loop_reacquire, loop_active, hop_allow, lock_out;
  logic       lock_event, loss_event;

  wicta_seq dut (.*);

  always #10 clk = ~clk;

  localparam int RESET = 0, BIAS = 1, BAND = 2, TDCCAL = 3, ACQUIRE = 4, TRACK = 5, LOCKED = 6, HOLD = 7,
                 RELOCK = 8, FAIL = 9;

  `include "check.svh"

  // CALIBRATION STAND-INS
  // Each block answers its start pulse a few cycles later, and the span and gain steps fail on request.
  bit fail_span = 0, fail_gain = 0;


  int timer [4];

  always @(posedge clk) begin
    {search_done, span_done, walk_done, gain_done} <= '0;
    cal_fail <= 1'b0;
    cal_fail_reason <= '0;
    foreach (timer[i])
      if (timer[i] > 0) timer[i] <= timer[i] - 1;
    if (search_start) timer[0] <= 5;
    if (span_start) timer[1] <= 5;
    if (walk_start) timer[2] <= 5;
    if (gain_start) timer[3] <= 5;
    if (timer[0] == 1) search_done <= 1'b1;
    if (timer[2] == 1) walk_done <= 1'b1;
    if (timer[1] == 1) begin
      span_done <= 1'b1;
      cal_fail <= fail_span;
      cal_fail_reason <= fail_span ? 3'd1 : 3'd0;
    end
    if (timer[3] == 1) begin
      gain_done <= 1'b1;
      cal_fail <= fail_gain;
      cal_fail_reason <= fail_gain ? 3'd4 : 3'd0;
    end
  end

  task automatic wait_state(input int wanted, input int cycles);
    for (int n = 0; n < cycles && state != wanted; n++)
      @(posedge clk) #1;
  endtask

  task automatic run_to_lock();
    wait_state(ACQUIRE, 400);
    check(state == ACQUIRE && calibrated, "calibrated and acquiring");
    @(posedge clk) #1;
    check(loop_enable && loop_active, "loop running after its load cycle");
    gear = 1;
    wait_state(TRACK, 4);
    locked = 1;
    wait_state(LOCKED, 4);
    check(state == LOCKED && lock_out && hop_allow, "locked");
  endtask

  // Cycles until the state changes
  task automatic cycles_in(input int limit, output int cycles);
    int from;
    from = state;
    cycles = 0;
    while (state == from && cycles < limit) begin
      @(posedge clk) #1;
      cycles++;
    end
  endtask

  task automatic restart();
    start = 1;
    @(posedge clk) #1;
    start = 0;
  endtask

  int bias_cycles, cycles;

  initial begin
    #2ms;
    $fatal(1, "sequencer bench timed out");
  end

  initial begin
    // REFERENCE ABSENT AT RESET
    // The ref_monitor holds hold high while the reference is missing, so the sequence waits in RESET.
    hold = 1;
    #1 rst_n = 0;
    #50 rst_n = 1;
    repeat (10) @(posedge clk) #1;
    check(state == RESET && !calibrated, "waits in RESET while the reference is lost");
    hold = 0;
    @(posedge clk) #1;
    check(state == BIAS && clear, "reference found: full calibration from BIAS");
    bias_cycles = 0;
    while (state == BIAS) begin
      @(posedge clk) #1;
      bias_cycles++;
    end
    check(bias_cycles == 32 && state == BAND, $sformatf("BIAS lasts %0d cycles", bias_cycles));
    wait_state(TDCCAL, 20);
    check(calibrating && step == 0, "span step");
    wait_state(ACQUIRE, 100);
    run_to_lock();

    // REFERENCE LOST WHILE LOCKED, WITH CALIBRATION: RELOCK
    hold = 1;
    @(posedge clk) #1;
    check(state == HOLD && !lock_out && loop_enable && !hop_allow, "HOLD keeps the loop frozen");
    locked = 0;
    gear = 0;
    repeat (5) @(posedge clk) #1;
    hold = 0;
    @(posedge clk) #1;
    check(state == RELOCK && !hop_allow, "RELOCK without a band search");
    gear = 1;
    @(posedge clk) #1;
    locked = 1;
    wait_state(LOCKED, 4);
    check(state == LOCKED, "locked again");

    // LOSS OF LOCK: ACQUISITION GEAR AGAIN
    loss = 1;
    #1;
    check(loop_reacquire, "reacquire with the loss");
    @(posedge clk) #1;
    loss = 0;
    locked = 0;
    gear = 0;
    check(state == ACQUIRE && loss_event, "loss goes back to ACQUIRE");
    @(posedge clk) #1;
    check(loop_enable, "no load cycle after a loss");

    // REFERENCE LOST DURING CALIBRATION: FULL CALIBRATION AGAIN
    start = 1;
    @(posedge clk) #1;
    start = 0;
    check(state == BIAS && !calibrated, "start clears the calibrated flag");
    wait_state(TDCCAL, 200);
    hold = 1;
    @(posedge clk) #1;
    check(state == HOLD, "hold during calibration");
    hold = 0;
    @(posedge clk) #1;
    check(state == BIAS, "a loss before calibration ends restarts at BIAS");
    run_to_lock();

    // SLIP: A NEW BAND SEARCH
    start = 1;
    @(posedge clk) #1;
    start = 0;
    gear = 0;
    locked = 0;
    wait_state(ACQUIRE, 400);
    @(posedge clk) #1;
    gear = 1;
    wait_state(TRACK, 4);
    slip = 1;
    @(posedge clk) #1;
    slip = 0;
    check(state == BIAS && slipped && !calibrated, "slip restarts the calibration");

    // FAIL WITH ITS REASON, AND A START OUT OF IT
    gear = 0;
    fail_gain = 1;
    wait_state(FAIL, 400);
    check(state == FAIL && fail_reason == 4 && !loop_enable, "gain step failure stops in FAIL, reason 4");
    hold = 1;
    @(posedge clk) #1;
    check(state == FAIL, "FAIL stays through a loss");
    hold = 0;
    fail_gain = 0;
    fail_span = 1;
    start = 1;
    @(posedge clk) #1;
    start = 0;
    check(fail_reason == 0, "start clears the reason");
    wait_state(FAIL, 400);
    check(state == FAIL && fail_reason == 1, "span failure stops in FAIL, reason 1");
    fail_span = 0;

    // PRESET START: NO CALIBRATION, AND A LOSS STARTS FROM THE PRESET AGAIN
    preset = 1;
    start = 1;
    @(posedge clk) #1;
    start = 0;
    check(state == ACQUIRE && !loop_enable && !calibrated, "preset start loads the words");
    @(posedge clk) #1;
    check(loop_enable, "preset loop runs");
    hold = 1;
    @(posedge clk) #1;
    hold = 0;
    @(posedge clk) #1;
    check(state == ACQUIRE && !loop_enable, "uncalibrated preset loop restarts from its words");

    // BOUNDS: RANGE FROM ACQUIRE, ONCE WITH A RECALIBRATION AND THEN FAIL
    // The end count reaches 64 at the 64th edge with the integral at an end, and the state moves at the
    // next one.
    preset = 0;
    gear = 0;
    locked = 0;
    restart();
    wait_state(ACQUIRE, 400);
    @(posedge clk) #1;
    at_end = 1;
    cycles_in(100, cycles);
    check(cycles == 65 && state == BIAS && recalibrated && !calibrated && fail_reason == 0,
          $sformatf("RANGE from ACQUIRE recalibrates after %0d cycles at an end", cycles - 1));
    at_end = 0;
    wait_state(ACQUIRE, 400);
    check(state == ACQUIRE && calibrated && recalibrated, "calibrated again with the flag kept");
    @(posedge clk) #1;
    at_end = 1;
    cycles_in(100, cycles);
    check(cycles == 65 && state == FAIL && fail_reason == 5 && !loop_enable,
          "a second RANGE exit without a lock stops in FAIL, reason 5");
    at_end = 0;

    // BOUNDS: LOCK FROM ACQUIRE AFTER SHORT TOUCHES OF AN END, THEN FROM TRACK
    restart();
    check(!recalibrated && fail_reason == 0, "start clears the flag and the reason");
    wait_state(ACQUIRE, 400);
    cycles = 0;
    while (state == ACQUIRE && cycles < 5000) begin
      at_end = (cycles >= 10 && cycles < 73) || (cycles >= 74 && cycles < 137);
      @(posedge clk) #1;
      cycles++;
    end
    at_end = 0;
    check(cycles == 4096 && state == BIAS && recalibrated && fail_reason == 0,
          $sformatf("touches of 63 cycles pass, LOCK from ACQUIRE after %0d cycles", cycles));
    wait_state(ACQUIRE, 400);
    repeat (2) @(posedge clk) #1;
    gear = 1;
    @(posedge clk) #1;
    check(state == TRACK, "tracking");
    cycles_in(5000, cycles);
    check(cycles == 4093 && state == FAIL && fail_reason == 6,
          $sformatf("a second exit, LOCK from TRACK, %0d cycles after ACQUIRE, stops in FAIL, reason 6", cycles + 3));
    gear = 0;

    // BOUNDS: A LOCK BETWEEN TWO EXITS, LOSS FROM LOCKED, RANGE FROM TRACK
    restart();
    wait_state(ACQUIRE, 400);
    @(posedge clk) #1;
    at_end = 1;
    cycles_in(100, cycles);
    at_end = 0;
    check(state == BIAS && recalibrated, "first exit");
    run_to_lock();
    at_end = 1;
    repeat (63) @(posedge clk) #1;
    check(state == LOCKED && !loop_reacquire, "locked through 63 cycles at an end");
    @(posedge clk) #1;
    check(state == LOCKED && loop_reacquire, "64 cycles at an end reacquire in LOCKED");
    @(posedge clk) #1;
    check(state == ACQUIRE && loss_event && !lock_out, "an integral at an end is a loss of lock");
    @(posedge clk) #1;
    check(state == BIAS && recalibrated && fail_reason == 0, "the lock since the first exit allows a recalibration");
    at_end = 0;
    gear = 0;
    locked = 0;
    wait_state(ACQUIRE, 400);
    repeat (2) @(posedge clk) #1;
    gear = 1;
    @(posedge clk) #1;
    at_end = 1;
    cycles_in(100, cycles);
    check(cycles == 65 && state == FAIL && fail_reason == 5, "RANGE from TRACK at the second exit, FAIL");
    at_end = 0;
    gear = 0;

    // BOUNDS: RELOCK, WITH THE COUNTERS FROZEN IN HOLD
    restart();
    run_to_lock();
    hold = 1;
    @(posedge clk) #1;
    locked = 0;
    gear = 0;
    hold = 0;
    @(posedge clk) #1;
    check(state == RELOCK, "relocking");
    at_end = 1;
    repeat (40) @(posedge clk) #1;
    hold = 1;
    repeat (100) @(posedge clk) #1;
    hold = 0;
    @(posedge clk) #1;
    check(state == RELOCK, "relocking after a second hold");
    cycles_in(100, cycles);
    check(cycles == 25 && state == BIAS && recalibrated,
          $sformatf("RANGE from RELOCK after %0d cycles at an end, counted across the hold", 40 + cycles - 1));
    at_end = 0;
    wait_state(ACQUIRE, 400);
    repeat (3000) @(posedge clk) #1;
    hold = 1;
    repeat (10) @(posedge clk) #1;
    hold = 0;
    @(posedge clk) #1;
    check(state == RELOCK, "relocking without a lock since the recalibration");
    cycles_in(5000, cycles);
    check(cycles == 4096 && state == FAIL && fail_reason == 6,
          $sformatf("LOCK from RELOCK %0d cycles after its entry, the second exit, FAIL", cycles));

    // BOUNDS: A PRESET LOOP STOPS AT ITS FIRST EXIT
    preset = 1;
    restart();
    @(posedge clk) #1;
    at_end = 1;
    cycles_in(100, cycles);
    check(cycles == 65 && state == FAIL && fail_reason == 5 && !recalibrated, "preset loop: RANGE, FAIL at once");
    at_end = 0;
    restart();
    check(state == ACQUIRE, "preset start");
    cycles_in(5000, cycles);
    check(cycles == 4096 && state == FAIL && fail_reason == 6 && !recalibrated, "preset loop: LOCK, FAIL at once");
    preset = 0;

    // DISABLE
    enable = 0;
    @(posedge clk) #1;
    check(state == RESET && !loop_enable, "disable returns to RESET");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "sequencer bench failed");
    $finish;
  end

endmodule
