.subckt dco_core tp tn vbp vdd vss

* TAIL
xrf vbp vgt vss sky130_fd_pr__res_xhigh_po_0p35 l=3.5  $ 26 kOhm, a 0.7 MHz pole on the bias with xcf and the tail gate
xcf vgt vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2  $ 3.7 pF
xmt s vgt vdd vdd sky130_fd_pr__pfet_01v8 w=1280 l=0.5 nf=160 as=187.9 ad=185.6 ps=1343 pd=1326  $ 40 bias units, 4 mA

* CROSS-COUPLED PAIRS
* Both pairs are low-threshold devices, so the stack of two gate voltages leaves the tail 0.27 V at ss.
* The PMOS pair keeps L at 0.35 um, the kit's shortest for this device and the nearest to twice the
* process minimum. Its gate capacitance moves with temperature, and L = 0.7 um doubled the drift.
xmp1 tp tn s vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=0.35 nf=15 as=23.2 ad=23.2 ps=164.6 pd=164.6  $ gm/ID 8 at 2 mA, shortest low-threshold L
xmp2 tn tp s vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=0.35 nf=15 as=23.2 ad=23.2 ps=164.6 pd=164.6  $ gm/ID 8 at 2 mA, shortest low-threshold L
xmn1 tp tn vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.3 nf=10 as=17.4 ad=14.5 ps=123.5 pd=102.9  $ gm/ID 9 at 2 mA, 2 x minimum L
xmn2 tn tp vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.3 nf=10 as=17.4 ad=14.5 ps=123.5 pd=102.9  $ gm/ID 9 at 2 mA, 2 x minimum L

* FIXED TANK CAPACITANCE
xct tp tn sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3 m=2  $ 3.0 pF, sets the top of the range with every bank bit off

* WIRE LOAD ESTIMATE
cwire_tp tp vss 10f
cwire_tn tn vss 10f
cwire_s s vss 5f

.ends dco_core
