// Band hop for temperature drift, with the table of band steps that each hop corrects.
module band_hop (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,         // loop loading its presets
  input  logic        load,          // table reloaded from the calibrated steps
  input  logic        run,           // loop running on a present reference
  input  logic        allow,         // hops allowed in this state
  input  logic [4:0]  band,          // coarse word of the loop
  input  logic [4:0]  load_band,     // coarse word the loop takes at a load
  input  logic [11:0] level,         // integral in fine LSB, four fraction bits
  input  logic [11:0] step_up,       // calibrated steps in 1/16 fine LSB, zero for no hop
  input  logic [11:0] step_down,
  input  logic [7:0]  hop_cycles,    // least acquisition cycles after a hop
  output logic        hop_up,        // one band change, applied by the loop filter at the next edge
  output logic        hop_down,
  output logic [11:0] hop_step,
  output logic [7:0]  hop_window,
  output logic [7:0]  hop_count,
  output logic [11:0] learned_step
);

  // STEP TABLE
  // Slot i holds the step between bands base + i and base + i + 1, which covers three hops either way
  // from the calibrated band. A slot outside the calibrated pair starts as a copy of its nearer neighbour
  // and counts as never taken until a hop across it has been learned.
  logic signed [6:0] base, slot_up, slot_down, learn_slot;
  logic [11:0]       steps [8];
  logic [7:0]        known;

  function automatic logic [2:0] clamp(input logic signed [6:0] slot);
    if (slot < 7'sd0)
      return 3'd0;
    else if (slot > 7'sd7)
      return 3'd7;
    else
      return slot[2:0];
  endfunction

  function automatic logic in_table(input logic signed [6:0] slot);
    return slot >= 7'sd0 && slot <= 7'sd7;
  endfunction

  assign slot_up   = $signed({2'b00, band}) - base;
  assign slot_down = slot_up - 7'sd1;

  // WINDOW
  logic [11:0] step_above, step_below;
  logic        known_above, known_below, above, below;

  assign step_above  = steps[clamp(slot_up)];
  assign step_below  = steps[clamp(slot_down)];
  assign known_above = in_table(slot_up) && known[clamp(slot_up)];
  assign known_below = in_table(slot_down) && known[clamp(slot_down)];
  assign above = band != 5'd31 && step_above != '0 && {1'b0, level} > 13'd2304 + {2'b00, step_above[11:1]};
  assign below = band != 5'd0 && step_below != '0 &&
                 {1'b0, level} + 13'd256 + {2'b00, step_below[11:1]} < 13'd2048;

  // HOP AND LEARNING
  logic [5:0]         outside;      // cycles outside the window on one side
  logic               outside_up;
  logic               learning, learn_down;
  logic [6:0]         learn_cycles;
  logic [11:0]        learn_from;
  logic signed [12:0] made;

  assign made = learn_down ? $signed({1'b0, level}) - $signed({1'b0, learn_from})
                           : $signed({1'b0, learn_from}) - $signed({1'b0, level});

  // SPREAD
  // A hop takes the banks to the new band over 512 cycles. A first-order sigma-delta, whose input ramps
  // from 0 to 1, picks the band for each edge, and every change of band moves the integral by the step.
  // An error in the step therefore reaches the loop as a slow frequency ramp that the integral follows,
  // instead of a frequency step that the two cycles of loop latency turn into a phase step. The
  // accumulator starts at one half, so the dither leaves at most half a cycle of the step error in the
  // phase, and the last cycle of the ramp always carries, which leaves the banks in the new band.
  localparam int RAMP_BITS = 9;

  logic                 spreading, spread_up, entered, want;
  logic [RAMP_BITS-1:0] ramp, sigma;
  logic [RAMP_BITS:0]   sigma_sum;

  assign sigma_sum = {1'b0, sigma} + {1'b0, ramp};
  assign want      = sigma_sum[RAMP_BITS];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      base         <= 7'sd12;
      known        <= '0;
      for (int i = 0; i < 8; i++)
        steps[i] <= '0;
      outside      <= '0;
      outside_up   <= 1'b0;
      learning     <= 1'b0;
      learn_down   <= 1'b0;
      learn_cycles <= '0;
      learn_from   <= '0;
      learn_slot   <= '0;
      spreading    <= 1'b0;
      entered      <= 1'b0;
      spread_up    <= 1'b0;
      ramp         <= '0;
      sigma        <= '0;
      hop_up       <= 1'b0;
      hop_down     <= 1'b0;
      hop_step     <= '0;
      hop_window   <= '0;
      hop_count    <= '0;
      learned_step <= '0;
    end else begin
      hop_up   <= 1'b0;
      hop_down <= 1'b0;

      if (clear || !run) begin
        outside   <= '0;
        learning  <= 1'b0;
        spreading <= 1'b0;
      end else if (spreading) begin
        ramp  <= ramp + 1'b1;
        sigma <= sigma_sum[RAMP_BITS-1:0];
        if (want != entered) begin
          hop_up   <= want == spread_up;
          hop_down <= want != spread_up;
          entered  <= want;
        end
        if (ramp == '1) begin
          spreading    <= 1'b0;
          learning     <= 1'b1;
          learn_cycles <= '0;
        end
      end else if (learning) begin
        learn_cycles <= learn_cycles + 7'd1;
        if (learn_cycles == 7'd127) begin
          learning <= 1'b0;
          if (made > 13'sd0) begin
            learned_step <= made[11:0];
            if (in_table(learn_slot)) begin
              steps[clamp(learn_slot)] <= made[11:0];
              known[clamp(learn_slot)] <= 1'b1;
            end
          end
        end
      end else if (allow && (above || below)) begin
        outside_up <= above;
        if (outside != '0 && outside_up != above)
          outside <= 6'd1;
        else if (outside == 6'd63) begin
          outside    <= '0;
          spreading  <= 1'b1;
          entered    <= 1'b0;
          spread_up  <= above;
          ramp       <= '0;
          sigma      <= {1'b1, (RAMP_BITS - 1)'(0)};
          learn_from <= level;
          learn_down <= !above;
          learn_slot <= above ? slot_up : slot_down;
          hop_step   <= above ? step_above : step_below;
          if (above ? known_above : known_below)
            hop_window <= hop_cycles;
          else
            hop_window <= hop_cycles[7] ? 8'hff : {hop_cycles[6:0], 1'b0};
          if (hop_count != 8'hff)
            hop_count <= hop_count + 8'd1;
        end else
          outside <= outside + 6'd1;
      end else
        outside <= '0;

      if (clear)
        hop_count <= '0;

      if (clear || load) begin
        base <= $signed({2'b00, load_band}) - 7'sd4;
        for (int i = 0; i < 8; i++) begin
          steps[i] <= i < 4 ? step_down : step_up;
          known[i] <= 1'b0;
        end
        known[3] <= step_down != '0;
        known[4] <= step_up != '0;
      end
    end

endmodule
