* loop bench: divider delays and ratio at 1.6 GHz
.include @HEADER@
.include @NETLIST@
@PARENTS@
.option method=trap

vdd vdd 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 100p 30p 30p 282.5p 625p)
rclk clk_s clk 200
xdiv clk d2 d4 d8 d16 d32 vdd 0 divider

* LOADS
@LOADS@

.control
save v(clk) v(d2) v(d4) v(d8) v(d16) v(d32)
tran @STEP@ @STOP@ 0 @STEP@
wrdata divider.txt v(clk) v(d2) v(d4) v(d8) v(d16) v(d32)
.endc
.end
