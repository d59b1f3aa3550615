// Two gated register banks of the kit's cells: one on ref_clk, one on div8_clk.
module bank (clk, rst_n, enable, q);
  input clk, rst_n, enable;
  output [3:0] q;
  wire gated;
  wire [3:0] d;
  sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated));
  sky130_fd_sc_hd__dfrtp_1 r0 (.CLK(gated), .D(d[0]), .RESET_B(rst_n), .Q(q[0]));
  sky130_fd_sc_hd__dfrtp_1 r1 (.CLK(gated), .D(d[1]), .RESET_B(rst_n), .Q(q[1]));
  sky130_fd_sc_hd__dfrtp_1 r2 (.CLK(gated), .D(d[2]), .RESET_B(rst_n), .Q(q[2]));
  sky130_fd_sc_hd__dfrtp_1 r3 (.CLK(gated), .D(d[3]), .RESET_B(rst_n), .Q(q[3]));
  sky130_fd_sc_hd__inv_1 i0 (.A(q[0]), .Y(d[0]));
  sky130_fd_sc_hd__inv_1 i1 (.A(q[1]), .Y(d[1]));
  sky130_fd_sc_hd__inv_1 i2 (.A(q[2]), .Y(d[2]));
  sky130_fd_sc_hd__inv_1 i3 (.A(q[3]), .Y(d[3]));
endmodule

module wicta_ctrl (ref_clk, div8_clk, rst_n, slow_enable, fast_enable, slow_q, fast_q, flag);
  input ref_clk, div8_clk, rst_n, slow_enable, fast_enable;
  output [3:0] slow_q, fast_q;
  output flag;
  bank slow (.clk(ref_clk), .rst_n(rst_n), .enable(slow_enable), .q(slow_q));
  bank fast (.clk(div8_clk), .rst_n(rst_n), .enable(fast_enable), .q(fast_q));
  sky130_fd_sc_hd__dfrtp_1 flag_reg (.CLK(ref_clk), .D(slow_q[0]), .RESET_B(rst_n), .Q(flag));
endmodule
