* pn bench: oscillator transient at one code, with or without charge kicks
.include @HEADER@
.include @NETLIST@
@PARENTS@
.option method=trap klu

vdd vdd 0 {vdd}
xbias vbp vbn vdd 0 bias
xdco coil_p coil_n c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 vbp vdd 0 dco
xcoil coil_p coil_n 0 coil
xbuf_clock coil_p coil_n ck ckb vdd 0 cml2cmos
xbuf_out coil_p coil_n clk_out clk_outb vdd 0 cml2cmos

* START
* A 2.7 pC kick, about half the tank's charge swing, brings the amplitude within 1 % in 7 ns.
istart coil_n coil_p pulse(0 10m 0 20p 20p 250p 1)

* CODES
@WORDS@

* LOADS
@LOADS@

* KICKS
@KICKS@

.control
save v(coil_p) v(coil_n) v(xdco.xcore.s)
tran @STEP@ @STOP@ 0 @STEP@
wrdata tank.txt v(coil_p) v(coil_n) v(xdco.xcore.s)
.endc
.end
