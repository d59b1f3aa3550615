Wicta oscillator: phase kick of a band change with its fine compensation
.include ../analog/dco.sp

.option method=trap klu

* SUPPLIES
vdd vdd 0 {vdd}

* CODE LEVELS
* A moves between (band 12, fine 128) and (band 11, fine 214) every 20 ns from 30 ns on, the change that
* the band hop makes near 1.6 GHz at tt. Down turns coarse bit 2 off, coarse bits 0 and 1 on and fine bits
* 1, 2, 4 and 6 on, and up reverses all of them on one edge. B holds (12, 128) and C holds (11, 214), so A
* is compared with the phase that the two held frequencies predict, which cancels the core's own bias
* drift. The same codes are used at every corner, because the kick follows the bits that move. Each bit
* has its own 1 kOhm, and edges are 20 ps.
vhigh high 0 {vdd}
vlow low 0 0
vdown down 0 pwl(0 {vdd} 30n {vdd} 30.02n 0 50n 0 50.02n {vdd} 70n {vdd} 70.02n 0 90n 0 90.02n {vdd})
vup up 0 pwl(0 0 30n 0 30.02n {vdd} 50n {vdd} 50.02n 0 70n 0 70.02n {vdd} 90n {vdd} 90.02n 0)

* Internal clock of each copy: divider first stage and TDC clock inputs, 30 fF on each side. Output
* clock: a clkbuf_16 input and 100 fF.

* OSCILLATOR A: toggling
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
rc0_a up c0_a 1k
rc1_a up c1_a 1k
rc2_a down c2_a 1k
rc3_a high c3_a 1k
rc4_a low c4_a 1k
rf0_a low f0_a 1k
rf1_a up f1_a 1k
rf2_a up f2_a 1k
rf3_a low f3_a 1k
rf4_a up f4_a 1k
rf5_a low f5_a 1k
rf6_a up f6_a 1k
rf7_a high f7_a 1k

* OSCILLATOR B: band 12, fine 128 throughout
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
rc2_b high c2_b 1k
rc3_b high c3_b 1k
rc4_b low c4_b 1k
rf0_b low f0_b 1k
rf1_b low f1_b 1k
rf2_b low f2_b 1k
rf3_b low f3_b 1k
rf4_b low f4_b 1k
rf5_b low f5_b 1k
rf6_b low f6_b 1k
rf7_b high f7_b 1k

* OSCILLATOR C: band 11, fine 214 throughout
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
rc0_c high c0_c 1k
rc1_c high c1_c 1k
rc2_c low c2_c 1k
rc3_c high c3_c 1k
rc4_c low c4_c 1k
rf0_c low f0_c 1k
rf1_c high f1_c 1k
rf2_c high f2_c 1k
rf3_c low f3_c 1k
rf4_c high f4_c 1k
rf5_c low f5_c 1k
rf6_c high f6_c 1k
rf7_c high f7_c 1k

* START
* The operating point holds tp 20 mV above tn, so each coil starts with 10 mA in it.
.ic v(tp_a)=0.62 v(tn_a)=0.60 v(tp_b)=0.62 v(tn_b)=0.60 v(tp_c)=0.62 v(tn_c)=0.60

.control
set noaskquit
tran 12.5p 110n 0 12.5p

* KICK OF EACH CHANGE
* A's rising crossing t0 falls about 2 ns before the change and its crossing n periods later about 16 ns
* after it. Between t0 and the change A should run at the held frequency of its old state, and after it
* at the held frequency of its new state, both taken over the same interval. The kick is the time by
* which A's later crossing is early against that prediction, so a positive kick is a phase lead. The
* second crossing after each start is used, because ngspice interpolates the first wrongly, by up to
* 0.13 ps, when it falls within one time step of the start. A measure that fails keeps its old value, so
* every time is cleared first and must land inside its window, or the run prints no figure and exits
* with an error.
let valid = 1
let tchange = vector(4)
let tchange[0] = 30n
let tchange[1] = 50n
let tchange[2] = 70n
let tchange[3] = 90n
let kick = vector(4)
let k = 0
while k < 4
  let tc = tchange[k]
  let tstart = tc - 3n
  let tend = tc + 18n

  * held frequencies over the interval, old state first
  let t1 = 0
  let t2 = 0
  let t3 = 0
  let t4 = 0
  if k = 0 or k = 2
    meas tran t1 when v(tp_b)=v(tn_b) rise=2 td=$&tstart
    meas tran t2 when v(tp_b)=v(tn_b) rise=30 td=$&tstart
    meas tran t3 when v(tp_c)=v(tn_c) rise=2 td=$&tstart
    meas tran t4 when v(tp_c)=v(tn_c) rise=30 td=$&tstart
  else
    meas tran t1 when v(tp_c)=v(tn_c) rise=2 td=$&tstart
    meas tran t2 when v(tp_c)=v(tn_c) rise=30 td=$&tstart
    meas tran t3 when v(tp_b)=v(tn_b) rise=2 td=$&tstart
    meas tran t4 when v(tp_b)=v(tn_b) rise=30 td=$&tstart
  end
  if t1 < tstart or t2 - t1 < 14n or t2 > tend
    let valid = 0
    let t2 = t1 + 1
  end
  if t3 < tstart or t4 - t3 < 14n or t4 > tend
    let valid = 0
    let t4 = t3 + 1
  end
  let fold = 28/(t2 - t1)
  let fnew = 28/(t4 - t3)

  * A's crossings and the predicted time of the later one
  let t0 = 0
  meas tran t0 when v(tp_a)=v(tn_a) rise=2 td=$&tstart
  if t0 < tstart or t0 > tc - 1.5n
    let valid = 0
    let t0 = tc - 2n
  end
  let n = floor((tc + 16.5n - t0)*fnew)
  let rise = n + 2
  let tn = 0
  meas tran tn when v(tp_a)=v(tn_a) rise=$&rise td=$&tstart
  if tn < tc + 14n or tn > tend
    let valid = 0
  end
  let before = (tc - t0)*fold
  let predicted = tc + (n - before)/fnew
  let kick[k] = (predicted - tn)*1e12
  let k = k + 1
end

* FIGURES
* Each direction is taken twice, and the figure is the mean. The difference of the two repeats shows
* whether 20 ns was long enough for the banks to settle before the next change.
let kick_down_ps = (kick[0] + kick[2])/2
let kick_up_ps = (kick[1] + kick[3])/2
let kick_pair_ps = kick_down_ps + kick_up_ps
let kick_repeat_ps = abs(kick[0] - kick[2])
if abs(kick[1] - kick[3]) > kick_repeat_ps
  let kick_repeat_ps = abs(kick[1] - kick[3])
end
if valid = 1
  print kick_down_ps kick_up_ps kick_pair_ps kick_repeat_ps
else
  echo "kick: a crossing measure failed or fell outside its window, no figures"
  quit 1
end

* CPU TIME
* The shell's parent is ngspice, or a shell under it; its CPU time is read from /proc.
shell python3 -c "import os;st=lambda p:open('/proc/%d/stat'%p).read().rsplit(')',1)[1].split();p=os.getppid();p=p if 'ngspice' in open('/proc/%d/comm'%p).read() else int(st(p)[1]);t=st(p);print('cpu_s','=',round((int(t[11])+int(t[12]))/os.sysconf('SC_CLK_TCK'),1))"
.endc

.end
