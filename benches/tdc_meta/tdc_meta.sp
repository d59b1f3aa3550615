TDC words with the comparator trip swept across the oscillator clock edge that samples it
.include ../../analog/tdc_interp.sp
.include ../../analog/tdc.sp

* KLU read the default solver's codes and trips to 1 ps in the tdc bench, with a sixth less CPU time.
.option method=trap klu

.param tosc=625p tref=10n swing=0.5 cm=0.7

* IDLE START
* Every flop of the start, stop and retiming paths holds 0 in its slave latch, as in the tdc bench.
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
* tank's 200 Ohm at resonance, and the internal clock buffer makes ck and ckb from it, as in the PLL
* and the tdc bench.
vtp sp 0 sin({cm} {swing} {1/tosc} 0 0 0)
vtn sn 0 sin({cm} {swing} {1/tosc} 0 0 180)
rtp sp coil_p 100
rtn sn coil_n 100
xbuf coil_p coil_n ck ckb vdd 0 cml2cmos
xdiv ck d2 vdd 0 div2_tspc
cwire_ck ck 0 8f  $ wire estimate of the PLL netlist
cwire_ckb ckb 0 6f  $ wire estimate of the PLL netlist

* REFERENCE
* Two edges one reference period apart: a warm-up conversion and the measured one, at the same fraction.
vref refs 0 pulse(0 {vdd} {tref} 40p 40p 10n {32*tosc})
rref refs ref 600  $ source impedance of the reference, as in the tdc bench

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
* A short run with the reference held low finds the rising ck edges at the TDC's pins.
tran 12.5p 4n 0 12.5p
meas tran tck when v(ck)=v(ckb) rise=1 td=2.5n
setplot const
let phase = tran1.tck - 625e-12*floor(tran1.tck/625e-12)
save ref ck ckb pol q0 q1 q2 q3 q4 xtdc.done xtdc.below

