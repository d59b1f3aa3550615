Wicta oscillator: band edges, coarse band overlap, fine gain and tank amplitude
.include ../analog/dco.sp

.option method=trap

* SUPPLIES
* Separate sources give the current of the oscillator, the buffers and the bias.
vdd vdd 0 {vdd}
vdco vdco 0 {vdd}
vbuf vbuf 0 {vdd}
vbias vbiasdd 0 {vdd}

* OSCILLATOR
xbias vbp vbn vbiasdd 0 bias
xdco tp tn c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 vbp vdco 0 dco
xcoil tp tn 0 coil

* BUFFERS AND LOADS
* Internal clock: divider first stage and TDC clock inputs, 30 fF on each side.
xint tp tn ck ckb vbuf 0 cml2cmos
xlck ck 0 0 vdd vdd nlck sky130_fd_sc_hd__inv_4
xcck ck 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xlckb ckb 0 0 vdd vdd nlckb sky130_fd_sc_hd__inv_4
xcckb ckb 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* Output clock: a clkbuf_16 input and 100 fF.
xout tp tn clk_out clk_outb vbuf 0 cml2cmos
xlout clk_out 0 0 vdd vdd clk_ext sky130_fd_sc_hd__clkbuf_16
xcout clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
cw_outb clk_outb 0 5f $ wire-load estimate, unused output

