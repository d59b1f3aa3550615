`timescale 1ns/1fs
// Self-checking bench of wicta_ctrl closed around a behavioural LC oscillator, divider and TDC.
module tb_ctrl_loop;

  // OSCILLATOR MODEL
  // Tank capacitance in units of the capacitance at band 13, fine word 128, where the tank runs at
  // 1.6 GHz. The fine LSB and the coarse unit give 117.5 kHz and 10.6 MHz there, so the step between
  // bands is 90.2 fine LSB, and both gains go as f^3 as in a real tank.
  localparam real F_CENTER = 1.6e9;
  localparam real C_FINE = 1.46875e-4;
  localparam real C_COARSE = 1.325e-2;
  localparam real C_BASE = 1.0 - 13.0 * C_COARSE - 128.0 * C_FINE;

  real process = 0.0;         // relative frequency offset of the corner
  real drift = 0.0;           // frequency drift in Hz
  real tdc_step = 15.6e-3;    // ns
  real tdc_offset = 0.0;      // code at zero fraction
  real jitter = 0.16e-3;      // random walk of the oscillator phase, ns rms a reference cycle
  integer seed = 7;

  function automatic real tank(input integer band, input integer word);
    return F_CENTER * (1.0 + process) / $sqrt(C_BASE + band * C_COARSE + word * C_FINE);
  endfunction

  function automatic real true_step();   // fine LSB from one band to the next, at any frequency
    return C_COARSE / C_FINE;
  endfunction

  // DUT
  logic        ref_clk = 0, rst_n = 1, div8_clk = 0, tdc_pol = 0, reg_we = 0;
  logic [4:0]  tdc_code = 0;
  logic [3:0]  reg_addr = 0;
  logic [15:0] reg_wdata = 0;
  logic [15:0] reg_rdata;
  logic [4:0]  coarse;
  logic [7:0]  fine;
  logic        lock, ref_lost;

  wicta_ctrl dut (.*);

  // PHASE
  // Oscillator phase in cycles, exact between changes of the bank words or the drift.
  real t0 = 0.0, phi0 = 0.0, frequency = 1.6e9;

  function automatic real phase_at(input real t);
    return phi0 + frequency * 1e-9 * (t - t0);
  endfunction

  task automatic retune();
    phi0 = phase_at($realtime);
    t0 = $realtime;
    frequency = tank(coarse, fine) + drift;
  endtask

  always @(coarse or fine) begin
    #0.1;
    retune();
  end

  // DIV8
  // The edge time is recomputed at least every nanosecond, so a retune between edges is followed.
  integer div8_edges = 1;

  initial forever begin : divider
    real wait_ns;
    wait_ns = (4.0 * div8_edges - phase_at($realtime)) / (frequency * 1e-9);
    if (wait_ns > 1.0)
      #1.0;
    else begin
      if (wait_ns > 0.0)
        #(wait_ns);
      div8_clk = ~div8_clk;
      div8_edges++;
    end
  end

  // REFERENCE AND TDC
  // At each edge the TDC takes the time to the next oscillator edge of either polarity, and its word
  // appears 18 ns later. A stopped reference sends no edge and its TDC holds its word.
  real    ref_next = 20.0, ref_jump = 0.0;
  logic   ref_running = 1;
  integer ref_edges = 0;
  real    true_late;          // time to the next rising edge at the last reference edge, ns

  initial forever begin : reference
    real phi, fraction, to_edge;
    integer pol_now, code_now;
    #(ref_next - $realtime);
    if (ref_running) begin
      ref_clk = 1;
      ref_edges++;
      phi0 = phase_at($realtime) + jitter * frequency * 1e-9 * $dist_normal(seed, 0, 1000) / 1000.0;
      t0 = $realtime;
      phi = phi0;
      fraction = phi - $floor(phi);
      pol_now = fraction < 0.5;
      to_edge = (pol_now ? 0.5 - fraction : 1.0 - fraction) / (frequency * 1e-9);
      true_late = (1.0 - fraction) / (frequency * 1e-9);
      code_now = $rtoi(to_edge / tdc_step + tdc_offset);
      if (code_now > 31) code_now = 31;
      fork
        begin
          #18.0;
          tdc_pol = pol_now[0];
          tdc_code = code_now[4:0];
        end
        begin
          #10.0 ref_clk = 0;
        end
        begin
          #0.1 retune();
        end
      join_none
    end
    ref_next = ref_next + 20.0 + ref_jump;
    ref_jump = 0.0;
  end

  // REGISTER PORT
  task automatic write_reg(input logic [3:0] addr, input logic [15:0] data);
    @(negedge ref_clk);
    reg_addr = addr;
    reg_wdata = data;
    reg_we = 1;
    @(negedge ref_clk);
    reg_we = 0;
  endtask

  // Reads go through the combinational read port's own decoder, by hierarchy, so that they need no delay.
  function automatic logic [15:0] peek(input logic [3:0] addr);
    logic [15:0] value;
    case (addr)
      4'h1: value = {2'd0, dut.slipped, dut.fail_reason, dut.gear, dut.calibrated, dut.hold, lock, dut.step,
                     dut.state};
      4'h2: value = {dut.start_fine, 3'd0, dut.start_band};
      4'h6: value = {dut.registers.codes, dut.smallest, dut.span};
      4'h7: value = {8'd0, dut.gain_scale};
      4'h9: value = {6'd0, dut.registers.measured_gain};
      4'ha: value = {4'd0, dut.step_up};
      4'hb: value = {4'd0, dut.step_down};
      4'hc: value = {dut.registers.learned_whole, dut.hop_count};
      4'hf: value = dut.registers.offset;
      default: value = '0;
    endcase
    return value;
  endfunction

  // CHECKS
  `include "check.svh"

  function automatic int state_now();
    return dut.sequencer.state;
  endfunction

  // Phase error of the rising edge from the lock target, in TDC steps. Code k covers k to k + 1 steps
  // less the offset, and the target counts from the smallest code.
  function automatic real phase_error();
    real error, period;
    period = 1.0 / (frequency * 1e-9) / tdc_step;
    error = true_late / tdc_step + tdc_offset - (dut.target + dut.smallest + 1.0);
    if (error > period / 2.0) error = error - period;
    return error;
  endfunction

  function automatic bit status_bit(input int position);
    logic [15:0] status;
    status = peek(4'h1);
    return status[position];
  endfunction

  task automatic wait_state(input int wanted, input real limit_us, output real took_us);
    real begun;
    begun = $realtime;
    while (state_now() != wanted && $realtime - begun < limit_us * 1000.0)
      @(posedge ref_clk or negedge ref_running);
    took_us = ($realtime - begun) / 1000.0;
  endtask

  localparam int BIAS = 1, BAND = 2, TDCCAL = 3, ACQUIRE = 4, TRACK = 5, LOCKED = 6, HOLD = 7, RELOCK = 8,
                 FAIL = 9;

  // COLD LOCK
  // Returns the time from the release of reset to lock.
  task automatic cold_lock(output real took_us);
    real begun;
    int  gains;
    rst_n = 0;
    #100;
    rst_n = 1;
    begun = $realtime;
    if ($value$plusargs("gains=%h", gains)) begin
      repeat (3) @(posedge ref_clk);
      write_reg(4'h4, gains[15:0]);
    end
    wait_state(LOCKED, 30.0, took_us);
    took_us = ($realtime - begun) / 1000.0;
  endtask

  task automatic report_calibration();
    $display("state %0d band %0d span %0d codes %0d gain %0d scale %0d steps %0.2f %0.2f offset %0d",
             state_now(), peek(4'h2) & 16'h1f, peek(4'h6) & 16'h1f, peek(4'h6) >> 10, peek(4'h9),
             peek(4'h7), peek(4'ha) / 16.0, peek(4'hb) / 16.0, $signed(peek(4'hf)));
  endtask

  function automatic int nearest_band();
    real best, distance;
    int result;
    best = 1e12;
    result = 0;
    for (int band = 0; band < 32; band++) begin
      distance = tank(band, 128) + drift - F_CENTER;
      if (distance < 0) distance = -distance;
      if (distance < best) begin
        best = distance;
        result = band;
      end
    end
    return result;
  endfunction

  bit watching = 0;

  // BOTH BANKS ON ONE EDGE
  // Every change of band in a hop's spread moves the fine word by a band step on the edge that moves the
  // coarse word. A hop is counted once its new band has held for 64 edges.
  int         fine_last, band_changes = 0, split_hops = 0, steady_edges = 0, hops_settled = 0;
  logic [4:0] coarse_last, settled_band;

  always @(posedge ref_clk) #1 fine_last = fine;

  always @(coarse) if (watching) begin
    #0.01;
    band_changes++;
    if (fine - fine_last < 40 && fine_last - fine < 40) split_hops++;
  end

  always @(posedge ref_clk) begin
    #1;
    if (coarse != coarse_last)
      steady_edges = 0;
    else if (steady_edges < 64)
      steady_edges++;
    coarse_last = coarse;
    if (!watching)
      settled_band = coarse;
    else if (steady_edges == 64 && coarse != settled_band) begin
      hops_settled++;
      settled_band = coarse;
    end
  end

  // MEASURED LOCK HOLD
  real worst_error;
  int  lock_drops;

  always @(posedge ref_clk) if (watching) begin
    if (!lock) lock_drops++;
    if (phase_error() > worst_error) worst_error = phase_error();
    if (-phase_error() > worst_error) worst_error = -phase_error();
  end

  string which;
  real   took, relock;
  int    band_before, fine_before;

  initial begin
    // The reset falls after time zero, so that every asynchronous reset sees its edge.
    #1 rst_n = 0;
    if (!$value$plusargs("case=%s", which)) which = "cold";
    void'($value$plusargs("process=%f", process));
    void'($value$plusargs("step=%f", tdc_step));
    void'($value$plusargs("offset=%f", tdc_offset));
    void'($value$plusargs("seed=%d", seed));

    // COLD LOCK, CALIBRATION AND THE REGISTERS IT FILLS
    if (which == "cold") begin
      cold_lock(took);
      $display("cold_lock_us = %0.2f", took);
      report_calibration();
      check(state_now() == LOCKED && lock, "locked");
      check(took < 15.0, $sformatf("cold lock in %0.2f us", took));
      check((peek(4'h2) & 16'h1f) == nearest_band(), $sformatf("band %0d, nearest %0d", peek(4'h2) & 16'h1f,
            nearest_band()));
      // The top code of a half period can be narrow or missed by the ramp, so the span may read one below.
      check((peek(4'h6) & 16'h1f) > 0.3125 / tdc_step - 1.5 && (peek(4'h6) & 16'h1f) < 0.3125 / tdc_step + 1.0,
            "span within a code of the half period");
      // The code at zero fraction can be narrow or missed as well.
      check((peek(4'h6) >> 5 & 16'h1f) == $rtoi(tdc_offset) || (peek(4'h6) >> 5 & 16'h1f) == $rtoi(tdc_offset) + 1,
            $sformatf("smallest code %0d with an offset of %0.2f codes", peek(4'h6) >> 5 & 16'h1f, tdc_offset));
      if ((peek(4'h2) & 16'h1f) == 31)
        check(peek(4'ha) == 0, "no step up from the last band");
      else
        check(peek(4'ha) / 16.0 > true_step() - 3.0 && peek(4'ha) / 16.0 < true_step() + 3.0, "step up within 3 LSB");
      if ((peek(4'h2) & 16'h1f) == 0)
        check(peek(4'hb) == 0, "no step down from the first band");
      else
        check(peek(4'hb) / 16.0 > true_step() - 3.0 && peek(4'hb) / 16.0 < true_step() + 3.0,
              "step down within 3 LSB");
      worst_error = 0;
      lock_drops = 0;
      watching = 1;
      repeat (500) @(posedge ref_clk);
      watching = 0;
      $display("worst_phase_error_steps = %0.2f", worst_error);
      check(lock_drops == 0 && dut.registers.losses == 0, "lock held for 500 cycles");
      check(worst_error < 1.0, "phase within a step of the target boundary for 500 cycles");
      check((peek(4'h1) & 16'h0f) == LOCKED && status_bit(6), "status shows lock");
    end

    // TEMPERATURE DRIFT DOWN AND BACK, WITH BAND HOPS
    else if (which == "drift") begin
      int  cycles;
      real total;
      total = -27e6;
      cycles = 10000;
      if (!$value$plusargs("cycles=%d", cycles)) cycles = 10000;
      cold_lock(took);
      report_calibration();
      check(state_now() == LOCKED, "locked before the drift");
      repeat (100) @(posedge ref_clk);
      worst_error = 0;
      lock_drops = 0;
      watching = 1;
      for (int n = 0; n < 2 * cycles; n++) begin
        @(posedge ref_clk);
        drift = total * (n < cycles ? n : 2 * cycles - n) / cycles;
      end
      repeat (300) @(posedge ref_clk);
      watching = 0;
      $display("hops = %0d band_changes = %0d worst_phase_error_steps = %0.2f lock_drops = %0d", peek(4'hc) & 16'hff,
               band_changes, worst_error, lock_drops);
      report_calibration();
      check(lock_drops == 0 && dut.registers.losses == 0, "lock held through the drift");
      check((peek(4'hc) & 16'hff) >= 4 && hops_settled == (peek(4'hc) & 16'hff), "hops made both ways");
      check(split_hops == 0, "coarse and fine words move on the same edge");
    end

    // REFERENCE LOSS AND RETURN WITH A PHASE JUMP
    else if (which == "refloss") begin
      real stopped;
      cold_lock(took);
      repeat (100) @(posedge ref_clk);
      band_before = coarse;
      fine_before = dut.filter.fine_held;
      @(negedge ref_clk);
      stopped = $realtime + 10.0;
      ref_running = 0;
      wait (!lock);
      $display("lock_low_ns = %0.1f", $realtime - stopped);
      check($realtime - stopped < 100.0, "lock low within 100 ns of the missing edge");
      #200;
      check(ref_lost && coarse == band_before && fine == fine_before, "codes held at the rounded integral");
      #3800;
      check(coarse == band_before && fine == fine_before, "codes held through the loss");
      ref_jump = 7.3;
      ref_running = 1;
      @(posedge ref_clk);
      stopped = $realtime;
      wait_state(HOLD, 1.0, relock);
      check(state_now() == HOLD, "hold on the first returning edge");
      wait_state(LOCKED, 10.0, relock);
      relock = ($realtime - stopped) / 1000.0;
      $display("relock_us = %0.2f", relock);
      check(state_now() == LOCKED && !ref_lost, "relocked");
      check(relock < 3.0, "relock within 3 us");
      check(status_bit(8), "still calibrated");
    end

    // REFERENCE THAT STARTS AFTER RESET
    else if (which == "late") begin
      ref_running = 0;
      rst_n = 0;
      #100;
      rst_n = 1;
      #3000;
      check(ref_lost, "ref_lost without a reference");
      ref_running = 1;
      wait_state(BIAS, 2.0, took);
      check(state_now() == BIAS, "full calibration from BIAS");
      wait_state(LOCKED, 20.0, took);
      check(state_now() == LOCKED, "locked after the late reference");
    end

    // CALIBRATION THAT CANNOT SUCCEED
    else if (which == "fail") begin
      int reason;
      if (!$value$plusargs("reason=%d", reason)) reason = 1;
      rst_n = 0;
      #100;
      rst_n = 1;
      wait_state(FAIL, 30.0, took);
      repeat (2) @(posedge ref_clk);
      report_calibration();
      $display("fail_reason = %0d", (peek(4'h1) >> 10) & 7);
      check(state_now() == FAIL, "stopped in FAIL");
      check(((peek(4'h1) >> 10) & 7) == reason, "fail reason");
      check(!lock, "no lock");
    end else
      check(0, {"unknown case ", which});

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "controller bench failed, case %s", which);
    $finish;
  end

endmodule
