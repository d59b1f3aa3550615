// Register port of the controller, in the reference domain.
module wicta_regs (
  input  logic               clk,
  input  logic               rst_n,
  input  logic [3:0]         addr,
  input  logic [15:0]        wdata,
  input  logic               we,
  output logic [15:0]        rdata,

  // CONTROL
  output logic               enable,
  output logic               start,
  output logic               preset,
  output logic               hop_enable,
  output logic [4:0]         target,
  output logic [4:0]         start_band,
  output logic [7:0]         start_fine,
  output logic [3:0]         kp_acquire,
  output logic [3:0]         ki_acquire,
  output logic [3:0]         kp_track,
  output logic [3:0]         ki_track,
  output logic [7:0]         acquire_cycles,
  output logic [7:0]         hop_cycles,
  output logic [4:0]         span,
  output logic [4:0]         smallest,
  output logic [7:0]         gain_scale,
  output logic [9:0]         gain_reference,
  output logic [11:0]        step_up,
  output logic [11:0]        step_down,

  // STATUS
  input  logic [3:0]         state,
  input  logic [1:0]         step,
  input  logic               lock,
  input  logic               hold,
  input  logic               calibrated,
  input  logic               gear,
  input  logic [2:0]         fail_reason,
  input  logic               slipped,
  input  logic               recalibrated,
  input  logic [4:0]         bank_coarse,
  input  logic [7:0]         bank_fine,
  input  logic [7:0]         hop_count,
  input  logic [11:0]        learned_step,
  input  logic [9:0]         count,
  input  logic               count_valid,
  input  logic               clear,
  input  logic               lock_event,
  input  logic               loss_event,

  // CALIBRATION RESULTS
  input  logic               span_write,
  input  logic [4:0]         span_found,
  input  logic [4:0]         smallest_found,
  input  logic [5:0]         codes_seen,
  input  logic               result_write,
  input  logic [4:0]         band_found,
  input  logic [7:0]         gain_scale_found,
  input  logic [9:0]         fine_gain,
  input  logic signed [15:0] drift_found,
  input  logic               steps_write,
  input  logic [11:0]        step_up_found,
  input  logic [11:0]        step_down_found
);

  localparam logic [3:0] CONTROL = 4'h0, STATUS = 4'h1, START = 4'h2, BANK = 4'h3, GAINS = 4'h4,
                         WINDOWS = 4'h5, SPAN = 4'h6, GAIN_SCALE = 4'h7, GAIN_REFERENCE = 4'h8,
                         FINE_GAIN = 4'h9, STEP_UP = 4'ha, STEP_DOWN = 4'hb, HOPS = 4'hc, COUNT = 4'hd,
                         LOCKS = 4'he, OFFSET = 4'hf;

  logic        target_auto;
  logic [4:0]  target_word;
  logic [5:0]  codes;
  logic [9:0]  last_count;
  logic [9:0]  measured_gain;
  logic [15:0] offset;
  logic [7:0]  locks, losses;
  logic [8:0]  learned_rounded;
  logic [7:0]  learned_whole;

  assign learned_rounded = 9'(({1'b0, learned_step} + 13'd8) >> 4);
  assign learned_whole   = learned_rounded[8] ? 8'hff : learned_rounded[7:0];

  assign target = target_auto ? span >> 1 : target_word;

  // WRITE ENABLES
  // Each group of registers is clocked only when it is written, from the port or by calibration. A
  // calibration result overwrites a port write of the same cycle. The gates also open in reset, because a
  // simulation that starts with reset already low sees no reset edge and clears these registers only at
  // a clock edge.
  logic control_write, start_write, gains_write, windows_write, span_group_write, scale_write;
  logic reference_write, result_group_write, steps_group_write, count_write, events_write;

  assign control_write      = we && addr == CONTROL;
  assign start_write        = we && addr == START || result_write;
  assign gains_write        = we && addr == GAINS;
  assign windows_write      = we && addr == WINDOWS;
  assign span_group_write   = we && addr == SPAN || span_write;
  assign scale_write        = we && addr == GAIN_SCALE || result_write;
  assign reference_write    = we && addr == GAIN_REFERENCE;
  assign result_group_write = result_write;
  assign steps_group_write  = we && (addr == STEP_UP || addr == STEP_DOWN) || steps_write;
  assign count_write        = count_valid;
  assign events_write       = clear || lock_event && locks != 8'hff || loss_event && losses != 8'hff;

  logic control_clock, start_clock, gains_clock, windows_clock, span_clock, scale_clock;
  logic reference_clock, result_clock, steps_clock, count_clock, events_clock;

  clock_gate control_gate (.clk, .enable(control_write || !rst_n), .gated(control_clock));
  clock_gate start_gate (.clk, .enable(start_write || !rst_n), .gated(start_clock));
  clock_gate gains_gate (.clk, .enable(gains_write || !rst_n), .gated(gains_clock));
  clock_gate windows_gate (.clk, .enable(windows_write || !rst_n), .gated(windows_clock));
  clock_gate span_gate (.clk, .enable(span_group_write || !rst_n), .gated(span_clock));
  clock_gate scale_gate (.clk, .enable(scale_write || !rst_n), .gated(scale_clock));
  clock_gate reference_gate (.clk, .enable(reference_write || !rst_n), .gated(reference_clock));
  clock_gate result_gate (.clk, .enable(result_group_write || !rst_n), .gated(result_clock));
  clock_gate steps_gate (.clk, .enable(steps_group_write || !rst_n), .gated(steps_clock));
  clock_gate count_gate (.clk, .enable(count_write || !rst_n), .gated(count_clock));
  clock_gate events_gate (.clk, .enable(events_write || !rst_n), .gated(events_clock));

  // START PULSE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      start <= 1'b0;
    else
      start <= we && addr == CONTROL && wdata[1];

  // CONTROL
  always_ff @(posedge control_clock or negedge rst_n)
    if (!rst_n) begin
      enable      <= 1'b1;
      preset      <= 1'b0;
      hop_enable  <= 1'b1;
      target_auto <= 1'b1;
      target_word <= 5'd10;
    end else begin
      enable      <= wdata[0];
      preset      <= wdata[2];
      hop_enable  <= wdata[3];
      target_auto <= wdata[4];
      target_word <= wdata[9:5];
    end

  // START
  always_ff @(posedge start_clock or negedge rst_n)
    if (!rst_n) begin
      start_band <= 5'd16;
      start_fine <= 8'd128;
    end else if (result_write) begin
      start_band <= band_found;
      start_fine <= 8'd128;
    end else begin
      start_band <= wdata[4:0];
      start_fine <= wdata[15:8];
    end

  // GAINS AND WINDOWS
  always_ff @(posedge gains_clock or negedge rst_n)
    if (!rst_n) begin
      kp_acquire <= 4'd11;
      ki_acquire <= 4'd6;
      kp_track   <= 4'd9;
      ki_track   <= 4'd3;
    end else
      {ki_track, kp_track, ki_acquire, kp_acquire} <= wdata;

  always_ff @(posedge windows_clock or negedge rst_n)
    if (!rst_n) begin
      acquire_cycles <= 8'd32;
      hop_cycles     <= 8'd64;
    end else
      {hop_cycles, acquire_cycles} <= wdata;

  // SPAN
  // The codes seen are read only, so a port write leaves them.
  always_ff @(posedge span_clock or negedge rst_n)
    if (!rst_n) begin
      span     <= 5'd20;
      smallest <= '0;
      codes    <= '0;
    end else if (span_write) begin
      span     <= span_found;
      smallest <= smallest_found;
      codes    <= codes_seen;
    end else
      {smallest, span} <= wdata[9:0];

  // GAIN SCALE, GAIN REFERENCE AND CALIBRATION RESULTS
  always_ff @(posedge scale_clock or negedge rst_n)
    if (!rst_n)
      gain_scale <= 8'd64;
    else
      gain_scale <= result_write ? gain_scale_found : wdata[7:0];

  always_ff @(posedge reference_clock or negedge rst_n)
    if (!rst_n)
      gain_reference <= 10'd295;
    else
      gain_reference <= wdata[9:0];

  always_ff @(posedge result_clock or negedge rst_n)
    if (!rst_n) begin
      measured_gain <= '0;
      offset        <= '0;
    end else begin
      measured_gain <= fine_gain;
      offset        <= drift_found;
    end

  // BAND STEPS
  always_ff @(posedge steps_clock or negedge rst_n)
    if (!rst_n) begin
      step_up   <= '0;
      step_down <= '0;
    end else if (steps_write) begin
      step_up   <= step_up_found;
      step_down <= step_down_found;
    end else if (addr == STEP_UP)
      step_up <= wdata[11:0];
    else
      step_down <= wdata[11:0];

  // COUNT AND LOCK EVENTS
  always_ff @(posedge count_clock or negedge rst_n)
    if (!rst_n)
      last_count <= '0;
    else
      last_count <= count;

  always_ff @(posedge events_clock or negedge rst_n)
    if (!rst_n) begin
      locks  <= '0;
      losses <= '0;
    end else if (clear) begin
      locks  <= '0;
      losses <= '0;
    end else begin
      if (lock_event && locks != 8'hff)
        locks <= locks + 8'd1;
      if (loss_event && losses != 8'hff)
        losses <= losses + 8'd1;
    end

  // READS
  always_comb
    case (addr)
      CONTROL:        rdata = {6'd0, target_word, target_auto, hop_enable, preset, 1'b0, enable};
      STATUS:         rdata = {1'b0, recalibrated, slipped, fail_reason, gear, calibrated, hold, lock, step, state};
      START:          rdata = {start_fine, 3'd0, start_band};
      BANK:           rdata = {bank_fine, 3'd0, bank_coarse};
      GAINS:          rdata = {ki_track, kp_track, ki_acquire, kp_acquire};
      WINDOWS:        rdata = {hop_cycles, acquire_cycles};
      SPAN:           rdata = {codes, smallest, span};
      GAIN_SCALE:     rdata = {8'd0, gain_scale};
      GAIN_REFERENCE: rdata = {6'd0, gain_reference};
      FINE_GAIN:      rdata = {6'd0, measured_gain};
      STEP_UP:        rdata = {4'd0, step_up};
      STEP_DOWN:      rdata = {4'd0, step_down};
      HOPS:           rdata = {learned_whole, hop_count};
      COUNT:          rdata = {6'd0, last_count};
      LOCKS:          rdata = {losses, locks};
      OFFSET:         rdata = offset;
    endcase

endmodule
