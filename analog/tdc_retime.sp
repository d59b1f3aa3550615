.subckt tdc_retime ck ckb p n sn ga gb below conv q0 q1 q2 q3 q4 gclk done pol c0 c1 c2 c3 c4 vdd vss

* CK DOMAIN
* h0 takes its own stop flop at the first edge after the stop edge, 0.15 ns or more ahead of it at
* ss and 1.76 GHz, and then holds until s falls. The grant of the other side, which comes later, only
* has to stop the losing domain half a period after that. The first edge at which h1 can be set
* always counts (the counter starts from -1), so a conversion never ends without a count and the
* comparator has two periods to respond; st records that h1 has been set. Later edges count while
* below was high at the previous edge. Two static flops resolve below before it reaches the counter
* gate and the capture.
xm1 sha p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ no stop and not started
xm2 sha h0a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ NOR2
xm3 psha p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ NOR2 pull-up, stacked
xm4 sha h0a psha vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ NOR2 pull-up, stacked
xm5 d0a sn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ NOR3, d0 = s & !lose & (stop | h0)
xm6 d0a gb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ NOR3
xm7 d0a sha vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ NOR3
xm8 u1a sn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 as=0.87 ad=0.435 ps=7.16 pd=3.58  $ NOR3 pull-up, three high, for a 60 ps rise
xm9 u2a gb u1a vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 as=0.87 ad=0.435 ps=7.16 pd=3.58  $ NOR3 pull-up
xm10 d0a sha u2a vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 as=0.87 ad=0.435 ps=7.16 pd=3.58  $ NOR3 pull-up, the start edge
xm11 d0a ckb mh0a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ started
xm12 d0a ck mh0a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm13 mbh0a mh0a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master latch, minimum
xm14 mbh0a mh0a vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm15 mfh0a mbh0a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master keeper, minimum
xm16 mfh0a mbh0a vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm17 mfh0a ck mh0a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master keeper gate, minimum
xm18 mfh0a ckb mh0a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm19 mbh0a ck slh0a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave, open while clk is high
xm20 mbh0a ckb slh0a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm21 h0a slh0a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ output, fanout 3
xm22 h0a slh0a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ 1.5 x the NMOS for even edges
xm23 sfh0a h0a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave keeper, minimum
xm24 sfh0a h0a vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm25 sfh0a ckb slh0a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave keeper gate, minimum
xm26 sfh0a ck slh0a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm27 tna h0a t1a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ tn = !(h0 & (st | h1))
xm28 t1a sta vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ stacked
xm29 t1a h1a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ stacked
xm30 tna h0a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pull-up, minimum
xm31 t2a sta vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ pull-up, stacked, 2 x minimum
xm32 tna h1a t2a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ pull-up, stacked
xm33 ta tna vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ inverter, minimum
xm34 ta tna vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm35 ta ckb msta vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ h1 has been set
xm36 ta ck msta vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm37 mbsta msta vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master latch, minimum
xm38 mbsta msta vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm39 mfsta mbsta vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master keeper, minimum
xm40 mfsta mbsta vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm41 mfsta ck msta vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master keeper gate, minimum
xm42 mfsta ckb msta vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm43 mbsta ck slsta vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave, open while clk is high
xm44 mbsta ckb slsta vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm45 sta slsta vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ output, fanout 3
xm46 sta slsta vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ 1.5 x the NMOS for even edges
xm47 sfsta sta vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave keeper, minimum
xm48 sfsta sta vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm49 sfsta ckb slsta vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave keeper gate, minimum
xm50 sfsta ck slsta vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm51 nsa sta vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ inverter, minimum
xm52 nsa sta vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm53 h1na h1a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ inverter, minimum
xm54 h1na h1a vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm55 dna h0a e1a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ dn = !(h0 & (ns & !h1 | below & h1))
xm56 e1a nsa e4a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ first edge
xm57 e4a h1na vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ first edge, stacked
xm58 e1a below e2a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ later edges
xm59 e2a h1a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ later edges, stacked
xm60 dna h0a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pull-up, minimum
xm61 e3a nsa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ pull-up, 2 x minimum
xm62 e3a h1na vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ pull-up
xm63 dna below e3a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ pull-up, stacked
xm64 dna h1a e3a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ pull-up, stacked
xm65 da dna vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ inverter, minimum
xm66 da dna vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm67 da ckb mh1a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ first regenerative flop
xm68 da ck mh1a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm69 mbh1a mh1a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master latch, minimum
xm70 mbh1a mh1a vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm71 mfh1a mbh1a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master keeper, minimum
xm72 mfh1a mbh1a vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm73 mfh1a ck mh1a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master keeper gate, minimum
xm74 mfh1a ckb mh1a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm75 mbh1a ck slh1a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave, open while clk is high
xm76 mbh1a ckb slh1a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm77 h1a slh1a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ output, fanout 3
xm78 h1a slh1a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ 1.5 x the NMOS for even edges
xm79 sfh1a h1a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave keeper, minimum
xm80 sfh1a h1a vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm81 sfh1a ckb slh1a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave keeper gate, minimum
xm82 sfh1a ck slh1a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm83 h1a ckb mh2a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ second regenerative flop
xm84 h1a ck mh2a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm85 mbh2a mh2a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master latch, minimum
xm86 mbh2a mh2a vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm87 mfh2a mbh2a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master keeper, minimum
xm88 mfh2a mbh2a vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm89 mfh2a ck mh2a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master keeper gate, minimum
xm90 mfh2a ckb mh2a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm91 mbh2a ck slh2a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave, open while clk is high
xm92 mbh2a ckb slh2a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm93 h2a slh2a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ output, fanout 3
xm94 h2a slh2a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ 1.5 x the NMOS for even edges
xm95 sfh2a h2a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave keeper, minimum
xm96 sfh2a h2a vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm97 sfh2a ckb slh2a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave keeper gate, minimum
xm98 sfh2a ck slh2a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm99 h2a ckb mh3a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ one period for the ripple to settle
xm100 h2a ck mh3a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm101 mbh3a mh3a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master latch, minimum
xm102 mbh3a mh3a vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm103 mfh3a mbh3a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master keeper, minimum
xm104 mfh3a mbh3a vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm105 mfh3a ck mh3a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master keeper gate, minimum
xm106 mfh3a ckb mh3a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm107 mbh3a ck slh3a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave, open while clk is high
xm108 mbh3a ckb slh3a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm109 h3a slh3a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ output, fanout 3
xm110 h3a slh3a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ 1.5 x the NMOS for even edges
xm111 sfh3a h3a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave keeper, minimum
xm112 sfh3a h3a vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm113 sfh3a ckb slh3a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave keeper gate, minimum
xm114 sfh3a ck slh3a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm115 ena h2a l1a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ clock-gate latch, open while clk is low, en = !h2
xm116 l1a ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum, refreshed every period
xm117 l2a h2a vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS
xm118 ena ck l2a vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS
xm119 gca ckb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ clk & !en, glitch-free since en moves while clk is low
xm120 gca ena vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ NOR2
xm121 pgca ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  $ NOR2 pull-up, stacked
xm122 gca ena pgca vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  $ NOR2 pull-up, stacked

