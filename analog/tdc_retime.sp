.subckt tdc_retime ck ckb ga gb below conv q0 q1 q2 q3 q4 gclk done pol c0 c1 c2 c3 c4 vdd vss

* CK DOMAIN
* h0 takes the grant at the first edge after the stop edge, which it always meets by 0.15 ns or
* more. The next edge always counts (the counter starts from -1), so a conversion never ends
* without a count and the comparator has two periods to respond. Later edges count while below
* was high at the previous edge. Two static flops resolve below before it reaches the counter
* gate and the capture.
xm1 ga ckb mh0a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ started
xm2 ga ck mh0a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm3 mbh0a mh0a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm4 mbh0a mh0a vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm5 mfh0a mbh0a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master keeper
xm6 mfh0a mbh0a vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm7 mfh0a ck mh0a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm8 mfh0a ckb mh0a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm9 mbh0a ck slh0a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave, open while clk is high
xm10 mbh0a ckb slh0a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm11 h0a slh0a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xm12 h0a slh0a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm13 sfh0a h0a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave keeper
xm14 sfh0a h0a vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm15 sfh0a ckb slh0a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm16 sfh0a ck slh0a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm17 h0a ckb msta vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ started one period ago
xm18 h0a ck msta vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm19 mbsta msta vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm20 mbsta msta vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm21 mfsta mbsta vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master keeper
xm22 mfsta mbsta vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm23 mfsta ck msta vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm24 mfsta ckb msta vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm25 mbsta ck slsta vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave, open while clk is high
xm26 mbsta ckb slsta vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm27 sta slsta vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xm28 sta slsta vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm29 sfsta sta vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave keeper
xm30 sfsta sta vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm31 sfsta ckb slsta vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm32 sfsta ck slsta vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm33 nsa sta vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm34 nsa sta vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm35 dna h0a e1a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ dn = !(h0 & (ns | below & h1))
xm36 e1a nsa vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xm37 e1a below e2a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xm38 e2a h1a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xm39 dna h0a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm40 e3a nsa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xm41 dna below e3a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xm42 dna h1a e3a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xm43 da dna vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm44 da dna vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm45 da ckb mh1a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ first regenerative flop
xm46 da ck mh1a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm47 mbh1a mh1a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm48 mbh1a mh1a vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm49 mfh1a mbh1a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master keeper
xm50 mfh1a mbh1a vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm51 mfh1a ck mh1a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm52 mfh1a ckb mh1a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm53 mbh1a ck slh1a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave, open while clk is high
xm54 mbh1a ckb slh1a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm55 h1a slh1a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xm56 h1a slh1a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm57 sfh1a h1a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave keeper
xm58 sfh1a h1a vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm59 sfh1a ckb slh1a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm60 sfh1a ck slh1a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm61 h1a ckb mh2a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ second regenerative flop
xm62 h1a ck mh2a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm63 mbh2a mh2a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm64 mbh2a mh2a vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm65 mfh2a mbh2a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master keeper
xm66 mfh2a mbh2a vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm67 mfh2a ck mh2a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm68 mfh2a ckb mh2a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm69 mbh2a ck slh2a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave, open while clk is high
xm70 mbh2a ckb slh2a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm71 h2a slh2a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xm72 h2a slh2a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm73 sfh2a h2a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave keeper
xm74 sfh2a h2a vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm75 sfh2a ckb slh2a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm76 sfh2a ck slh2a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm77 h2a ckb mh3a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ one period for the ripple to settle
xm78 h2a ck mh3a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm79 mbh3a mh3a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm80 mbh3a mh3a vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm81 mfh3a mbh3a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master keeper
xm82 mfh3a mbh3a vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm83 mfh3a ck mh3a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm84 mfh3a ckb mh3a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm85 mbh3a ck slh3a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave, open while clk is high
xm86 mbh3a ckb slh3a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm87 h3a slh3a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xm88 h3a slh3a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm89 sfh3a h3a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave keeper
xm90 sfh3a h3a vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm91 sfh3a ckb slh3a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm92 sfh3a ck slh3a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm93 ena h2a l1a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ clock-gate latch, open while clk is low, en = !h2
xm94 l1a ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm95 l2a h2a vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm96 ena ck l2a vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm97 gca ckb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ clk & !en, glitch-free since en moves while clk is low
xm98 gca ena vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xm99 pgca ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xm100 gca ena pgca vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58

