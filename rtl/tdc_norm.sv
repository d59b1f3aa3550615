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
                         DIVISOR = 4'd9, STEP = 4'd10;

  // The ramp runs through the middle of the fine range, where the frequency stays within the TDC's
  // range, and the count window covers its middle 32 words.
  localparam logic [7:0] RAMP_FIRST = 8'd96;
  localparam logic [6:0] RAMP_WORDS = 7'd64, SAMPLE_FIRST = 7'd3, RAMP_LAST = 7'd66, COUNT_START = 7'd18;
  localparam logic [6:0] SETTLE = 7'd2;

  // 18 ns less 1.85 ns of pulse, trip and capture is 25.1 periods at 1.552 GHz, and code n may count n + 1
  localparam logic [4:0] LARGEST_CODE = 5'd24;

  logic [3:0]  phase;
  logic [6:0]  cycle;
  logic        retried, step_is_up;
  logic [31:0] seen;
  logic [1:0]  polarities;
  logic [4:0]  smallest, largest;
  logic signed [15:0] drift_first;
  logic [18:0] divisor;             // fine gain, then 16 fine_gain span
  logic        gain_in_range_q;

  // DRIFT RUNS
  // Both ends are read about the mid-scale drift, which lies within half a band step of the target, so
  // the ends stay within 25 MHz of it.
  assign meter_start   = (phase == LOW_SETTLE || phase == HIGH_SETTLE) && cycle == SETTLE;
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
  assign covered       = polarities == 2'b11 && {1'b0, codes_seen, 2'd0} + {3'd0, codes_seen} >= {1'b0, span_value, 2'd0};
  assign in_time       = largest <= LARGEST_CODE;
  assign accepted      = span_in_range && covered && in_time;
  assign span_reason   = !span_in_range ? FAIL_SPAN_RANGE : !covered ? FAIL_SPAN_COVERAGE :
                         !in_time ? FAIL_CONVERSION_TIME : 3'd0;

  // The results stand in the code registers until the next ramp.
  assign span_found     = span_value[5] ? 5'd31 : span_value[4:0];
  assign smallest_found = smallest;

  // DRIFT DIFFERENCES
  // The fine gain and the band steps take turns on one subtractor, the steps once the gain is known.
  logic signed [15:0] minuend, subtrahend, difference;

  always_comb
    if (phase != STEP) begin
      minuend    = meter_drift;
      subtrahend = drift_first;
    end else if (step_is_up) begin
      minuend    = drift_high;
      subtrahend = drift_mid;
    end else begin
      minuend    = drift_mid;
      subtrahend = drift_low;
    end

  assign difference = minuend - subtrahend;

  // GAIN CHECKS
  // The target lies outside every band when even the nearest band's mid-scale is more than 127 fine LSB
  // from it: 32 drift_mid / fine_gain in LSB. A ramp count more than three from 128 puts the band beyond
  // the TDC's range, where neither the drift nor the gain runs can be trusted, so the band reason is
  // taken from the count alone and wins over a failed gain.
  logic signed [15:0] gain_raw;
  logic [21:0]        offset_lsb32, range_limit;
  logic               gain_in_range, count_far, outside_bands;

  assign gain_raw      = difference;
  assign gain_in_range = gain_raw >= 16'sd32 && gain_raw <= 16'sd1023;
  assign offset_lsb32  = {1'b0, drift_mid < 0 ? -drift_mid : drift_mid, 5'd0};
  assign range_limit   = {5'd0, fine_gain, 7'd0} - {12'd0, fine_gain};
  assign count_far     = ramp_count < 10'd125 || ramp_count > 10'd131;
  assign outside_bands = count_far || (gain_in_range_q && offset_lsb32 > range_limit);

  // BAND STEPS
  // S = 32 dN / fine_gain in LSB, dN the drift step over 64 cycles. The fine gain was measured at the
  // chosen band and goes as f^3, so the step towards a lower frequency is 1.5 df/f larger and the other
  // smaller: in 1/16 LSB, S = dN (8192 span +- 3 dN) / (16 fine_gain span).
  logic signed [15:0] rise;
  logic [10:0]        delta;
  logic [12:0]        triple;
  logic [17:0]        curvature;
  logic               step_exists;

  assign rise        = difference;
  assign delta       = rise > 16'sd2047 ? 11'd2047 : rise[10:0];
  assign step_exists = (step_is_up ? has_high : has_low) && rise > 16'sd0;
  assign triple      = {1'b0, delta, 1'b0} + {2'd0, delta};
  assign curvature   = step_is_up ? {span, triple} : {span - 5'd1, 13'd0 - triple};

  // MULTIPLY AND DIVIDE
  // The gain scale is a divide alone. Each step is a product and a divide on the same registers, by
  // 16 fine_gain span, itself a short product, while the loop acquires. Half the divisor goes in
  // first, so both quotients round to nearest.
  logic        unit_multiply, unit_divide, unit_busy, unit_done;
  logic [16:0] numerator;
  logic [18:0] multiplicand, offset;
  logic [11:0] multiplier;
  logic [11:0] quotient;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [30:0] result;              // 16 fine_gain span fits 19 bits
  /* verilator lint_on UNUSEDSIGNAL */

  assign numerator     = {1'b0, gain_reference, 6'd0} + {8'd0, fine_gain[9:1]};
  assign unit_divide   = phase == GAIN_CHECK && gain_in_range_q && !outside_bands;
  assign unit_multiply = !unit_busy && !unit_done && (phase == DIVISOR || (phase == STEP && step_exists));
  assign multiplicand  = phase == STEP ? {1'b0, curvature} : 19'(fine_gain);
  assign multiplier    = phase == GAIN_CHECK ? numerator[11:0] : phase == STEP ? 12'(delta) : 12'(span);
  assign offset        = phase == GAIN_CHECK ? 19'(numerator[16:12]) : phase == STEP ? divisor >> 1 : '0;
  assign quotient      = result[11:0];

  serial_divider unit (
    .clk, .rst_n, .multiply(unit_multiply), .divide(unit_divide), .divide_after(phase == STEP),
    .bits(phase == STEP ? 4'd12 : 4'd5), .multiplicand, .divisor, .offset, .multiplier, .result,
    .busy(unit_busy), .done(unit_done)
  );

  // GATED RESULTS
  // Calibration results hold still once the loop runs, so each group takes its clock only with its own
  // write enable.
  logic codes_write, count_write, first_write, gain_write, scale_write, divisor_write, up_write, down_write;
  logic codes_clk, count_clk, first_clk, gain_clk, scale_clk, divisor_clk, up_clk, down_clk;

  logic running, step_end;

  assign running       = !abort && !span_start && !gain_start;
  assign step_end      = running && phase == STEP && (unit_done || (!unit_busy && !step_exists));
  assign codes_write   = (span_start && !abort) || (running && phase == RAMP && cycle >= SAMPLE_FIRST);
  assign count_write   = running && phase == RAMP && count_valid && cycle > COUNT_START;
  assign first_write   = running && phase == LOW_RUN && meter_done;
  assign gain_write    = running && phase == HIGH_RUN && meter_done;
  assign scale_write   = running && phase == SCALE && unit_done;
  assign divisor_write = gain_write || (running && phase == DIVISOR && unit_done);
  assign up_write      = step_end && step_is_up;
  assign down_write    = step_end && !step_is_up;

  clock_gate codes_gate (.clk, .enable(codes_write), .gated(codes_clk));
  clock_gate count_gate (.clk, .enable(count_write), .gated(count_clk));
  clock_gate first_gate (.clk, .enable(first_write), .gated(first_clk));
  clock_gate gain_gate (.clk, .enable(gain_write), .gated(gain_clk));
  clock_gate scale_gate (.clk, .enable(scale_write), .gated(scale_clk));
  clock_gate divisor_gate (.clk, .enable(divisor_write), .gated(divisor_clk));
  clock_gate up_gate (.clk, .enable(up_write), .gated(up_clk));
  clock_gate down_gate (.clk, .enable(down_write), .gated(down_clk));

  // CODES SEEN
  logic [31:0] code_bit;

  assign code_bit = 32'd1 << tdc_code;

  always_ff @(posedge codes_clk or negedge rst_n)
    if (!rst_n) begin
      seen       <= '0;
      polarities <= '0;
      smallest   <= '1;
      largest    <= '0;
      codes_seen <= '0;
    end else if (span_start) begin
      seen       <= '0;
      polarities <= '0;
      smallest   <= '1;
      largest    <= '0;
      codes_seen <= '0;
    end else begin
      seen                <= seen | code_bit;
      polarities[tdc_pol] <= 1'b1;
      if ((code_bit & ~seen) != '0)
        codes_seen <= codes_seen + 6'd1;
      if (tdc_code < smallest)
        smallest <= tdc_code;
      if (tdc_code > largest)
        largest <= tdc_code;
    end

  always_ff @(posedge count_clk or negedge rst_n)
    if (!rst_n)
      ramp_count <= '0;
    else
      ramp_count <= count;

  // FINE GAIN, SCALE AND STEPS
  always_ff @(posedge first_clk or negedge rst_n)
    if (!rst_n)
      drift_first <= '0;
    else
      drift_first <= meter_drift;

  always_ff @(posedge gain_clk or negedge rst_n)
    if (!rst_n) begin
      fine_gain       <= '0;
      gain_in_range_q <= 1'b0;
    end else begin
      fine_gain       <= gain_in_range ? gain_raw[9:0] : '0;
      gain_in_range_q <= gain_in_range;
    end

  always_ff @(posedge divisor_clk or negedge rst_n)
    if (!rst_n)
      divisor <= '0;
    else
      divisor <= gain_write ? 19'(gain_in_range ? gain_raw[9:0] : '0) : result[21:3];

  always_ff @(posedge scale_clk or negedge rst_n)
    if (!rst_n)
      gain_scale <= 8'd64;
    else
      gain_scale <= quotient[11:8] != '0 ? 8'd255 : quotient[7:0];

  always_ff @(posedge up_clk or negedge rst_n)
    if (!rst_n)
      step_up <= '0;
    else
      step_up <= unit_done ? quotient : '0;

  always_ff @(posedge down_clk or negedge rst_n)
    if (!rst_n)
      step_down <= '0;
    else
      step_down <= unit_done ? quotient : '0;

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase       <= IDLE;
      cycle       <= '0;
      retried     <= 1'b0;
      step_is_up  <= 1'b0;
      fine        <= 8'd128;
      span_done   <= 1'b0;
      gain_done   <= 1'b0;
      steps_done  <= 1'b0;
      fail        <= 1'b0;
      fail_reason <= '0;
    end else begin
      span_done  <= 1'b0;
      gain_done  <= 1'b0;
      steps_done <= 1'b0;

      if (abort) begin
        phase <= IDLE;
        fine  <= 8'd128;
      end else if (span_start) begin
        phase   <= RAMP;
        retried <= 1'b0;
        cycle   <= '0;
        fine    <= RAMP_FIRST;
      end else if (gain_start) begin
        phase <= LOW_SETTLE;
        fine  <= 8'd64;
        cycle <= '0;
      end else
        case (phase)
          // SPAN RAMP
          RAMP: begin
            cycle <= cycle + 7'd1;
            if (cycle < RAMP_WORDS - 7'd1)
              fine <= fine + 8'd1;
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
              fine        <= 8'd128;
              span_done   <= 1'b1;
              fail        <= !accepted;
              fail_reason <= span_reason;
              phase       <= IDLE;
            end

          // FINE GAIN AT BOTH ENDS OF THE MIDDLE HALF
          LOW_SETTLE, HIGH_SETTLE:
            if (cycle != SETTLE)
              cycle <= cycle + 7'd1;
            else
              phase <= phase == LOW_SETTLE ? LOW_RUN : HIGH_RUN;

          LOW_RUN:
            if (meter_done) begin
              fine  <= 8'd192;
              cycle <= '0;
              phase <= HIGH_SETTLE;
            end

          HIGH_RUN:
            if (meter_done) begin
              fine  <= 8'd128;
              phase <= GAIN_CHECK;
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
            if (unit_done) begin
              gain_done   <= 1'b1;
              fail        <= 1'b0;
              fail_reason <= '0;
              phase       <= DIVISOR;
            end

          // BAND STEPS, AFTER THE LOOP HAS STARTED
          DIVISOR:
            if (unit_done) begin
              step_is_up <= 1'b1;
              phase      <= STEP;
            end

          STEP:
            if (unit_done || (!unit_busy && !step_exists)) begin
              step_is_up <= 1'b0;
              if (!step_is_up) begin
                steps_done <= 1'b1;
                phase      <= IDLE;
              end
            end

          default: ;
        endcase
    end

endmodule
