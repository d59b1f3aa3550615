* pd bench: oscillator, buffers, divider and TDC on one supply, reference edges at the lock target
.include @HEADER@
.include @NETLIST@
@PARENTS@
.option method=trap klu

* SUPPLY
* Each rail has one bond wire with its package lead (1 nH, 0.2 Ohm) and 0.5 Ohm of on-chip grid from the
* pad to the IP. The decap at the IP is 2000 decap_12 cells of the kit (103 pF at tt, 0.03 mm2), drawn
* here as their two devices at the width of 1000 cells each, twice, because the models' widest bin ends
* at 1 mm. The package resonance is then near 350 MHz with a Q of about 3, so it rings out within a
* reference period.
vboard board 0 {vdd}
lvdd board vdd_pad 1n
rvdd_bond vdd_pad vdd_grid 0.2
rvdd_grid vdd_grid vdd 0.5
lvss 0 vss_pad 1n
rvss_bond vss_pad vss_grid 0.2
rvss_grid vss_grid vss 0.5
xdecap_n1 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=550 l=4.73  $ 1000 x the decap_12 NMOS (w=0.55), the widest bin
xdecap_n2 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=550 l=4.73  $ as xdecap_n1
xdecap_p1 vdd vss vdd vdd sky130_fd_pr__pfet_01v8_hvt w=870 l=4.73  $ 1000 x the decap_12 PMOS (w=0.87)
xdecap_p2 vdd vss vdd vdd sky130_fd_pr__pfet_01v8_hvt w=870 l=4.73  $ as xdecap_p1

* DEVICE UNDER TEST
xpll ref coil_p coil_n clk_out c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 pol q0 q1 q2 q3 q4 div8 div32 vdd vss
+ wicta_pll
xcoil coil_p coil_n vss coil
* A short current kick across the tank starts the oscillation from the operating point.
ikick coil_n coil_p pulse(0 1m 0 20p 20p 200p 1)

* IDLE START
* The TDC starts idle rather than wherever the operating point leaves it: every flop of the start, stop
* and retiming paths holds 0 in its slave latch.
.ic v(xpll.xtdc.xsplitter.s)=0 v(xpll.xtdc.xsplitter.sls)={vdd} v(xpll.xtdc.done)=0
.ic v(xpll.xtdc.p)=0 v(xpll.xtdc.xsplitter.slp)={vdd} v(xpll.xtdc.n)=0 v(xpll.xtdc.xsplitter.sln)={vdd}
.ic v(xpll.xtdc.xretime.h0a)=0 v(xpll.xtdc.xretime.slh0a)={vdd} v(xpll.xtdc.xretime.h0b)=0
.ic v(xpll.xtdc.xretime.slh0b)={vdd} v(xpll.xtdc.xretime.sta)=0 v(xpll.xtdc.xretime.slsta)={vdd}
.ic v(xpll.xtdc.xretime.stb)=0 v(xpll.xtdc.xretime.slstb)={vdd} v(xpll.xtdc.xretime.h1a)=0
.ic v(xpll.xtdc.xretime.slh1a)={vdd} v(xpll.xtdc.xretime.h1b)=0 v(xpll.xtdc.xretime.slh1b)={vdd}
.ic v(xpll.xtdc.xretime.h2a)=0 v(xpll.xtdc.xretime.slh2a)={vdd} v(xpll.xtdc.xretime.h2b)=0
.ic v(xpll.xtdc.xretime.slh2b)={vdd} v(xpll.xtdc.xretime.h3a)=0 v(xpll.xtdc.xretime.slh3a)={vdd}
.ic v(xpll.xtdc.xretime.h3b)=0 v(xpll.xtdc.xretime.slh3b)={vdd}

* REFERENCE
vref ref_s 0 pulse(0 {vdd} @REF_DELAY@ 30p 30p @REF_HIGH@ @REF_PERIOD@)
rref ref_s ref 200

* CODES
* The words come from the logic's register through 200 Ohm, fine bit 0 from the sigma-delta, which
* changes it at the register's clock-to-output delay after each reference edge.
@WORDS@

* LOADS
@LOADS@

.control
save @PROBES@
tran @STEP@ @STOP@ 0 @STEP@
wrdata waves.txt @PROBES@
.endc
.end