* CKB DOMAIN
xm101 gb ck mh0b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ started
xm102 gb ckb mh0b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm103 mbh0b mh0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm104 mbh0b mh0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm105 mfh0b mbh0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master keeper
xm106 mfh0b mbh0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm107 mfh0b ckb mh0b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm108 mfh0b ck mh0b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm109 mbh0b ckb slh0b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave, open while clk is high
xm110 mbh0b ck slh0b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm111 h0b slh0b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xm112 h0b slh0b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm113 sfh0b h0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave keeper
xm114 sfh0b h0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm115 sfh0b ck slh0b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm116 sfh0b ckb slh0b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm117 h0b ck mstb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ started one period ago
xm118 h0b ckb mstb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm119 mbstb mstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm120 mbstb mstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm121 mfstb mbstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master keeper
xm122 mfstb mbstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm123 mfstb ckb mstb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm124 mfstb ck mstb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm125 mbstb ckb slstb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave, open while clk is high
xm126 mbstb ck slstb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm127 stb slstb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xm128 stb slstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm129 sfstb stb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave keeper
xm130 sfstb stb vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm131 sfstb ck slstb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm132 sfstb ckb slstb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm133 nsb stb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm134 nsb stb vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm135 dnb h0b e1b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ dn = !(h0 & (ns | below & h1))
xm136 e1b nsb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xm137 e1b below e2b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xm138 e2b h1b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xm139 dnb h0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm140 e3b nsb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xm141 dnb below e3b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xm142 dnb h1b e3b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xm143 db dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm144 db dnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm145 db ck mh1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ first regenerative flop
xm146 db ckb mh1b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm147 mbh1b mh1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm148 mbh1b mh1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm149 mfh1b mbh1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master keeper
xm150 mfh1b mbh1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm151 mfh1b ckb mh1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm152 mfh1b ck mh1b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm153 mbh1b ckb slh1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave, open while clk is high
xm154 mbh1b ck slh1b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm155 h1b slh1b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xm156 h1b slh1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm157 sfh1b h1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave keeper
xm158 sfh1b h1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm159 sfh1b ck slh1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm160 sfh1b ckb slh1b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm161 h1b ck mh2b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ second regenerative flop
xm162 h1b ckb mh2b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm163 mbh2b mh2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm164 mbh2b mh2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm165 mfh2b mbh2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master keeper
xm166 mfh2b mbh2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm167 mfh2b ckb mh2b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm168 mfh2b ck mh2b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm169 mbh2b ckb slh2b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave, open while clk is high
xm170 mbh2b ck slh2b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm171 h2b slh2b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xm172 h2b slh2b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm173 sfh2b h2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave keeper
xm174 sfh2b h2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm175 sfh2b ck slh2b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm176 sfh2b ckb slh2b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm177 h2b ck mh3b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ one period for the ripple to settle
xm178 h2b ckb mh3b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm179 mbh3b mh3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm180 mbh3b mh3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm181 mfh3b mbh3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ master keeper
xm182 mfh3b mbh3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm183 mfh3b ckb mh3b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm184 mfh3b ck mh3b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm185 mbh3b ckb slh3b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave, open while clk is high
xm186 mbh3b ck slh3b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm187 h3b slh3b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xm188 h3b slh3b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm189 sfh3b h3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ slave keeper
xm190 sfh3b h3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm191 sfh3b ck slh3b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm192 sfh3b ckb slh3b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm193 enb h2b l1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ clock-gate latch, open while clk is low, en = !h2
xm194 l1b ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm195 l2b h2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm196 enb ckb l2b vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm197 gcb ck vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ clk & !en, glitch-free since en moves while clk is low
xm198 gcb enb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xm199 pgcb ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xm200 gcb enb pgcb vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58

* COUNTER CLOCK
xm201 gclkn gca vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ only one domain is active
xm202 gclkn gcb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xm203 pgclk gca vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xm204 gclkn gcb pgclk vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xm205 gclk gclkn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm206 gclk gclkn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58

* CAPTURE
* A 0.35 ns pulse at the rising edge of end opens the latches one period after the last count.
xm207 end h3a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ end = !h3a & !h3b
xm208 end h3b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xm209 pend h3a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xm210 end h3b pend vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xm211 endn end vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm212 endn end vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm213 ed2 endn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm214 ed2 endn vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm215 ed3 ed2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm216 ed3 ed2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm217 ed4 ed3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm218 ed4 ed3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm219 ed5 ed4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm220 ed5 ed4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm221 ed6 ed5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm222 ed6 ed5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm223 ed7 ed6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm224 ed7 ed6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm225 ed8 ed7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pulse width
xm226 ed8 ed7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm227 capn end ncap vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18  $ capn = !(end & ed7), 0.35 ns
xm228 ncap ed7 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xm229 capn end vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xm230 capn ed7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xm231 cap capn vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xm232 cap capn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm233 q0 cap mw0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ latch, output inverted
xm234 q0 capn mw0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm235 c0 mw0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xm236 c0 mw0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm237 fw0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm238 fw0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm239 fw0 capn mw0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm240 fw0 cap mw0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm241 q1 cap mw1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm242 q1 capn mw1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm243 c1 mw1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xm244 c1 mw1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm245 fw1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm246 fw1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm247 fw1 capn mw1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm248 fw1 cap mw1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm249 q2 cap mw2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm250 q2 capn mw2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm251 c2 mw2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xm252 c2 mw2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm253 fw2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm254 fw2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm255 fw2 capn mw2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm256 fw2 cap mw2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm257 q3 cap mw3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm258 q3 capn mw3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm259 c3 mw3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xm260 c3 mw3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm261 fw3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm262 fw3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm263 fw3 capn mw3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm264 fw3 cap mw3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm265 q4 cap mw4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm266 q4 capn mw4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm267 c4 mw4 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xm268 c4 mw4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm269 fw4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm270 fw4 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm271 fw4 capn mw4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm272 fw4 cap mw4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm273 ga cap mw5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pol = !ga
xm274 ga capn mw5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm275 pol mw5 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xm276 pol mw5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm277 fw5 pol vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm278 fw5 pol vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
xm279 fw5 capn mw5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm280 fw5 cap mw5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* RESET
xdone ed8 vdd conv vss vss vdd vdd done sky130_fd_sc_hd__dfrtp_1  $ resets the start flop after the capture, cleared once conv falls

* WIRE LOAD ESTIMATE
cwire_gclk gclk vss 3f
cwire_end end vss 3f
cwire_cap cap vss 3f

.ends tdc_retime
