`timescale 1fs/1fs
// Transfer bench against a floor quantiser of known boundaries.
module transfer_harness;

  `include "loop_params.svh"

  logic       ref_clk, osc_p, osc_n, pol;
  logic [4:0] code;
  real        to_edge;

  transfer_bench bench (
    .tdc_pol(pol), .tdc_q4(code[4]), .tdc_q3(code[3]), .tdc_q2(code[2]), .tdc_q1(code[1]), .tdc_q0(code[0]),
    .ref_clk, .osc_p, .osc_n, .f7(), .f6(), .f5(), .f4(), .f3(), .f2(), .f1(), .f0(), .c4(), .c3(), .c2(),
    .c1(), .c0(), .div8(), .div32()
  );

  // QUANTISER
  // Time to the next oscillator edge of either polarity, against boundaries at k * TRUE_STEP - TRUE_OFFSET,
  // with those of codes TARGET and TARGET + 2 shifted by their own carries. The word changes LATENCY after
  // the edge.
  integer found;

  function automatic real boundary(input integer k);
    return (k + (k == TARGET ? LOWER_CARRY : k == TARGET + 2 ? UPPER_CARRY : 0.0)) * TRUE_STEP - TRUE_OFFSET;
  endfunction

  initial begin
    pol = 0;
    code = 0;
  end

  always @(posedge ref_clk) begin
    to_edge = OSC_START + $ceil(($realtime - OSC_START) / (OSC_PERIOD / 2)) * OSC_PERIOD / 2 - $realtime;
    found = 0;
    for (int k = 1; k < 32; k++)
      if (to_edge >= boundary(k)) found = k;
    pol <= #(LATENCY) osc_p;
    code <= #(LATENCY) 5'(found);
  end

  initial #(REF_START + (WARM_UP + CONVERSIONS + 1) * REF_PERIOD) $finish;

endmodule