* PLAN
* Every conversion is the second of a run, and the first, one reference period earlier at the same
* fraction, warms the TDC up as in lock. A reference edge moved between a stop and a resume of one run
* lost convergence in ngspice, so each conversion of the search has a warm-up of its own. The reference
* edge lies in the low half of ck, so pol is 0 and the fraction ends on the rising ck edge tedge, 40
* periods after the clock phase. The first conversion sits 80 ps before that edge, and its word k names
* the edge. Nearer the edge the trip moves less than 40 times the fraction at ss (11 times at 32 ps),
* which would stretch the grid's steps. The second conversion, one nominal step of fraction later, must
* read k + 1, and is moved by 4 ps and run again until it does. The two trips give the stretch, and
* between the two conversions lies a grid of fractions 0.96 ps of trip apart. Bisection on the grid
* finds the edge, and the grid is then filled from 11 steps below the first k + 1 to 11 steps above the
* last k, 10.56 ps either side of the edge. Results stay in the const plot, which a run leaves alone, so
* every vector that outlives a run is made here.
let tedge = phase + 40*625e-12
let pinlag = 25e-12
let first = 80e-12
let bracket = 15.6e-12
let retries = 0
let tstep = 0.96e-12
let reach = 11
let nslot = 1000
let nmax = 60
let slotword = vector(nslot)*0 - 1
let frac = vector(nmax)
let words = vector(nmax)
let polv = vector(nmax)
let stages = vector(nmax)
let trip = vector(nmax)
let skew = vector(nmax)
let klow = -1
let firstup = 0
let lastk = 0
let stretch = 0
let gstep = 0
let phase = 0
let low = 0
let high = 0
let slot = 0
let f = first
let finished = 0
let k = 0
while k < nmax
  let tr = tedge - f - pinlag - 32*625e-12
  let measured = tedge - f + 0.5e-9
  let tstop = tedge + 22e-9
  alterparam tref = $&tr
  reset
  stop when time > $&measured when v(xtdc.done) > 0.9
  tran 10p $&tstop 0 12.5p

  * word
  let li = length(time) - 1
  let vmid = 0.5*v(vdd)[0]
  if v(xtdc.done)[li] < 0.9
    echo "tdc_meta: conversion $&k did not end"
    quit 1
  end
  let w = (v(q0)[li] gt vmid) + 2*(v(q1)[li] gt vmid) + 4*(v(q2)[li] gt vmid)
  let w = w + 8*(v(q3)[li] gt vmid) + 16*(v(q4)[li] gt vmid)
  let frac[k] = f
  let words[k] = w
  let polv[k] = v(pol)[li] gt vmid
  let stages[k] = phase

  * trip against the nearest ck rise
  let tt = 0
  let tc = 0
  meas tran tt when v(xtdc.below)=$&vmid cross=last
  let from = tt - 0.5*625e-12
  meas tran tc when v(ck)=$&vmid rise=1 td=$&from
  let trip[k] = tt
  let skew[k] = tt - tc
  let k = k + 1
  echo "tdc_meta: conversion $&k stage $&phase word $&w trip $&tt"

  * next fraction
  if phase = 0
    let klow = w
    let slotword[0] = w
    let f = f + bracket
    let phase = 1
  else
    if phase = 1
      if abs(w - klow - 1) < 0.5
        let stretch = (tt - trip[0])/(f - first)
        let gstep = tstep/stretch
        let high = ceil((f - first)/gstep)
        if high > nslot - 1
          echo "tdc_meta: a stretch above 56 leaves the grid too short"
          quit 1
        end
        let slotword[high] = w
        let phase = 2
      else
        let retries = retries + 1
        if retries > 3
          echo "tdc_meta: the second conversion did not read k + 1 in four tries"
          quit 1
        end
        if w < klow + 1
          let f = f + 4e-12
        else
          let f = f - 4e-12
        end
      end
    else
      let slotword[slot] = w
      if phase = 2
        if w > klow
          let high = slot
        else
          let low = slot
        end
        if high - low = 1
          let phase = 3
          let firstup = high
          let lastk = low
        end
      end
      if phase = 3
        * The bisection leaves high as the lowest slot read above k and low as the highest read at or
        * below it, and each fill conversion moves them on. A scan of the whole grid in the control
        * language would cost more than a conversion.
        if w > klow
          if slot < firstup
            let firstup = slot
          end
        else
          if slot > lastk
            let lastk = slot
          end
        end
        let fillfrom = firstup - reach
        let fillto = lastk + reach
        if fillfrom < 1
          echo "tdc_meta: the edge lies too near the first conversion"
          quit 1
        end
        if fillto > nslot - 1
          echo "tdc_meta: the edge lies too near the end of the grid"
          quit 1
        end
        let finished = 1
        let s = fillfrom
        while s < fillto + 1
          if slotword[s] = -1
            let slot = s
            let finished = 0
            break
          end
          let s = s + 1
        end
        if finished = 1
          break
        end
      end
    end
    if phase > 1
      if phase = 2
        let slot = floor((low + high)/2)
      end
      let f = first + slot*gstep
    end
  end
end
if finished = 0
  echo "tdc_meta: the conversion limit ended the sweep"
  quit 1
end

* TABLE
* One row a conversion: stage (0 first, 1 second, 2 bisection, 3 fill), trip against the first
* conversion on the grid (the stretch times the fraction's distance), the trip as simulated against the
* first conversion's, word, pol and trip skew against the nearest ck rise.
echo "stretch = $&stretch"
setplot new
let conversion = vector(k)
setscale conversion
let stage = const.stages[0,k-1]
let trip_s = const.stretch*(const.frac[0,k-1] - const.first)
let simulated_s = const.trip[0,k-1] - const.trip[0]
let word = const.words[0,k-1]
let pol = const.polv[0,k-1]
let skew_s = const.skew[0,k-1]
set wr_singlescale
set wr_vecnames
wrdata conversions.txt stage trip_s simulated_s word pol skew_s

* CPU TIME
* The shell's parent is ngspice, or a shell under it; its own CPU time is read from /proc.
shell python3 -c "import os;f=lambda p:open('/proc/%d/stat'%p).read().rsplit(')',1)[1].split();p=os.getppid();p=p if 'ngspice' in open('/proc/%d/comm'%p).read() else int(f(p)[1]);t=f(p);print('cpu_s','=',round((int(t[11])+int(t[12]))/os.sysconf('SC_CLK_TCK'),1))"
.endc

.end
