* settle bench: one copy of the oscillator, its codes changed at 25 ns or held
.include @HEADER@
.include @NETLIST@
@PARENTS@
.option method=trap klu

vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
vrise rise 0 pwl(0 0 25n 0 25.02n {vdd})
vfall fall 0 pwl(0 {vdd} 25n {vdd} 25.02n 0)

* OSCILLATOR
* Internal clock: divider first stage and TDC clock inputs, 30 fF on each side. Output clock: a
* clkbuf_16 input and 100 fF.
xbias vbp vbn vdd 0 bias
xdco tp tn c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 vbp vdd 0 dco
xcoil tp tn 0 coil
xint tp tn ck ckb vdd 0 cml2cmos
xlck ck 0 0 vdd vdd nlck sky130_fd_sc_hd__inv_4
xcck ck 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xlckb ckb 0 0 vdd vdd nlckb sky130_fd_sc_hd__inv_4
xcckb ckb 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xout tp tn clk_out clk_outb vdd 0 cml2cmos
xlout clk_out 0 0 vdd vdd clk_ext sky130_fd_sc_hd__clkbuf_16
xcout clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
cw_outb clk_outb 0 5f

* CODES
* Each bit has its own 1 kOhm, and edges are 20 ps.
@WORDS@

* START
* The operating point holds tp 20 mV above tn, so the coil starts with 10 mA in it.
.ic v(tp)=0.62 v(tn)=0.60

.control
set noaskquit
save v(tp) v(tn)
let tchange = 25n
let tstop = tchange + 400n
tran 12.5p $&tstop 0 12.5p

* FREQUENCY 20 NS AND 400 NS AFTER THE CHANGE
* Twenty-four tank periods from the second zero crossing after the window's start, because ngspice
* interpolates the first crossing wrongly, by up to 0.13 ps, when it falls within one time step of the
* start. The early window starts at 12 ns, so it is centred near 20 ns, and the late one at 382 ns closes
* before 400 ns. A measure that fails keeps its old value, so both times are cleared first, and a failed
* window prints no figure.
let early = tchange + 12n
let late = tchange + 382n
let valid = 1

let ta = 0
let tb = 0
meas tran ta when v(tp)=v(tn) cross=2 td=$&early
meas tran tb when v(tp)=v(tn) cross=50 td=$&early
if tb - ta < 12n
  let valid = 0
  let tb = ta + 1
end
let f_early = 24/(tb - ta)
let ta = 0
let tb = 0
meas tran ta when v(tp)=v(tn) cross=2 td=$&late
meas tran tb when v(tp)=v(tn) cross=50 td=$&late
if tb - ta < 12n
  let valid = 0
  let tb = ta + 1
end
let f_late = 24/(tb - ta)

* A figure needs about 10 digits, since the drift is a few kHz of 1.6 GHz.
let f_early_hz = f_early
let f_late_hz = f_late
set numdgt=12
if valid = 1
  print f_early_hz f_late_hz
else
  echo "settle: a period measure failed, no figures"
end
.endc
.end
