`timescale 1fs/1fs
// TDC transfer run that places the target boundary and its two neighbours by bisection on the reference edge.
module transfer_bench (
  input  logic tdc_pol,
  input  logic tdc_q4, tdc_q3, tdc_q2, tdc_q1, tdc_q0,
  output logic ref_clk,
  output logic osc_p, osc_n,
  output logic f7, f6, f5, f4, f3, f2, f1, f0,
  output logic c4, c3, c2, c1, c0,
  output logic div8, div32
);

  `include "loop_params.svh"

  assign {f7, f6, f5, f4, f3, f2, f1, f0} = 8'd0;
  assign {c4, c3, c2, c1, c0} = 5'd0;
  assign {div8, div32} = 2'b00;

  // OSCILLATOR
  // Exactly OSC_PERIOD, with its rising edges at OSC_START + n * OSC_PERIOD.
  integer halves;
  logic   osc;

  initial begin
    osc = 0;
    halves = 0;
    forever begin
      #(OSC_START + halves * OSC_PERIOD / 2.0 - $realtime) osc = ~osc;
      halves = halves + 1;
    end
  end

  assign osc_p = osc;
  assign osc_n = ~osc;

  // BRACKETS
  // Index i holds the lower boundary of code TARGET + i: a delay that gave a lower code and one that gave
  // this code or a higher one, with the codes seen there.
  real    low [0:2], high [0:2];
  integer low_code [0:2], high_code [0:2];
  logic   low_set [0:2], high_set [0:2];

  task automatic take(input real delay, input integer code);
    for (int i = 0; i < 3; i++) begin
      if (code >= TARGET + i) begin
        if (!high_set[i] || delay < high[i]) begin
          high[i] = delay;
          high_code[i] = code;
          high_set[i] = 1;
        end
      end else if (!low_set[i] || delay > low[i]) begin
        low[i] = delay;
        low_code[i] = code;
        low_set[i] = 1;
      end
    end
  endtask

  // The widest bracket is halved, the neighbours' widths counted at 1/NEIGHBOUR_WEIGHT. An open bracket
  // counts as the widest, and its next delay lies REACH of a guessed step beyond the boundary's guess
  // from the nearest code seen.
  function automatic real next_delay();
    real    width, widest;
    integer i, chosen, boundary;
    widest = -1.0;
    chosen = 1;
    for (int n = 0; n < 3; n++) begin
      i = (n + 1) % 3;
      width = !(low_set[i] && high_set[i]) ? 1e30 : (high[i] - low[i]) / (i == 1 ? 1.0 : NEIGHBOUR_WEIGHT);
      if (width > widest) begin
        widest = width;
        chosen = i;
      end
    end
    boundary = TARGET + chosen;
    if (!low_set[chosen])
      return high[chosen] - (high_code[chosen] - boundary + REACH) * STEP_GUESS;
    if (!high_set[chosen])
      return low[chosen] + (boundary - 1 - low_code[chosen] + REACH) * STEP_GUESS;
    return (low[chosen] + high[chosen]) / 2.0;
  endfunction

  // REFERENCE AND RECORDS
  // Each edge lies the chosen delay ahead of a rising oscillator edge, at or after its nominal time. The
  // word is read READ_LEAD before the next nominal edge, as late as the logic reads it in the loop.
  real    nominal, delay, rise, edge_time;
  integer records, conversion, code;

  initial begin
    ref_clk = 0;
    for (int i = 0; i < 3; i++) begin
      low_set[i] = 0;
      high_set[i] = 0;
    end
    records = $fopen("transfer_records.txt", "w");
    $fwrite(records, "conversion time_fs delay_fs pol code\n");
    nominal = REF_START;
    delay = FIRST_DELAY;
    for (conversion = 0; conversion < WARM_UP + CONVERSIONS; conversion++) begin
      rise = OSC_START + $ceil((nominal + delay - OSC_START) / OSC_PERIOD) * OSC_PERIOD;
      edge_time = rise - delay;
      #(edge_time - $realtime) ref_clk = 1;
      delay = rise - $realtime;
      #(REF_PERIOD / 2) ref_clk = 0;
      #(nominal + REF_PERIOD - READ_LEAD - $realtime);
      code = {tdc_q4, tdc_q3, tdc_q2, tdc_q1, tdc_q0};
      $fwrite(records, "%0d %0.0f %0.1f %0d %0d\n", conversion, edge_time, delay, tdc_pol, code);
      $fflush(records);
      if (conversion >= WARM_UP && tdc_pol == 0)
        take(delay, code);
      if (conversion >= WARM_UP)
        delay = next_delay();
      nominal = nominal + REF_PERIOD;
    end
    $fclose(records);
  end

endmodule
