.subckt tdc_splitter ref ck ckb done frac conv convb p n sn ga gb vdd vss

* START AND STOP
* The stop flops take ck and ckb through two inverters, which moves their decision to the ref edge
* itself, while the start flop takes ref directly. frac then lasts the fraction plus about 65 ps, the
* first 60 ps of which the stretcher does not count.
xm1 r1 ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ start clock complement
xm2 r1 ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm3 vdd r1 ms vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ start flop, the same cell as the stop flops
xm4 vdd ref ms vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm5 mbs ms mns vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ NAND2, reset holds mb high
xm6 mns rstb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ NAND2, stacked
xm7 mbs ms vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ NAND2 pull-up
xm8 mbs rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ NAND2 pull-up
xm9 mfs mbs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master keeper, minimum
xm10 mfs mbs vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm11 mfs ref ms vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master keeper gate, minimum
xm12 mfs r1 ms vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm13 mbs ref sls vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave, open while clk is high
xm14 mbs r1 sls vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm15 s sls vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ NOR2, reset forces q low
xm16 s rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ NOR2
xm17 qps rst vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 as=1.16 ad=0.58 ps=9.16 pd=4.58  $ NOR2 pull-up, stacked, 60 ps rise into 8 fF
xm18 s sls qps vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 as=1.16 ad=0.58 ps=9.16 pd=4.58  $ NOR2 pull-up, stacked
xm19 sfs s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave keeper, minimum
xm20 sfs s vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm21 sfs r1 sls vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave keeper gate, minimum
xm22 sfs ref sls vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm23 ckn ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ stop clock delay
xm24 ckn ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm25 ckd ckn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ stop clock delay
xm26 ckd ckn vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm27 ckbn ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ stop clock delay
xm28 ckbn ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm29 ckbd ckbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ stop clock delay
xm30 ckbd ckbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm31 ref ckn mp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ first rising ck edge after ref
xm32 ref ckd mp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm33 mbp mp mnp vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ NAND2, reset holds mb high
xm34 mnp vdd vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ NAND2, stacked
xm35 mbp mp vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ NAND2 pull-up
xm36 mbp vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ NAND2 pull-up
xm37 mfp mbp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master keeper, minimum
xm38 mfp mbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm39 mfp ckd mp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master keeper gate, minimum
xm40 mfp ckn mp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm41 mbp ckd slp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave, open while clk is high
xm42 mbp ckn slp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm43 p slp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ NOR2, reset forces q low
xm44 p vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ NOR2
xm45 qpp vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 as=1.16 ad=0.58 ps=9.16 pd=4.58  $ NOR2 pull-up, stacked, 60 ps rise into 8 fF
xm46 p slp qpp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 as=1.16 ad=0.58 ps=9.16 pd=4.58  $ NOR2 pull-up, stacked
xm47 sfp p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave keeper, minimum
xm48 sfp p vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm49 sfp ckn slp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave keeper gate, minimum
xm50 sfp ckd slp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm51 ref ckbn mn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ first rising ckb edge after ref
xm52 ref ckbd mn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm53 mbn mn mnn vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ NAND2, reset holds mb high
xm54 mnn vdd vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ NAND2, stacked
xm55 mbn mn vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ NAND2 pull-up
xm56 mbn vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ NAND2 pull-up
xm57 mfn mbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master keeper, minimum
xm58 mfn mbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm59 mfn ckbd mn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master keeper gate, minimum
xm60 mfn ckbn mn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm61 mbn ckbd sln vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave, open while clk is high
xm62 mbn ckbn sln vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm63 n sln vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ NOR2, reset forces q low
xm64 n vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ NOR2
xm65 qpn vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 as=1.16 ad=0.58 ps=9.16 pd=4.58  $ NOR2 pull-up, stacked, 60 ps rise into 8 fF
xm66 n sln qpn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 as=1.16 ad=0.58 ps=9.16 pd=4.58  $ NOR2 pull-up, stacked
xm67 sfn n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave keeper, minimum
xm68 sfn n vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm69 sfn ckbn sln vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave keeper gate, minimum
xm70 sfn ckbd sln vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
* A start flop left high without a grant, as after power-up, is cleared while ref is low.
xm71 stuck sn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ NOR4, stuck = s & !ref & !ga & !gb
xm72 stuck ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ NOR4, minimum, timing is slack
xm73 stuck gaf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ NOR4, minimum
xm74 stuck gbf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ NOR4, minimum
xm75 o1 sn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ NOR4 pull-up, four high
xm76 o2 ref o1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ NOR4 pull-up
xm77 o3 gaf o2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ NOR4 pull-up
xm78 stuck gbf o3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ NOR4 pull-up
xm79 sn s vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ start into frac, sized as the grant inverters
xm80 sn s vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  $ 1.5 x the NMOS for even edges
xm81 rstb done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ start flop reset
xm82 rstb stuck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ NOR2
xm83 pr done vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ NOR2 pull-up, stacked
xm84 rstb stuck pr vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ NOR2 pull-up, stacked
xm85 rst rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ inverter, minimum
xm86 rst rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges

* ARBITER
* oa = !(s & ob & (p | ga)) and ob = !(s & oa & (n | gb)). The first stop flop to fire wins and holds
* its grant until s falls, so pol and the end of frac always come from the same edge.
xm87 oa ob k1a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ cross-coupled input next to the output
xm88 k1a s k2a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ three high, 2 um for a 50 ps fall
xm89 k2a p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ stop input
xm90 k2a gaf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ hold
xm91 oa ob vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pull-up, minimum, only resets
xm92 oa s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pull-up, minimum
xm93 k3a p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ pull-up, stacked, 2 x minimum
xm94 oa gaf k3a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ pull-up, stacked
xm95 gaf oa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ grant into frac
xm96 gaf oa vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  $ 1.5 x the NMOS for even edges
xm97 ga oa vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ grant to the retime
xm98 ga oa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ 1.5 x the NMOS for even edges
xm99 ob oa k1b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ cross-coupled input next to the output
xm100 k1b s k2b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ three high, 2 um for a 50 ps fall
xm101 k2b n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ stop input
xm102 k2b gbf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ hold
xm103 ob oa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pull-up, minimum, only resets
xm104 ob s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pull-up, minimum
xm105 k3b n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ pull-up, stacked, 2 x minimum
xm106 ob gbf k3b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ pull-up, stacked
xm107 gbf ob vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ grant into frac
xm108 gbf ob vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  $ 1.5 x the NMOS for even edges
xm109 gb ob vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ grant to the retime
xm110 gb ob vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ 1.5 x the NMOS for even edges

* FRACTION PULSE
* frac = s & !(p | n) & oa & ob. It ends on the first stop flop through one fast NOR, and the grants
* keep it low once the stop flops clear at the falling ref edge. The NOR pull-up has two stacks of
* opposite order, so that p and n enter it alike.
xm111 x p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ NOR2, no stop yet
xm112 x n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ NOR2, as the p input
xm113 x1 p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ pull-up, first stack
xm114 x n x1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ pull-up, first stack
xm115 x2 n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ second stack, inputs swapped
xm116 x p x2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ pull-up, second stack
xm117 fracn s f1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58  $ NAND4
xm118 f1 x f2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58  $ four high, 2.5 um for a 40 ps fall
xm119 f2 oa f3 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58  $ NAND4
xm120 f3 ob vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58  $ NAND4
xm121 fracn s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ pull-up, the start edge does not use it
xm122 fracn x vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58  $ the stop edge
xm123 fracn oa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ pull-up, only once the stop has cleared
xm124 fracn ob vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ pull-up, only once the stop has cleared
xm125 frac fracn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  $ 25 ps edges into the stretcher
xm126 frac fracn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  $ 2.0 x the NMOS for even edges

* CONVERSION
xm127 convb s vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ inverter
xm128 convb s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ 1.5 x the NMOS for even edges
xm129 conv convb vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18  $ stretcher, counter and retime, 40 fF
xm130 conv convb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ 1.5 x the NMOS for even edges

* WIRE LOAD ESTIMATE
cwire_s s vss 2f
cwire_frac frac vss 3f
cwire_conv conv vss 10f

.ends tdc_splitter
