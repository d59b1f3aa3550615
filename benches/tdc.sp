* TDC step, offset, linearity, carries and conversion time
.include ../analog/tdc_interp.sp
.include ../analog/tdc.sp

.param tosc=625p tref=0.5n

* IDLE START
* The run starts from an idle TDC rather than from whatever state the operating point finds: every
* flop of the start, stop and retiming paths holds 0 in its slave latch.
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
* Two complementary pulses through 600 Ohm, loaded like the internal clock of the PLL: ck also drives
* the first divider stage.
vck cks 0 pulse(0 {vdd} 0 30p 30p {tosc/2-30p} {tosc})
vckb ckbs 0 pulse({vdd} 0 0 30p 30p {tosc/2-30p} {tosc})
rck cks ck 600
rckb ckbs ckb 600
xdiv ck d2 vdd 0 div2_tspc
cwire_ck ck 0 8f
cwire_ckb ckb 0 6f

* REFERENCE, 50 MHZ
vref refs 0 pulse(0 {vdd} {tref} 40p 40p 10n 20n)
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

.tran 10p 20n 0 12.5p
.option method=trap

.control
* Each run holds one reference edge and stops once done has risen, when the word has been captured.
* The fraction is read at the pins, from ref to the crossing of ck and ckb that pol names.

* SWEEP PLAN
* Ref edge offsets against the clock, chosen for fractions of about 40 to 300 ps in both polarities,
* clear of the first 20 ps where a stop flop resolves a coincidence with ref. Mismatch samples judge
* the step alone, so they run seven conversions of one polarity from 40 to 250 ps and no carry points.
let mm = @rmm[resistance]
if mm > 1.5
  let nc = 7
  let phs = vector(7)
  let phs[0] = 92e-12
  let phs[1] = 57e-12
  let phs[2] = 22e-12
  let phs[3] = 612e-12
  let phs[4] = 577e-12
  let phs[5] = 542e-12
  let phs[6] = 507e-12
else
  let nc = 8
  let phs = vector(8)
  let phs[0] = 92e-12
  let phs[1] = 369e-12
  let phs[2] = 22e-12
  let phs[3] = 299e-12
  let phs[4] = 577e-12
  let phs[5] = 229e-12
  let phs[6] = 507e-12
  let phs[7] = 149e-12
end
let ncar = 6
let ntot = nc + ncar
let fx = vector(ntot)
let cy = vector(ntot)
let polv = vector(ntot)
let pev = vector(ntot)
let tconv = vector(ntot)
let tlast = vector(ntot)
let iavg = vector(ntot)
let trefv = vector(ntot)
let tckv = vector(ntot)
let t0v = vector(ntot)
let fa = 0
let fb = 0