* CKB DOMAIN
xm123 shb n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ no stop and not started
xm124 shb h0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ NOR2
xm125 pshb n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ NOR2 pull-up, stacked
xm126 shb h0b pshb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ NOR2 pull-up, stacked
xm127 d0b sn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ NOR3, d0 = s & !lose & (stop | h0)
xm128 d0b ga vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ NOR3
xm129 d0b shb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ NOR3
xm130 u1b sn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 as=0.87 ad=0.435 ps=7.16 pd=3.58  $ NOR3 pull-up, three high, for a 60 ps rise
xm131 u2b ga u1b vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 as=0.87 ad=0.435 ps=7.16 pd=3.58  $ NOR3 pull-up
xm132 d0b shb u2b vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 as=0.87 ad=0.435 ps=7.16 pd=3.58  $ NOR3 pull-up, the start edge
xm133 d0b ck mh0b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ started
xm134 d0b ckb mh0b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm135 mbh0b mh0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master latch, minimum
xm136 mbh0b mh0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm137 mfh0b mbh0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master keeper, minimum
xm138 mfh0b mbh0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm139 mfh0b ckb mh0b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master keeper gate, minimum
xm140 mfh0b ck mh0b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm141 mbh0b ckb slh0b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave, open while clk is high
xm142 mbh0b ck slh0b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm143 h0b slh0b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ output, fanout 3
xm144 h0b slh0b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ 1.5 x the NMOS for even edges
xm145 sfh0b h0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave keeper, minimum
xm146 sfh0b h0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm147 sfh0b ck slh0b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave keeper gate, minimum
xm148 sfh0b ckb slh0b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm149 tnb h0b t1b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ tn = !(h0 & (st | h1))
xm150 t1b stb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ stacked
xm151 t1b h1b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ stacked
xm152 tnb h0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pull-up, minimum
xm153 t2b stb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ pull-up, stacked, 2 x minimum
xm154 tnb h1b t2b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ pull-up, stacked
xm155 tb tnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ inverter, minimum
xm156 tb tnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm157 tb ck mstb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ h1 has been set
xm158 tb ckb mstb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm159 mbstb mstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master latch, minimum
xm160 mbstb mstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm161 mfstb mbstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master keeper, minimum
xm162 mfstb mbstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm163 mfstb ckb mstb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master keeper gate, minimum
xm164 mfstb ck mstb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm165 mbstb ckb slstb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave, open while clk is high
xm166 mbstb ck slstb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm167 stb slstb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ output, fanout 3
xm168 stb slstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ 1.5 x the NMOS for even edges
xm169 sfstb stb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave keeper, minimum
xm170 sfstb stb vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm171 sfstb ck slstb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave keeper gate, minimum
xm172 sfstb ckb slstb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm173 nsb stb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ inverter, minimum
xm174 nsb stb vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm175 h1nb h1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ inverter, minimum
xm176 h1nb h1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm177 dnb h0b e1b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ dn = !(h0 & (ns & !h1 | below & h1))
xm178 e1b nsb e4b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ first edge
xm179 e4b h1nb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ first edge, stacked
xm180 e1b below e2b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ later edges
xm181 e2b h1b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ later edges, stacked
xm182 dnb h0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pull-up, minimum
xm183 e3b nsb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ pull-up, 2 x minimum
xm184 e3b h1nb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ pull-up
xm185 dnb below e3b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ pull-up, stacked
xm186 dnb h1b e3b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ pull-up, stacked
xm187 db dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ inverter, minimum
xm188 db dnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm189 db ck mh1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ first regenerative flop
xm190 db ckb mh1b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm191 mbh1b mh1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master latch, minimum
xm192 mbh1b mh1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm193 mfh1b mbh1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master keeper, minimum
xm194 mfh1b mbh1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm195 mfh1b ckb mh1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master keeper gate, minimum
xm196 mfh1b ck mh1b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm197 mbh1b ckb slh1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave, open while clk is high
xm198 mbh1b ck slh1b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm199 h1b slh1b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ output, fanout 3
xm200 h1b slh1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ 1.5 x the NMOS for even edges
xm201 sfh1b h1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave keeper, minimum
xm202 sfh1b h1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm203 sfh1b ck slh1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave keeper gate, minimum
xm204 sfh1b ckb slh1b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm205 h1b ck mh2b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ second regenerative flop
xm206 h1b ckb mh2b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm207 mbh2b mh2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master latch, minimum
xm208 mbh2b mh2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm209 mfh2b mbh2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master keeper, minimum
xm210 mfh2b mbh2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm211 mfh2b ckb mh2b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master keeper gate, minimum
xm212 mfh2b ck mh2b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm213 mbh2b ckb slh2b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave, open while clk is high
xm214 mbh2b ck slh2b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm215 h2b slh2b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ output, fanout 3
xm216 h2b slh2b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ 1.5 x the NMOS for even edges
xm217 sfh2b h2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave keeper, minimum
xm218 sfh2b h2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm219 sfh2b ck slh2b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave keeper gate, minimum
xm220 sfh2b ckb slh2b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm221 h2b ck mh3b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ one period for the ripple to settle
xm222 h2b ckb mh3b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm223 mbh3b mh3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master latch, minimum
xm224 mbh3b mh3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm225 mfh3b mbh3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master keeper, minimum
xm226 mfh3b mbh3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm227 mfh3b ckb mh3b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master keeper gate, minimum
xm228 mfh3b ck mh3b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm229 mbh3b ckb slh3b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave, open while clk is high
xm230 mbh3b ck slh3b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm231 h3b slh3b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ output, fanout 3
xm232 h3b slh3b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ 1.5 x the NMOS for even edges
xm233 sfh3b h3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave keeper, minimum
xm234 sfh3b h3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm235 sfh3b ck slh3b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave keeper gate, minimum
xm236 sfh3b ckb slh3b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm237 enb h2b l1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ clock-gate latch, open while clk is low, en = !h2
xm238 l1b ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum, refreshed every period
xm239 l2b h2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS
xm240 enb ckb l2b vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS
xm241 gcb ck vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ clk & !en, glitch-free since en moves while clk is low
xm242 gcb enb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ NOR2
xm243 pgcb ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  $ NOR2 pull-up, stacked
xm244 gcb enb pgcb vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  $ NOR2 pull-up, stacked

