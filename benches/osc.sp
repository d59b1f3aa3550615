Wicta oscillator: band edges, coarse band overlap, fine gain, band steps and tank amplitude
.include ../analog/dco.sp

.option method=trap klu
.csparam vcode = {vdd}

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

* CODE SOURCES
* The control section writes every PWL before each run. Fine bits 0 to 6 share one source and bit 7 has
* its own, so the word can sit at 0, 128 or 255. Bit edges are 20 ps through 1 kOhm.
vc0 c0s 0 pwl(0 0 1 0)
vc1 c1s 0 pwl(0 0 1 0)
vc2 c2s 0 pwl(0 0 1 0)
vc3 c3s 0 pwl(0 0 1 0)
vc4 c4s 0 pwl(0 0 1 0)
vflo flo 0 pwl(0 0 1 0)
vfhi fhi 0 pwl(0 0 1 0)
rc0 c0s c0 1k
rc1 c1s c1 1k
rc2 c2s c2 1k
rc3 c3s c3 1k
rc4 c4s c4 1k
rf0 flo f0 1k
rf1 flo f1 1k
rf2 flo f2 1k
rf3 flo f3 1k
rf4 flo f4 1k
rf5 flo f5 1k
rf6 flo f6 1k
rf7 fhi f7 1k

* START
* The operating point holds tp 20 mV above tn, so the coil starts with 10 mA in it.
.ic v(tp)=0.62 v(tn)=0.60

.control
set noaskquit
save v(tp) v(tn) v(ck) v(clk_out) i(vdco) i(vbuf) i(vbias)
let nband = 32
let window = 2.3n
let tstart = 8n
let tswap = 10n
let edge = 20p
let weight = vector(5)
let weight[0] = 1
let weight[1] = 2
let weight[2] = 4
let weight[3] = 8
let weight[4] = 16

* SWEEP SCHEDULE
* The first pass climbs through the bands with the fine word at 0 and the second with it at 255, so the
* fine bank changes once, between the passes, where every bit turns on. Going up from band k-1 to k turns
* on the lowest set bit of k and turns off the bits below it. The frequency settles as that bit's switch
* gate rises and the amplitude recovers, which takes about 10 ns for bits 2 and 3 at ss. The waits grow
* with the bit but leave the readings up to about 0.2 MHz high, which the overlap and the band edges
* tolerate. The figures that need settled frequencies come from the held run below. State s holds band
* s % 32 from start[s] and is read for two tank periods after delay[s].
let nstate = 2*nband
let start = vector(nstate)
let delay = vector(nstate)
let t = 0
let s = 0
while s < nstate
  let k = s % nband
  let start[s] = t
  let delay[s] = 3n
  if k % 2 = 0
    let delay[s] = 4n
  end
  if k % 4 = 0
    let delay[s] = 6n
  end
  if k % 8 = 0
    let delay[s] = 8n
  end
  if k % 16 = 0
    let delay[s] = 10n
  end
  if s = 0
    let delay[s] = tstart
  end
  if s = nband
    let delay[s] = tswap
  end
  let t = t + delay[s] + window
  let s = s + 1
end
let tstop = t + 0.3n

* SWEEP SOURCES
* Each coarse bit holds the value of the state before until the state's start, then steps within 20 ps.
let p = vector(4*nstate)
let b = 0
while b < 5
  let s = 0
  while s < nstate
    let now = vcode*(floor((s % nband)/weight[b]) % 2)
    let p[4*s] = start[s]
    let p[4*s + 1] = now
    if s > 0
      let p[4*s + 1] = vcode*(floor(((s - 1) % nband)/weight[b]) % 2)
    end
    let p[4*s + 2] = start[s] + edge
    let p[4*s + 3] = now
    let s = s + 1
  end
  if b = 0
    alter @vc0[pwl] = p
  end
  if b = 1
    alter @vc1[pwl] = p
  end
  if b = 2
    alter @vc2[pwl] = p
  end
  if b = 3
    alter @vc3[pwl] = p
  end
  if b = 4
    alter @vc4[pwl] = p
  end
  let b = b + 1
end
let p = vector(6)
let p[0] = 0
let p[1] = 0
let p[2] = start[nband]
let p[3] = 0
let p[4] = start[nband] + edge
let p[5] = vcode
alter @vflo[pwl] = p
alter @vfhi[pwl] = p

tran 12.5p $&tstop 0 12.5p
let vd = v(tp) - v(tn)

