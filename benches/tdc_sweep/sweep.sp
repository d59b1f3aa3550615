* tdc_sweep bench: TDC conversions back to back at reference edges placed against the clock
.include @HEADER@
.include @NETLIST@
@PARENTS@
* KLU read the default solver's codes and trips to 1 ps in the tdc bench, with a sixth less CPU time.
.option method=trap klu

.param tosc=@PERIOD@ swing=0.5 cm=0.7 clockphase=0

* IDLE START
* Every flop of the start, stop and retiming paths holds 0 in its slave latch at the operating point.
.ic v(xtdc.xsplitter.s)=0 v(xtdc.xsplitter.sls)={vdd} v(xtdc.done)=0
.ic v(xtdc.p)=0 v(xtdc.xsplitter.slp)={vdd} v(xtdc.n)=0 v(xtdc.xsplitter.sln)={vdd}
.ic v(xtdc.xretime.h0a)=0 v(xtdc.xretime.slh0a)={vdd} v(xtdc.xretime.h0b)=0 v(xtdc.xretime.slh0b)={vdd}
.ic v(xtdc.xretime.sta)=0 v(xtdc.xretime.slsta)={vdd} v(xtdc.xretime.stb)=0 v(xtdc.xretime.slstb)={vdd}
.ic v(xtdc.xretime.h1a)=0 v(xtdc.xretime.slh1a)={vdd} v(xtdc.xretime.h1b)=0 v(xtdc.xretime.slh1b)={vdd}
.ic v(xtdc.xretime.h2a)=0 v(xtdc.xretime.slh2a)={vdd} v(xtdc.xretime.h2b)=0 v(xtdc.xretime.slh2b)={vdd}
.ic v(xtdc.xretime.h3a)=0 v(xtdc.xretime.slh3a)={vdd} v(xtdc.xretime.h3b)=0 v(xtdc.xretime.slh3b)={vdd}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vbp vbn vdd 0 bias

* OSCILLATOR CLOCK
* Each tank side is a sine of the core's swing (0.5 V at tt, ss and ff in the osc bench) behind half the
* tank's 200 Ohm at resonance, and the internal clock buffer makes ck and ckb from it, as in the PLL.
vtp sp 0 sin({cm} {swing} {1/tosc} 0 0 0)
vtn sn 0 sin({cm} {swing} {1/tosc} 0 0 180)
rtp sp coil_p 100
rtn sn coil_n 100
xbuf coil_p coil_n ck ckb vdd 0 cml2cmos
xdiv ck d2 vdd 0 div2_tspc
cwire_ck ck 0 8f
cwire_ckb ckb 0 6f

* REFERENCE
* Edge times are offsets from the clock phase that the first run finds.
vref refs 0 pwl(@REFERENCE@)
rref refs ref 600

* DEVICE UNDER TEST
xtdc ref ck ckb vbp vbn pol q0 q1 q2 q3 q4 vdd 0 tdc
xlq0 q0 0 0 vdd vdd lq0 sky130_fd_sc_hd__inv_1
xlq1 q1 0 0 vdd vdd lq1 sky130_fd_sc_hd__inv_1
xlq2 q2 0 0 vdd vdd lq2 sky130_fd_sc_hd__inv_1
xlq3 q3 0 0 vdd vdd lq3 sky130_fd_sc_hd__inv_1
xlq4 q4 0 0 vdd vdd lq4 sky130_fd_sc_hd__inv_1
xlpol pol 0 0 vdd vdd lpol sky130_fd_sc_hd__inv_1

.control
set noaskquit

* CLOCK PHASE
* The reference stays low through this run, which finds the rising ck edges at the TDC's pins.
tran @STEP@ @PHASE_STOP@ 0 @STEP@
meas tran tck when v(ck)=v(ckb) rise=1 td=@PHASE_FROM@
let phase = tck - @PERIOD@*floor(tck/@PERIOD@)
alterparam clockphase = $&phase
reset

* CONVERSIONS
save ref ck ckb pol q0 q1 q2 q3 q4 xtdc.below xtdc.xretime.cap xtdc.done
stop when time > @LAST@ when v(xtdc.done) > 0.9
tran @STEP@ @STOP@ 0 @STEP@
set wr_singlescale
set wr_vecnames
let cap = v(xtdc.xretime.cap)
let below = v(xtdc.below)
wrdata conversions.txt ref ck ckb pol q0 q1 q2 q3 q4 cap below
.endc
.end
