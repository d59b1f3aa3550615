.subckt dco_bank_coarse tp tn c0 c1 c2 c3 c4 vdd vss

* Each bit repeats one unit branch (MIM, switch, MIM across the tank) 2^k times with the kit's m, so every
* parasitic scales with the weight. An off bit's inner nodes are tied to the tank node on their own side
* through a resistor and a bias switch, so they sit at the tank's common-mode level and settle in about
* 1 ns. The resistor carries only the small swing across the MIM and loads the tank far less than one to
* a supply. The switch opens when the bit is on, so no current flows into the pull-downs.
* Both drivers of a bit scale with its weight (an inv_1 and an inv_2 a unit), so every switch gate sees
* the same load for its drive and all bits switch together. A band change turns bits on and off on one
* edge, and a bit that lagged the others by a nanosecond left a phase kick of tens of picoseconds.
* The resistors use the kit's generic res_high_po model, because ngspice drops m through its fixed-width
* wrappers.

* BIT 0
xdrv_n0 c0 vss vss vdd vdd n0 sky130_fd_sc_hd__inv_1  $ bias switch gate, vdd when the bit is off
xdrv_g0 n0 vss vss vdd vdd g0 sky130_fd_sc_hd__inv_2  $ switch gate, 130 fF a unit
xca0 tp a0 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 m=1  $ 161 fF unit, 66 fF differential step
xcb0 tn b0 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 m=1
xsw0 a0 g0 b0 vss sky130_fd_pr__nfet_01v8 w=67 l=0.15 nf=5 as=11.66 ad=11.66 ps=82.14 pd=82.14 m=1  $ 12 Ohm on, unit branch Q 100
xpda0 a0 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 m=1  $ pull-down, 2 ns turn-on of bit 4
xpdb0 b0 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 m=1
xra0 tp xa0 vss sky130_fd_pr__res_high_po w=0.35 l=3 m=1  $ 4.0 kOhm, 1 ns with the 210 fF node
xta0 xa0 n0 a0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 m=1  $ bias switch, 0.9 kOhm on, open when the bit is on
xrb0 tn xb0 vss sky130_fd_pr__res_high_po w=0.35 l=3 m=1
xtb0 xb0 n0 b0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 m=1

* BIT 1
xdrv_n1 c1 vss vss vdd vdd n1 sky130_fd_sc_hd__inv_2  $ drivers scale with the weight
xdrv_g1 n1 vss vss vdd vdd g1 sky130_fd_sc_hd__inv_4
xca1 tp a1 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 m=2  $ 2 units
xcb1 tn b1 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 m=2
xsw1 a1 g1 b1 vss sky130_fd_pr__nfet_01v8 w=67 l=0.15 nf=5 as=11.66 ad=11.66 ps=82.14 pd=82.14 m=2
xpda1 a1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 m=2
xpdb1 b1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 m=2
xra1 tp xa1 vss sky130_fd_pr__res_high_po w=0.35 l=3 m=2
xta1 xa1 n1 a1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 m=2
xrb1 tn xb1 vss sky130_fd_pr__res_high_po w=0.35 l=3 m=2
xtb1 xb1 n1 b1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 m=2

* BIT 2
xdrv_n2 c2 vss vss vdd vdd n2 sky130_fd_sc_hd__inv_4
xdrv_g2 n2 vss vss vdd vdd g2 sky130_fd_sc_hd__inv_8
xca2 tp a2 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 m=4  $ 4 units
xcb2 tn b2 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 m=4
xsw2 a2 g2 b2 vss sky130_fd_pr__nfet_01v8 w=67 l=0.15 nf=5 as=11.66 ad=11.66 ps=82.14 pd=82.14 m=4
xpda2 a2 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 m=4
xpdb2 b2 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 m=4
xra2 tp xa2 vss sky130_fd_pr__res_high_po w=0.35 l=3 m=4
xta2 xa2 n2 a2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 m=4
xrb2 tn xb2 vss sky130_fd_pr__res_high_po w=0.35 l=3 m=4
xtb2 xb2 n2 b2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 m=4

* BIT 3
xdrv_n3 c3 vss vss vdd vdd n3 sky130_fd_sc_hd__inv_8
xdrv_g3 n3 vss vss vdd vdd g3 sky130_fd_sc_hd__inv_16  $ 1 pF of switch gates
xca3 tp a3 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 m=8  $ 8 units
xcb3 tn b3 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 m=8
xsw3 a3 g3 b3 vss sky130_fd_pr__nfet_01v8 w=67 l=0.15 nf=5 as=11.66 ad=11.66 ps=82.14 pd=82.14 m=8
xpda3 a3 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 m=8
xpdb3 b3 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 m=8
xra3 tp xa3 vss sky130_fd_pr__res_high_po w=0.35 l=3 m=8
xta3 xa3 n3 a3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 m=8
xrb3 tn xb3 vss sky130_fd_pr__res_high_po w=0.35 l=3 m=8
xtb3 xb3 n3 b3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 m=8

* BIT 4
xdrv_n4 c4 vss vss vdd vdd n4 sky130_fd_sc_hd__inv_16
xdrv_g4a n4 vss vss vdd vdd g4 sky130_fd_sc_hd__inv_16  $ 2 pF of switch gates, shared by two inv_16
xdrv_g4b n4 vss vss vdd vdd g4 sky130_fd_sc_hd__inv_16
xca4 tp a4 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 m=16  $ 16 units
xcb4 tn b4 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 m=16
xsw4 a4 g4 b4 vss sky130_fd_pr__nfet_01v8 w=67 l=0.15 nf=5 as=11.66 ad=11.66 ps=82.14 pd=82.14 m=16
xpda4 a4 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 m=16
xpdb4 b4 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 m=16
xra4 tp xa4 vss sky130_fd_pr__res_high_po w=0.35 l=3 m=16
xta4 xa4 n4 a4 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 m=16
xrb4 tn xb4 vss sky130_fd_pr__res_high_po w=0.35 l=3 m=16
xtb4 xb4 n4 b4 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 m=16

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