* CODE SEQUENCE
* Band k starts at start[k] with the fine word at 0, which is measured after a settle time that grows
* with the highest coarse bit that changed. The fine word then goes to 255 for 3.4 ns. One run visits
* both ends of every band in order. Bit edges are 20 ps through 1 kOhm.
vc0 c0s 0 pwl(
+ 0 0 16.3n 0 16.32n {vdd} 24.6n {vdd} 24.62n 0 32.9n 0 32.92n {vdd} 41.2n {vdd}
+ 41.22n 0 51n 0 51.02n {vdd} 59.3n {vdd} 59.32n 0 67.6n 0 67.62n {vdd} 75.9n {vdd}
+ 75.92n 0 87.7n 0 87.72n {vdd} 96n {vdd} 96.02n 0 104.3n 0 104.32n {vdd} 112.6n {vdd}
+ 112.62n 0 122.4n 0 122.42n {vdd} 130.7n {vdd} 130.72n 0 139n 0 139.02n {vdd} 147.3n {vdd}
+ 147.32n 0 159.1n 0 159.12n {vdd} 167.4n {vdd} 167.42n 0 175.7n 0 175.72n {vdd} 184n {vdd}
+ 184.02n 0 193.8n 0 193.82n {vdd} 202.1n {vdd} 202.12n 0 210.4n 0 210.42n {vdd} 218.7n {vdd}
+ 218.72n 0 230.5n 0 230.52n {vdd} 238.8n {vdd} 238.82n 0 247.1n 0 247.12n {vdd} 255.4n {vdd}
+ 255.42n 0 265.2n 0 265.22n {vdd} 273.5n {vdd} 273.52n 0 281.8n 0 281.82n {vdd})
vc1 c1s 0 pwl(
+ 0 0 24.6n 0 24.62n {vdd} 41.2n {vdd} 41.22n 0 59.3n 0 59.32n {vdd} 75.9n {vdd}
+ 75.92n 0 96n 0 96.02n {vdd} 112.6n {vdd} 112.62n 0 130.7n 0 130.72n {vdd} 147.3n {vdd}
+ 147.32n 0 167.4n 0 167.42n {vdd} 184n {vdd} 184.02n 0 202.1n 0 202.12n {vdd} 218.7n {vdd}
+ 218.72n 0 238.8n 0 238.82n {vdd} 255.4n {vdd} 255.42n 0 273.5n 0 273.52n {vdd})
vc2 c2s 0 pwl(
+ 0 0 41.2n 0 41.22n {vdd} 75.9n {vdd} 75.92n 0 112.6n 0 112.62n {vdd} 147.3n {vdd}
+ 147.32n 0 184n 0 184.02n {vdd} 218.7n {vdd} 218.72n 0 255.4n 0 255.42n {vdd})
vc3 c3s 0 pwl(
+ 0 0 75.9n 0 75.92n {vdd} 147.3n {vdd} 147.32n 0 218.7n 0 218.72n {vdd})
vc4 c4s 0 pwl(
+ 0 0 147.3n 0 147.32n {vdd})
vfine fs 0 pwl(
+ 0 0 12.9n 0 12.92n {vdd} 16.3n {vdd} 16.32n 0 21.2n 0 21.22n {vdd} 24.6n {vdd}
+ 24.62n 0 29.5n 0 29.52n {vdd} 32.9n {vdd} 32.92n 0 37.8n 0 37.82n {vdd} 41.2n {vdd}
+ 41.22n 0 47.6n 0 47.62n {vdd} 51n {vdd} 51.02n 0 55.9n 0 55.92n {vdd} 59.3n {vdd}
+ 59.32n 0 64.2n 0 64.22n {vdd} 67.6n {vdd} 67.62n 0 72.5n 0 72.52n {vdd} 75.9n {vdd}
+ 75.92n 0 84.3n 0 84.32n {vdd} 87.7n {vdd} 87.72n 0 92.6n 0 92.62n {vdd} 96n {vdd}
+ 96.02n 0 100.9n 0 100.92n {vdd} 104.3n {vdd} 104.32n 0 109.2n 0 109.22n {vdd} 112.6n {vdd}
+ 112.62n 0 119n 0 119.02n {vdd} 122.4n {vdd} 122.42n 0 127.3n 0 127.32n {vdd} 130.7n {vdd}
+ 130.72n 0 135.6n 0 135.62n {vdd} 139n {vdd} 139.02n 0 143.9n 0 143.92n {vdd} 147.3n {vdd}
+ 147.32n 0 155.7n 0 155.72n {vdd} 159.1n {vdd} 159.12n 0 164n 0 164.02n {vdd} 167.4n {vdd}
+ 167.42n 0 172.3n 0 172.32n {vdd} 175.7n {vdd} 175.72n 0 180.6n 0 180.62n {vdd} 184n {vdd}
+ 184.02n 0 190.4n 0 190.42n {vdd} 193.8n {vdd} 193.82n 0 198.7n 0 198.72n {vdd} 202.1n {vdd}
+ 202.12n 0 207n 0 207.02n {vdd} 210.4n {vdd} 210.42n 0 215.3n 0 215.32n {vdd} 218.7n {vdd}
+ 218.72n 0 227.1n 0 227.12n {vdd} 230.5n {vdd} 230.52n 0 235.4n 0 235.42n {vdd} 238.8n {vdd}
+ 238.82n 0 243.7n 0 243.72n {vdd} 247.1n {vdd} 247.12n 0 252n 0 252.02n {vdd} 255.4n {vdd}
+ 255.42n 0 261.8n 0 261.82n {vdd} 265.2n {vdd} 265.22n 0 270.1n 0 270.12n {vdd} 273.5n {vdd}
+ 273.52n 0 278.4n 0 278.42n {vdd} 281.8n {vdd} 281.82n 0 286.7n 0 286.72n {vdd})
rc0 c0s c0 1k
rc1 c1s c1 1k
rc2 c2s c2 1k
rc3 c3s c3 1k
rc4 c4s c4 1k
rf0 fs f0 1k
rf1 fs f1 1k
rf2 fs f2 1k
rf3 fs f3 1k
rf4 fs f4 1k
rf5 fs f5 1k
rf6 fs f6 1k
rf7 fs f7 1k

* START
* The operating point holds tp 20 mV above tn, so the coil starts with 10 mA in it.
.ic v(tp)=0.62 v(tn)=0.60

.control
set noaskquit
let nband = 32
let window = 1.9n
let tfine = 3.4n
let tstart = 8n
let tstop = 291n
tran 12.5p $&tstop 0 12.5p
let vd = v(tp) - v(tn)

* FREQUENCY AT BOTH ENDS OF EACH BAND
* Two tank periods from the first zero crossing after the settle time. A coarse edge dips the
* amplitude, and the frequency follows the amplitude back, slowest after bits 3 and 4 and at ss. A
* measure that fails keeps its old value, so both times are cleared first and every window is checked.
let freq = vector(2*nband)
let amp = vector(2*nband)
let start = vector(nband)
let valid = 1
let t = tstart
let s = 0
while s < 2*nband
  let k = floor(s/2)
  if s % 2 = 0
    let start[k] = t
    let settle = 3n
    if k % 4 = 0
      let settle = 4.5n
    end
    if k % 8 = 0
      let settle = 6.5n
    end
    if k = 0
      let settle = 3n
    end
    let from = t + settle
    let to = from + window
  else
    let from = to + 1.5n
    let t = to + tfine
    let to = t
  end
  let ta = 0
  let tb = 0
  meas tran ta when v(tp)=v(tn) cross=1 td=$&from
  meas tran tb when v(tp)=v(tn) cross=5 td=$&from
  if tb > to
    let valid = 0
  end
  if tb - ta < 1n
    let valid = 0
  end
  meas tran vhi max vd from=$&ta to=$&tb
  meas tran vlo min vd from=$&ta to=$&tb
  let freq[s] = 2/(tb - ta)
  let amp[s] = (vhi - vlo)/2
  let s = s + 1
