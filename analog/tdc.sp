.subckt tdc ref ck ckb vbp vbn pol q0 q1 q2 q3 q4 vdd vss
xsplitter ref ck ckb done frac conv convb p n sn ga gb vdd vss tdc_splitter
xinterp frac conv convb vbn below vcap vt vdd vss tdc_interp
xcounter gclk conv n0 n1 n2 n3 n4 vdd vss tdc_counter
xretime ck ckb p n sn ga gb below conv n0 n1 n2 n3 n4 gclk done pol q0 q1 q2 q3 q4 vdd vss tdc_retime
.ends tdc
