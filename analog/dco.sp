.subckt dco tp tn c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 vbp vdd vss
xcore tp tn vbp vdd vss dco_core
xcoarse tp tn c0 c1 c2 c3 c4 vdd vss dco_bank_coarse
xfine tp tn f0 f1 f2 f3 f4 f5 f6 f7 vdd vss dco_bank_fine
.ends dco
