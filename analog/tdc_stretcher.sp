.subckt tdc_stretcher frac conv convb vbn vcap vt vdd vss

* DISCHARGE CURRENT I1, STEERED
* I1 is fingers of the I2 sink, so the ratio holds at every corner. 38 fingers give a stretch of 40
* as measured (step 15.8 ps at the typical corner). The switches sit below the cascodes. vcn sits
* high, so that while the switch is off the cap cascode stays on and y1 follows vcap up to vcn - Vt,
* where it ends at every trip whatever the fraction.
xm1 x vbn vss vss sky130_fd_pr__nfet_01v8 w=76 l=4 nf=38 as=11.6 ad=11.02 ps=91.6 pd=87.02  $ 38 x (w=2 l=4), about 215 uA
xm2 y1 gon x vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ switch, triode, 40 mV drop
xm3 y2 goff x vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ switch, copy of the one above
xm4 vcap vcn y1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58  $ cascode, Vov 0.2 V, flat down to vcap = 0.75 V
xm5 vdd vcn y2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58  $ dump cascode, copy

* SWITCH DRIVE
* An inverter and a pass gate of equal delay split frac into two phases.
xm6 fa frac vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ as wide as xm7, so fa falls early and rises late on the weak frac pulse of the splitter
xm7 fa frac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ phase inverter
xm8 fb vdd frac vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ pass gate, delay of the inverter
xm9 fb vss frac vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88  $ pass gate
xm10 gon fa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ driver, 6 fF
xm11 gon fa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ driver
xm12 goff fb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ driver, strong NMOS as the mirror of xm10 and xm11, so goff is low as long as gon is high
xm13 goff fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ driver

* RECHARGE CURRENT I2, STEERED
xm14 p2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ one finger of the I1 sink
xm28 p2 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ off dummy, so the I2 finger shares diffusion on both sides as the I1 fingers do
xm15 p2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ mirror diode, large for matching, Vov 0.25 V
xm16 xp p2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ I2 source, copy of the diode
xm17 zp vcp xp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ cascode, low Vt for headroom
xm18 vcap convb zp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ switch into C_s during a conversion
xm19 vss conv zp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ switch into the dump while idle

* CASCODE BIAS
xm20 vcn p2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 as=6.96 ad=4.64 ps=49.74 pd=33.16  $ four copies of the I2 source, 4 x I2
xm21 vcn vcn rcn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ diode, cascode at a tenth of its current
xr2 rcn vss vss sky130_fd_pr__res_high_po_0p35 l=40  $ 44 kOhm, 1 V under the diode keeps the I1 sink saturated
xm22 vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 as=1.16 ad=0.58 ps=9.16 pd=4.58  $ two fingers of the I1 sink, 2 x I2
xm23 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ diode, vcp about 0.47 V
xc2 vcn vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ 400 fF holds vcn against the switch edges
xc3 vcp vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 100 fF holds vcp

* RESET LEVEL AND THRESHOLD
* The comparator threshold vt is a diode, stiff against the kick of the comparator input. C_s is
* reset I2 x R above it, so the first R C_s / 38 of discharge (about 60 ps of frac) is not counted.
* That covers the start-up of the steered current and centres code 0 on the smallest fractions.
xm24 vt vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 as=3.48 ad=1.74 ps=25.16 pd=12.58  $ diode, vt = vdd - 0.7 V, 1.4 kOhm
xm25 vt vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58  $ half sink unit, 50 uA
xm26 vrst p2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ copy of the I2 source
xr1 vrst vt vss sky130_fd_pr__res_high_po_0p35 l=9.5  $ R = 10.4 kOhm, reset level 60 mV above vt
xm27 vcap conv vrst vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ reset switch, 1.5 kOhm
xc4 vt vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF holds vt within 1.5 mV of the kick from the comparator input

* STRETCH CAPACITOR
xc1 vcap vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ about 210 fF

.ends tdc_stretcher
