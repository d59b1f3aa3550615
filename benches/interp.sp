* TDC interpolator stretch, from the fraction pulse to the fall of below
.include ../analog/bias.sp

* CONVERSION SCHEDULE
* Two conversions in one run, as the splitter makes them: s rises on the reference edge, the stop x
* falls a fraction later, and s falls 2 to 5 ns after below at every corner. frac lasts about 165 and
* 370 ps, as for fractions of 100 and 300 ps. C_s returns to its reset level with a time constant of
* about 5 ns at tt and about 7 ns with fast devices, high resistors and capacitors at 125 C, so the second
* conversion waits 30 ns for it.
.param tstart1=1n tstop1={tstart1+180p} tend1={tstart1+7n}
.param tstart2={tend1+30n} tstop2={tstart2+380p} tend2={tstart2+15n}
.param tedge=40p

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vinterp vddinterp 0 {vdd}
xbias vbp vbn vdd 0 bias

* START AND STOP
* Each through 600 Ohm, the output resistance of a small kit gate.
vs sdrive 0 pwl(0 0 {tstart1} 0 {tstart1+tedge} {vdd} {tend1} {vdd} {tend1+tedge} 0
+ {tstart2} 0 {tstart2+tedge} {vdd} {tend2} {vdd} {tend2+tedge} 0)
vx xdrive 0 pwl(0 {vdd} {tstop1} {vdd} {tstop1+tedge} 0 {tend1+0.5n} 0 {tend1+0.5n+tedge} {vdd}
+ {tstop2} {vdd} {tstop2+tedge} 0 {tend2+0.5n} 0 {tend2+0.5n+tedge} {vdd})
rs sdrive s 600
rx xdrive x 600

* SPLITTER OUTPUT STAGE
* Kit cells of the splitter's sizes: convb from an inv_1 and conv from an inv_2 as in the splitter,
* frac from s and the stop through a nand2_2 and an inv_2, for the splitter's NAND4 and its 1.5/3 um
* inverter.
xconvb s 0 0 vdd vdd convb sky130_fd_sc_hd__inv_1
xconv convb 0 0 vdd vdd conv sky130_fd_sc_hd__inv_2
xfracn s x 0 0 vdd vdd fracn sky130_fd_sc_hd__nand2_2
xfrac fracn 0 0 vdd vdd frac sky130_fd_sc_hd__inv_2
cwire_frac frac 0 3f  $ the splitter's wire estimate
cwire_conv conv 0 10f  $ the splitter's wire estimate

* CONV LOADS
* The counter's preset inverter and the reset of the retime's done flop.
xload_counter conv 0 0 vdd vdd load_counter sky130_fd_sc_hd__inv_1
xload_done 0 vdd conv 0 0 vdd vdd load_done sky130_fd_sc_hd__dfrtp_1

* DEVICE UNDER TEST
xinterp frac conv convb vbn below vcap vt vddinterp 0 tdc_interp

* BELOW LOADS
* below drives the dn gate of each clock domain of the retime. During a count h0 and h1 are high and
* ns is low, so the gate inverts below, with its own output inverter.
.subckt retime_below_input below vdd vss
xm55 dn vdd e1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ h0, as in the retime
xm56 e1 vss e4 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ ns, as in the retime
xm57 e4 vss vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ !h1, as in the retime
xm58 e1 below e2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ below, as in the retime
xm59 e2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ h1, as in the retime
xm60 dn vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ h0, as in the retime
xm61 e3 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ ns, as in the retime
xm62 e3 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ !h1, as in the retime
xm63 dn below e3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ below, as in the retime
xm64 dn vdd e3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ h1, as in the retime
xm65 d dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ output inverter, as in the retime
xm66 d dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ output inverter, as in the retime
.ends retime_below_input
xload_below_a below vdd 0 retime_below_input
xload_below_b below vdd 0 retime_below_input

.tran 5p 54n 0 5p
.option method=trap

