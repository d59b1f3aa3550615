.subckt bias vbp vbn vdd vss

* PMOS MIRROR
xmp1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 as=6.96 ad=4.64 ps=49.74 pd=33.16  $ unit source, 100 uA at Vov 0.2, L 0.5 for output resistance
xmp2 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 as=6.96 ad=4.64 ps=49.74 pd=33.16  $ copy of xmp1 into the NMOS diode

* NMOS PAIR AND RESISTOR
xmn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58  $ unit sink, Vov about 0.15 at 100 uA
xmn2 vbp vbn src vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 as=7.25 ad=5.8 ps=52.9 pd=42.32  $ K = 4, half of xmn1's overdrive falls on xr1
xr1 src vss vss sky130_fd_pr__res_high_po_0p69 l=1.4  $ about 1.2 kOhm sets 100 uA

* START-UP
* Pulls vbp low while vbn sits near ground, then turns off once the loop carries current.
xms1 start vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ weak pull-up, about 1 uA
xms2 start vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ overpowers xms1 once vbn is up
xms3 vbp start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ start-up kick into the PMOS mirror

* WIRE LOAD ESTIMATE
cwire_vbp vbp vss 5f
cwire_vbn vbn vss 5f

.ends bias
