// Band hop for temperature drift, with the two band steps next to the band where the last step was learned.
module band_hop (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,         // loop loading its presets
  input  logic        load,          // steps reloaded from the calibrated steps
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

  // HOP STEPS
  // step_above and step_below are the steps from the center band to its neighbours. A learned hop moves
  // the center to the band it reached: the step back is the one just learned, and the step onwards
  // starts as a copy of it and counts as never taken. A hop cut short by a hold can leave the loop a
  // band off the center, where both steps serve as estimates and count as never taken.
  logic [4:0]  center;
  logic [11:0] step_above, step_below;
  logic        known_above, known_below, at_center;

  assign at_center = band == center;

  // WINDOW
  // The level's offset from mid-scale, in one's complement below it, is held against S/2 + 16 LSB of
  // the step on its own side. One's complement turns the strict limit below into an inclusive one,
  // so the limit above takes one more.
  logic        under;
  logic [10:0] distance;
  logic [11:0] half_step, limit;
  logic        beyond, above, below;

  assign under     = !level[11];
  assign distance  = under ? ~level[10:0] : level[10:0];
  assign half_step = {1'b0, under ? step_below[11:1] : step_above[11:1]};
  assign limit     = half_step + 12'd256 + {11'd0, !under};
  assign beyond    = {1'b0, distance} >= limit;
  assign above     = beyond && !under && band != 5'd31 && step_above != '0;
  assign below     = beyond && under && band != 5'd0 && step_below != '0;

  // HOP AND LEARNING
  // One counter times the cycles outside the window, the spread and the wait before learning.
  logic [8:0]         cycles;
  logic               upward, spreading, learning, start, learn;
  logic [11:0]        learn_from;
  logic signed [12:0] made;

  // level - learn_from down, and its one's complement up, with the carry in that makes it learn_from - level
  logic signed [12:0] change;

  assign change = $signed({1'b0, level}) + $signed({1'b1, ~learn_from}) + 13'(!upward);
  assign made   = upward ? ~change : change;
  assign start = !clear && run && !spreading && !learning && allow && (above || below) &&
                 cycles == 9'd63 && upward == above;
  assign learn = !clear && run && learning && cycles == 9'd127 && made > 13'sd0;

  // SPREAD
  // A hop takes the banks to the new band over 512 cycles. A first-order sigma-delta, whose input ramps
  // from 0 to 1, picks the band for each edge, and every change of band moves the integral by the step.
  // An error in the step therefore reaches the loop as a slow frequency ramp that the integral follows,
  // instead of a frequency step that the two cycles of loop latency turn into a phase step. The
  // accumulator starts at one half, so the dither leaves at most half a cycle of the step error in the
  // phase, and the last cycle of the ramp always carries, which leaves the banks in the new band.
  logic       entered, want;
  logic [8:0] sigma;
  logic [9:0] sigma_sum;

  assign sigma_sum = {1'b0, sigma} + {1'b0, cycles};
  assign want      = sigma_sum[9];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cycles    <= '0;
      upward    <= 1'b0;
      spreading <= 1'b0;
      learning  <= 1'b0;
      entered   <= 1'b0;
      sigma     <= '0;
      hop_up    <= 1'b0;
      hop_down  <= 1'b0;
    end else begin
      hop_up   <= 1'b0;
      hop_down <= 1'b0;

      if (clear || !run) begin
        cycles    <= '0;
        learning  <= 1'b0;
        spreading <= 1'b0;
      end else if (spreading) begin
        cycles <= cycles + 9'd1;
        sigma  <= sigma_sum[8:0];
        if (want != entered) begin
          hop_up   <= want == upward;
          hop_down <= want != upward;
          entered  <= want;
        end
        if (cycles == '1) begin
          spreading <= 1'b0;
          learning  <= 1'b1;
        end
      end else if (learning) begin
        cycles <= cycles + 9'd1;
        if (cycles == 9'd127) begin
          cycles   <= '0;
          learning <= 1'b0;
        end
      end else if (allow && (above || below)) begin
        upward <= above;
        if (cycles != '0 && upward != above)
          cycles <= 9'd1;
        else if (start) begin
          cycles    <= '0;
          spreading <= 1'b1;
          entered   <= 1'b0;
          sigma     <= 9'h100;
        end else
          cycles <= cycles + 9'd1;
      end else
        cycles <= '0;
    end

  // GATED HOP REGISTERS
  // The steps, the hop in progress, the learned step and the count hold still between hops, so each
  // group takes its clock only with its own write enable.
  logic steps_write, count_write;
  logic steps_clk, hop_clk, learned_clk, count_clk;

  assign steps_write = clear || load || learn;
  assign count_write = clear || (start && hop_count != 8'hff);

  clock_gate steps_gate (.clk, .enable(steps_write), .gated(steps_clk));
  clock_gate hop_gate (.clk, .enable(start), .gated(hop_clk));
  clock_gate learned_gate (.clk, .enable(learn), .gated(learned_clk));
  clock_gate count_gate (.clk, .enable(count_write), .gated(count_clk));

  // A learned step replaces both steps, except that a step onwards that was zero, for a band that is
  // not there, stays zero.
  always_ff @(posedge steps_clk or negedge rst_n)
    if (!rst_n) begin
      center      <= 5'd16;
      step_above  <= '0;
      step_below  <= '0;
      known_above <= 1'b0;
      known_below <= 1'b0;
    end else if (clear || load) begin
      center      <= load_band;
      step_above  <= step_up;
      step_below  <= step_down;
      known_above <= step_up != '0;
      known_below <= step_down != '0;
    end else begin
      center      <= band;
      step_above  <= made[11:0] & {12{!upward || step_above != '0}};
      step_below  <= made[11:0] & {12{upward || step_below != '0}};
      known_above <= !upward;
      known_below <= upward;
    end

  always_ff @(posedge hop_clk or negedge rst_n)
    if (!rst_n) begin
      learn_from <= '0;
      hop_step   <= '0;
      hop_window <= '0;
    end else begin
      learn_from <= level;
      hop_step   <= above ? step_above : step_below;
      if (at_center && (above ? known_above : known_below))
        hop_window <= hop_cycles;
      else
        hop_window <= hop_cycles[7] ? 8'hff : {hop_cycles[6:0], 1'b0};
    end

  always_ff @(posedge learned_clk or negedge rst_n)
    if (!rst_n)
      learned_step <= '0;
    else
      learned_step <= made[11:0];

  always_ff @(posedge count_clk or negedge rst_n)
    if (!rst_n)
      hop_count <= '0;
    else if (clear)
      hop_count <= '0;
    else
      hop_count <= hop_count + 8'd1;

endmodule
