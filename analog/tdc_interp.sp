.subckt tdc_interp frac conv convb vbn below vdd vss
xstretcher frac conv convb vbn vcap vt vdd vss tdc_stretcher
xcomparator vcap vt vbn below vdd vss tdc_comparator
.ends tdc_interp
