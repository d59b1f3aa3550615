Wicta oscillator: frequency settling after a coarse and a fine code change
.include ../analog/dco.sp

.option method=trap klu

* SUPPLIES
vdd vdd 0 {vdd}

* CODE LEVELS
* Three copies of the oscillator start alike. At 25 ns A steps from band 16 to band 15, which turns the
* 16 units of coarse bit 4 off, and B steps from fine word 128 to 127, which turns the 64 units of fine
* bit 7 off. Each is the largest off-going charge of its bank, and the nodes that turn off start from
* ground. C keeps its code. The onset of the oscillation pulls the tail gate 0.6 to 0.9 mV below vbp, and
* the 3.2 us gate filter then moves the frequency by up to about one fine LSB at ff over the 400 ns, so
* every drift is taken against C, which cancels it. Starting the gates at their level after the onset
* does not make C unnecessary, because they then settle further below vbp and still move the frequency
* by 13 to 15 kHz at tt and ff.
* Band 16 lies between 1.46 and 1.67 GHz at every corner. Each bit has its own 1 kOhm, and edges are 20 ps.
vhigh high 0 {vdd}
vlow low 0 0
vrise rise 0 pwl(0 0 25n 0 25.02n {vdd})
vfall fall 0 pwl(0 {vdd} 25n {vdd} 25.02n 0)

* Internal clock of each copy: divider first stage and TDC clock inputs, 30 fF on each side. Output
* clock: a clkbuf_16 input and 100 fF.

* OSCILLATOR A: band 16 to band 15 at 25 ns, fine word 128
xbias_a vbp_a vbn_a vdd 0 bias
xdco_a tp_a tn_a c0_a c1_a c2_a c3_a c4_a f0_a f1_a f2_a f3_a f4_a f5_a f6_a f7_a vbp_a vdd 0 dco
xcoil_a tp_a tn_a 0 coil
xint_a tp_a tn_a ck_a ckb_a vdd 0 cml2cmos
xlck_a ck_a 0 0 vdd vdd nlck_a sky130_fd_sc_hd__inv_4
xcck_a ck_a 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xlckb_a ckb_a 0 0 vdd vdd nlckb_a sky130_fd_sc_hd__inv_4
xcckb_a ckb_a 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xout_a tp_a tn_a clk_out_a clk_outb_a vdd 0 cml2cmos
xlout_a clk_out_a 0 0 vdd vdd clk_ext_a sky130_fd_sc_hd__clkbuf_16
xcout_a clk_out_a 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
cw_outb_a clk_outb_a 0 5f
rc0_a rise c0_a 1k
rc1_a rise c1_a 1k
rc2_a rise c2_a 1k
rc3_a rise c3_a 1k
rc4_a fall c4_a 1k
rf0_a low f0_a 1k
rf1_a low f1_a 1k
rf2_a low f2_a 1k
rf3_a low f3_a 1k
rf4_a low f4_a 1k
rf5_a low f5_a 1k
rf6_a low f6_a 1k
rf7_a high f7_a 1k

* OSCILLATOR B: band 16, fine word 128 to 127 at 25 ns
xbias_b vbp_b vbn_b vdd 0 bias
xdco_b tp_b tn_b c0_b c1_b c2_b c3_b c4_b f0_b f1_b f2_b f3_b f4_b f5_b f6_b f7_b vbp_b vdd 0 dco
xcoil_b tp_b tn_b 0 coil
xint_b tp_b tn_b ck_b ckb_b vdd 0 cml2cmos
xlck_b ck_b 0 0 vdd vdd nlck_b sky130_fd_sc_hd__inv_4
xcck_b ck_b 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xlckb_b ckb_b 0 0 vdd vdd nlckb_b sky130_fd_sc_hd__inv_4
xcckb_b ckb_b 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xout_b tp_b tn_b clk_out_b clk_outb_b vdd 0 cml2cmos
xlout_b clk_out_b 0 0 vdd vdd clk_ext_b sky130_fd_sc_hd__clkbuf_16
xcout_b clk_out_b 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
cw_outb_b clk_outb_b 0 5f
rc0_b low c0_b 1k
rc1_b low c1_b 1k
rc2_b low c2_b 1k
rc3_b low c3_b 1k
rc4_b high c4_b 1k
rf0_b rise f0_b 1k
rf1_b rise f1_b 1k
rf2_b rise f2_b 1k
rf3_b rise f3_b 1k
rf4_b rise f4_b 1k
rf5_b rise f5_b 1k
rf6_b rise f6_b 1k
rf7_b fall f7_b 1k

