* model bench: TDC conversions back to back at the reference period, clocked through cml2cmos
.include @HEADER@
.include @NETLIST@
@PARENTS@
* KLU gives the default solver's waveforms, with about half its factor time on this matrix.
.option method=trap klu

* IDLE START
* Every flop of the start, stop and retiming paths holds 0 in its slave latch, as in the tdc bench. The
* warm-up conversion then leaves the TDC as any earlier conversion would.
.ic v(xtdc.xsplitter.s)=0 v(xtdc.xsplitter.sls)={vdd} v(xtdc.done)=0
.ic v(xtdc.p)=0 v(xtdc.xsplitter.slp)={vdd} v(xtdc.n)=0 v(xtdc.xsplitter.sln)={vdd}
.ic v(xtdc.xretime.h0a)=0 v(xtdc.xretime.slh0a)={vdd} v(xtdc.xretime.h0b)=0 v(xtdc.xretime.slh0b)={vdd}
.ic v(xtdc.xretime.sta)=0 v(xtdc.xretime.slsta)={vdd} v(xtdc.xretime.stb)=0 v(xtdc.xretime.slstb)={vdd}
.ic v(xtdc.xretime.h1a)=0 v(xtdc.xretime.slh1a)={vdd} v(xtdc.xretime.h1b)=0 v(xtdc.xretime.slh1b)={vdd}
.ic v(xtdc.xretime.h2a)=0 v(xtdc.xretime.slh2a)={vdd} v(xtdc.xretime.h2b)=0 v(xtdc.xretime.slh2b)={vdd}
.ic v(xtdc.xretime.h3a)=0 v(xtdc.xretime.slh3a)={vdd} v(xtdc.xretime.h3b)=0 v(xtdc.xretime.slh3b)={vdd}

vdd vdd 0 {vdd}
xbias vbp vbn vdd 0 bias

* TANK
* Each side of the tank is a 1.6 GHz sine behind half its 200 Ohm at resonance, in antiphase, at the
* 0.5 V per side that the 4 mA tail gives, as in the cml2cmos bench.
vtp sp 0 sin(@COMMON@ @SWING@ @OSCILLATOR@ 0 0 0)
vtn sn 0 sin(@COMMON@ @SWING@ @OSCILLATOR@ 0 0 180)
rtp sp coil_p 100
rtn sn coil_n 100

* CLOCK BUFFERS
xbuf_clock coil_p coil_n ck ckb vdd 0 cml2cmos
xbuf_out coil_p coil_n clk_out clk_outb vdd 0 cml2cmos
xdiv ck d2 vdd 0 div2_tspc
cwire_ck ck 0 8f
cwire_ckb ckb 0 6f
cwire_clk_outb clk_outb 0 1f

* REFERENCE
* A period a little longer than 32 oscillator periods moves each edge later against the clock, so that
* the conversions sweep the fraction.
vref refs 0 pulse(0 {vdd} @REFERENCE@ 40p 40p @REFERENCE_HIGH@ @REFERENCE_PERIOD@)
rref refs ref 600

xtdc ref ck ckb vbp vbn pol q0 q1 q2 q3 q4 vdd 0 tdc

* LOADS
@LOADS@

.control
save v(ref) v(ck) v(ckb) v(pol) v(q0) v(q1) v(q2) v(q3) v(q4) v(xtdc.done)
tran @STEP@ @STOP@ 0 @STEP@
wrdata conversion.txt v(ref) v(ck) v(ckb) v(pol) v(q0) v(q1) v(q2) v(q3) v(q4) v(xtdc.done)
.endc
.end
