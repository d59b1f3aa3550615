// Coarse band search by frequency count, then the TDC drift walk to the nearest band.
module band_search (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               search_start,
  input  logic               walk_start,
  input  logic [9:0]         count,         // 32-cycle div8 count
  input  logic               count_valid,
  input  logic [9:0]         ramp_count,    // count at the searched band, fine word near mid-scale
  input  logic [4:0]         span,
  input  logic signed [15:0] meter_drift,
  input  logic               meter_done,
  output logic               meter_start,   // shared drift meter
  output logic [6:0]         meter_cycles,
  output logic signed [7:0]  meter_center,
  output logic [4:0]         band,
  output logic               count_restart,
  output logic               search_done,
  output logic               walk_done,
  output logic signed [15:0] drift_low,     // drift of the band below, codes over 64 cycles
  output logic signed [15:0] drift_mid,     // drift of the chosen band
  output logic signed [15:0] drift_high,    // drift of the band above
  output logic               has_low,
  output logic               has_high
);

  localparam logic [1:0] SEARCH_SETTLE = 2'd0, SEARCH_COUNT = 2'd1, WALK_SETTLE = 2'd2, WALK_MEASURE = 2'd3;
  localparam logic [1:0] FIRST = 2'd0, LOW = 2'd1, MID = 2'd2, HIGH = 2'd3;

  // A new word reaches the banks one edge after this block sets it, and the count and the TDC need two
  // more edges before they read the new frequency alone.
  localparam logic [1:0] SETTLE = 2'd2;

  logic [1:0] phase, slot, wait_cycles;
  logic       busy, deciding;
  logic [4:0] trial_bit, home;
  logic       known_low, known_mid, known_high;

  assign count_restart = busy && phase == SEARCH_SETTLE && wait_cycles == '0;
  assign meter_start   = busy && phase == WALK_SETTLE && wait_cycles == '0;

  // FIRST ADVANCE
  // The count from the span ramp picks the alias of the first drift run: 12.5 MHz a count is half a
  // span of codes a cycle, and a count more than three away is outside the TDC's range anyway.
  logic signed [10:0] offset;
  logic signed [3:0]  counts_off;
  logic signed [7:0]  first_center;

  assign offset       = 11'sd128 - $signed({1'b0, ramp_count});
  assign counts_off   = offset > 11'sd3 ? 4'sd3 : offset < -11'sd3 ? -4'sd3 : offset[3:0];
  assign first_center = (8'(counts_off) * $signed({3'd0, span})) >>> 1;

  // CORRECTION THRESHOLD
  // One band step is taken at once when the first run reads more than 5.1 MHz (13/4 span codes over 16
  // cycles), about half the step near 1.6 GHz. The walk below settles the rest.
  logic [8:0]         thirteen_spans;
  logic signed [15:0] threshold;
  logic               toward_low;

  assign thirteen_spans = 9'd13 * {4'd0, span};
  assign threshold      = 16'(thirteen_spans >> 2);
  assign toward_low = drift_mid > 16'sd0;

  function automatic logic signed [15:0] magnitude(input logic signed [15:0] value);
    return value < 0 ? -value : value;
  endfunction

  function automatic logic signed [7:0] per_cycle(input logic signed [15:0] drift);
    return 8'(drift >>> 6);
  endfunction

  // The search rests from the end of the walk to the next calibration, so its results take a clock only
  // while a search or walk starts, runs or ends.
  logic active, gated_clk;

  assign active = search_start || walk_start || busy || search_done || walk_done;

  clock_gate gate (.clk, .enable(active), .gated(gated_clk));

  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) begin
      band         <= 5'd16;
      busy         <= 1'b0;
      deciding     <= 1'b0;
      phase        <= SEARCH_SETTLE;
      slot         <= FIRST;
      wait_cycles  <= '0;
      trial_bit    <= '0;
      home         <= 5'd16;
      known_low    <= 1'b0;
      known_mid    <= 1'b0;
      known_high   <= 1'b0;
      drift_low    <= '0;
      drift_mid    <= '0;
      drift_high   <= '0;
      has_low      <= 1'b0;
      has_high     <= 1'b0;
      meter_cycles <= '0;
      meter_center <= '0;
      search_done  <= 1'b0;
      walk_done    <= 1'b0;
    end else begin
      search_done <= 1'b0;
      walk_done   <= 1'b0;

      if (search_start) begin
        // BINARY SEARCH
        // A higher code adds capacitance, so a trial bit stays set while its count is 128 or more.
        band        <= 5'd16;
        trial_bit   <= 5'd16;
        busy        <= 1'b1;
        deciding    <= 1'b0;
        phase       <= SEARCH_SETTLE;
        wait_cycles <= SETTLE;
      end else if (walk_start) begin
        home         <= band;
        known_low    <= 1'b0;
        known_mid    <= 1'b0;
        known_high   <= 1'b0;
        slot         <= FIRST;
        meter_cycles <= 7'd16;
        meter_center <= first_center;
        busy         <= 1'b1;
        deciding     <= 1'b0;
        phase        <= WALK_SETTLE;
        wait_cycles  <= SETTLE;
      end else if (busy && deciding) begin
        // WALK
        // The neighbour towards the target is read first and taken while it is nearer. The band away from
        // the target is read last, for its step alone.
        deciding <= 1'b0;
        phase    <= WALK_SETTLE;
        wait_cycles <= SETTLE;
        meter_cycles <= 7'd64;
        meter_center <= per_cycle(drift_mid);
        if (!known_mid) begin
          band         <= home;
          slot         <= MID;
          meter_center <= per_cycle(known_high ? drift_high : drift_low);
        end else if (toward_low && home != 5'd0 && !known_low) begin
          band <= home - 5'd1;
          slot <= LOW;
        end else if (toward_low && home != 5'd0 && magnitude(drift_low) < magnitude(drift_mid)) begin
          home       <= home - 5'd1;
          drift_high <= drift_mid;
          drift_mid  <= drift_low;
          known_high <= 1'b1;
          known_low  <= 1'b0;
          deciding   <= 1'b1;
        end else if (!toward_low && home != 5'd31 && !known_high) begin
          band <= home + 5'd1;
          slot <= HIGH;
        end else if (!toward_low && home != 5'd31 && magnitude(drift_high) < magnitude(drift_mid)) begin
          home       <= home + 5'd1;
          drift_low  <= drift_mid;
          drift_mid  <= drift_high;
          known_low  <= 1'b1;
          known_high <= 1'b0;
          deciding   <= 1'b1;
        end else if (home != 5'd0 && !known_low) begin
          band <= home - 5'd1;
          slot <= LOW;
        end else if (home != 5'd31 && !known_high) begin
          band <= home + 5'd1;
          slot <= HIGH;
        end else begin
          band      <= home;
          has_low   <= home != 5'd0;
          has_high  <= home != 5'd31;
          busy      <= 1'b0;
          walk_done <= 1'b1;
        end
      end else if (busy) begin
        case (phase)
          SEARCH_SETTLE, WALK_SETTLE: begin
            if (wait_cycles != '0)
              wait_cycles <= wait_cycles - 2'd1;
            else
              phase <= phase == SEARCH_SETTLE ? SEARCH_COUNT : WALK_MEASURE;
          end

          SEARCH_COUNT:
            if (count_valid) begin
              if (count < 10'd128)
                band <= (band & ~trial_bit) | (trial_bit >> 1);
              else
                band <= band | (trial_bit >> 1);
              trial_bit <= trial_bit >> 1;
              if (trial_bit == 5'd1) begin
                busy        <= 1'b0;
                search_done <= 1'b1;
              end else begin
                phase       <= SEARCH_SETTLE;
                wait_cycles <= SETTLE;
              end
            end

          default:
            if (meter_done) begin
              deciding <= 1'b1;
              case (slot)
                FIRST:
                  if (meter_drift > threshold && home != 5'd0) begin
                    home       <= home - 5'd1;
                    drift_high <= meter_drift <<< 2;
                    known_high <= 1'b1;
                  end else if (meter_drift < -threshold && home != 5'd31) begin
                    home      <= home + 5'd1;
                    drift_low <= meter_drift <<< 2;
                    known_low <= 1'b1;
                  end else begin
                    drift_mid <= meter_drift <<< 2;
                    known_mid <= 1'b1;
                  end
                LOW: begin
                  drift_low <= meter_drift;
                  known_low <= 1'b1;
                end
                MID: begin
                  drift_mid <= meter_drift;
                  known_mid <= 1'b1;
                end
                default: begin
                  drift_high <= meter_drift;
                  known_high <= 1'b1;
                end
              endcase
            end
        endcase
      end
    end

endmodule
