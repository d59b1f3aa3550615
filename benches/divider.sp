Divider ripple at 1.6 and 1.76 GHz, and its highest input frequency
.include ../analog/divider.sp

.param fin=1.6e9
.option method=trap klu

* SUPPLIES
* The divider has a supply of its own, so that its power is read apart from the driver and loads.
vdd vdd 0 {vdd}
vdiv vdiv 0 {vdd}

* CLOCK
* The source edges are 30 ps and a kit inverter gives the divider its own edges.
vclk src 0 pulse(0 {vdd} 0 30p 30p {0.5/fin-30p} {1/fin})
rclk src ckin 50
xdrv ckin 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4
cclk clk 0 3f $ wire-load estimate, oscillator buffer to the divider

* DIVIDER
xdut clk d2 d4 d8 d16 d32 vdiv 0 divider

* LOADS
* d8 and d32 clock flops of the logic.
xl8 d8 0 0 0 vdd vdd q8 sky130_fd_sc_hd__dfxtp_1
xl32 d32 0 0 0 vdd vdd q32 sky130_fd_sc_hd__dfxtp_1
cw8 d8 0 5f $ wire-load estimate, route to the logic
cw32 d32 0 5f $ wire-load estimate, route to the logic

.control
set noaskquit

* RATED FREQUENCIES
* Each run lasts 100 input cycles, so three d32 edges fall inside it from any start state.
* Results go to control variables, since every run opens a plot of its own.
set ok = 1
foreach f 1.6e9 1.76e9
  alterparam fin = $f
  reset
  let period = 1/$f
  let tmax = period/50
  let tstop = 100*period
  tran $&tmax $&tstop 0 $&tmax
  let supply = v(vdd)[0]
  let half = supply/2
  meas tran r1 when v(d32)=$&half rise=1
  meas tran r2 when v(d32)=$&half rise=2
  meas tran r3 when v(d32)=$&half rise=3
  let first = (r2 - r1)/period
  let second = (r3 - r2)/period
  if abs(first - 32) > 0.25
    set ok = 0
  end
  if abs(second - 32) > 0.25
    set ok = 0
  end
  if $f = 1.6e9
    meas tran d2edge when v(d2)=$&half rise=last to=$&r2
    meas tran clkedge when v(clk)=$&half rise=last to=$&d2edge
    meas tran current avg i(vdiv) from=$&r1 to=$&r2
    let delay = (r2 - clkedge)*1e12
    let power = -current*supply*1e3
    set delay = "$&delay"
    set power = "$&power"
  end
end

* HIGHEST FREQUENCY
* Steps of 25 % from 2.75 GHz; the first that misdivides ends the search.
set fmax = 1.76e9
set searching = 1
foreach f 2.75e9 3.44e9 4.3e9 5.37e9 6.71e9
  if $searching = 1
    alterparam fin = $f
    reset
    let period = 1/$f
    let tmax = period/50
    let tstop = 100*period
    tran $&tmax $&tstop 0 $&tmax
    let half = v(vdd)[0]/2
    let h1 = 0
    let h3 = 0
    meas tran h1 when v(d32)=$&half rise=1
    meas tran h3 when v(d32)=$&half rise=3
    let cycles = (h3 - h1)/period
    if abs(cycles - 64) < 0.25
      set fmax = $f
    else
      set searching = 0
    end
  end
end

let div_ok = $ok
let tdelay_ps = $delay
let power_mw = $power
let fmax_ghz = $fmax/1e9
print div_ok tdelay_ps power_mw fmax_ghz
* The shell's parent is ngspice, or a shell under it; its own CPU time is read from /proc.
shell python3 -c "import os;f=lambda p:open('/proc/%d/stat'%p).read().rsplit(')',1)[1].split();p=os.getppid();p=p if 'ngspice' in open('/proc/%d/comm'%p).read() else int(f(p)[1]);t=f(p);print('cpu_s','=',round((int(t[11])+int(t[12]))/os.sysconf('SC_CLK_TCK'),2))"
.endc

.end