let k = 0
let npt = nc
while k < npt
  if k < nc
    let tr = 0.5e-9 + phs[k]
    let trefv[k] = tr
  else
    let tr = trefv[k]
  end
  alterparam tref = $&tr
  reset
  stop when v(xtdc.done) > 0.9
  * A 25 ps step moved one of the 14 codes at tt and read the step 0.4 ps short, while 6.25 ps gave
  * the same codes as 12.5 ps.
  tran 10p 22n 0 12.5p

  * word
  let li = length(time) - 1
  let vmid = 0.5*(v(vdd)[0])
  if v(xtdc.done)[li] < 0.9
    echo "conversion $&k did not end"
    quit 1
  end
  let b0 = (v(q0)[li]) gt vmid
  let b1 = (v(q1)[li]) gt vmid
  let b2 = (v(q2)[li]) gt vmid
  let b3 = (v(q3)[li]) gt vmid
  let b4 = (v(q4)[li]) gt vmid
  let cy[k] = b0 + 2*b1 + 4*b2 + 8*b3 + 16*b4
  let polv[k] = (v(pol)[li]) gt vmid

  * fraction
  * pol names the polarity of the edge that ended frac. If that is not the first edge after ref, it is
  * the next one, or for the smallest codes the one just before ref, which the stop flops still catch.
  meas tran t0 when v(ref)=$&vmid rise=1
  meas tran t1 when v(ck)=v(ckb) cross=1 td=$&t0
  meas tran t2 when v(ck)=v(ckb) cross=2 td=$&t0
  let ta = t1 + 15e-12
  meas tran vck1 find v(ck) at=$&ta
  meas tran vckb1 find v(ckb) at=$&ta
  let pev[k] = vck1 lt vckb1
  let same = 1 - abs(polv[k] - pev[k])
  let early = (1 - same)*(cy[k] lt 10)
  let fx[k] = same*(t1 - t0) + (1 - same - early)*(t2 - t0) + early*(2*t1 - t2 - t0)
  let t0v[k] = t0
  let tckv[k] = t1 + (t2 - t1)*pev[k]

  * word timing and supply current
  * The word changes only inside the capture pulse, which opens tconv after ref. The supply current is
  * averaged over one 20 ns reference period: this conversion, then idle at the current drawn before ref.
  meas tran tcap when v(xtdc.xretime.cap)=$&vmid rise=1 td=$&t0
  let tconv[k] = tcap - t0
  let after = time gt t0
  let pk = polv[k]
  let chg = ((v(q0) gt vmid) ne b0) + ((v(q1) gt vmid) ne b1) + ((v(q2) gt vmid) ne b2)
  let chg = after*(chg + ((v(q3) gt vmid) ne b3) + ((v(q4) gt vmid) ne b4) + ((v(pol) gt vmid) ne pk))
  let chg = chg gt 0
  let tlast[k] = vecmax(time*chg) - t0
  let tend = time[li]
  meas tran iidle avg i(vtdc) from=0.1n to=$&t0
  meas tran qc integ i(vtdc) from=$&t0 to=$&tend
  let iavg[k] = -(qc + iidle*(20e-9 - tend + t0))/20e-9

  let k = k + 1

  * FIT
  * Least squares over the coarse points with codes 1 to 30 and fractions from 20 ps. The first pass
  * runs the same lines on a staircase of known step (15 ps) and offset (20 ps) and stops the bench if
  * they do not return it.
  if k = nc
    foreach pass 1 2
      if $pass = 1
        let xf = vector(12)*23e-12 + 31e-12
        let yc = floor((xf - 20e-12)/15e-12 + 0.5)
        let sel = xf gt 0
      else
        let xf = fx[0,nc-1]
        let yc = cy[0,nc-1]
        let sel = (yc gt 0.5)*(yc lt 30.5)*(xf gt 20e-12)
      end
      let ns = mean(sel)
      let mx = mean(sel*xf)/ns
      let my = mean(sel*yc)/ns
      let fa = (mean(sel*xf*yc)/ns - mx*my)/(mean(sel*xf*xf)/ns - mx*mx)
      let fb = my - fa*mx
      if $pass = 1
        let kstep = 1/fa
        let koff = -fb/fa
        if abs(kstep - 15e-12) > 0.3e-12
          echo "fit self-check failed, step $&kstep"
          quit 1
        end
        if abs(koff - 20e-12) > 3e-12
          echo "fit self-check failed, offset $&koff"
          quit 1
        end
      end
    end

    * CARRY POINTS
    * Fractions 1 ps either side of the 7 to 8, 11 to 12 and 15 to 16 transitions of the fit, on a ck
    * edge of the coarse sweep moved back to the same place after ref.
    if mm < 1.5
      let jref = 0
      let j = 0
      while j < nc
        if pev[j] eq 0
          let jref = j
        end
        let j = j + 1
      end
      let dref = t0v[jref] - trefv[jref]
      let c = nc
      foreach code 7.5 11.5 15.5
        foreach df -1e-12 1e-12
          let ft = ($code - fb)/fa + $df
          let trc = tckv[jref] - dref - ft
          let trefv[c] = trc + 625e-12*floor((1.15e-9 - trc)/625e-12)
          let c = c + 1
        end
      end
      let npt = nc + ncar
    end
  end
end

* FIGURES
let sel = (cy[0,nc-1] gt 0.5)*(cy[0,nc-1] lt 30.5)*(fx[0,nc-1] gt 20e-12)
let res = cy[0,nc-1] - fa*fx[0,nc-1] - fb
let step_ps = 1e12/fa
let offset_ps = -1e12*fb/fa
let inl_lsb = vecmax(sel*abs(res))
let conv_ns = 1e9*vecmax(tconv[0,npt-1])
let word_first_ns = 1e9*vecmin(tconv[0,npt-1])
let word_last_ns = 1e9*vecmax(tlast[0,npt-1])
let idd_ma = 1e3*vecmax(iavg[0,npt-1])
let pol_errors = nc*mean((fx[0,nc-1] gt 20e-12)*abs(polv[0,nc-1] - pev[0,nc-1]))
echo "step_ps = $&step_ps"
echo "offset_ps = $&offset_ps"
echo "inl_lsb = $&inl_lsb"
echo "conv_ns = $&conv_ns"
echo "word_first_ns = $&word_first_ns"
echo "word_last_ns = $&word_last_ns"
echo "idd_ma = $&idd_ma"
echo "pol_errors = $&pol_errors"
if mm < 1.5
  * polarity 1 codes above those of polarity 0 at the same fraction, and the carries
  let np1 = mean(sel*polv[0,nc-1])
  let np0 = mean(sel*(1 - polv[0,nc-1]))
  let pol_offset_lsb = mean(sel*polv[0,nc-1]*res)/np1 - mean(sel*(1 - polv[0,nc-1])*res)/np0
  echo "pol_offset_lsb = $&pol_offset_lsb"
  let carry_dev_lsb = vecmax(abs(cy[nc,ntot-1] - fa*fx[nc,ntot-1] - fb))
  echo "carry_dev_lsb = $&carry_dev_lsb"
end
print fx cy polv pev tconv tlast

* CPU TIME
* The shell's parent is ngspice, or a shell under it; its own CPU time is read from /proc.
shell python3 -c "import os;f=lambda p:open('/proc/%d/stat'%p).read().rsplit(')',1)[1].split();p=os.getppid();p=p if 'ngspice' in open('/proc/%d/comm'%p).read() else int(f(p)[1]);t=f(p);print('cpu_s','=',round((int(t[11])+int(t[12]))/os.sysconf('SC_CLK_TCK'),1))"
.endc

.end