* FREQUENCY AT BOTH ENDS OF EACH BAND
* Two tank periods from the second zero crossing after the wait, because ngspice interpolates the first
* crossing wrongly, by up to 0.13 ps, when it falls within one time step of the start. A measure that
* fails keeps its old value, so both times are cleared first and every window is checked.
let top = vector(nband)
let bottom = vector(nband)
let amp = vector(nband)
let valid = 1
let s = 0
while s < nstate
  let k = s % nband
  let from = start[s] + delay[s]
  let to = from + window
  let ta = 0
  let tb = 0
  meas tran ta when v(tp)=v(tn) cross=2 td=$&from
  meas tran tb when v(tp)=v(tn) cross=6 td=$&from
  if tb > to
    let valid = 0
  end
  if tb - ta < 1n
    let valid = 0
  end
  if s < nband
    meas tran vhi max vd from=$&ta to=$&tb
    meas tran vlo min vd from=$&ta to=$&tb
    let top[k] = 2/(tb - ta)
    let amp[k] = (vhi - vlo)/2
  else
    let bottom[k] = 2/(tb - ta)
  end
  let s = s + 1
end

* BANDS
* Band k spans top[k] (fine 0) down to bottom[k] (fine 255). Overlap is taken against the fine range of
* the upper band of each pair, which is the wider one.
let worst = 1e3
let kc = 0
let best = 1e12
let stepmax = 0
let k = 0
while k < nband
  if abs((top[k] + bottom[k])/2 - 1.6e9) < best
    let best = abs((top[k] + bottom[k])/2 - 1.6e9)
    let kc = k
  end
  if k < nband - 1
    let share = 100*(top[k+1] - bottom[k])/(top[k] - bottom[k])
    if share < worst
      let worst = share
    end
    if top[k] - top[k+1] > stepmax
      let stepmax = top[k] - top[k+1]
    end
  end
  let k = k + 1
end

* CURRENTS
meas tran idco avg i(vdco) from=$&tstart to=$&tstop
meas tran ibuf avg i(vbuf) from=$&tstart to=$&tstop
meas tran ibias avg i(vbias) from=$&tstart to=$&tstop

* BUFFER OUTPUTS
* Both buffers are checked in the band nearest 1.6 GHz with the fine word at 0.
let from = start[kc] + delay[kc]
let to = from + window
let half = vcode/2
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

* SWEEP RESULTS
* Kept in the const plot, which the second run leaves alone.
setplot const
let fmax_ghz = tran1.top[0]/1e9
let fmin_ghz = tran1.bottom[nband-1]/1e9
let overlap_pct = tran1.worst
let band_1g6 = tran1.kc
let amp_v = tran1.amp[band_1g6]
let coarse_step_max_mhz = tran1.stepmax/1e6
let ck_ghz = 2/(tran1.c2 - tran1.c1)/1e9
let ck_swing_v = tran1.ckhi - tran1.cklo
let clk_out_ghz = 2/(tran1.o2 - tran1.o1)/1e9
let clk_out_swing_v = tran1.outhi - tran1.outlo
let dco_ma = -tran1.idco*1e3
let buffers_ma = -tran1.ibuf*1e3
let bias_ma = -tran1.ibias*1e3
let sweep_top = tran1.top[band_1g6]
let sweep_bottom = tran1.bottom[band_1g6]
let sweep_valid = tran1.valid

* HELD SCHEDULE
* A second run holds six bands around the one nearest 1.6 GHz at fine word 128, then that band at 0 and
* at 255. Each state is held about 5 ns longer than the sweep waits after the same change.
let first = band_1g6 - 2
if first < 0
  let first = 0
end
if first > nband - 6
  let first = nband - 6
end
let hband = vector(8)
let hfine = vector(8)
let hold = vector(8)
let j = 0
while j < 6
  let hband[j] = first + j
  let hfine[j] = 128
  let hold[j] = 8n
  if (first + j) % 4 = 0
    let hold[j] = 10n
  end
  if (first + j) % 8 = 0
    let hold[j] = 12n
  end
  if (first + j) % 16 = 0
    let hold[j] = 15n
  end
  let j = j + 1
end
let hold[0] = 10n
let hband[6] = band_1g6
let hfine[6] = 0
let hold[6] = 16n
let hband[7] = band_1g6
let hfine[7] = 255
let hold[7] = 6n
let hwindow = 2.8n
let hstart = vector(8)
let t = 0
let j = 0
while j < 8
  let hstart[j] = t
  let t = t + hold[j] + hwindow
  let j = j + 1
end
let hstop = t + 0.3n