* OSCILLATOR C: band 16, fine word 128 throughout
xbias_c vbp_c vbn_c vdd 0 bias
xdco_c tp_c tn_c c0_c c1_c c2_c c3_c c4_c f0_c f1_c f2_c f3_c f4_c f5_c f6_c f7_c vbp_c vdd 0 dco
xcoil_c tp_c tn_c 0 coil
xint_c tp_c tn_c ck_c ckb_c vdd 0 cml2cmos
xlck_c ck_c 0 0 vdd vdd nlck_c sky130_fd_sc_hd__inv_4
xcck_c ck_c 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xlckb_c ckb_c 0 0 vdd vdd nlckb_c sky130_fd_sc_hd__inv_4
xcckb_c ckb_c 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xout_c tp_c tn_c clk_out_c clk_outb_c vdd 0 cml2cmos
xlout_c clk_out_c 0 0 vdd vdd clk_ext_c sky130_fd_sc_hd__clkbuf_16
xcout_c clk_out_c 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
cw_outb_c clk_outb_c 0 5f
rc0_c low c0_c 1k
rc1_c low c1_c 1k
rc2_c low c2_c 1k
rc3_c low c3_c 1k
rc4_c high c4_c 1k
rf0_c low f0_c 1k
rf1_c low f1_c 1k
rf2_c low f2_c 1k
rf3_c low f3_c 1k
rf4_c low f4_c 1k
rf5_c low f5_c 1k
rf6_c low f6_c 1k
rf7_c high f7_c 1k

* START
* The operating point holds tp 20 mV above tn, so each coil starts with 10 mA in it.
.ic v(tp_a)=0.62 v(tn_a)=0.60 v(tp_b)=0.62 v(tn_b)=0.60 v(tp_c)=0.62 v(tn_c)=0.60

.control
set noaskquit
save v(tp_a) v(tn_a) v(tp_b) v(tn_b) v(tp_c) v(tn_c)
let tchange = 25n
let tstop = tchange + 400n
tran 12.5p $&tstop 0 12.5p

* FREQUENCY 20 NS AND 400 NS AFTER THE CHANGES
* Twenty-four tank periods of each copy from the second zero crossing after the window's start, because
* ngspice interpolates the first crossing wrongly, by up to 0.13 ps, when it falls within one time step
* of the start. The early window starts at 12 ns, so it is centred near 20 ns, and the late one at 382 ns
* closes before 400 ns. A measure that fails keeps its old value, so both times are cleared first, and a
* failed window is marked before it can divide by zero.
let early = tchange + 12n
let late = tchange + 382n
let valid = 1

let ta = 0
let tb = 0
meas tran ta when v(tp_a)=v(tn_a) cross=2 td=$&early
meas tran tb when v(tp_a)=v(tn_a) cross=50 td=$&early
if tb - ta < 12n
  let valid = 0
  let tb = ta + 1
end
let a_early = 24/(tb - ta)
let ta = 0
let tb = 0
meas tran ta when v(tp_a)=v(tn_a) cross=2 td=$&late
meas tran tb when v(tp_a)=v(tn_a) cross=50 td=$&late
if tb - ta < 12n
  let valid = 0
  let tb = ta + 1
end
let a_late = 24/(tb - ta)

let ta = 0
let tb = 0
meas tran ta when v(tp_b)=v(tn_b) cross=2 td=$&early
meas tran tb when v(tp_b)=v(tn_b) cross=50 td=$&early
if tb - ta < 12n
  let valid = 0
  let tb = ta + 1
end
let b_early = 24/(tb - ta)
let ta = 0
let tb = 0
meas tran ta when v(tp_b)=v(tn_b) cross=2 td=$&late
meas tran tb when v(tp_b)=v(tn_b) cross=50 td=$&late
if tb - ta < 12n
  let valid = 0
  let tb = ta + 1
end
let b_late = 24/(tb - ta)

let ta = 0
let tb = 0
meas tran ta when v(tp_c)=v(tn_c) cross=2 td=$&early
meas tran tb when v(tp_c)=v(tn_c) cross=50 td=$&early
if tb - ta < 12n
  let valid = 0
  let tb = ta + 1
end
let c_early = 24/(tb - ta)
let ta = 0
let tb = 0
meas tran ta when v(tp_c)=v(tn_c) cross=2 td=$&late
meas tran tb when v(tp_c)=v(tn_c) cross=50 td=$&late
if tb - ta < 12n
  let valid = 0
  let tb = ta + 1
end
let c_late = 24/(tb - ta)

* FINE LSB
* B at word 127 against C at 128, both 400 ns after the change. A difference outside 40 to 300 kHz or of
* the wrong sign means a broken measurement, not a slow bank.
let lsb = b_late - c_late
if lsb < 40e3
  let valid = 0
end
if lsb > 300e3
  let valid = 0
end

let coarse_khz = ((a_late - c_late) - (a_early - c_early))/1e3
let fine_khz = ((b_late - c_late) - (b_early - c_early))/1e3
let startup_khz = (c_late - c_early)/1e3
let lsb_khz = lsb/1e3
let coarse_lsb = abs(coarse_khz)/lsb_khz
let fine_lsb = abs(fine_khz)/lsb_khz
let drift_lsb = coarse_lsb
if fine_lsb > coarse_lsb
  let drift_lsb = fine_lsb
end
if valid = 1
  print coarse_lsb fine_lsb drift_lsb coarse_khz fine_khz lsb_khz startup_khz
else
  echo "settle: a period measure failed or the fine LSB is out of range, no figures"
end

* CPU TIME
* The shell's parent is ngspice, or a shell under it; its CPU time is read from /proc.
shell python3 -c "import os;st=lambda p:open('/proc/%d/stat'%p).read().rsplit(')',1)[1].split();p=os.getppid();p=p if 'ngspice' in open('/proc/%d/comm'%p).read() else int(st(p)[1]);t=st(p);print('cpu_s','=',round((int(t[11])+int(t[12]))/os.sysconf('SC_CLK_TCK'),1))"
.endc

.end
