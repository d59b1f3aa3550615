.subckt tdc_counter gclk conv q0 q1 q2 q3 q4 vdd vss

* PRESET
* While conv is low every stage output q is held at 0, so the count !q starts at 31 and the first
* clock edge brings it to 0. Every clock is low then, so s2 is precharged and the pull-up is off.
xm1 rst conv vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ five preset gates
xm2 rst conv vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ 1.5 x the NMOS for even edges

* STAGE 0
* TSPC toggle: s1 = !q while the clock is low, s2 precharged, q = !s2 at the rising edge.
xm3 u0 q0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  $ input stage, 2 x 0.65 um for the stack
xm4 s1_0 gclk u0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  $ stacked, as the one above
xm5 s1_0 q0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ s1 falls while the clock is high too
xm6 s2_0 gclk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ precharge stage, 1.5 x minimum
xm7 s2_0 s1_0 v0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ evaluates within 80 ps at 1.76 GHz, ss
xm8 v0 gclk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ stacked, as the one above
xm9 q0 s2_0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ output stage into 12 fF
xm10 q0 gclk x0 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18  $ pull-down into 12 fF
xm11 x0 s2_0 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18  $ stacked, as the one above
xm12 q0 rst vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ preset, s2 is high since every clock is low

* STAGE 1
xm13 u1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  $ input stage, 2 x 0.65 um for the stack
xm14 s1_1 q0 u1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  $ stacked, as the one above
xm15 s1_1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ s1 falls while the clock is high too
xm16 s2_1 q0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ precharge stage, 1.5 x minimum
xm17 s2_1 s1_1 v1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ evaluates within 80 ps at 1.76 GHz, ss
xm18 v1 q0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ stacked, as the one above
xm19 q1 s2_1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ output stage into 12 fF
xm20 q1 q0 x1 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18  $ pull-down into 12 fF
xm21 x1 s2_1 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18  $ stacked, as the one above
xm22 q1 rst vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ preset, s2 is high since every clock is low

* STAGE 2
xm23 u2 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  $ input stage, 2 x 0.65 um for the stack
xm24 s1_2 q1 u2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  $ stacked, as the one above
xm25 s1_2 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ s1 falls while the clock is high too
xm26 s2_2 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ precharge stage, 1.5 x minimum
xm27 s2_2 s1_2 v2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ evaluates within 80 ps at 1.76 GHz, ss
xm28 v2 q1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ stacked, as the one above
xm29 q2 s2_2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ output stage into 12 fF
xm30 q2 q1 x2 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18  $ pull-down into 12 fF
xm31 x2 s2_2 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18  $ stacked, as the one above
xm32 q2 rst vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ preset, s2 is high since every clock is low

* STAGE 3
xm33 u3 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  $ input stage, 2 x 0.65 um for the stack
xm34 s1_3 q2 u3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  $ stacked, as the one above
xm35 s1_3 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ s1 falls while the clock is high too
xm36 s2_3 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ precharge stage, 1.5 x minimum
xm37 s2_3 s1_3 v3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ evaluates within 80 ps at 1.76 GHz, ss
xm38 v3 q2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ stacked, as the one above
xm39 q3 s2_3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ output stage into 12 fF
xm40 q3 q2 x3 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18  $ pull-down into 12 fF
xm41 x3 s2_3 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18  $ stacked, as the one above
xm42 q3 rst vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ preset, s2 is high since every clock is low

* STAGE 4
xm43 u4 q4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  $ input stage, 2 x 0.65 um for the stack
xm44 s1_4 q3 u4 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  $ stacked, as the one above
xm45 s1_4 q4 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ s1 falls while the clock is high too
xm46 s2_4 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ precharge stage, 1.5 x minimum
xm47 s2_4 s1_4 v4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ evaluates within 80 ps at 1.76 GHz, ss
xm48 v4 q3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ stacked, as the one above
xm49 q4 s2_4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ output stage into 12 fF
xm50 q4 q3 x4 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18  $ pull-down into 12 fF
xm51 x4 s2_4 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18  $ stacked, as the one above
xm52 q4 rst vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ preset, s2 is high since every clock is low

* WIRE LOAD ESTIMATE
cwire_q0 q0 vss 2f
cwire_q1 q1 vss 2f
cwire_q2 q2 vss 2f
cwire_q3 q3 vss 2f
cwire_q4 q4 vss 2f

.ends tdc_counter
