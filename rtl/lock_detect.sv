// Lock and loss of lock from the phase error and the 32-cycle frequency count.
module lock_detect (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               active,        // loop running on a present reference
  input  logic signed [15:0] error,         // half codes from the target boundary
  input  logic [9:0]         count,
  input  logic               count_valid,
  output logic               count_restart, // window starts again with every cycle off target
  output logic               count_idle,    // locked and on target: no count needed
  output logic               locked,
  output logic               slip,          // one cycle: held phase but a count away from 128
  output logic               loss           // one cycle: lock dropped
);

  logic on_target, off_target, count_right;
  logic [5:0] run, run_next;                // cycles within one code, up to 32
  logic [1:0] beyond, beyond_next;          // cycles beyond four codes while locked
  logic       run_clock, beyond_clock;

  assign on_target     = error >= -16'sd2 && error <= 16'sd2;
  assign off_target    = error > 16'sd8 || error < -16'sd8;
  assign count_right   = count >= 10'd127 && count <= 10'd129;
  assign count_restart = !active || !on_target;

  // RUN AND LOSS COUNTERS
  // Each counter is clocked only when it moves: the run stands at 32 in lock, and the loss counter at 0.
  // The gates also open in reset, so that a simulation that starts in reset clears the counters.
  always_comb begin
    run_next    = run;
    beyond_next = beyond;
    if (!active) begin
      run_next    = '0;
      beyond_next = '0;
    end else begin
      if (!on_target)
        run_next = '0;
      else if (run != 6'd32)
        run_next = run + 6'd1;

      if (!locked || !off_target || beyond == 2'd3)
        beyond_next = '0;
      else
        beyond_next = beyond + 2'd1;
    end
  end

  clock_gate run_gate (.clk, .enable(run_next != run || !rst_n), .gated(run_clock));
  clock_gate beyond_gate (.clk, .enable(beyond_next != beyond || !rst_n), .gated(beyond_clock));

  always_ff @(posedge run_clock or negedge rst_n)
    if (!rst_n)
      run <= '0;
    else
      run <= run_next;

  always_ff @(posedge beyond_clock or negedge rst_n)
    if (!rst_n)
      beyond <= '0;
    else
      beyond <= beyond_next;

  // LOCK
  // A window starts again at every cycle off target, so a count that arrives with 32 cycles held
  // covers exactly those cycles. The count stops while locked on target, and starts at the first cycle
  // off target, three cycles before a loss can be declared.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      locked     <= 1'b0;
      slip       <= 1'b0;
      loss       <= 1'b0;
      count_idle <= 1'b0;
    end else if (!active) begin
      locked     <= 1'b0;
      slip       <= 1'b0;
      loss       <= 1'b0;
      count_idle <= 1'b0;
    end else begin
      slip       <= 1'b0;
      loss       <= 1'b0;
      count_idle <= locked && !off_target;
      if (locked) begin
        if (off_target && beyond == 2'd3) begin
          locked <= 1'b0;
          loss   <= 1'b1;
        end
      end else if (count_valid && run == 6'd32) begin
        if (count_right)
          locked <= 1'b1;
        else
          slip <= 1'b1;
      end
    end

endmodule
