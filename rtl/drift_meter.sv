// Phase drift of the TDC over a run of reference cycles, unwrapped around an expected advance.
module drift_meter (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,     // the word read at this edge opens the run
  input  logic [6:0]         cycles,    // phase steps to sum
  input  logic signed [7:0]  center,    // expected advance, codes a cycle, read with start
  input  logic [4:0]         span,
  input  logic               tdc_pol,   // registered TDC word
  input  logic [4:0]         tdc_code,
  output logic signed [15:0] drift,     // codes over the run, positive for a slow oscillator
  output logic               done
);

  // UNWRAP
  // Each step is taken modulo one oscillator period within half a period of the expected advance, so a
  // frequency error beyond 25 MHz still sums exactly when the expected advance is right to 12 MHz.
  logic signed [9:0] x, x_prev, period, half, residual, reduced, folded, step;
  logic signed [7:0] expected;

  always_comb begin
    half     = {5'd0, span};
    period   = {4'd0, span, 1'b0};
    x        = tdc_pol ? {5'd0, tdc_code} + half : {5'd0, tdc_code};
    residual = x - x_prev - 10'(expected);
    if (residual >= half)
      reduced = residual - period;
    else if (residual < -half)
      reduced = residual + period;
    else
      reduced = residual;
    if (reduced >= half)
      folded = reduced - period;
    else if (reduced < -half)
      folded = reduced + period;
    else
      folded = reduced;
    step = folded + 10'(expected);
  end

  // RUN
  // The meter rests between calibration runs, so its registers take a clock only while a run starts,
  // runs or ends.
  logic       busy, active, gated_clk;
  logic [6:0] remaining;

  assign active = start || busy || done;

  clock_gate gate (.clk, .enable(active), .gated(gated_clk));

  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) begin
      busy      <= 1'b0;
      remaining <= '0;
      x_prev    <= '0;
      expected  <= '0;
      drift     <= '0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        busy      <= 1'b1;
        remaining <= cycles;
        x_prev    <= x;
        expected  <= center;
        drift     <= '0;
      end else if (busy) begin
        x_prev    <= x;
        drift     <= drift + 16'(step);
        remaining <= remaining - 7'd1;
        if (remaining == 7'd1) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end

endmodule
