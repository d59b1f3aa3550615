.subckt dco_bank_coarse tp tn c0 c1 c2 c3 c4 vdd vss

* Each bit repeats one unit branch (MIM, switch, MIM across the tank) 2^k times with the kit's m, so every
* parasitic scales with the weight. Off-state inner nodes are held near vdd by NMOS pull-ups, which
* conduct only at the bottom of the swing and so load the tank far less than a bias resistor would.

* BIT 0
xdrv_n0 c0 vss vss vdd vdd n0 sky130_fd_sc_hd__inv_1  $ pull-up gate, vdd when the bit is off
xdrv_g0 n0 vss vss vdd vdd g0 sky130_fd_sc_hd__inv_2  $ switch gate, static
xca0 tp a0 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 m=1  $ 161 fF unit, 66 fF differential step
xcb0 tn b0 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 m=1
xsw0 a0 g0 b0 vss sky130_fd_pr__nfet_01v8 w=67 l=0.15 nf=5 as=11.66 ad=11.66 ps=82.14 pd=82.14 m=1  $ 12 Ohm on, unit branch Q 100
xpda0 a0 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 m=1  $ pull-down, 2 ns turn-on of bit 4
xpdb0 b0 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 m=1
xpua0 vdd n0 a0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=1  $ pull-up to vdd - Vth when off
xpub0 vdd n0 b0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=1

* BIT 1
xdrv_n1 c1 vss vss vdd vdd n1 sky130_fd_sc_hd__inv_1
xdrv_g1 n1 vss vss vdd vdd g1 sky130_fd_sc_hd__inv_2
xca1 tp a1 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 m=2  $ 2 units
xcb1 tn b1 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 m=2
xsw1 a1 g1 b1 vss sky130_fd_pr__nfet_01v8 w=67 l=0.15 nf=5 as=11.66 ad=11.66 ps=82.14 pd=82.14 m=2
xpda1 a1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 m=2
xpdb1 b1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 m=2
xpua1 vdd n1 a1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=2
xpub1 vdd n1 b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=2

* BIT 2
xdrv_n2 c2 vss vss vdd vdd n2 sky130_fd_sc_hd__inv_1
xdrv_g2 n2 vss vss vdd vdd g2 sky130_fd_sc_hd__inv_2
xca2 tp a2 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 m=4  $ 4 units
xcb2 tn b2 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 m=4
xsw2 a2 g2 b2 vss sky130_fd_pr__nfet_01v8 w=67 l=0.15 nf=5 as=11.66 ad=11.66 ps=82.14 pd=82.14 m=4
xpda2 a2 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 m=4
xpdb2 b2 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 m=4
xpua2 vdd n2 a2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=4
xpub2 vdd n2 b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=4

* BIT 3
xdrv_n3 c3 vss vss vdd vdd n3 sky130_fd_sc_hd__inv_1
xdrv_g3 n3 vss vss vdd vdd g3 sky130_fd_sc_hd__inv_4  $ 1 pF of switch gates
xca3 tp a3 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 m=8  $ 8 units
xcb3 tn b3 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 m=8
xsw3 a3 g3 b3 vss sky130_fd_pr__nfet_01v8 w=67 l=0.15 nf=5 as=11.66 ad=11.66 ps=82.14 pd=82.14 m=8
xpda3 a3 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 m=8
xpdb3 b3 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 m=8
xpua3 vdd n3 a3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=8
xpub3 vdd n3 b3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=8

* BIT 4
xdrv_n4 c4 vss vss vdd vdd n4 sky130_fd_sc_hd__inv_1
xdrv_g4 n4 vss vss vdd vdd g4 sky130_fd_sc_hd__inv_8  $ 2 pF of switch gates
xca4 tp a4 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 m=16  $ 16 units
xcb4 tn b4 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 m=16
xsw4 a4 g4 b4 vss sky130_fd_pr__nfet_01v8 w=67 l=0.15 nf=5 as=11.66 ad=11.66 ps=82.14 pd=82.14 m=16
xpda4 a4 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 m=16
xpdb4 b4 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 m=16
xpua4 vdd n4 a4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=16
xpub4 vdd n4 b4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=16

* WIRE LOAD ESTIMATE
cwire_tp tp vss 15f
cwire_tn tn vss 15f
cwire_a0 a0 vss 1f
cwire_b0 b0 vss 1f
cwire_a1 a1 vss 2f
cwire_b1 b1 vss 2f
cwire_a2 a2 vss 4f
cwire_b2 b2 vss 4f
cwire_a3 a3 vss 8f
cwire_b3 b3 vss 8f
cwire_a4 a4 vss 16f
cwire_b4 b4 vss 16f

.ends dco_bank_coarse
