`timescale 1fs/1fs
// Loop logic with the reference, a fitted oscillator and dividers, and an optional TDC model.
module loop_bench (
  input  logic tdc_pol,
  input  logic tdc_q4, tdc_q3, tdc_q2, tdc_q1, tdc_q0,
  output logic ref_clk,
  output logic osc_p, osc_n,
  output logic f7, f6, f5, f4, f3, f2, f1, f0,
  output logic c4, c3, c2, c1, c0,
  output logic div8, div32
);

  `include "loop_params.svh"

  logic       pol_in;
  logic [4:0] code_in;

  // REFERENCE AND RESET
  // Edges are scheduled from an accumulated real time, so that rounding to the femtosecond never drifts.
  // One clock pulse right after reset loads the presets, as the register block does, so that the banks
  // hold their codes before the reference starts. The TDC's first conversion after start-up is not
  // trusted, so just before edge ALIGN_EDGE that edge is delayed from the word of the conversion before,
  // so that its own conversion, the first that the logic uses, lies START_CODES late of the target.
  // A later reference edge sees an earlier oscillator.
  real    ref_next, shift;
  integer cycle, sent, position;
  logic   rst_n, enable, preload, logic_clk;

  assign logic_clk = ref_clk | preload;

  initial begin
    ref_clk = 0;
    preload = 0;
    rst_n = 0;
    enable = 0;
    cycle = 0;
    ref_next = REF_START;
    sent = 0;
    #1 rst_n = 1;
    #1000 preload = 1;
    #1000 preload = 0;
    forever begin
      if (sent == ALIGN_EDGE) begin
        #(ref_next - ALIGN_LEAD - $realtime);
        position = pol_in ? code_in + SPAN : code_in;
        shift = (position - TARGET - START_CODES - 0.5) * STEP_GUESS;
        ref_next = ref_next + shift - $floor(shift / OSC_PERIOD) * OSC_PERIOD;
      end
      #(ref_next - $realtime) ref_clk = 1;
      #(REF_PERIOD / 2) ref_clk = 0;
      ref_next = ref_next + REF_PERIOD;
      sent = sent + 1;
    end
  end

  // LOGIC
  // The logic starts at ENABLE_CYCLE.
  logic [7:0] fine, fine_out;
  logic [4:0] fraction, coarse;
  logic       gear;
  logic signed [15:0] error;

  loop_filter logic_filter (
    .clk(logic_clk), .rst_n, .enable, .tdc_pol(pol_in), .tdc_code(code_in),
    .span(5'(SPAN)), .smallest(5'd0), .target(5'(TARGET)), .fine_preset(8'(FINE_PRESET)), .coarse_preset(5'(COARSE_PRESET)),
    .kp_acquire(4'(KP_ACQUIRE)), .ki_acquire(4'(KI_ACQUIRE)), .kp_track(4'(KP_TRACK)), .ki_track(4'(KI_TRACK)),
    .acquire_cycles(8'(ACQUIRE_CYCLES)), .gain_scale(8'd64), .hold(1'b0), .reacquire(1'b0), .hop_up(1'b0),
    .hop_down(1'b0), .hop_step(12'd0), .hop_window(8'd0), .dither(5'd0), .fine, .fraction, .coarse, .gear,
    .error, .bank_fine(), .dither_next(), .coarse_next(), .fine_held(), .level()
  );

  sigma_delta dither (.clk(logic_clk), .rst_n, .fine_in(fine), .fraction, .fine_out);

  assign {f7, f6, f5, f4, f3, f2, f1, f0} = fine_out;
  assign {c4, c3, c2, c1, c0} = coarse;

  // OSCILLATOR
  // Frequency from the fit at this corner, evaluated at each half period with the word then applied.
  // Before the logic starts it runs at exactly 32 times the reference.
  real    osc_next, rise_next, half_period;
  integer rises;
  logic   osc;

  function automatic real frequency(input real word);
    return OSC_F0 + OSC_F1 * (word - 128.0) + OSC_F2 * (word - 128.0) * (word - 128.0);
  endfunction

  initial begin
    osc = 0;
    rises = 0;
    osc_next = OSC_START;
    rise_next = OSC_START;
    if (OSC_MODEL) forever begin
      #(osc_next - $realtime) osc = ~osc;
      if (osc) rises = rises + 1;
      half_period = enable ? 0.5e15 / frequency(fine_out) : OSC_PERIOD / 2.0;
      osc_next = osc_next + half_period;
      rise_next = osc ? osc_next + half_period : osc_next;
    end
  end

  assign osc_p = osc;
  assign osc_n = ~osc;

  // DIVIDERS
  logic [4:0] divided;

  initial divided = 0;
  always @(posedge osc) divided <= divided + 5'd1;
  always @(divided[2]) div8 <= #(DIV8_DELAY) divided[2];
  always @(divided[4]) div32 <= #(DIV32_DELAY) divided[4];

  // TDC
  // The model gives the polarity and code of the time to the next oscillator edge, held from its end of
  // conversion until the next edge. Otherwise the bridged word of the TDC on transistors is used.
  logic       model_pol;
  logic [4:0] model_code;
  real        fraction_time;

  initial begin
    model_pol = 0;
    model_code = 0;
  end

  always @(posedge ref_clk) if (TDC_MODEL) begin
    model_pol <= #(TDC_LATENCY) osc;
    fraction_time = osc_next - $realtime + TDC_OFFSET;
    model_code <= #(TDC_LATENCY) 5'($rtoi(fraction_time / TDC_STEP));
  end

  // The preset pulse comes before any conversion, while the bridged word may still be unknown.
  assign pol_in  = preload ? 1'b0 : TDC_MODEL ? model_pol : tdc_pol;
  assign code_in = preload ? 5'd0 : TDC_MODEL ? model_code : {tdc_q4, tdc_q3, tdc_q2, tdc_q1, tdc_q0};

  // RUN CONTROL AND RECORDS
  integer records, rise_last;
  real    delay_now;

  initial begin
    records = $fopen("loop_records.txt", "w");
    $fwrite(records, "cycle time_fs enable pol code error fine fraction fine_out gear delay_fs rises\n");
    rise_last = 0;
  end

  always @(posedge ref_clk) begin
    delay_now = OSC_MODEL ? rise_next - $realtime : 0.0;
    if (cycle == ENABLE_CYCLE)
      enable <= 1;
    $fwrite(records, "%0d %0.0f %0d %0d %0d %0d %0d %0d %0d %0d %0.1f %0d\n", cycle, $realtime, enable,
            logic_filter.pol_q, logic_filter.code_q, error, fine, fraction, fine_out, gear, delay_now,
            rises - rise_last);
    $fflush(records);
    rise_last = rises;
    cycle = cycle + 1;
  end

endmodule
