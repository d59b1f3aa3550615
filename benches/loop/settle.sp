* loop bench: TDC and bias on transistors under co-simulated logic, for the settling run (fitted oscillator and
* dividers with the loop) and the transfer run (fixed oscillator, reference edges placed by bisection)
.include @HEADER@
.include @NETLIST@
@PARENTS@
* KLU gives the same waveforms as the default solver in about half the factor and solve time.
.option method=trap klu

vdd vdd 0 {vdd}
xbias vbp vbn vdd 0 bias
xtdc ref ck ckb vbp vbn pol q0 q1 q2 q3 q4 vdd 0 tdc

* LOGIC AND FITTED OSCILLATOR
abr_word [pol q4 q3 q2 q1 q0] [pol_d q4_d q3_d q2_d q1_d q0_d] adc
acosim [pol_d q4_d q3_d q2_d q1_d q0_d]
+ [ref_d osc_d oscb_d f7_d f6_d f5_d f4_d f3_d f2_d f1_d f0_d c4_d c3_d c2_d c1_d c0_d div8_d div32_d] logic
abr_clocks [ref_d osc_d oscb_d] [ref_s ck_s ckb_s] clock
rref ref_s ref 200
rck ck_s ck 200
rckb ckb_s ckb 200
@MODELS@

* LOADS
@LOADS@

.control
* A devices make ngspice lower trtol from 7 to 1. It is set back to 7, as in the fits and the tdc bench,
* so that the tank and the TDC are integrated as they are there.
set xtrtol=7
save v(ref) v(ck)
* The TDC needs the tank's 12.5 ps step too. At 25 ps, 13 of the 48 codes of the typical run changed.
tran @STEP@ @STOP@ 0 @STEP@
wrdata pins.txt v(ref) v(ck)
.endc
.end
