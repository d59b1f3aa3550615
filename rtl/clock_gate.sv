// Clock gate for registers that hold still: the kit's latch-based cell in synthesis.
module clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 kit_gate (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
  logic open;

  always_latch
    if (!clk)
      open = enable;

  assign gated = clk && open;
`endif

endmodule
