// TDC span and fine-bank gain calibration, with the band steps that the band hop uses.
module tdc_norm (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               abort,
  input  logic               span_start,
  input  logic               gain_start,
  input  logic               tdc_pol,          // registered TDC word
  input  logic [4:0]         tdc_code,
  input  logic [4:0]         span,             // span register, read in the gain run
  input  logic [9:0]         count,
  input  logic               count_valid,
  input  logic signed [15:0] drift_low,        // mid-scale drift at the chosen band and its neighbours,
  input  logic signed [15:0] drift_mid,        // codes over 64 cycles
  input  logic signed [15:0] drift_high,
  input  logic               has_low,
  input  logic               has_high,
  input  logic [9:0]         gain_reference,   // fine gain at which the programmed gains hold
  input  logic signed [15:0] meter_drift,
  input  logic               meter_done,
  output logic               meter_start,      // shared drift meter, 16 cycles
  output logic signed [7:0]  meter_center,
  output logic [7:0]         fine,
  output logic               count_restart,
  output logic [9:0]         ramp_count,
  output logic               span_done,
  output logic [4:0]         span_found,
  output logic [4:0]         smallest_found,
  output logic [5:0]         codes_seen,
  output logic               gain_done,
  output logic               fail,             // with span_done or gain_done
  output logic [2:0]         fail_reason,
  output logic [9:0]         fine_gain,        // drift difference over 16 cycles across 128 fine LSB
  output logic [7:0]         gain_scale,       // 64 times gain_reference / fine_gain
  output logic               steps_done,
  output logic [11:0]        step_up,          // fine LSB to the band above and below, in 1/16
  output logic [11:0]        step_down
);

  localparam logic [2:0] FAIL_SPAN_RANGE = 3'd1, FAIL_SPAN_COVERAGE = 3'd2, FAIL_GAIN = 3'd3,
                         FAIL_BAND = 3'd4, FAIL_CONVERSION_TIME = 3'd7;

  localparam logic [3:0] IDLE = 4'd0, RAMP = 4'd1, RAMP_CHECK = 4'd2, LOW_SETTLE = 4'd3, LOW_RUN = 4'd4,
                         HIGH_SETTLE = 4'd5, HIGH_RUN = 4'd6, GAIN_CHECK = 4'd7, SCALE = 4'd8,
                         STEP_UP = 4'd9, STEP_DOWN = 4'd10, MULTIPLY = 4'd11, STEP_WAIT = 4'd12;

  // The ramp runs through the middle of the fine range, where the frequency stays within the TDC's
  // range, and the count window covers its middle 32 words.
  localparam logic [7:0] RAMP_FIRST = 8'd96;
  localparam logic [6:0] RAMP_WORDS = 7'd64, SAMPLE_FIRST = 7'd3, RAMP_LAST = 7'd66, COUNT_START = 7'd18;
  localparam logic [1:0] SETTLE = 2'd2;

  // 18 ns less 1.85 ns of pulse, trip and capture is 25.1 periods at 1.552 GHz, and code n may count n + 1
  localparam logic [4:0] LARGEST_CODE = 5'd24;

  logic [3:0]  phase;
  logic [6:0]  cycle;
  logic        retried;
  logic [1:0]  wait_cycles;
  logic [31:0] seen;
  logic [1:0]  polarities;
  logic [4:0]  smallest, largest;
  logic signed [15:0] drift_first;

  // DRIFT RUNS
  // Both ends are read about the mid-scale drift, which lies within half a band step of the target, so
  // the ends stay within 25 MHz of it.
  assign meter_start   = (phase == LOW_SETTLE || phase == HIGH_SETTLE) && wait_cycles == '0;
  assign meter_center  = 8'(drift_mid >>> 6);
  assign count_restart = phase == RAMP && cycle == COUNT_START;

  // SPAN CHECKS
  // A TDC offset hides the lowest codes, so the span runs from the smallest code seen to the largest.
  // Both polarities and 80 % of the codes in that range must have been seen, or the ramp aliased and
  // the ends are not trusted. The span then no longer bounds the conversion time, which the largest
  // code must meet on its own.
  logic [5:0] span_value;
  logic       span_in_range, covered, in_time, accepted;
  logic [2:0] span_reason;

  assign span_value    = {1'b0, largest} - {1'b0, smallest} + 6'd1;
  assign span_in_range = span_value >= 6'd16 && span_value <= 6'd25;
  assign covered       = polarities == 2'b11 && 8'd5 * {2'd0, codes_seen} >= 8'd4 * {2'd0, span_value};
  assign in_time       = largest <= LARGEST_CODE;
  assign accepted      = span_in_range && covered && in_time;
  assign span_reason   = !span_in_range ? FAIL_SPAN_RANGE : !covered ? FAIL_SPAN_COVERAGE :
                         !in_time ? FAIL_CONVERSION_TIME : 3'd0;

  // GAIN CHECKS
  // The target lies outside every band when even the nearest band's mid-scale is more than 127 fine LSB
  // from it: 32 drift_mid / fine_gain in LSB. A ramp count more than three from 128 puts the band beyond
  // the TDC's range, where neither the drift nor the gain runs can be trusted, so the band reason is
  // taken from the count alone and wins over a failed gain.
  logic signed [15:0] gain_raw;
  logic [21:0]        offset_lsb32, range_limit;
  logic               gain_in_range, gain_in_range_q, count_far, outside_bands;

  assign gain_raw      = meter_drift - drift_first;
  assign gain_in_range = gain_raw >= 16'sd32 && gain_raw <= 16'sd1023;
  assign offset_lsb32  = {1'b0, drift_mid < 0 ? -drift_mid : drift_mid, 5'd0};
  assign range_limit   = 22'd127 * {12'd0, fine_gain};
  assign count_far     = ramp_count < 10'd125 || ramp_count > 10'd131;
  assign outside_bands = count_far || (gain_in_range_q && offset_lsb32 > range_limit);

  // BAND STEPS
  // S = 32 dN / fine_gain in LSB, dN the drift step over 64 cycles. The fine gain was measured at the
  // chosen band and goes as f^3, so the step towards a lower frequency is 1.5 df/f larger and the other
  // smaller: in 1/16 LSB, S = dN (8192 span +- 3 dN) / (16 fine_gain span).
  logic signed [15:0] rise_up, rise_down;
  logic [10:0]        delta, delta_up, delta_down;
  logic [17:0]        curvature;
  logic               step_exists, step_is_up;

  assign rise_up   = drift_high - drift_mid;
  assign rise_down = drift_mid - drift_low;
  assign delta_up   = rise_up > 16'sd2047 ? 11'd2047 : rise_up[10:0];
  assign delta_down = rise_down > 16'sd2047 ? 11'd2047 : rise_down[10:0];

  always_comb begin
    if (phase == STEP_UP) begin
      step_exists = has_high && rise_up > 16'sd0;
      delta       = delta_up;
    end else begin
      step_exists = has_low && rise_down > 16'sd0;
      delta       = delta_down;
    end
    if (phase == STEP_UP)
      curvature = {span, 13'd0} + 18'd3 * {7'd0, delta};
    else
      curvature = {span, 13'd0} - 18'd3 * {7'd0, delta};
  end

  // MULTIPLY AND DIVIDE
  // The numerator of a step is multiplied a bit a cycle, then divided a quotient bit a cycle, while
  // the loop acquires. The step table is needed only once the loop tracks.
  logic        divide_start, divide_done;
  logic [29:0] numerator;
  logic [18:0] divisor;
  logic [11:0] quotient;
  logic [28:0] product, multiplicand;
  logic [10:0] multiplier;

  always_comb
    if (phase == GAIN_CHECK) begin
      numerator = {14'd0, gain_reference, 6'd0};
      divisor   = {9'd0, fine_gain};
    end else begin
      numerator = {1'b0, product};
      divisor   = 19'({9'd0, fine_gain} * {14'd0, span}) << 4;
    end

  assign divide_start = (phase == GAIN_CHECK && gain_in_range_q && !outside_bands) ||
                        (phase == MULTIPLY && multiplier == '0);

  serial_divider divider (.clk, .rst_n, .start(divide_start), .numerator, .divisor, .quotient, .done(divide_done));

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase           <= IDLE;
      cycle           <= '0;
      retried         <= 1'b0;
      wait_cycles     <= '0;
      seen            <= '0;
      polarities      <= '0;
      smallest        <= '1;
      largest         <= '0;
      codes_seen      <= '0;
      fine            <= 8'd128;
      ramp_count      <= '0;
      span_done       <= 1'b0;
      span_found      <= '0;
      smallest_found  <= '0;
      gain_done       <= 1'b0;
      fail            <= 1'b0;
      fail_reason     <= '0;
      drift_first     <= '0;
      fine_gain       <= '0;
      gain_in_range_q <= 1'b0;
      gain_scale      <= 8'd64;
      steps_done      <= 1'b0;
      step_up         <= '0;
      step_down       <= '0;
      step_is_up      <= 1'b0;
      product         <= '0;
      multiplicand    <= '0;
      multiplier      <= '0;
    end else begin
      span_done  <= 1'b0;
      gain_done  <= 1'b0;
      steps_done <= 1'b0;

      if (abort) begin
        phase <= IDLE;
        fine  <= 8'd128;
      end else if (span_start) begin
        phase      <= RAMP;
        retried    <= 1'b0;
        cycle      <= '0;
        fine       <= RAMP_FIRST;
        seen       <= '0;
        polarities <= '0;
        smallest   <= '1;
        largest    <= '0;
        codes_seen <= '0;
      end else if (gain_start) begin
        phase       <= LOW_SETTLE;
        fine        <= 8'd64;
        wait_cycles <= SETTLE;
      end else
        case (phase)
          // SPAN RAMP
          RAMP: begin
            cycle <= cycle + 7'd1;
            if (cycle < RAMP_WORDS - 7'd1)
              fine <= fine + 8'd1;
            if (count_valid && cycle > COUNT_START)
              ramp_count <= count;
            if (cycle >= SAMPLE_FIRST) begin
              seen[tdc_code]      <= 1'b1;
              polarities[tdc_pol] <= 1'b1;
              if (!seen[tdc_code])
                codes_seen <= codes_seen + 6'd1;
              if (tdc_code < smallest)
                smallest <= tdc_code;
              if (tdc_code > largest)
                largest <= tdc_code;
            end
            if (cycle == RAMP_LAST)
              phase <= RAMP_CHECK;
          end

          // A ramp that fails runs once more and adds its codes to the first, because near 0 and 12.5 MHz
          // from the target a single ramp can see just under 80 % of the codes.
          RAMP_CHECK:
            if (!accepted && !retried) begin
              retried <= 1'b1;
              cycle   <= '0;
              fine    <= RAMP_FIRST;
              phase   <= RAMP;
            end else begin
              fine           <= 8'd128;
              span_done      <= 1'b1;
              span_found     <= span_value[5] ? 5'd31 : span_value[4:0];
              smallest_found <= smallest;
              fail           <= !accepted;
              fail_reason    <= span_reason;
              phase          <= IDLE;
            end

          // FINE GAIN AT BOTH ENDS OF THE MIDDLE HALF
          LOW_SETTLE, HIGH_SETTLE:
            if (wait_cycles != '0)
              wait_cycles <= wait_cycles - 2'd1;
            else
              phase <= phase == LOW_SETTLE ? LOW_RUN : HIGH_RUN;

          LOW_RUN:
            if (meter_done) begin
              drift_first <= meter_drift;
              fine        <= 8'd192;
              wait_cycles <= SETTLE;
              phase       <= HIGH_SETTLE;
            end

          HIGH_RUN:
            if (meter_done) begin
              fine            <= 8'd128;
              fine_gain       <= gain_in_range ? gain_raw[9:0] : '0;
              gain_in_range_q <= gain_in_range;
              phase           <= GAIN_CHECK;
            end

          GAIN_CHECK:
            if (!gain_in_range_q || outside_bands) begin
              gain_done   <= 1'b1;
              fail        <= 1'b1;
              fail_reason <= outside_bands ? FAIL_BAND : FAIL_GAIN;
              phase       <= IDLE;
            end else
              phase <= SCALE;

          SCALE:
            if (divide_done) begin
              gain_scale  <= quotient > 12'd255 ? 8'd255 : quotient[7:0];
              gain_done   <= 1'b1;
              fail        <= 1'b0;
              fail_reason <= '0;
              phase       <= STEP_UP;
            end

          // BAND STEPS, AFTER THE LOOP HAS STARTED
          STEP_UP, STEP_DOWN: begin
            step_is_up <= phase == STEP_UP;
            if (step_exists) begin
              product      <= '0;
              multiplicand <= {11'd0, curvature};
              multiplier   <= delta;
              phase        <= MULTIPLY;
            end else begin
              if (phase == STEP_UP)
                step_up <= '0;
              else
                step_down <= '0;
              phase <= phase == STEP_UP ? STEP_DOWN : IDLE;
              steps_done <= phase == STEP_DOWN;
            end
          end

          MULTIPLY:
            if (multiplier == '0)
              phase <= STEP_WAIT;
            else begin
              if (multiplier[0])
                product <= product + multiplicand;
              multiplicand <= multiplicand << 1;
              multiplier   <= multiplier >> 1;
            end

          STEP_WAIT:
            if (divide_done) begin
              if (step_is_up) begin
                step_up <= quotient;
                phase   <= STEP_DOWN;
              end else begin
                step_down  <= quotient;
                steps_done <= 1'b1;
                phase      <= IDLE;
              end
            end

          default: ;
        endcase
    end

endmodule
