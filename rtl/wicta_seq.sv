// Start-up, calibration, lock and reference-loss sequencer.
module wicta_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       hold,             // reference lost
  input  logic       enable,
  input  logic       start,            // one cycle
  input  logic       preset,           // start from the register words, without calibration
  input  logic       search_done,
  input  logic       span_done,
  input  logic       walk_done,
  input  logic       gain_done,
  input  logic       cal_fail,         // with span_done or gain_done
  input  logic [2:0] cal_fail_reason,
  input  logic       gear,
  input  logic       locked,
  input  logic       loss,
  input  logic       slip,
  input  logic       at_end,           // fine integral within one LSB of either end of its range
  output logic [3:0] state,
  output logic [1:0] step,             // part of TDCCAL
  output logic       calibrated,
  output logic [2:0] fail_reason,
  output logic       slipped,          // a slip restarted the calibration since the last start
  output logic       recalibrated,     // a bound restarted the calibration since the last start
  output logic       calibrating,      // band search and TDC calibration own the banks and the count
  output logic       search_start,
  output logic       span_start,
  output logic       walk_start,
  output logic       gain_start,
  output logic       clear,            // one cycle at every start
  output logic       span_write,
  output logic       result_write,
  output logic       loop_enable,
  output logic       loop_reacquire,
  output logic       loop_active,
  output logic       hop_allow,
  output logic       lock_out,
  output logic       lock_event,
  output logic       loss_event
);

  localparam logic [3:0] RESET = 4'd0, BIAS = 4'd1, BAND = 4'd2, TDCCAL = 4'd3, ACQUIRE = 4'd4, TRACK = 4'd5,
                         LOCKED = 4'd6, HOLD = 4'd7, RELOCK = 4'd8, FAIL = 4'd9;
  localparam logic [1:0] SPAN = 2'd0, WALK = 2'd1, GAIN = 2'd2, STORE = 2'd3;
  localparam logic [2:0] RANGE = 3'd5, LOCK = 3'd6;

  logic [4:0] bias_cycles;
  logic       loading;         // first ACQUIRE cycle, the loop takes its start words

  // BOUNDS
  // The end count runs while the loop runs and freezes through HOLD, so that a hold across a drift
  // counts on at RELOCK. The lock wait starts again at every entry to ACQUIRE and RELOCK.
  logic [6:0]  end_cycles;     // cycles with the integral at an end, up to 64
  logic [11:0] lock_wait;      // cycles without lock since ACQUIRE or RELOCK
  logic        retried;        // a bound restarted the calibration, and no lock came since
  logic        pinned, timed_out, bound;
  logic [2:0]  bound_reason;

  assign pinned       = end_cycles == 7'd64;
  assign timed_out    = lock_wait == 12'hfff;
  assign bound        = pinned || timed_out;
  assign bound_reason = pinned ? RANGE : LOCK;

  // Each counter takes a clock only when it can change: the end count while the integral sits at an end
  // or the count is still to be cleared, which holds in LOCKED too, and the lock wait while it counts or
  // is still to be cleared.
  logic lock_counting, end_active, wait_active, end_clk, wait_clk;

  assign lock_counting = enable && !start && (state == ACQUIRE || state == TRACK || state == RELOCK);
  assign end_active    = !hold && (at_end || end_cycles != '0);
  assign wait_active   = !hold && (lock_counting || lock_wait != '0);

  clock_gate end_gate (.clk, .enable(end_active), .gated(end_clk));
  clock_gate wait_gate (.clk, .enable(wait_active), .gated(wait_clk));

  always_ff @(posedge end_clk or negedge rst_n)
    if (!rst_n)
      end_cycles <= '0;
    else if (!hold) begin
      if (!enable || start || loading || !at_end ||
          !(state == ACQUIRE || state == TRACK || state == LOCKED || state == RELOCK || state == HOLD))
        end_cycles <= '0;
      else if (state != HOLD && !pinned)
        end_cycles <= end_cycles + 7'd1;
    end

  always_ff @(posedge wait_clk or negedge rst_n)
    if (!rst_n)
      lock_wait <= '0;
    else if (!hold) begin
      if (!lock_counting)
        lock_wait <= '0;
      else if (!timed_out)
        lock_wait <= lock_wait + 12'd1;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= RESET;
      step         <= SPAN;
      calibrated   <= 1'b0;
      fail_reason  <= '0;
      slipped      <= 1'b0;
      recalibrated <= 1'b0;
      retried      <= 1'b0;
      bias_cycles  <= '0;
      loading      <= 1'b0;
      search_start <= 1'b0;
      span_start   <= 1'b0;
      walk_start   <= 1'b0;
      gain_start   <= 1'b0;
      clear        <= 1'b0;
      span_write   <= 1'b0;
      result_write <= 1'b0;
      lock_event   <= 1'b0;
      loss_event   <= 1'b0;
    end else begin
      search_start <= 1'b0;
      span_start   <= 1'b0;
      walk_start   <= 1'b0;
      gain_start   <= 1'b0;
      clear        <= 1'b0;
      span_write   <= 1'b0;
      result_write <= 1'b0;
      lock_event   <= 1'b0;
      loss_event   <= 1'b0;

      if (!enable) begin
        state   <= RESET;
        loading <= 1'b0;
      end else if (start || (state == RESET && !hold)) begin
        clear        <= 1'b1;
        calibrated   <= 1'b0;
        fail_reason  <= '0;
        slipped      <= 1'b0;
        recalibrated <= 1'b0;
        retried      <= 1'b0;
        bias_cycles  <= '0;
        state        <= preset ? ACQUIRE : BIAS;
        loading      <= preset;
      end else if (hold && state != RESET && state != FAIL) begin
        state   <= HOLD;
        loading <= 1'b0;

      // A calibrated loop that reaches a bound calibrates once more from BIAS. Without a lock since
      // then, or without a calibration to go back to, it stops in FAIL.
      end else if (bound && ((state == ACQUIRE && !loading) || state == TRACK || state == RELOCK)) begin
        if (calibrated && !retried) begin
          state        <= BIAS;
          bias_cycles  <= '0;
          calibrated   <= 1'b0;
          recalibrated <= 1'b1;
          retried      <= 1'b1;
        end else begin
          state       <= FAIL;
          fail_reason <= bound_reason;
        end
      end else
        case (state)
          BIAS: begin
            bias_cycles <= bias_cycles + 5'd1;
            if (bias_cycles == 5'd31) begin
              state        <= BAND;
              search_start <= 1'b1;
            end
          end

          BAND:
            if (search_done) begin
              state      <= TDCCAL;
              step       <= SPAN;
              span_start <= 1'b1;
            end

          TDCCAL:
            case (step)
              SPAN:
                if (span_done) begin
                  span_write <= 1'b1;
                  if (cal_fail) begin
                    state       <= FAIL;
                    fail_reason <= cal_fail_reason;
                  end else begin
                    step       <= WALK;
                    walk_start <= 1'b1;
                  end
                end
              WALK:
                if (walk_done) begin
                  step       <= GAIN;
                  gain_start <= 1'b1;
                end
              GAIN:
                if (gain_done) begin
                  if (cal_fail) begin
                    state       <= FAIL;
                    fail_reason <= cal_fail_reason;
                  end else begin
                    step         <= STORE;
                    result_write <= 1'b1;
                  end
                end
              // The loop takes its start words from the registers that the results have just reached.
              default: begin
                state      <= ACQUIRE;
                loading    <= 1'b1;
                calibrated <= 1'b1;
              end
            endcase

          ACQUIRE: begin
            loading <= 1'b0;
            if (!loading && gear)
              state <= TRACK;
          end

          RELOCK:
            if (gear)
              state <= TRACK;

          // A loop that holds its phase with a count away from 128 has slipped to another multiple of the
          // reference, which only a new band search can undo.
          TRACK:
            if (slip) begin
              state       <= BIAS;
              bias_cycles <= '0;
              calibrated  <= 1'b0;
              slipped     <= 1'b1;
            end else if (locked) begin
              state      <= LOCKED;
              lock_event <= 1'b1;
              retried    <= 1'b0;
            end

          // An integral held at an end for 64 cycles ends the lock as a loss does. The end count runs
          // on, so the loop leaves ACQUIRE at the next edge unless the integral has come off the end.
          LOCKED:
            if (loss || pinned) begin
              state      <= ACQUIRE;
              loss_event <= 1'b1;
            end

          // Without a calibration the held words mean nothing, so the sequence starts again as after a
          // reset, with a full calibration unless the register words are preset.
          HOLD:
            if (!hold) begin
              if (calibrated)
                state <= RELOCK;
              else begin
                clear       <= 1'b1;
                bias_cycles <= '0;
                state       <= preset ? ACQUIRE : BIAS;
                loading     <= preset;
              end
            end

          default: ;
        endcase
    end

  // LOOP CONTROL
  assign calibrating    = state == BAND || state == TDCCAL;
  assign loop_active    = (state == ACQUIRE && !loading) || state == TRACK || state == LOCKED || state == RELOCK;
  assign loop_enable    = loop_active || state == HOLD;
  assign loop_reacquire = state == LOCKED && (loss || pinned);
  assign hop_allow      = state == TRACK || state == LOCKED;
  assign lock_out       = state == LOCKED;

endmodule