end
if t > tstop
  let valid = 0
end

* BANDS
* Band k spans freq[2k] (fine 0) down to freq[2k+1] (fine 255). Overlap is taken against the fine
* range of the upper band of each pair, which is the wider one.
let worst = 1e3
let kc = 0
let best = 1e12
let stepmax = 0
let k = 0
while k < nband
  let top = freq[2*k]
  let bottom = freq[2*k+1]
  if abs((top + bottom)/2 - 1.6e9) < best
    let best = abs((top + bottom)/2 - 1.6e9)
    let kc = k
  end
  if k < nband - 1
    let share = 100*(freq[2*k+2] - bottom)/(top - bottom)
    if share < worst
      let worst = share
    end
    if top - freq[2*k+2] > stepmax
      let stepmax = top - freq[2*k+2]
    end
  end
  let k = k + 1
end

* CURRENTS
meas tran idco avg i(vdco) from=$&tstart to=$&t
meas tran ibuf avg i(vbuf) from=$&tstart to=$&t
meas tran ibias avg i(vbias) from=$&tstart to=$&t

* BUFFER OUTPUTS
* Both buffers are checked over the band nearest 1.6 GHz.
let from = start[kc] + 2.5n
let to = from + 2.4n
let half = v(vdd)[0]/2
let c1 = 0
let c2 = 0
let o1 = 0
let o2 = 0
meas tran c1 when v(ck)=$&half rise=1 td=$&from
meas tran c2 when v(ck)=$&half rise=3 td=$&from
meas tran o1 when v(clk_out)=$&half rise=1 td=$&from
meas tran o2 when v(clk_out)=$&half rise=3 td=$&from
meas tran ckhi max v(ck) from=$&from to=$&to
meas tran cklo min v(ck) from=$&from to=$&to
meas tran outhi max v(clk_out) from=$&from to=$&to
meas tran outlo min v(clk_out) from=$&from to=$&to
if c2 - c1 < 1n
  let valid = 0
end
if c2 > to
  let valid = 0
end
if o2 - o1 < 1n
  let valid = 0
end
if o2 > to
  let valid = 0
end

let fmax_ghz = freq[0]/1e9
let fmin_ghz = freq[2*nband-1]/1e9
let overlap_pct = worst
let band_1g6 = kc
let fine_range_mhz = (freq[2*kc] - freq[2*kc+1])/1e6
let fine_gain_khz = (freq[2*kc] - freq[2*kc+1])/255/1e3
let amp_v = amp[2*kc]
let coarse_step_max_mhz = stepmax/1e6
let ck_ghz = 2/(c2 - c1)/1e9
let ck_swing_v = ckhi - cklo
let clk_out_ghz = 2/(o2 - o1)/1e9
let clk_out_swing_v = outhi - outlo
let dco_ma = -idco*1e3
let buffers_ma = -ibuf*1e3
let bias_ma = -ibias*1e3
if valid = 1
  print fmax_ghz fmin_ghz overlap_pct band_1g6 fine_range_mhz fine_gain_khz amp_v coarse_step_max_mhz
  print ck_ghz ck_swing_v clk_out_ghz clk_out_swing_v dco_ma buffers_ma bias_ma
else
  echo "osc: a period measure failed, no figures"
end

* CPU TIME
* The shell's parent is ngspice, or a shell under it; its CPU time is read from /proc.
shell python3 -c "import os;st=lambda p:open('/proc/%d/stat'%p).read().rsplit(')',1)[1].split();p=os.getppid();p=p if 'ngspice' in open('/proc/%d/comm'%p).read() else int(st(p)[1]);t=st(p);print('cpu_s','=',round((int(t[11])+int(t[12]))/os.sysconf('SC_CLK_TCK'),1))"
.endc

.end
