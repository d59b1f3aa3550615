* Divide-by-2 to divide-by-32 ripple

.subckt divider clk d2 d4 d8 d16 d32 vdd vss

* RIPPLE
x1 clk d2 vdd vss div2_tspc $ toggles at the oscillator rate, delay table tspc_x1
x2 d2 d4 vdd vss div2_tspc $ same cell, half the rate, ample margin
x3 d4 n8 vdd vss div2_tspc $ same cell, also loaded by xb8
x4 n8 d16 vdd vss div2_tspc $ same cell
x5 d16 n32 vdd vss div2_tspc $ same cell, also loaded by xb32

* OUTPUT BUFFERS
* The d8 and d32 outputs leave the block for the logic, so kit buffers keep that wire and its inputs off the ripple nodes.
xb8 n8 vss vss vdd vdd d8 sky130_fd_sc_hd__buf_2 $ 2 fF on n8, delay table buf_2 105 ps into 10 fF at tt
xb32 n32 vss vss vdd vdd d32 sky130_fd_sc_hd__buf_2 $ as xb8

.ends divider
