// Wicta loop controller, joining the reference and div8 domains.
module wicta_ctrl (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        div8_clk,
  input  logic        tdc_pol,
  input  logic [4:0]  tdc_code,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  output logic [4:0]  coarse,
  output logic [7:0]  fine,
  output logic        lock,
  output logic        ref_lost
);

  // RESETS
  logic ref_rst_n, div8_rst_n;

  reset_sync ref_reset (.clk(ref_clk), .rst_n, .sync_rst_n(ref_rst_n));
  reset_sync div8_reset (.clk(div8_clk), .rst_n, .sync_rst_n(div8_rst_n));

  // REFERENCE MONITOR AND COUNT
  logic       hold, count_restart, count_valid, count_idle;
  logic [9:0] count;

  ref_monitor monitor (.ref_clk, .ref_rst_n, .div8_clk, .div8_rst_n, .ref_lost, .hold);

  freq_counter counter (
    .div8_clk, .div8_rst_n, .ref_clk, .ref_rst_n, .restart(count_restart), .idle(count_idle), .count,
    .valid(count_valid)
  );

  // TDC WORD
  logic       pol_q;
  logic [4:0] code_q;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      pol_q  <= 1'b0;
      code_q <= '0;
    end else begin
      pol_q  <= tdc_pol;
      code_q <= tdc_code;
    end

  // REGISTERS
  logic        enable, start, preset, hop_enable;
  logic [4:0]  target, start_band, span, smallest;
  logic [7:0]  start_fine, acquire_cycles, hop_cycles, gain_scale;
  logic [3:0]  kp_acquire, ki_acquire, kp_track, ki_track;
  logic [9:0]  gain_reference;
  logic [11:0] step_up, step_down;

  logic [3:0]  state;
  logic [1:0]  step;
  logic        calibrated, slipped, recalibrated, gear, lock_out, clear, lock_event, loss_event;
  logic [2:0]  fail_reason;
  logic [7:0]  hop_count;
  logic [11:0] learned_step;

  logic        span_write, result_write, steps_done;
  logic [4:0]  span_found, smallest_found, band;
  logic [5:0]  codes_seen;
  logic [7:0]  gain_scale_found;
  logic [9:0]  fine_gain;
  logic signed [15:0] drift_low, drift_mid, drift_high;
  logic [11:0] step_up_found, step_down_found;

  wicta_regs registers (
    .clk(ref_clk), .rst_n(ref_rst_n), .addr(reg_addr), .wdata(reg_wdata), .we(reg_we), .rdata(reg_rdata),
    .enable, .start, .preset, .hop_enable, .target, .start_band, .start_fine, .kp_acquire, .ki_acquire,
    .kp_track, .ki_track, .acquire_cycles, .hop_cycles, .span, .smallest, .gain_scale, .gain_reference,
    .step_up, .step_down, .state, .step, .lock, .hold, .calibrated, .gear, .fail_reason, .slipped,
    .recalibrated, .bank_coarse(coarse), .bank_fine(fine), .hop_count, .learned_step, .count, .count_valid,
    .clear, .lock_event, .loss_event, .span_write, .span_found, .smallest_found, .codes_seen, .result_write,
    .band_found(band), .gain_scale_found, .fine_gain, .drift_found(drift_mid), .steps_write(steps_done),
    .step_up_found, .step_down_found
  );

  // SEQUENCER
  logic       search_start, span_start, walk_start, gain_start, search_done, span_done, walk_done, gain_done;
  logic       cal_fail, calibrating, loop_enable, loop_reacquire, loop_active, hop_allow;
  logic       locked, loss, slip, at_end;
  logic [2:0] cal_fail_reason;

  wicta_seq sequencer (
    .clk(ref_clk), .rst_n(ref_rst_n), .hold, .enable, .start, .preset, .search_done, .span_done, .walk_done,
    .gain_done, .cal_fail, .cal_fail_reason, .gear, .locked, .loss, .slip, .at_end, .state, .step,
    .calibrated, .fail_reason, .slipped, .recalibrated, .calibrating, .search_start, .span_start, .walk_start,
    .gain_start, .clear, .span_write, .result_write, .loop_enable, .loop_reacquire, .loop_active, .hop_allow,
    .lock_out, .lock_event, .loss_event
  );

  // CALIBRATION
  // Band search and TDC calibration take turns on one drift meter, the fine-gain runs coming last.
  logic               search_restart, ramp_restart, has_low, has_high;
  logic [7:0]         cal_fine;
  logic [9:0]         ramp_count;
  logic               meter_start, meter_done, search_meter_start, norm_meter_start;
  logic [6:0]         meter_cycles, search_meter_cycles;
  logic signed [7:0]  meter_center, search_meter_center, norm_meter_center;
  logic signed [15:0] meter_drift;

  band_search search (
    .clk(ref_clk), .rst_n(ref_rst_n), .search_start, .walk_start, .count, .count_valid, .ramp_count, .span,
    .meter_drift, .meter_done, .meter_start(search_meter_start), .meter_cycles(search_meter_cycles),
    .meter_center(search_meter_center), .band, .count_restart(search_restart), .search_done, .walk_done,
    .drift_low, .drift_mid, .drift_high, .has_low, .has_high
  );

  tdc_norm norm (
    .clk(ref_clk), .rst_n(ref_rst_n), .abort(clear), .span_start, .gain_start, .tdc_pol(pol_q),
    .tdc_code(code_q), .span, .count, .count_valid, .drift_low, .drift_mid, .drift_high, .has_low,
    .has_high, .gain_reference, .meter_drift, .meter_done, .meter_start(norm_meter_start),
    .meter_center(norm_meter_center), .fine(cal_fine), .count_restart(ramp_restart), .ramp_count, .span_done,
    .span_found, .smallest_found, .codes_seen, .gain_done, .fail(cal_fail), .fail_reason(cal_fail_reason),
    .fine_gain, .gain_scale(gain_scale_found), .steps_done, .step_up(step_up_found),
    .step_down(step_down_found)
  );

  assign meter_start  = search_meter_start || norm_meter_start;
  assign meter_cycles = norm_meter_start ? 7'd16 : search_meter_cycles;
  assign meter_center = norm_meter_start ? norm_meter_center : search_meter_center;

  drift_meter meter (
    .clk(ref_clk), .rst_n(ref_rst_n), .start(meter_start), .cycles(meter_cycles), .center(meter_center),
    .span, .tdc_pol(pol_q), .tdc_code(code_q), .drift(meter_drift), .done(meter_done)
  );

  // LOCK DETECTION
  logic signed [15:0] error;
  logic               lock_restart;

  // A loss that the sequencer finds from the integral clears the detector as its own loss does.
  lock_detect detector (
    .clk(ref_clk), .rst_n(ref_rst_n), .active(loop_active && !hold && !loop_reacquire), .error, .count,
    .count_valid, .count_restart(lock_restart), .count_idle, .locked, .slip, .loss
  );

  assign count_restart = calibrating ? search_restart || ramp_restart : lock_restart;

  // LOOP FILTER AND BAND HOP
  // The loop takes its words from calibration while calibration runs, and from START otherwise. The table
  // of band steps is reloaded one edge after calibration writes the steps.
  logic [7:0]  fine_preset, bank_fine, fine_held;
  logic [4:0]  coarse_preset, coarse_next, coarse_word, dither, dither_next;
  logic        hop_up, hop_down, steps_load;
  logic [11:0] hop_step, level;
  logic [7:0]  hop_window;

  assign fine_preset   = calibrating ? cal_fine : start_fine;
  assign coarse_preset = calibrating ? band : start_band;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n)
      steps_load <= 1'b0;
    else
      steps_load <= steps_done;

  // The loop's own registered words serve the loop benches alone, so they are left open here.
  /* verilator lint_off PINCONNECTEMPTY */
  loop_filter filter (
    .clk(ref_clk), .rst_n(ref_rst_n), .enable(loop_enable), .hold, .reacquire(loop_reacquire), .tdc_pol,
    .tdc_code, .span, .smallest, .target, .fine_preset, .coarse_preset, .kp_acquire, .ki_acquire, .kp_track,
    .ki_track, .acquire_cycles, .gain_scale, .hop_up, .hop_down, .hop_step, .hop_window, .dither, .fine(),
    .fraction(), .coarse(coarse_word), .gear, .error, .bank_fine, .dither_next, .coarse_next, .fine_held,
    .level
  );
  /* verilator lint_on PINCONNECTEMPTY */

  // LOOP BOUND
  assign at_end = level[11:4] == 8'd0 || level[11:4] == 8'hff;

  band_hop hop (
    .clk(ref_clk), .rst_n(ref_rst_n), .clear(!loop_enable), .load(steps_load),
    .run(loop_enable && !hold && !loop_reacquire), .allow(hop_allow && hop_enable), .band(coarse_word),
    .load_band(coarse_next), .level, .step_up, .step_down, .hop_cycles, .hop_up, .hop_down, .hop_step,
    .hop_window, .hop_count, .learned_step
  );

  // BANKS
  // The loop filter adds the sigma-delta accumulator into its own sum, and both bank words are registered
  // together, so the banks follow the loop with no added cycle and a hop moves both at once.
  bank_register banks (
    .clk(ref_clk), .rst_n(ref_rst_n), .hold, .coarse_next, .fine_next(bank_fine), .dither_next, .fine_held,
    .coarse, .fine, .dither
  );

  assign lock = lock_out && !hold;

endmodule
