Wicta clock buffers from a tank at 0.25 V per side: output levels, duty cycle and delay
.include ../../analog/tdc_interp.sp
.include ../../analog/tdc.sp

.option method=trap klu
.param swing=0.25 cm=0.7

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vbp vbn vdd 0 bias

* TANK
* At resonance the tank is a resistance: its 4 mA tail gives about 1.0 V of differential amplitude (osc
* bench), so about 200 Ohm. Each side is therefore a 1.6 GHz sine behind 100 Ohm, in antiphase. The
* common mode, 0.7 V, is the tank's own with the core running at tt, and the coupling capacitors keep it
* and its spread over the corners off the amplifiers. The resistors also carry the buffers' harmonic
* currents, which the real tank's capacitance would short, so the waveform at the inputs is if anything
* worse than the tank's. The control section sets the sine so that the mean amplitude of the two inputs
* is 0.25 V within 0.5 %.
vtp sp 0 sin({cm} {swing} 1.6g 0 0 0)
vtn sn 0 sin({cm} {swing} 1.6g 0 0 180)
rtp sp coil_p 100  $ half the tank's 200 Ohm at resonance
rtn sn coil_n 100  $ as rtp

* BUFFERS
* Both hang on the tank, as in the PLL.
xbuf_clock coil_p coil_n ck ckb vdd 0 cml2cmos
xbuf_out coil_p coil_n clk_out clk_outb vdd 0 cml2cmos

* INTERNAL CLOCK LOADS
* The divider's first stage and the TDC, idle with the reference held low, with the wire estimates of
* the PLL netlist.
x1 ck d2 vdd 0 div2_tspc
vref refs 0 0
rref refs ref 600  $ as in the tdc bench
xtdc ref ck ckb vbp vbn pol q0 q1 q2 q3 q4 vdd 0 tdc
cwire_ck ck 0 8f  $ about 80 um to the divider and the TDC
cwire_ckb ckb 0 6f  $ about 60 um to the TDC
cwire_clk_outb clk_outb 0 1f  $ unused complement, stub only

* OUTPUT CLOCK LOAD
* A clkbuf_16 input and 100 fF.
xlout clk_out 0 0 vdd vdd clk_ext sky130_fd_sc_hd__clkbuf_16
xcout clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9  $ 100 fF with the kit's edge allowance

.control
set noaskquit
save coil_p coil_n ck ckb clk_out
set settle = 8n
set tstop = 11.2n

* AMPLITUDE
* The buffers' input current drops a little across the source resistors, so each further run scales the
* sine by the amplitude that the last one reached at the inputs, until they are within 0.5 % of 0.25 V.
* The window starts 8 ns after the sine, once the self-biased amplifiers have settled.
set source = 0.25
set runs = 0
set done = 0
while $runs < 3
  alterparam swing = $source
  reset
  tran 12.5p $tstop 0 12.5p
  meas tran pmax max v(coil_p) from=$settle to=$tstop
  meas tran pmin min v(coil_p) from=$settle to=$tstop
  meas tran nmax max v(coil_n) from=$settle to=$tstop
  meas tran nmin min v(coil_n) from=$settle to=$tstop
  let amp = (pmax - pmin + nmax - nmin)/4
  if abs(amp - 0.25) < 0.00125
    set done = 1
    break
  end
  let next = $source*0.25/amp
  set source = "$&next"
  let count = $runs + 1
  set runs = "$&count"
end

* WINDOW
* The post script measures the outputs in the last run's window.
if $done = 1
  let amp_p_v = (pmax - pmin)/2
  let amp_n_v = (nmax - nmin)/2
  meas tran cm_v avg v(coil_p) from=$settle to=$tstop
  print amp_p_v amp_n_v cm_v
  let last = length(time) - 1
  let first = floor(length(time)*(1 - mean(time ge $settle)) + 0.5)
  let seconds = time[first,last]
  let coil_p = v(coil_p)[first,last]
  let coil_n = v(coil_n)[first,last]
  let ck = v(ck)[first,last]
  let ckb = v(ckb)[first,last]
  let clk_out = v(clk_out)[first,last]
  setscale seconds
  set wr_singlescale
  set wr_vecnames
  wrdata window.txt coil_p coil_n ck ckb clk_out
else
  echo "cml2cmos: the inputs did not reach 0.25 V per side"
  quit 1
end

* CPU TIME
* The shell's parent is ngspice, or a shell under it; its CPU time is read from /proc.
shell python3 -c "import os;st=lambda p:open('/proc/%d/stat'%p).read().rsplit(')',1)[1].split();p=os.getppid();p=p if 'ngspice' in open('/proc/%d/comm'%p).read() else int(st(p)[1]);t=st(p);print('cpu_s','=',round((int(t[11])+int(t[12]))/os.sysconf('SC_CLK_TCK'),1))"
.endc

.end