* HELD SOURCES
let q = vector(32)
let b = 0
while b < 7
  let j = 0
  while j < 8
    if b < 5
      let now = vcode*(floor(hband[j]/weight[b]) % 2)
      if j > 0
        let before = vcode*(floor(hband[j-1]/weight[b]) % 2)
      end
    end
    if b = 5
      let now = vcode*(hfine[j] % 2)
      if j > 0
        let before = vcode*(hfine[j-1] % 2)
      end
    end
    if b = 6
      let now = vcode*(floor(hfine[j]/128) % 2)
      if j > 0
        let before = vcode*(floor(hfine[j-1]/128) % 2)
      end
    end
    if j = 0
      let before = now
    end
    let q[4*j] = hstart[j]
    let q[4*j + 1] = before
    let q[4*j + 2] = hstart[j] + edge
    let q[4*j + 3] = now
    let j = j + 1
  end
  if b = 0
    alter @vc0[pwl] = q
  end
  if b = 1
    alter @vc1[pwl] = q
  end
  if b = 2
    alter @vc2[pwl] = q
  end
  if b = 3
    alter @vc3[pwl] = q
  end
  if b = 4
    alter @vc4[pwl] = q
  end
  if b = 5
    alter @vflo[pwl] = q
  end
  if b = 6
    alter @vfhi[pwl] = q
  end
  let b = b + 1
end

tran 12.5p $&hstop 0 12.5p

* HELD FREQUENCIES
* Three tank periods from the second zero crossing after the hold.
let held = vector(8)
let held_valid = 1
let j = 0
while j < 8
  let from = hstart[j] + hold[j]
  let to = from + hwindow
  let ta = 0
  let tb = 0
  meas tran ta when v(tp)=v(tn) cross=2 td=$&from
  meas tran tb when v(tp)=v(tn) cross=8 td=$&from
  if tb > to
    let held_valid = 0
  end
  if tb - ta < 1n
    let held_valid = 0
  end
  let held[j] = 3/(tb - ta)
  let j = j + 1
end

* FINE GAIN AND BAND STEPS
* Fine range and gain come from the held ends of the band nearest 1.6 GHz, and settle_khz is how far the
* sweep read those ends from them. A band step is the mid-scale frequency difference of bands n and n+1,
* in fine LSBs at the pair's mean frequency, scaled from the held gain as f^3 because the fine bank adds
* a fixed capacitance. A step outside 20 to 300 LSB means a broken measurement.
let fine_range_mhz = (held[6] - held[7])/1e6
let fine_gain_khz = (held[6] - held[7])/255/1e3
let settle_khz = abs(sweep_top - held[6])/1e3
if abs(sweep_bottom - held[7])/1e3 > settle_khz
  let settle_khz = abs(sweep_bottom - held[7])/1e3
end
let middle = (held[6] + held[7])/2
let steps = vector(5)
let j = 0
while j < 5
  let pair = (held[j] + held[j+1])/2
  let gain = fine_gain_khz*1e3*(pair/middle)^3
  let steps[j] = (held[j] - held[j+1])/gain
  if steps[j] < 20
    let held_valid = 0
  end
  if steps[j] > 300
    let held_valid = 0
  end
  let j = j + 1
end

* FIGURES
setplot const
let fine_range_mhz = tran2.fine_range_mhz
let fine_gain_khz = tran2.fine_gain_khz
let settle_khz = tran2.settle_khz
let steps = tran2.steps
if sweep_valid*tran2.held_valid = 1
  print fmax_ghz fmin_ghz overlap_pct band_1g6 fine_range_mhz fine_gain_khz amp_v coarse_step_max_mhz settle_khz
  print ck_ghz ck_swing_v clk_out_ghz clk_out_swing_v dco_ma buffers_ma bias_ma
  let j = 0
  while j < 5
    let n = first + j
    let step = steps[j]
    echo "step_lsb_band$&n = $&step"
    let j = j + 1
  end

  * BAND TABLES
  * Every band at fine 0 and 255 from the sweep, and the held states, for the tuning-curve plot. Each
  * table is its own plot, so that wrdata writes the band or state number as its single scale.
  set wr_singlescale
  set wr_vecnames
  setplot new
  let band = vector(nband)
  setscale band
  let fine0_hz = tran1.top
  let fine255_hz = tran1.bottom
  wrdata bands.txt fine0_hz fine255_hz
  setplot new
  let state = vector(8)
  setscale state
  let held_band = hband
  let held_fine = hfine
  let held_hz = tran2.held
  wrdata held.txt held_band held_fine held_hz
else
  echo "osc: a period measure failed or a band step is out of range, no figures"
end

* CPU TIME
* The shell's parent is ngspice, or a shell under it; its CPU time is read from /proc.
shell python3 -c "import os;st=lambda p:open('/proc/%d/stat'%p).read().rsplit(')',1)[1].split();p=os.getppid();p=p if 'ngspice' in open('/proc/%d/comm'%p).read() else int(st(p)[1]);t=st(p);print('cpu_s','=',round((int(t[11])+int(t[12]))/os.sysconf('SC_CLK_TCK'),1))"
.endc

.end