* COUNTER CLOCK
xm245 gclkn gca vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ only one domain is active
xm246 gclkn gcb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ NOR2
xm247 pgclk gca vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  $ NOR2 pull-up, stacked
xm248 gclkn gcb pgclk vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  $ NOR2 pull-up, stacked
xm249 gclk gclkn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ inverter
xm250 gclk gclkn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  $ 1.5 x the NMOS for even edges

* CAPTURE
* A 0.35 ns pulse at the rising edge of end opens the latches one period after the last count.
xm251 end h3a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ end = !h3a & !h3b
xm252 end h3b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ NOR2
xm253 pend h3a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  $ NOR2 pull-up, stacked
xm254 end h3b pend vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  $ NOR2 pull-up, stacked
xm255 endn end vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ inverter, minimum
xm256 endn end vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm257 ed2 endn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ inverter, minimum
xm258 ed2 endn vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm259 ed3 ed2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ inverter, minimum
xm260 ed3 ed2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm261 ed4 ed3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ inverter, minimum
xm262 ed4 ed3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm263 ed5 ed4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ inverter, minimum
xm264 ed5 ed4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm265 ed6 ed5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ inverter, minimum
xm266 ed6 ed5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm267 ed7 ed6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ inverter, minimum
xm268 ed7 ed6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm269 ed8 ed7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pulse width
xm270 ed8 ed7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm271 capn end ncap vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18  $ capn = !(end & ed7), 0.35 ns
xm272 ncap ed7 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18  $ NAND2, stacked with the one above
xm273 capn end vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  $ NAND2 pull-up
xm274 capn ed7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  $ NAND2 pull-up
xm275 cap capn vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18  $ inverter
xm276 cap capn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ 1.5 x the NMOS for even edges
xm277 q0 cap mw0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ latch, output inverted
xm278 q0 capn mw0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm279 c0 mw0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ inverter
xm280 c0 mw0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ 1.5 x the NMOS for even edges
xm281 fw0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ inverter, minimum
xm282 fw0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm283 fw0 capn mw0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm284 fw0 cap mw0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm285 q1 cap mw1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm286 q1 capn mw1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm287 c1 mw1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ inverter
xm288 c1 mw1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ 1.5 x the NMOS for even edges
xm289 fw1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ inverter, minimum
xm290 fw1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm291 fw1 capn mw1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm292 fw1 cap mw1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm293 q2 cap mw2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm294 q2 capn mw2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm295 c2 mw2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ inverter
xm296 c2 mw2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ 1.5 x the NMOS for even edges
xm297 fw2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ inverter, minimum
xm298 fw2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm299 fw2 capn mw2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm300 fw2 cap mw2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm301 q3 cap mw3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm302 q3 capn mw3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm303 c3 mw3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ inverter
xm304 c3 mw3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ 1.5 x the NMOS for even edges
xm305 fw3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ inverter, minimum
xm306 fw3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm307 fw3 capn mw3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm308 fw3 cap mw3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm309 q4 cap mw4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm310 q4 capn mw4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm311 c4 mw4 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ inverter
xm312 c4 mw4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ 1.5 x the NMOS for even edges
xm313 fw4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ inverter, minimum
xm314 fw4 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm315 fw4 capn mw4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm316 fw4 cap mw4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm317 ga cap mw5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pol = !ga
xm318 ga capn mw5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm319 pol mw5 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ inverter
xm320 pol mw5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ 1.5 x the NMOS for even edges
xm321 fw5 pol vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ inverter, minimum
xm322 fw5 pol vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  $ 1.5 x the NMOS for even edges
xm323 fw5 capn mw5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum
xm324 fw5 cap mw5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum

* RESET
xdone ed8 vdd conv vss vss vdd vdd done sky130_fd_sc_hd__dfrtp_1  $ resets the start flop after the capture, cleared once conv falls

* WIRE LOAD ESTIMATE
cwire_gclk gclk vss 3f
cwire_end end vss 3f
cwire_cap cap vss 3f

.ends tdc_retime