.control
* Each conversion gives the width w of frac at its pin and the delay d from the end of frac to the fall
* of below. The stretch is the slope of d against w, so the reset offset of C_s and the delays of the
* comparator and of the drivers drop out.
set noaskquit
* A 12.5 ps step read the stretch 0.9 % low at tt, while 5, 2.5 and 1 ps agreed within 0.02 %.
tran 5p 54n 0 5p

* EDGES
let vmid = 0.5*v(vdd)[0]
let nconv = 2
let width = vector(nconv)
let delay = vector(nconv)
let reset = vector(nconv)
let tconvend_last = 0
let k = 0
while k < nconv
  let n = k + 1
  * A measure that fails keeps its old value, so each starts from -1 and every edge must fall in its
  * own conversion, in the order of a conversion.
  let tconv = -1
  let tconvend = -1
  let tfrac = -1
  let tfracend = -1
  let tbelow = -1
  let tbelowend = -1
  let vcapstart = -1
  let vtstart = -1
  meas tran tconv when v(conv)=$&vmid rise=$&n
  meas tran tconvend when v(conv)=$&vmid fall=$&n
  meas tran tfrac when v(frac)=$&vmid rise=$&n
  meas tran tfracend when v(frac)=$&vmid fall=$&n
  meas tran tbelow when v(below)=$&vmid rise=$&n
  meas tran tbelowend when v(below)=$&vmid fall=$&n
  if (tconv <= tconvend_last) | (tfrac < tconv - 100e-12) | (tfracend <= tfrac) | (tbelow <= tfrac)
    echo "conversion $&n: edges of conv, frac and below missing or out of order"
    quit 1
  end
  if (tbelowend <= tfracend) | (tbelowend <= tbelow) | (tbelowend >= tconvend)
    echo "conversion $&n: below did not fall within the conversion"
    quit 1
  end
  let tconvend_last = tconvend
  let tbefore = tconv - 200e-12
  meas tran vcapstart find v(vcap) at=$&tbefore
  meas tran vtstart find v(vt) at=$&tbefore
  if (vcapstart <= 0) | (vtstart <= 0)
    echo "conversion $&n: no level of C_s or vt before the start"
    quit 1
  end
  let reset[k] = vcapstart - vtstart
  let width[k] = tfracend - tfrac
  let delay[k] = tbelowend - tfracend
  let k = k + 1
end

* FIGURES
let stretch = (delay[1] - delay[0])/(width[1] - width[0])
if stretch <= 0
  echo "the delay to below does not grow with the fraction"
  quit 1
end
let step_ps = 625/stretch
echo "step_ps = $&step_ps"
echo "stretch = $&stretch"
* RESET CHECK
* C_s must start both conversions from the same level above vt: 1 mV apart moves the stretch by 0.5 %.
let reset_shift_mv = 1e3*(reset[1] - reset[0])
echo "reset_shift_mv = $&reset_shift_mv"
if abs(reset_shift_mv) > 1
  echo "C_s did not return to its reset level between the conversions"
  quit 1
end
let short_width_ps = 1e12*width[0]
let short_delay_ns = 1e9*delay[0]
let long_width_ps = 1e12*width[1]
let long_delay_ns = 1e9*delay[1]
echo "short_width_ps = $&short_width_ps"
echo "short_delay_ns = $&short_delay_ns"
echo "long_width_ps = $&long_width_ps"
echo "long_delay_ns = $&long_delay_ns"

* CPU TIME
* The shell's parent is ngspice, or a shell under it; its own CPU time is read from /proc.
shell python3 -c "import os;f=lambda p:open('/proc/%d/stat'%p).read().rsplit(')',1)[1].split();p=os.getppid();p=p if 'ngspice' in open('/proc/%d/comm'%p).read() else int(f(p)[1]);t=f(p);print('cpu_s','=',round((int(t[11])+int(t[12]))/os.sysconf('SC_CLK_TCK'),1))"
.endc

.end
