* TSPC divide-by-2

.subckt div2_tspc clk q vdd vss

* P-LATCH, TRANSPARENT WHILE CLK IS LOW
xp1 n1 s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-PMOS stack charges a in the low phase, 2.4 x xn1
xp2 a clk n1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xp1, clock side of the stack
xn1 a s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a falls after b is settled

* PRECHARGED STAGE, B = NOT A ON THE RISING EDGE
xp3 b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge of b within the low phase
xn2 b a n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ b discharge, start of the slower q-fall path
xn3 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xn2

* N-LATCH, S = NOT B WHILE CLK IS HIGH
xp4 s b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls s up once b falls, delay table tspc_x1 tphl 152 ps at ss
xn4 s clk n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock at the top, so s shares no charge with n3 in the low phase
xn5 n3 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xn4, delay table tspc_x1 tplh 81 ps at ss

* OUTPUT INVERTER
xp5 q s vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ keeps the next clock pin off s, 10 fF in 162 ps at ss
xn6 q s vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ ratio 2 to xp5 for equal edges

* WIRE-LOAD ESTIMATE
cwa a vss 0.5f $ wire-load estimate, 4 um local route
cwb b vss 0.5f $ wire-load estimate, 4 um local route
cws s vss 0.7f $ wire-load estimate, feedback to xp1 and xn1
cwq q vss 1.5f $ wire-load estimate, 12 um route to the next stage

.ends div2_tspc
