.include tdc_stretcher.sp
.include tdc_comparator.sp

* vcap and vt are brought out as sense pins, for the noise bench's hold on C_s.
.subckt tdc_interp frac conv convb vbn below vcap vt vdd vss
xstretcher frac conv convb vbn vcap vt vdd vss tdc_stretcher
xcomparator vcap vt vbn below vdd vss tdc_comparator
.ends tdc_interp
