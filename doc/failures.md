# Design failures

Each entry is a first-cut attempt that missed, with its cause and the fix now in the design.

## Oscillator

- **Tank start from a large initial condition.** `.ic v(tp)=0.9 v(tn)=0.4` forced 250 mA through the
  2 ohm coil at the operating point, the released tank drove tp to -0.5 V and the time step collapsed.
  The benches now start the tank with tp 20 mV above tn (10 mA in the coil), which reaches full amplitude
  in about 4.3 ns.
- **Fine bank weights not binary.** Per-bit bias resistors, bit widths scaled by W and a series-MIM half
  unit gave weights of 0.6, 1.8, 3.9 ... 128.5 LSB and 1.1 LSB of DNL at mid-scale, because resistor end
  capacitance and switch perimeter do not scale. One unit branch is now repeated for every bit, with NMOS
  pull-ups in place of resistors and a single-ended unit as the half bit. The weights are binary to
  0.01 LSB.
- **Bank admittance read on one side.** The bank characterisation read only the current into tp, so a
  single-ended branch looked as large as a differential one. It now takes the differential admittance.
- **Slow coarse driver.** inv_2 on coarse bit 4 charged 1.8 pF of switch gates to only 1.2 V after 6 ns,
  and the band read 5 MHz off. Bits 3 and 4 now have inv_4 and inv_8 with wider pull-downs, and the osc
  bench waits longer after a change of those bits.
- **Range too narrow at the corners.** The first range, 1.439 to 1.753 GHz at tt, left 1.1 % at ss and
  1.3 % at ff. The coarse unit is 11 % larger and the fixed MIM 0.13 pF smaller, giving 1.425 to
  1.769 GHz at tt.
- **Measurement window past a code edge.** Three rising crossings could run past the next code change in
  the low bands. The bench now measures two periods from the first crossing of either sign and checks
  that the window closes before the edge.
- **Temperature drift of the long PMOS pair.** With the PMOS pair at L = 0.7 um the tank drifted -65 MHz
  from -40 to 125 C, twice the fine range, because the large gates change capacitance with threshold and
  amplitude. The pair is now at L = 0.35 um, the shortest length of the low-threshold device, with more
  fixed MIM. The drift is now -27 MHz and is still too large for the fine range (signoff/pending).

## Loop

- **Acquisition phase margin.** Kp = 2 LSB a code and Ki = Kp/16 with the two-cycle latency gave 31 to 39
  degrees of phase margin at 160 to 200 kHz a fine LSB. The acquisition gear now uses Kp = 1 LSB a code
  and Ki = Kp/32, for 56 to 58 degrees and a closed-loop bandwidth of 2.0 to 2.7 MHz.
- **Tank start through the coil's DC path.** A `.ic` across the coil put 0.4 V on its 2 ohm path, so the
  operating point carried 0.2 A and the first 24 ns took 470 s of CPU time. The loop bench now starts the tank
  with a 200 ps, 1 mA current pulse across it after the operating point, which takes 15 s.
- **Divider delay through a buffer.** Summing the divider delay stage by stage from the ports went through
  the buffered d8 output, which is not the clock of d16. The fit now steps from d4 to d16.
- **Co-simulation time reversal.** The Icarus interface reports a time reversal when ngspice rejects a
  step that the logic had already run (up to 1.2 ps seen). The bench first failed every such run. It now
  accepts reversals up to one maximum time step and fails on anything larger.
