.subckt dco_bank_fine tp tn f0 f1 f2 f3 f4 f5 f6 f7 vdd vss

* Bits 1 to 7 repeat one unit branch (MIM, switch, MIM across the tank) 2^(k-1) times with the kit's m, so
* every parasitic scales with the weight. Off-state inner nodes are held near vdd by NMOS pull-ups, which
* conduct only at the bottom of the swing and so load the tank far less than a bias resistor would.

* BIT 0
* Half a unit: one unit MIM from tp to a switch to vss. A single-ended branch adds a quarter of its
* capacitance to the differential tank, half of what a unit adds. xdm0 copies the unit's pull-down load.
xdrv_n0 f0 vss vss vdd vdd n0 sky130_fd_sc_hd__inv_1
xdrv_g0 n0 vss vss vdd vdd g0 sky130_fd_sc_hd__inv_2
xca0 tp a0 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=1  $ unit MIM
xsw0 a0 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ unit switch
xdm0 a0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ dummy, always off
xpu0 vdd n0 a0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ off-state pull-up

* BIT 1
xdrv_n1 f1 vss vss vdd vdd n1 sky130_fd_sc_hd__inv_1  $ pull-up gate, vdd when the bit is off
xdrv_g1 n1 vss vss vdd vdd g1 sky130_fd_sc_hd__inv_2  $ switch gate, up to 50 MHz
xca1 tp a1 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=1  $ 3.9 fF unit, about 120 kHz a half unit at 1.6 GHz
xcb1 tn b1 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=1
xsw1 a1 g1 b1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 m=1  $ 1 kOhm on, unit branch Q 50
xpda1 a1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=1  $ pull-down, fast turn-on
xpdb1 b1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=1
xpua1 vdd n1 a1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=1  $ pull-up to vdd - Vth when off
xpub1 vdd n1 b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=1

* BIT 2
xdrv_n2 f2 vss vss vdd vdd n2 sky130_fd_sc_hd__inv_1
xdrv_g2 n2 vss vss vdd vdd g2 sky130_fd_sc_hd__inv_2
xca2 tp a2 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=2  $ 2 units
xcb2 tn b2 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=2
xsw2 a2 g2 b2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 m=2
xpda2 a2 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=2
xpdb2 b2 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=2
xpua2 vdd n2 a2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=2
xpub2 vdd n2 b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=2

* BIT 3
xdrv_n3 f3 vss vss vdd vdd n3 sky130_fd_sc_hd__inv_1
xdrv_g3 n3 vss vss vdd vdd g3 sky130_fd_sc_hd__inv_2
xca3 tp a3 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=4  $ 4 units
xcb3 tn b3 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=4
xsw3 a3 g3 b3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 m=4
xpda3 a3 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=4
xpdb3 b3 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=4
xpua3 vdd n3 a3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=4
xpub3 vdd n3 b3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=4

* BIT 4
xdrv_n4 f4 vss vss vdd vdd n4 sky130_fd_sc_hd__inv_1
xdrv_g4 n4 vss vss vdd vdd g4 sky130_fd_sc_hd__inv_2
xca4 tp a4 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=8  $ 8 units
xcb4 tn b4 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=8
xsw4 a4 g4 b4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 m=8
xpda4 a4 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=8
xpdb4 b4 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=8
xpua4 vdd n4 a4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=8
xpub4 vdd n4 b4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=8

* BIT 5
xdrv_n5 f5 vss vss vdd vdd n5 sky130_fd_sc_hd__inv_1
xdrv_g5 n5 vss vss vdd vdd g5 sky130_fd_sc_hd__inv_2
xca5 tp a5 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=16  $ 16 units
xcb5 tn b5 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=16
xsw5 a5 g5 b5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 m=16
xpda5 a5 g5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=16
xpdb5 b5 g5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=16
xpua5 vdd n5 a5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=16
xpub5 vdd n5 b5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=16

* BIT 6
xdrv_n6 f6 vss vss vdd vdd n6 sky130_fd_sc_hd__inv_1
xdrv_g6 n6 vss vss vdd vdd g6 sky130_fd_sc_hd__inv_2
xca6 tp a6 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=32  $ 32 units
xcb6 tn b6 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=32
xsw6 a6 g6 b6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 m=32
xpda6 a6 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=32
xpdb6 b6 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=32
xpua6 vdd n6 a6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=32
xpub6 vdd n6 b6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=32

* BIT 7
xdrv_n7 f7 vss vss vdd vdd n7 sky130_fd_sc_hd__inv_1
xdrv_g7 n7 vss vss vdd vdd g7 sky130_fd_sc_hd__inv_2
xca7 tp a7 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64  $ 64 units
xcb7 tn b7 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64
xsw7 a7 g7 b7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 m=64
xpda7 a7 g7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=64
xpdb7 b7 g7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=64
xpua7 vdd n7 a7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=64
xpub7 vdd n7 b7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=64

* WIRE LOAD ESTIMATE
cwire_tp tp vss 8f
cwire_tn tn vss 8f

.ends dco_bank_fine
