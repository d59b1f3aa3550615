.subckt wicta_pll ref_clk coil_p coil_n clk_out c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 pol q0 q1 q2 q3 q4
+ div8 div32 vdd vss

* BIAS
xbias vbp vbn vdd vss bias

* OSCILLATOR
xdco coil_p coil_n c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 vbp vdd vss dco

* CLOCK BUFFERS
* The internal buffer clocks the divider and the TDC, the other one drives clk_out alone.
xbuf_clock coil_p coil_n ck ckb vdd vss cml2cmos
xbuf_out coil_p coil_n clk_out clk_outb vdd vss cml2cmos

* DIVIDER
xdiv ck d2 d4 div8 d16 div32 vdd vss divider

* TDC
xtdc ref_clk ck ckb vbp vbn pol q0 q1 q2 q3 q4 vdd vss tdc

* WIRE LOAD ESTIMATE
cwire_ck ck vss 8f  $ about 80 um to the divider and the TDC
cwire_ckb ckb vss 6f  $ about 60 um to the TDC
cwire_vbp vbp vss 10f  $ bias runs to the oscillator and the TDC
cwire_vbn vbn vss 6f
cwire_clk_outb clk_outb vss 1f  $ unused complement, stub only

.ends wicta_pll
