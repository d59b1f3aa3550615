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

  // WRITES
  // A calibration result overwrites a write of the same cycle.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable         <= 1'b1;
      start          <= 1'b0;
      preset         <= 1'b0;
      hop_enable     <= 1'b1;
      target_auto    <= 1'b1;
      target_word    <= 5'd10;
      start_band     <= 5'd16;
      start_fine     <= 8'd128;
      kp_acquire     <= 4'd11;
      ki_acquire     <= 4'd6;
      kp_track       <= 4'd9;
      ki_track       <= 4'd3;
      acquire_cycles <= 8'd32;
      hop_cycles     <= 8'd64;
      span           <= 5'd20;
      smallest       <= '0;
      codes          <= '0;
      gain_scale     <= 8'd64;
      gain_reference <= 10'd295;
      measured_gain  <= '0;
      step_up        <= '0;
      step_down      <= '0;
      last_count     <= '0;
      offset         <= '0;
      locks          <= '0;
      losses         <= '0;
    end else begin
      start <= we && addr == CONTROL && wdata[1];

      if (we)
        case (addr)
          CONTROL: begin
            enable      <= wdata[0];
            preset      <= wdata[2];
            hop_enable  <= wdata[3];
            target_auto <= wdata[4];
            target_word <= wdata[9:5];
          end
          START: begin
            start_band <= wdata[4:0];
            start_fine <= wdata[15:8];
          end
          GAINS: {ki_track, kp_track, ki_acquire, kp_acquire} <= wdata;
          WINDOWS: {hop_cycles, acquire_cycles} <= wdata;
          SPAN: {smallest, span} <= wdata[9:0];
          GAIN_SCALE: gain_scale <= wdata[7:0];
          GAIN_REFERENCE: gain_reference <= wdata[9:0];
          STEP_UP: step_up <= wdata[11:0];
          STEP_DOWN: step_down <= wdata[11:0];
          default: ;
        endcase

      if (span_write) begin
        span     <= span_found;
        smallest <= smallest_found;
        codes    <= codes_seen;
      end
      if (result_write) begin
        start_band    <= band_found;
        start_fine    <= 8'd128;
        gain_scale    <= gain_scale_found;
        measured_gain <= fine_gain;
        offset        <= drift_found;
      end
      if (steps_write) begin
        step_up   <= step_up_found;
        step_down <= step_down_found;
      end

      if (count_valid)
        last_count <= count;

      if (clear) begin
        locks  <= '0;
        losses <= '0;
      end else begin
        if (lock_event && locks != 8'hff)
          locks <= locks + 8'd1;
        if (loss_event && losses != 8'hff)
          losses <= losses + 8'd1;
      end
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
