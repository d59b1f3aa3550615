* power bench: every analog block on transistors in lock, each on its own measured supply
.include @HEADER@
.include @NETLIST@
@PARENTS@
@SPLIT@
.option method=trap klu

* SUPPLY
* One source feeds each block through its own 0 V ammeter.
vdd vdd 0 {vdd}
@AMMETERS@
xpll ref coil_p coil_n clk_out c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 pol q0 q1 q2 q3 q4 div8 div32
+ @SUPPLIES@ 0 wicta_pll_power
xcoil coil_p coil_n 0 coil
* A short current kick across the tank starts the oscillation from the operating point.
ikick coil_n coil_p pulse(0 1m 0 20p 20p 200p 1)

* LOGIC
abr_word [pol q4 q3 q2 q1 q0] [pol_d q4_d q3_d q2_d q1_d q0_d] adc
acosim [pol_d q4_d q3_d q2_d q1_d q0_d]
+ [ref_d osc_d oscb_d f7_d f6_d f5_d f4_d f3_d f2_d f1_d f0_d c4_d c3_d c2_d c1_d c0_d div8_d div32_d] logic
abr_ref [ref_d] [ref_s] clock
rref ref_s ref 200
abr_codes [f7_d f6_d f5_d f4_d f3_d f2_d f1_d f0_d c4_d c3_d c2_d c1_d c0_d]
+ [f7_s f6_s f5_s f4_s f3_s f2_s f1_s f0_s c4_s c3_s c2_s c1_s c0_s] word
@WORD_RESISTORS@
@MODELS@

* LOADS
* The loads stand outside the IP, so they sit on the source's own node.
@LOADS@

.control
* A devices make ngspice lower trtol from 7 to 1. It is set back to 7, as in the loop bench.
set xtrtol=7
save v(ref) v(xpll.ck) @CURRENTS@
tran @STEP@ @STOP@ 0 @STEP@
wrdata supply.txt v(ref) v(xpll.ck) @CURRENTS@
.endc
.end
