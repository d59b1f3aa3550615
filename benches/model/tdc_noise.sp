* model bench: noise of the TDC's stretcher and comparator (tdc_interp) at the trip
.include @HEADER@
.include @NETLIST@
* KLU gives wrong .noise results, so this deck keeps the sparse solver.
.option sparse

vdd vdd 0 {vdd}
xbias vbp vbn vdd 0 bias
xinterp frac conv convb vbn below vcap vt vdd 0 tdc_interp

* LOADS
@LOADS@

* RECOVERY
* conv high and frac low steer I2 into C_s and I1 into its dump, as after the fraction.
vconv conv 0 {vdd}
vconvb convb 0 0
vfrac frac 0 0

* C_S HELD
* The hold sets the comparator's input and takes the short-circuit noise current of vcap, which
* hsense turns into a voltage for .noise. Both are analysis probes outside the TDC.
vhold hold 0 dc 0 ac 1
vprobe hold vcap 0
hsense sense 0 vprobe 1

.control
set noaskquit
set filetype=ascii

* TRIP
op
let low = v(vt) - @SPAN@
let high = v(vt) + @SPAN@
dc vhold $&low $&high @DC_STEP@
meas dc trip when v(xinterp.@O3@)=@HALF@
echo "noise_point trip_v = $&trip"
alter vhold dc = $&trip
op
let trip_output = v(xinterp.@O3@)
let recharge = -i(vprobe)
echo "noise_point trip_output_v = $&trip_output"
echo "noise_point recharge_a = $&recharge"

* NODE CAPACITANCE
ac lin 1 @AC_FREQUENCY@ @AC_FREQUENCY@
let capacitance = imag(i(vprobe)) / (2 * pi * @AC_FREQUENCY@)
echo "noise_point capacitance_f = $&capacitance"

* COMPARATOR AND RECHARGE CURRENT
noise v(xinterp.@O2@) vhold dec @PER_DECADE@ @START@ @STOP@ 1
setplot previous
write comparator.raw
destroy all
noise v(sense) vhold dec @PER_DECADE@ @START@ @STOP@ 1
setplot previous
write recharge.raw
destroy all

* DISCHARGE DURING THE FRACTION
* frac high steers I1 into C_s, where it meets I2, at the same vcap.
alter vfrac dc = @VDD@
op
let fraction = i(vprobe)
echo "noise_point fraction_a = $&fraction"
noise v(sense) vhold dec @PER_DECADE@ @START@ @STOP@ 1
setplot previous
write discharge.raw
.endc
.end
