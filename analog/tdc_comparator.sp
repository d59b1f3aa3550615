.subckt tdc_comparator vcap vt vbn below vdd vss

* BIAS
* The sinks take vbn through an RC filter, so that the kick of the switching comparator stays here.
xr1 vbn vbnc vss sky130_fd_pr__res_high_po_0p35 l=20  $ 22 kOhm
xc1 vbnc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 200 fF, 4.4 ns

* INPUT PAIR
xm1 o1n vcap tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ gm/ID 10 at 60 uA, 5 mV offset (1 sigma)
xm2 o1 vt tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ same as xm1
xm3 tail vbnc vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58  $ 1.2 sink units, 120 uA for a 0.37 ns delay on the 24 mV/ns ramp
xm4 o1n o1n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ mirror load, short for a light o1
xm5 o1 o1n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ mirror load

* SECOND STAGE
xm6 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ twice xm5, 120 uA at balance
xm7 o2 vbnc vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58  $ 1.2 sink units

* OUTPUT
xm8 o3 o2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ inverter, 1.5 x minimum
xm9 o3 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ 1.5 x the NMOS for even edges
xm10 below o3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ inverter, drives two gates and 4 fF
xm11 below o3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18  $ 2 x the NMOS, the falling edge of below times the count

.ends tdc_comparator
