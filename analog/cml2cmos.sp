.subckt cml2cmos inp inn out outb vdd vss

* INPUT COUPLING
xccp inp xp sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5  $ 43 fF, 4 x the amplifier input
xccn inn xn sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* SELF-BIASED AMPLIFIERS
* Low-threshold devices keep both transistors in saturation at the trip point down to 1.71 V.
xrfp xp yp vss sky130_fd_pr__res_xhigh_po_0p35 l=14  $ 100 kOhm feedback biases xp at the trip point
xrfn xn yn vss sky130_fd_pr__res_xhigh_po_0p35 l=14
xanp yp xp vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  $ 115 uA at the 0.89 V trip point, 1 mS with xapp
xapp yp xp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ matches xanp, trip near vdd / 2
xann yn xn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xapn yn xn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58

* SECOND STAGE
xbnp zp yp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ fanout 3 into the driver
xbpp zp yp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbnn zn yn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbpn zn yn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* CROSS-COUPLED KEEPER
* Weak inverters between the two sides force complementary edges.
xknp zn zp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ a fifth of the second stage
xkpp zn zp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xknn zp zn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xkpn zp zn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* OUTPUT DRIVERS
xdnp out zn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 as=1.74 ad=0.87 ps=13.16 pd=6.58  $ 107 fF load, 100 ps 20-80 % at ss
xdpp out zn vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 as=3.48 ad=1.74 ps=25.16 pd=12.58
xdnn outb zp vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 as=1.74 ad=0.87 ps=13.16 pd=6.58
xdpn outb zp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 as=3.48 ad=1.74 ps=25.16 pd=12.58

* WIRE LOAD ESTIMATE
cwire_xp xp vss 1f
cwire_xn xn vss 1f
cwire_zp zp vss 2f
cwire_zn zn vss 2f
cwire_out out vss 5f
cwire_outb outb vss 5f

.ends cml2cmos
