* TDC step, offset, linearity and conversion time, conversions back to back
.include ../analog/tdc_interp.sp
.include ../analog/tdc.sp
* KLU read the default solver's codes and trips to 1 ps here, in 80 CPU s against 96 (tt).
.option method=trap klu

.param tosc=625p swing=0.5 cm=0.7
.param first=5n period=20n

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
vtdc vddtdc 0 {vdd}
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
vref refs 0 pulse(0 {vdd} {first} 40p 40p {period/2} {period})
rref refs ref 600

* DEVICE UNDER TEST
* Each output drives one gate, as the D input of the register in the logic.
xtdc ref ck ckb vbp vbn pol q0 q1 q2 q3 q4 vddtdc 0 tdc
xlq0 q0 0 0 vdd vdd lq0 sky130_fd_sc_hd__inv_1
xlq1 q1 0 0 vdd vdd lq1 sky130_fd_sc_hd__inv_1
xlq2 q2 0 0 vdd vdd lq2 sky130_fd_sc_hd__inv_1
xlq3 q3 0 0 vdd vdd lq3 sky130_fd_sc_hd__inv_1
xlq4 q4 0 0 vdd vdd lq4 sky130_fd_sc_hd__inv_1
xlpol pol 0 0 vdd vdd lpol sky130_fd_sc_hd__inv_1

* MODE PROBE
* Reads 2 in a mismatch sample and 1 otherwise.
rmm mmprobe 0 {1 + MC_MM_SWITCH}
vmm mmprobe 0 0

.control
set noaskquit
let mm = @rmm[resistance]
let tosc = 625e-12

* CLOCK PHASE
* A short run with the reference held low finds the rising ck edges at the TDC's pins, so that the
* reference edges can be placed against them.
alterparam first = 10n
reset
tran 12.5p 4n 0 12.5p
meas tran tck when v(ck)=v(ckb) rise=1 td=2.5n
let phase = tck - tosc*floor(tck/tosc)

* SWEEP PLAN
* A warm-up conversion, then conversions back to back. The reference period is 32.5 oscillator periods
* less one fraction step, so the polarity alternates and the fraction grows by the step from one
* conversion to the next, from 40 to 300 ps. The source edge leads the pins by about 25 ps. Mismatch
* samples judge the step alone, so they run six conversions of one polarity from 60 to 260 ps, whose
* fit scatters 0.34 ps rms on an ideal quantiser against 0.45 ps for seven from 40 to 250 ps.
if mm > 1.5
  let count = 6
  let lowest = 60e-12
  let highest = 260e-12
  let turn = 0
else
  let count = 8
  let lowest = 40e-12
  let highest = 300e-12
  let turn = 0.5
end
let step = (highest - lowest)/(count - 1)
let pinlag = 25e-12
let period = (32 + turn)*tosc - step
let first = phase + 40*tosc - lowest - pinlag - period
alterparam first = $&first
alterparam period = $&period
let last = first + count*period
let tstop = last + 21e-9
reset
save ref ck ckb pol q0 q1 q2 q3 q4 xtdc.done xtdc.below xtdc.xretime.cap i(vtdc)
stop when time > $&last when v(xtdc.done) > 0.9
tran 10p $&tstop 0 12.5p

* WAVEFORMS
* The post script splits the run into conversions at the reference edges.
set wr_singlescale
set wr_vecnames
let idd = -i(vtdc)
let cap = v(xtdc.xretime.cap)
let below = v(xtdc.below)
wrdata conversions.txt ref ck ckb pol q0 q1 q2 q3 q4 cap below idd

* CPU TIME
* The shell's parent is ngspice, or a shell under it; its own CPU time is read from /proc.
shell python3 -c "import os;f=lambda p:open('/proc/%d/stat'%p).read().rsplit(')',1)[1].split();p=os.getppid();p=p if 'ngspice' in open('/proc/%d/comm'%p).read() else int(f(p)[1]);t=f(p);print('cpu_s','=',round((int(t[11])+int(t[12]))/os.sysconf('SC_CLK_TCK'),1))"
.endc

.end
