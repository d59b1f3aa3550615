# Design failures

Each entry is a first-cut attempt that missed, with its cause and the fix now in the design.

## Oscillator

- **Tank start from a large initial condition.** `.ic v(tp)=0.9 v(tn)=0.4` forced 250 mA through the
  2 ohm coil at the operating point, the released tank drove tp to -0.5 V and the time step collapsed.
  The benches now start the tank with tp 20 mV above tn (10 mA in the coil), which reaches full amplitude
  in about 4.3 ns.
- **Fine bank weights not binary.** Per-bit bias resistors, bit widths scaled by W and a series-MIM half
  unit gave weights of 0.6, 1.8, 3.9 ... 128.5 LSB and 1.1 LSB of DNL at mid-scale, because resistor end
  capacitance and switch perimeter do not scale. One unit branch is now repeated for every bit, with a
  single-ended unit as the half bit. The weights are binary to 0.01 LSB.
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
- **Bank inner nodes held by NMOS pull-ups.** The off-state nodes between the MIMs and the switches were
  held only by NMOS pull-ups, which conduct at the bottom of the swing, so they charged for microseconds
  and the frequency crept 1.7 MHz in 200 ns at ss. Each coarse node now returns to its own tank node
  through a 4 kOhm resistor and a bias switch that opens when the bit is on (1 ns), and each fine node
  goes through 295 kOhm to a bias inverter driven from the switch gate (1.8 ns). The frequency moves 0.05
  to 0.10 LSB from 20 to 400 ns after a code change.
- **Resistor wrappers drop m.** ngspice ignores m on the kit's fixed-width resistor wrappers, so bit 4
  got one unit resistor and the fine MSB latched on. The generic res_high_po and res_xhigh_po models
  take m.
- **Fine bias from the pull-up gate.** A resistor from the pull-up gate into a node held low pulled the
  gate under its driver's threshold at the operating point and latched the bit on. Each bit has its own
  bias inverter.
- **Spurious initial solution.** A floating node behind a short res_xhigh_po, whose voltage coefficient
  turns negative at large voltages, sat at 139 V in the initial solution. The coarse bias uses the
  linear res_high_po with the switch on the node side.
- **Settle bench read the core's start-up as bank drift.** A single oscillator gave 1.03 LSB at tt from
  the core's own start-up drift. The bench runs three identical oscillators and takes each drift against
  the one whose code does not change.
- **Osc sweep read high after a coarse turn-on.** The turning-on switch gate and the amplitude recovery
  kept the sweep 0.6 to 0.8 MHz high. The sweep runs in two passes with longer waits, and a held run gives
  the fine gain and band steps.
- **Buffer bench on a damped oscillator.** The first cml2cmos bench ran the whole PLL with a resistor
  across the tank to bring the core's swing down to 0.25 V per side. It needed a band search for 1.6 GHz
  and a search on the resistor, each run took 40 to 100 CPU s, and near the oscillation threshold the
  swing fell from 0.155 V at 200 ohm to 0.038 V at 150 ohm, so the search on the resistor did not
  settle. At resonance the tank is a resistance, so the bench now drives each side with a 1.6 GHz sine
  behind 100 ohm, and one or two runs take 40 to 50 CPU s.
- **Buffer polarity.** The buffer bench first took ck as the inverse of coil_p and read a delay of
  490 ps, half a period too long. ck and clk_out follow coil_p through three inversions of the other
  side, and the delay is 177 ps at tt.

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
- **Count window on the aligned cycle.** The ten-cycle run counted oscillator edges from the first
  reference edge, but the bench delays the alignment edge to start the run in lock with a preset error,
  so the first counted cycle was stretched and its count was off by one (count_error 1). The window now
  starts at the alignment edge and the run lasts two reference cycles longer. The count error is 0 at tt.
- **trtol of the co-simulated runs.** ngspice lowers trtol from 7 to 1 in any deck with XSPICE devices, while
  the fits ran at 7, so the ten-cycle run's tank ran about 0.47 MHz fast of its fitted preset. The
  co-simulated decks now set `xtrtol=7`.
- **Deck read in lower case.** ngspice lower-cases the quoted d_cosim path, so a run folder with capital
  letters left the logic unloaded while the analog run went on. The logic is loaded by a relative path and
  "unable to open" in the log fails the run.
- **Early gear shift.** A shift at the first zero crossing (ACQUIRE_CYCLES at 12 or less) left a residual
  frequency error that the tracking gear did not pull in, and no cycle was held. ACQUIRE_CYCLES stays 32.
- **25 ps time step in the TDC.** One of 14 codes changed and the fitted step moved from 15.88 to 15.48 ps,
  for 22 % less CPU time. Every run keeps 12.5 ps.
- **Integral left behind by a phase step (lock_corners at ff).** The acquisition gear's integral took
  every error of the 4.5-code start, all of one sign, and was left 1.8 LSB low. Inside the code next to
  the target boundary the detector gives only a half-code error, so the integral came back at 1/32 LSB a
  cycle while the phase slid into the code below, and only 12 cycles were held at ff. The loop model on
  the loop bench's own fits showed the same run (agreement 8 %), and starts of -4 to +4.5 codes at the
  three corners' fits were swept with it, with cold lock and relock from the model bench's parameters:
  - A half-code error taking four times the linear integral step in the acquisition gear left the ff
    start at 20 held cycles, and relock reached 3.4 to 4.1 us.
  - Halving the acquisition gear's integral gain held every start but cold lock took 15.7 us at ss.
  - Limiting the integral's error to 2 codes held every start, but it also slowed the pull-in of a
    frequency error, and cold lock took 19.8 us at ss.
  - The integral now takes only a half-code error while the error falls in the acquisition gear, because
    the phase is then coming back on the proportional path, and a half-code error there takes three
    linear integral steps. Every start holds 36 cycles or more in the model, cold lock is 12.6 to
    13.4 us and relock 1.9 to 2.0 us.
- **Model comparison fitted to its own run.** The loop bench gave the model the floor quantiser that
  best fitted the settling run's own conversions, so the model's decisions were partly fitted to the run
  they were compared with, and no such quantiser placed every conversion (margins of -0.44, -2.49 and
  -0.86 ps at tt, ss and ff). The bench now runs a TDC transfer run of its own on the settling run's TDC
  deck, which places the target boundary and its two neighbours by bisection on the reference edge (a
  warm-up and ten conversions in one transient, 227 to 325 CPU s), and the model takes its step, offset
  and carries from it. The settling run's conversions are only compared, and each response is taken about
  its own settled phase. The warm-up stays, because at ff the first conversion after the start gave code
  10 where the same delay later gave 11.
  - Eleven conversions brought every bracket to 3.4 ps or less but took 328 CPU s at ff on a loaded
    machine, so ten are kept, with brackets of 5.9 ps or less. Ten still took 325 CPU s at ff, over the
    five minutes, and nine would leave tt at 16.1 %.
  - The comparison moves with the quantiser more than its brackets suggest. With the boundaries from the
    first 8 to 11 conversions of the same transfer runs, agree_pct ranged from 6.9 to 16.1 % at tt, 4.3
    to 10.6 % at ss and 3.4 to 12.3 % at ff. At ss the eleventh conversion moved the target boundary by
    0.9 ps, and the largest difference moved from the acquisition to the tracking gear's limit cycle at
    the end of the run, from 4.3 to 10.6 %.

## TDC

- **Kit flip-flops throughout.** With kit dfxtp and dfrtp cells the TDC had about 730 devices and took
  2.6 CPU s for each simulated ns, about 50 s a conversion. The flops are now our own static
  transmission-gate flops on the complementary ck and ckb, with static latches for the capture, at about
  1.4 CPU s a ns.
- **Steering switches above the cascode.** A switch in triode between the cascode drain and C_s let the
  discharge current fall by 6 % over a long pulse. The switches now sit below the cascodes.
- **Cascode source pulled up while off.** Pulling the cascode source to vdd dumped 20 fC into the sink at
  each turn-on, and pulling it to the reset level made the cascode conduct backwards into C_s. The node is
  now left floating with the cascode gate at 1.7 V, so it ends at the same level at every trip.
- **Threshold from a resistor on a high-impedance node.** The comparator's input pair and the reset charge
  kicked it by 7 to 37 mV for 2 ns after each pulse. The threshold is now a diode node with 1 pF, and the
  reset level is offset above it.
- **Shared vbn.** The switching comparator kicked vbn by 3 mV for several ns and moved every mirrored
  current. The comparator now takes vbn through its own RC filter.
- **Slow frac gate.** A NOR3 with a three-high PMOS stack rose in 100 ps and swallowed pulses below about
  100 ps, so codes 0 to 6 read 0. A NAND4 with a strong inverter now forms the pulse.
- **Stack order.** Grants at different stack positions made the polarity-1 pulse 10 to 40 ps shorter than
  the polarity-0 pulse. Every gate where the two polarities meet now has two stacks of opposite order.
- **Kit start flop.** A dfrtp start flop rose 40 ps later than the stop flops. Start and stop now use the
  same flop.
- **Retime start race.** The first-edge flag and the first count flop sampled the grant at the same edge
  through different delays, and at ss the conversion never ended. One flop now takes the grant first and
  the count is forced one edge later.
- **Slow comparator at small overdrive.** Small dips made the comparator trip after the second sampling
  edge, and the code jumped from 0 to 7 over 50 ps. The forced edge one period later gives the comparator
  two periods to respond.
- **TSPC flops in the retime.** Their outputs glitched low for 25 ps at each rising edge. The retime uses
  static flops.
- **Counter preset in series.** A series preset PMOS halved the TSPC pull-up, the ripple took 1 ns and the
  capture read 16 for 0. The preset is now a single NMOS.
- **Capture against reset.** The counter preset raced the capture pulse. The reset now starts at the end
  of a 0.35 ns capture pulse.
- **Bench start state.** An initial condition on the flop outputs alone let the slave latches flip back at
  ss. The bench sets the slave nodes too.
- **Retime start from the grant.** h0 took the arbiter's grant at the first oscillator edge after the
  stop edge, so the grant's path through the arbiter stood in front of the first retime flop. h0 now
  takes its own stop flop, which is ahead of that edge by 0.15 ns or more at ss and 1.76 GHz, and the
  grant of the other side only has to stop the losing domain half a period later.
- **Short-pulse region.** The first cut reset C_s 33 mV above the threshold, which left only the first
  35 ps of frac uncounted. The reset level is now 60 mV above the threshold (10.4 kOhm), so that the
  uncounted part (about 60 ps) covers the start-up of the steered current and centres code 0 on the
  smallest fractions. The frac NOR pull-up is twice as wide for a 60 ps rise, and the comparator runs at
  120 uA for a 0.37 ns delay on the recovery ramp. The tdc bench gives a step of 15.88 ps and a carry
  error of 0.61 LSB at tt, and steps of 16.75 and 16.67 ps at ss and ff.
- **Interp bench, second conversion too soon.** With 4 ns of idle after the first conversion, C_s began
  the second one 12 mV below its reset level, because it returns there through the 10.4 kOhm reset
  resistor with a time constant of about 5 ns. That is 0.5 ns of recovery, 6 % of the stretch. The
  second conversion now starts 20 ns after the first has ended, and the bench stops when the two start
  levels differ by more than 1 mV (0.35 mV at tt).
- **Interp bench, short fraction.** A 108 ps frac took C_s only 10 mV under the threshold for 1 ns and
  the comparator did not trip, as in the TDC's short-pulse region. The bench's pulses are about 165 and
  370 ps, the frac of fractions of 100 and 300 ps.
- **Interp bench time step.** A 12.5 ps step read the stretch 0.9 % low against 5, 2.5 and 1 ps, which
  agree within 0.02 %. The bench runs at 5 ps, for about 12 CPU s a corner.
- **Short fractions lost when slow and cold.** At ss, 1.71 V and -40 C with high passives (a crossing
  outside the signed-off corners), the tdc bench read code 0 for fractions of 38 and 73 ps and code 10
  for 108 ps, so codes 1 to 9 never appear and the carry point at 7.5 reads 7.5 LSB off the fit. The
  step (16.64 ps) and the fit over codes 1 to 30 (0.68 LSB) hide it. The interp bench's short conversion
  took C_s only 7 mV under the threshold there, for less than a nanosecond, and the comparator did not
  trip. On that 150 ps frac pulse gon rises about 100 ps after frac and goff falls only to 0.66 V, so
  little of the pulse steers I1, and the 60 mV reset offset and the slower comparator take the rest.
  A frac of the same width with 20 ps edges through 200 Ohm does trip it (step 15.33 ps), but a
  splitter with twice the NAND4 and output inverter still gave 7.51 LSB at the carry points and took
  the conversion to 18.25 ns, so the fix belongs in the block's switch drive or its reset offset. The
  span ramp would then see code 0 and codes 10 to 22 only, about 60 % of the span against the 80 % that
  calibration needs (read from the bench, not run in the loop). This is not mended yet and stands in
  the open items.
- **C_s reset switch nearly off when slow and cold.** At ss, 1.71 V and -40 C with low passives, the
  interp bench's first conversion left C_s about 30 mV above its reset level (I2 keeps charging it from
  the trip until s falls), and the reset switch brought it down by only about 11 mV in the 30 ns before
  the second conversion, which started 20.3 mV from the first (against 1 mV). The switch is a PMOS with
  its gate at ground and its source near 0.96 V, which is barely above its threshold on slow devices at
  -40 C. The tdc bench starts every conversion from idle and does not see it, but back-to-back conversions
  will start from a level that the previous one set. This is not mended yet and stands in the open items.
- **Interp bench, idle still too short at the crossings.** With fast devices and high passives at 1.71 V
  and 125 C, C_s began the second conversion 1.6 mV from the first after 20 ns of idle, because the
  reset resistor and C_s settle with a time constant of about 7 ns there. The second conversion now
  waits 30 ns, which leaves 0.63 mV there and moves the step at tt, ss and ff by 0.03 to 0.08 ps
  (15.81, 15.25 and 15.77 ps, extracted).
- **Metastability bench, predicted edge.** The first search put the k to k + 1 edge where the trip,
  delayed to the first regenerative flop's input, met the next ck rise. That flop's input must settle
  60 to 170 ps of trip ahead of the edge at tt, so the edge lay outside the 115 ps grid around the
  prediction. The bench now bisects on the grid between a conversion that reads k and one that reads
  k + 1.
- **Metastability bench, grid scan.** Scanning the whole 1000-slot grid after every fill conversion in
  ngspice's control language cost about 8 CPU s a conversion, and the bench took 510 CPU s at tt. The
  bisection's two ends and each fill conversion now move the first k + 1 and the last k directly.
- **Metastability bench, short fraction at ss.** With the first conversion 32 ps before the clock edge,
  the trip at ss moved only 3.7 times the fraction over the next 15.6 ps and 27 times near 55 ps, so a
  grid laid out with the mean stretch stepped the trip by up to 6.6 ps. The first conversion now sits
  80 ps before the edge, where the stretch reads 40.3 at ss and 42.6 at ff. The longer conversions cost
  412 and 623 CPU s at ss and ff, against the 5 minutes planned for the bench.
- **Switch drive when slow and cold, sizes tried.** On the 150 ps frac at ss, 1.71 V and -40 C, fb
  rose only to about 1.0 V, because the pass gate's NMOS stops a threshold below vdd and its 0.65 um
  PMOS is too weak for so short a pulse. The goff PMOS then stayed on and goff fell only to 0.66 V. We
  changed device sizes in the extracted netlist of the drawn block and ran the interp bench at that
  crossing. A 1.3 um pass-gate PMOS with a 0.5 um goff PMOS took goff below 0.1 V, but C_s went only 8
  to 12 mV under the threshold and the comparator did not trip. A 4 um gon PMOS (two fingers) gave
  20 mV and a step of 15.11 ps, all three changes together gave 30.6 mV, and doubling the gon NMOS as
  well slowed fa and gave 16 to 22 mV. We drew all three with the low-Vt reset switch below. DRC and LVS
  passed and both planted faults were caught. The tdc bench at that crossing read the carry points
  1.61 LSB off the fit (7.51 before) with a step of 16.42 ps, but the worst conversion took 18.88 ns
  against 18 (17.0 before). At ff the interp bench's short conversion ended 7.07 ns after frac, past the
  end of its 7 ns conversion (6.29 ns with the 2 um gon PMOS), so the signoff of the block failed. The
  stronger drive shrinks the dead zone at every corner, and the codes of the largest fractions and the
  conversion time grow with it. It was not kept. A mend must shrink the dead zone only at the slow and
  cold end, or the conversion needs room for the extra codes.
- **C_s reset switch, attempts.** With the interp bench at ss, 1.71 V, -40 C and low passives on the
  extracted netlist, a standard PMOS 8 um wide left the second conversion 10.8 mV from the first, and
  the standard PMOS with a 2 um NMOS beside it (gate on convb) left 14.7 mV, because the NMOS source
  near 0.96 V leaves it only 0.75 V of gate drive. A low-Vt PMOS (w=2, l=0.35) left 0.11 mV. Drawn, it
  passed DRC and LVS and gave 0.01 mV and a step of 15.95 ps in the crossing run, with steps of 14.90
  to 17.04 ps at the three fast crossings. Its larger channel charge raises C_s at the end of the reset,
  though. At the signed-off ss corner (1.71 V, 125 C) the short conversion then took C_s 15.5 mV under
  the threshold against 20.4 mV with the standard switch, and in the signoff run of the block it did not
  trip. A low-Vt PMOS with a 2 um NMOS beside it, whose charge cancels that of the PMOS, left 0.10 mV at
  the crossing and 19.3 mV under the threshold at ss. That was run on the extracted netlist with the
  NMOS added. Drawn, with the NMOS in the NMOS row beside the vt sink, it passed DRC and LVS and both
  planted faults were caught, and tt gave a step of 15.82 ps with the second conversion 0.34 mV from the
  first. At ss, though, conv rose 111 ps after frac, because the NMOS gate loads convb, and the bench
  stopped on the order of its edges, and at ff the long conversion's below fell after the conversion
  had ended. A 0.65 um NMOS met tt and ff (steps of 15.82 and 15.78 ps, second conversion within
  0.35 mV), but at ss conv still rose 43 ps later than without it, 104 ps after frac, because the
  splitter's inv_1 drives convb and the NMOS gate and its wire add to that load. Neither was kept. A
  stronger convb driver in the splitter, or a local inverter of conv for the NMOS gate, is the next
  step. Either way, the short conversion at ss has only about 20 mV of margin.
- **Conversion memory back to back.** We wrote a scratch deck from the tdc bench that runs a warm-up
  conversion and then converts back to back at the 20 ns reference period, and ran it on the extracted
  netlist of the drawn block. At tt a 155 ps fraction read 12 after a 301 ps conversion and 13 after a
  31 ps one, and C_s started 62.1 mV above vt after the long conversion against 54.8 mV otherwise. The
  longest conversion lets conv fall 18.2 ns after the reference edge, which leaves 1.8 ns for the
  reset, and C_s settled through the 10.4 kOhm resistor with a time constant of about 1.7 ns. The
  reset node itself stood 5 mV high, because the charge of C_s had gone into it. Two smaller causes
  sit beside it. The comparator's bias filter (22 kOhm and 200 fF, 4.4 ns) stood 12 mV low after a
  long conversion, from the kick of o2 through the second-stage sink, and slowed the next trip. y1,
  the source of the cap cascode, started up to 25 mV lower after a long conversion. vcn moved by less
  than 1 mV and is not a cause. We then took the reset level from four I2 copies through a quarter of
  the resistance. Drawn (DRC and LVS clean), the sweep bench (tdc_sweep) found no missing code at tt, ss
  and ff (codes 4 to 22, 7 to 23 and 3 to 22) and a memory of 0.025, 0.223 and 0.045 LSB, where the
  block before gave 0.046, 0.010 and 0.256. At ss the C_s residue had offset the other two causes, so
  the memory there rose once the residue was gone. y1 and the comparator filter are left, and each
  needs a level that does not depend on the time since the last trip. The interp bench gives steps of
  15.45, 14.91 and 15.62 ps at tt, ss and ff, and at ss, 1.71 V and -40 C with low passives its second
  conversion now starts 12.2 mV from the first, against 20.3 mV before. The first conversion from idle
  still reads 9 against 13 at tt in the scratch deck, because its frac starts 50 ps later, which comes
  from the splitter and not from the stretcher. The quartered resistor is not in the signed-off block.
  It raised the memory at ss from 0.010 to 0.223 LSB, left the full half period's capture at ss at
  18.26 ns, did not touch the dead zone at cold, and there was no time to rerun the loop and model
  benches on it at every corner, where cold lock at tt stands at 14.78 us against 15.
- **Comparator bias filter cut to 1.1 ns, not kept.** With the filter resistor at a fifth (5.3 kOhm),
  the scratch deck on the extracted netlist moved the 155 ps fraction's trip by 0.07 periods at tt and
  0.19 periods at ss between a long and a short conversion ahead of it. The kick of o2 then reaches
  vbn, and the sweep bench on the drawn block gave memories of 0.234, 0.065 and 0.284 LSB at tt, ss
  and ff, against 0.025 at tt with the 22 kOhm filter kept. It was taken out.
- **y1 held while idle, not kept.** A minimum low-Vt PMOS tied y1 to the reset level while conv was
  low, so that y1 started every conversion at one level. After the longest conversion it pulled the
  reset node down by 50 mV when conv fell, and C_s started 7.7 mV low at ss, so a 155 ps fraction read
  14 after a 301 ps conversion and 13 otherwise. The sweep bench (tdc_sweep) on the drawn block gave a
  memory of 0.17 LSB at tt and 0.46 LSB at ss with it. It was taken out.
- **Conversion memory when slow and cold.** At ss, 1.71 V and -40 C with high passives the same deck
  on the new block still gave C_s 24 to 56 mV above vt at the start of a conversion, against a reset
  level of 39 mV, and fractions of 16 and 31 ps read 0 with C_s 14 mV under vt. The standard reset
  PMOS, its source near 0.95 V, is nearly off there. A low-Vt PMOS (w=2, l=0.35) with the quartered
  resistor, tried in the extracted netlist, left 10 mV after the longest conversion at that crossing,
  and drawn it stopped the interp bench at the signed-off ss corner, whose short conversion did not
  trip, as in the earlier attempt. A 4 um low-Vt PMOS left 9 mV. The reset has to start at the trip,
  as the architecture's timing table has it, rather than when conv falls, because the longest
  conversion leaves under 2 ns before the next reference edge.
- **A bias of its own for the TDC.** We drew up a Vgs-over-R reference (a low-Vt NMOS in strong
  inversion whose Vgs falls with temperature about as fast as the poly resistor does), and ran its
  operating point at -40, 27 and 125 C with high and low resistors. Its output moved from 83.9 to
  118.7 uA at ss, 77.6 to 114.5 uA at ff and 95 to 99 uA at tt, within 17 and 19 % of the middle,
  where the main beta multiplier moves from 61.5 to 178 uA at ss. Feeding the whole of tdc_interp from
  it, on the extracted netlist, took the dips of the smallest fractions at the signed-off ss corner
  down with the current (with the low-Vt reset switch as well, a 31 ps fraction read 0 at 100 uA). With
  125 uA at tt, ss read 6 and 7 for fractions of 16 to 31 ps, but at ss and -40 C those fractions still read
  0, and C_s started 27 to 79 mV above vt. In a step test of the comparator alone (schematic, 39 mV
  under vt), twice the comparator current took the delay of below from 0.69 to 0.62 ns at ss. The
  current is not what limits the comparator, so the block was not kept.
- **Comparator on small dips.** C_s rests 47 to 60 mV above vt between conversions, so the first stage
  sits saturated with o1 at 1.44 V at ss. On a dip o1 has to slew 0.7 V before xm6 conducts, which
  takes 0.3 ns, and o2 another 0.3 ns. In the extracted TDC at ss below rose 1.1 ns after C_s crossed
  vt on a 31 ps fraction, past the two periods that the retime allows, and the conversion ended with
  0. A resistor from o1 to o1n kept o1 lower but left the second stage without the gain to switch. A
  second stage that takes o1 against o1n, with diode loads on both sides of the first stage, cut the
  delay on the dip to 0.46 ns at ss but lengthened the trip on the recovery ramp from 0.59 to 0.71 ns,
  and to 0.90 ns at -40 C (schematic step tests), which the conversion time can't spare. Neither was
  kept.

- **Back-to-back benches, stop and resume.** The trip sweep's search places each reference edge from
  the word before it. A pulse source's delay altered between a stop and a resume of one ngspice
  transient did not move the edges cleanly, and the resumed run lost convergence. Each conversion of the search now
  runs with a warm-up conversion of its own one reference period ahead, at the same fraction.
- **Sweep bench's stop read as a failure.** The loop bench's deck runner takes any interrupted
  simulation as a failed run, so the first tdc_sweep run at tt failed although its data were whole. The
  sweep bench now accepts the one stop after the last capture and nothing else.
- **Sweep step against the code.** A 7.5 ps plan gave neighbouring fractions up to 7.86 ps apart at the
  pins at tt, against half of a 16.34 ps code, so a corner with a code under 15.7 ps would have been
  refused. The sweep now plans 7 ps steps and refuses any gap over half its own fitted code.
- **Last word inside the capture pulse.** The tdc bench's measurement first asked for 0.3 ns after the
  rise of the capture pulse before it read the last word, but at ff the run stops on done 0.24 ns after
  that rise, when the 0.17 ns pulse has already closed. It now asks for the fall of the pulse.
- **Warm-up from an unset start.** Without the idle-start initial conditions a run without KLU made a
  warm-up conversion whose comparator never tripped. The benches keep the initial conditions, and the
  warm-up is left out of every figure.

## Phase noise

- **Bias noise through the tail filter.** The bias block's noise is mirrored about 40 times into the 4 mA
  tail, and the tail gate filter had its pole at 0.7 MHz. The tail node's large ISF mean (about
  -7.5 MHz/mA) turned it into FM, and the pn bench gave -108.6 dBc/Hz at tt and -105.8 at ff against the
  specification's -110.
- **Negative channel noise in the kit model.** At ff (-40 C) the kit's nfet_01v8 gives the fully-on coarse
  switches a negative channel noise, which ngspice prints as nan. Such a device now keeps the sum of its
  other generators, each is listed, and the bench fails unless that group is 20 dB under the total.
- **Kicks too slow to settle one by one.** The phase needs 5 to 8 ns to settle after a kick, so 20 settled
  kicks would cost about 150 ns of simulation. A level plus two exponentials is fitted between kicks 3 to
  4 periods apart, and agrees with kicks 12 periods apart within 1 %.
- **Filter resistor noise invisible to .noise.** ngspice models the body of res_xhigh_po as a behavioural
  resistor with no thermal noise, so the tail filter's own noise (about -113.6 dBc/Hz at tt) was missing.
  The 300 kOhm filter resistor is res_high_po, whose noise is modelled, with 7.3 pF for a pole near 50 kHz.
- **Bypass switch alone could not pull the tail gate down.** The filter capacitor holds the gate at vdd at
  power-up, the NMOS bypass had about 0.2 V of drive, and the 13 pC it dumped into vbp collapsed the beta
  multiplier. A replica of the bias diode now precharges the gate for 0.25 us while the bias starts
  unloaded, and only then does the bypass tie the gate to vbp until about 0.6 us.
- **Replica starved by its enable switch at ss.** A series enable switch with 0.85 V of drive left the
  replica 66 mV off. The switch sits in the common source of the sink mirror and the replica lands
  within 1 mV.

## Controller and model

- **Loop path too deep for one reference cycle.** Multiplying the error by the gain scale with ripple sums
  gave a 54 ns path, still -4.2 ns after resizing at ss. The gain-scaled phase base is now kept in
  registers and each gear ends in carry-save sums and one fast adder (+0.04 ns before wiring at ss).
- **Shared gear shifters.** Yosys's share pass put the late gear select in front of the sums. Shifts are
  built from fixed stages and each alternative sum is its own net.
- **Loop started on the reset band.** ACQUIRE loaded the start words on the same edge that calibration
  wrote them, so the loop started on band 16 and never locked. A one-cycle store step comes before
  ACQUIRE.
- **Drift meter centre read live.** The shared drift meter took its expected advance from a live input,
  which the multiplexer changed mid-run. The meter latches the centre and the cycle count at its start.
- **Reset never seen by the Verilated flops.** With rst_n low from the first evaluation the edge-triggered
  reset was missed, and 6 of 32 cold-lock runs stayed in RESET. The model asserts reset with a falling
  edge after a first evaluation, and writes wait four edges after release.
- **Top code often unseen.** The span check accepted only the largest code plus one, but the top code
  covers a fraction of a step and often goes unseen in the ramp. A failed ramp runs once more and merges
  its codes before FAIL.
- **Band frequencies read too soon after a coarse change.** The model bench's band table read 3 ns after
  each change, up to 40 LSB off after the top bit. The table visits the bands in Gray-code order and waits
  by the bit that changed, and agrees with 20 ns holds within 0.55 LSB.
- **Stop level above the crossing at ff.** A fixed 0.9 V stop on the TDC's done lay below vdd/2 at 1.89 V.
  The stop is now 0.7 vdd.
- **Hop transient with a band-step error.** A hop moved the banks on one edge, so a 3 LSB error in the
  step became a frequency step that the two cycles of loop latency turned into 20 to 37 ps of phase error
  while lock stayed high. The hop is now spread over 512 cycles by a sigma-delta with a ramped input, and
  the phase stays within 10.6 ps at every corner in the model.
- **Short spreads.** Spreads of 64 and 128 cycles left too much lag behind the frequency ramp (up to
  20.6 ps at ss with -3 LSB), and 256 cycles failed at 5 LSB. 512 cycles hold 3 and 5 LSB over eight seeds.
- **Coarse dither held for two edges.** Holding each band for two edges doubled the dither left in the
  phase, and a 3 LSB error passed one TDC step in 2 of 8 seeds at ss. The band is chosen afresh at every
  edge.
- **Phase kick of a band change.** A transistor run of the band change that the hop makes (band 12 at
  fine 128 to band 11 at fine 214 and back, against copies held at each code) gave -8.5 ps going down and
  +25.5 ps going up at tt, beyond one TDC step. Coarse bit 2's inv_2 drove four units of switch gate and
  switched 0.5 to 1 ns after bits 0 and 1. Both drivers of a bit now scale with its weight, and the kick
  is +4.3 and +3.7 ps at tt, +2.5 and +2.1 at ss and +7.6 and +4.9 at ff. The rest is an amplitude dip of
  about 5 ns after every coarse change, of one sign in both directions. Removing the on-state pull-downs
  made it worse (+10 ps), and it stays open.
- **Phase kick in the loop model, not landed.** A version of the model bench that measures the kick of a
  coarse change each way (changes 20 ns apart, against copies held at each word, between the band nearest
  1.6 GHz and the neighbour whose change moves the higher coarse bit), with a model that steps the phase
  by it at every coarse change, read +3.88 and +2.53 ps (down and up in code) at tt, +11.28 and -0.37 ps
  at ss (bands 3 and 4, bits 0 to 2 move) and +3.27 and +0.65 ps at ff (schematic, signoff sim of that
  model bench at each corner). The drift case's largest phase error grew from 8.7 to 10.3 ps at tt and
  from 8.8 to 10.0 ps at ff, and every drift row held there. At ss the case with band steps 3 LSB too
  small reached 17.00 ps against a 16.94 ps TDC step with lock held, and seeds 2 to 5 gave 11.8 to
  19.2 ps over the three cases. That model would miss the drift row at ss, so it was not merged, and the
  model still takes every coarse change as a clean bank delay. A first run with the band below at ss
  (band 3 to 2, bit 0 only) kicked only +1.52 and +0.19 ps, which is not the change that the ss ramp
  makes, and changes 14 ns apart kicked 0.3 to 1.5 ps more than changes 20 ns apart at tt, because the
  banks still settle from the change before.
- **In-lock bandwidth at a fixed modulation.** 0.8 ps was about 0.7 of the loop's own rms phase error,
  so the sign detector's gain was partly set by the modulation and the figure read 3.2 to 3.8 MHz. The
  modulation is now a quarter of the rms error, read first in the same run, with 800 us windows against
  the loop's dither, and the loop reads 3.7 to 4.0 MHz in lock. The same sweep at one TDC step reads
  495 to 526 kHz and is printed beside it.
- **Narrow tracking gains lose the drift ramp.** KI_TRACK 1 and KP_TRACK 7 put the in-lock loop at
  876 kHz at tt, but their integral step falls far short of the ramp and lock fell for 4817 cycles of it.
  The gains stay, and the 500 kHz waits for a slow third integrator that follows the ramp.
- **Model TDC from six idle conversions.** The model bench fitted a floor quantiser to six conversions
  from an idle start, accepted any residual and gave the model an ideal counter, so missing codes and a
  bent transfer never reached the model (12.24 ps with a 2.96 LSB residual at ss and -40 C while codes 1
  to 9 were missing). The bench now converts back to back through cml2cmos after a warm-up, in two
  sweeps of 40 conversions over a whole oscillator period, and the model takes the measured boundaries of
  each polarity, a missing code as a zero-width code. A conversion more than 0.5 LSB off the line through
  the codes present, other than through a missing code, fails the bench. Signoff sim of the model bench
  (extracted tdc_interp, model for the loop figures) gave:

  | Corner | Step (ps) | Offset (ps) | Missing codes | Off the line (LSB) | Cold lock (us) | Relock (us) | Jitter (ps) | CPU s (sweeps) |
  |---|---|---|---|---|---|---|---|---|
  | tt | 16.12 | 51.6 | 0 | 0.29 | 14.78 | 2.34 | 0.79 | 1101 (844) |
  | ss | 16.22 | 75.1 | 0 | 0.28 | 14.48 | 2.88 | 0.87 | 1008 (757) |
  | ff | 16.24 | 45.3 | 0 | 0.41 | 12.71 | 2.02 | 0.77 | 1163 (891) |

  At ss and -40 C the bench fails (below).
- **Codes well above the line next to the clock edge.** The sweeps reach fractions of a few picoseconds,
  which the idle-start bench never converted. At tt 4.8 ps read 8 with pol 1 and 5.2 ps read 6 with
  pol 0, where the line gives code 3, 4.78 LSB off it. At ss the short frac pulse reads high further out,
  23.1 ps read 7 where the line gives 6 (1.13 LSB off), and 15 to 23 ps read 7 while 31 ps read 6, and
  the first bench with a fixed 20 ps window failed there. Conversions in the short-pulse region (the
  first 20 ps, where a stop flop resolves the coincidence of the edge with ref as in the tdc bench, and
  up to the last fold below 80 ps) place no boundary and fail nothing. The bench prints the region's
  length in each polarity and the worst of its conversions off the line. The model follows the line
  there, so a loop that crosses the polarity boundary sees a cleaner TDC in the model than on
  transistors. This stays open until the stretcher reads short pulses in order or the model carries the
  region's codes.
- **Steady-state TDC at ss and -40 C.** Back to back at cold, the first model bench with the sweeps read
  code 0 and high codes in turn below about 120 ps (104 ps read 0 with done 4.2 ns, then 88 ps read 15,
  73 ps read 0, 57 ps read 11), so a conversion's word depends on the one before by many codes. A
  306 ps conversion ended 20.01 ns after its reference edge, after the logic reads the word, and the next
  conversion did not end before the following edge. The bench fails there with that reason and gives
  the model nothing, so the cold rows of the model are not measured until the TDC converts in steady
  state at cold.
- **Logic bench span cases on the old quantiser.** The span cases set only the TDC step, which the
  model's quantiser no longer reads, so every case saw a span of 20. They now give the model the
  boundaries of their own step.
- **Loop states without a bound.** A preset start two bands off the target pinned the fine integral at an
  end, and the sequencer stayed in ACQUIRE with lock low and no fail reason; a drift past the fine range
  with hops disabled, or a hold across a large drift, stayed in ACQUIRE or RELOCK the same way. An
  integral held at an end for 64 cycles now ends the loop with a range reason, and 4096 cycles without
  lock with a lock reason. A calibrated loop calibrates once more, and a preset loop or a second bound
  stops in FAIL.
- **Locked sweep on a loop in FAIL.** At four TDC steps of modulation lock stayed low for 4096 cycles,
  and the sequencer's lock bound calibrated once more and then stopped the loop in FAIL. The sweep went
  on measuring the stopped loop, refused every later point and reported a bandwidth above the last
  frequency. A loop that does not lock again after a refused point now stops the sweep with its state,
  and a sweep that ends in refused points gives no figure.
- **Whole error of one late edge.** A reference edge 3 ns late reads the oscillator about 8 codes late,
  and the tracking gear's proportional path moved the fine word 2.6 to 3.7 LSB from its mean over 32
  start phases at tt (3.8 to 4.9 at ff), against 0.7 LSB in quiet lock (model). The tracking gear's error
  now stops at five half codes, which leaves 0.6 to 1.7 LSB (0.8 to 1.9 at ff).
- **Adder cells in the stock flow.** The OpenROAD flow maps the sums that it finds onto the kit's full
  and half adder cells. The loop filter's carry-save trees and prefix adders became ripple chains of
  them, and the path from the TDC word to the bank register still missed its reference period by
  4.4 ns at the slow corner after the floorplan's repair. The div8 count's increment lost 0.37 ns the
  same way. With the adder map left empty the gates keep their structure, and the loop path takes
  12.2 ns at ss_100C_1v60 in the netlist without wires.
- **Bank words late behind the clock tree.** The fine word's pins had 5 ns from the ideal reference edge,
  and the tree took 2.4 to 2.6 ns of it at the slow corner, so the held word (rounded integral, hold
  select) missed by 0.94 ns after clock tree synthesis. Registering the rounded integral beside the
  integral cut that to 0.15 ns, but it put the rounding at the end of the loop path, whose slack fell
  from 0.61 to 0.24 ns. The loop filter stays as it was, and the words' budget counts from the clock at
  the bank register, which is how sign-off timing counts port budgets.

- **Span taken from the largest code.** The span was the largest code seen plus one, and the target
  half of it, but a TDC offset hides the lowest codes (code 3.6 at zero fraction at ss from idle, 4.6 in
  steady state). Coverage was then counted over codes that can never appear, so 19 codes seen of a span
  of 24 failed, two cold-lock starts of 32 at the fast-and-hot crossing sat exactly on the 80 % limit,
  and the target sat below the middle of the half period. The span now runs from the smallest code seen
  to the largest, coverage counts over that range, the target sits at its middle, and the loop filter
  starts its phase base from the smallest code. A span counted from the smallest code no longer bounds
  the conversion time (an offset of 4 codes and a 13 ps step at ss count 28.6 periods and capture at
  19.7 ns), so the largest code seen must be 24 or less, the count that the steady-state timing allows,
  or calibration stops with FAIL reason 7. In the logic bench (model, typical and slow parameters) the
  cases with offsets of 3.3, 5.1 and 4.6 codes now lock on the middle of the half period. Run on the
  controller before this change, the same cases read spans of 23, 25 and 24, and at 5.1 codes the target
  boundary sat at code 13 against a quarter period at code 14.9. The model bench at ss (signoff sim on
  13428d7, schematic) fits an offset of 72.9 ps to a 16.94 ps step there, and its 32 cold-lock starts
  read smallest codes of 4 and 5 and spans of 18 and 19 with 17 to 19 codes seen, and locked in 13.20 us
  at worst. Spans of 23 from code 0 would have failed coverage with 18 codes seen or fewer. At the
  slow-and-cold point one start of 32 still stops in FAIL on a span of 26 from code 0, because the
  six-conversion fit there (12.24 ps, a residual of 2.96 LSB) swallows the missing codes. Codes 1 to 9
  missing, as measured at that point, stop in FAIL on coverage in the logic bench, which only a TDC
  without missing codes mends.

- **Band steps too late for the lock.** The first lean TDC normalisation divided each step by 16 times
  fine gain times span after a full 12-bit product of fine gain and span, so the steps reached the
  registers 80 cycles after the gain result. In the band-edge case of the controller bench (RTL
  around a behavioural tank, `make test-rtl-control`) the loop locked at 11.58 us, before the steps were written, and
  both read 0. The product of fine gain and span now runs on its 5 bits of span alone and leaves 16 times
  the product in the registers, so the steps are written about 60 cycles after the gain result, and the
  case reads its steps at lock.
- **Clock-gated registers unknown in the unit benches.** The tdc_norm and band_hop benches held reset
  low from time 0, so no falling edge reached the asynchronous reset of the gated registers, whose gates
  stay closed in reset, and the learned step read unknown. The benches now drive a falling reset, as the
  reset synchroniser does in the controller.
- **Band search by interpolated counts moved the relock tail.** A count search from band 16 that moves
  the band by 1.25 bands a count off 128, kept inside the bands that earlier counts leave open, found the
  same bands in two counts and cut the model's cold lock to 12.19, 12.11 and 10.54 µs at tt, ss and ff
  (model, parameters of the clean-clone run of a9a4692). The worst relock of the 32 runs then read
  3.70 µs at tt and 3.02 µs at ss with the same calibration words. In the worst run the tracking gear took
  2.1 µs after the gear shift to hold within one code, so the tail depends on where the loss falls in the
  noise and not on the search: the landed controller reads 3.20 µs at tt when the loss comes 22 µs after
  lock instead of 20. The same search also put the span ramp on a band within 0.4 MHz of the target in
  two cases that a single ramp there can fail (the lowest three codes hidden, and missing codes below the
  target, 17 codes seen of 18). The binary search stays until the relock tail is bounded.
- **Relock tail set by where the loss falls.** The landed controller's worst relock of the 32 runs was
  read with the model at losses 18 to 26 µs after lock instead of 20 (a build of the model with that wait
  moved, parameters of the clean-clone run of a9a4692). It reads 1.98 to 3.26 µs at tt, 2.68 to 3.02 µs at
  ss and 2.02 to 2.12 µs at ff, and up to 3.82 µs at ss when a port write of the default gains before the
  loss moves it by a few cycles, so the relock row is met at tt and ss only at some loss times. In the
  worst tt run with the loss at 22 µs, the acquisition gear brings the phase from -190 ps to -30 ps in 0.3
  µs and holds about -30 ps for a further microsecond, while the integral gives back what the phase step
  put into it. The gear shifts at the crossing 1.36 µs after the return, and the tracking gear then sits
  at -6 to -11 ps, at the edge of the lock window, for 1.5 µs before the 32 cycles within one code come at
  3.2 µs. The tail is the tracking gear working off a standing error of about half a code.
- **Register defaults do not bound the relock tail.** Each was written before the loss in the same model
  build and read at tt and ss over the same loss times. A proportional shift of 10 in the tracking gear
  gives 2.0 to 2.6 µs, and 3.0 µs at one loss time at ss. As the reset value it raises the locked
  bandwidth of large steps from 522 to 983 kHz and the jitter from 0.79 to 1.19 ps at tt (model, all
  figures), against the 500 kHz design value. An integral shift of 4 in the tracking gear gives 2.42 to
  2.70 µs at tt but 3.02 to 3.08 µs at ss. Acquisition shifts of 10 or 12 (proportional) and 5 or 7
  (integral) give 3.2 to 8.8 µs. An acquisition window of 24 or 48 cycles leaves the worst at 2.98 µs at
  tt and 3.82 µs at ss, as with the default words written. The defaults stay, and the bound needs a change
  in the loop filter's gear shift or tracking gear.
- **Flow too long for CI.** At 40 % utilisation the router's first pass left 18,238 violations after
  19 minutes on 2 threads, and the run hit the bench's time-out. At 30 % on 5 threads, beside a CI run at
  the lowest priority, global routing took 7 minutes (pin access 4) and detailed routing 84 minutes over
  six passes to reach 0 violations, 120 minutes in all. The flow stays outside CI until the controller is
  smaller or routing cheaper. With the loop filter as one shared datapath (14,695 cells after the flow's
  synthesis), 50 % utilisation, placement spread evenly just above it, met1 and met2 held back in global
  routing and no stage metrics, flow/run.sh took 19.3 minutes of wall time and 50 CPU minutes on 3
  threads (a scratch tree with the loop filter of commit 034f2e3, run outside signoff). The flow bench
  then joined the sign-off.
  Global routing took 3.6 minutes (pin access 1.6, repair 1.4) and detailed routing 13.3 minutes, whose
  first pass left 5,629 violations and whose sixth left none. The route had no DRC or antenna violation,
  and the worst slacks were +0.526 ns setup and +0.276 ns hold at the slow corner and +1.834 and
  +0.092 ns at the fast one, with 128 unannotated drivers that drive nothing (extracted layout).
- **Flow bench refused a clean run.** The per-corner timing found 158 drivers without extracted
  parasitics, 155 clock-tree load cells whose outputs drive nothing and 3 tie cells, and the bench takes
  any unannotated driver as a failed extraction. The timing script now writes every unannotated driver
  with the number of loads on its net, and the bench passes a driver only when the report shows it
  driving nothing. A loaded driver without parasitics, a partially annotated one, or a list that does
  not match its count still fails the bench.
- **Filter sums wrapped at 32 bits.** With both acquisition shifts at 12, gain_scale above about 200 and
  the phase walked out to the base limit, the two terms of the per-gear trees passed 2^31 and the 32-bit
  sums wrapped, so the word saturated at the opposite end. The random filter test found it against its
  behavioural model of the equations (106 misses in 200,000 cycles, all in such walks). The shared
  datapath keeps 29- and 31-bit terms and saturates both sums when a term passes them, which is exact
  because both terms carry the sign of the error. The register defaults (shifts 6 and 11) never reach it.
- **Shared filter datapath slower than a reference cycle.** The shared datapath forms
  gain_scale e2 with a multiplier after the error sum and then one sum for the word, so two carry chains
  lie in series on the path from the TDC word register to the bank register. In OpenSTA at
  ss_100C_1v60 on a plain-yosys netlist without wires, the path takes 32.9 ns (the filter with a tree
  for each gear, in the same check, 28.6 ns). After OpenROAD's repair_design and repair_timing without
  placement it takes 28.5 ns against 17.6 ns for the filter with a tree for each gear. Carry-save trees
  ending in prefix adders, written out for the product and both sums, gave 27.5 ns and 2,951 cells,
  since the mapping turned the prefix logic back into majority chains, and were not kept. The path
  still misses its period in these checks. The routed flow, whose repair resizes and buffers along the
  placed path, met it at both corners (+0.526 ns of setup slack at the slow corner, flow/run.sh on the
  shared filter outside signoff).
- **Registered scaled base still slower than a reference cycle.** A second cut kept gain_scale times
  the base error in a clock-gated register, written only at a restart or a wrap, so that the scaled
  error became carry-save rows of that register, one row for each code bit and a multiple of
  2 span gain_scale picked by the polarity and the wrap, ending in one adder. The error, the word and the
  integral sums became carry-save rows ending in Sklansky adders. In the same checks the path took
  30.4 ns in OpenSTA and 23.2 ns after repair with the prefix carries kept as nets (loop filter
  3,667 cells in plain yosys), and 35.8 and 23.5 ns without the kept carries (3,384 cells). The
  multiply had left the path, and the sign of the error now set it. The 12-bit error sum gives its sign
  about 9 to 11 ns after the TDC word register, and the sign picks the gear's shifts, the fixed steps and
  the word's correction row, after which the word sum and its saturation take 7 to 8 ns. The cut was not
  kept, since it missed the period and passed the filter's cell budget. Taking the sign from compares of
  twice the code against six thresholds formed from the base, one for each polarity and wrap, gave
  22.4 ns after repair (3,600 cells) and 23.0 ns with the kept carries (3,943 cells). The path then
  ran through the scaled error's adder, the shifts, the word sum and its saturation. The random test of
  the filter was not run to its end on these cuts. Keeping the scaled error in carry-save form through
  the shifts of the word's terms, two rows for each term and a third level of carry-save rows, gave
  21.6 ns after repair at 4,408 cells. There the error's sign came about 6 ns after the TDC word
  register, the gear's picks and shifts took 8 ns more, and the word sum and its saturation 7.5 ns.
  Each cut gained 1 to 2 ns for 300 to 700 cells, so none of them brings the shared datapath within the
  period near its cell budget in these checks. The routed flow meets it with the shared datapath as
  it stands (signoff sim of the flow bench on bd60eb9: +0.589 ns of setup slack at the slow corner).
- **Met1 shorts in the first routing pass.** At 50 % utilisation with the kit's flow settings, global
  routing used 59 % of met1 and 69 % of met2 against 15 % of met3, and the detailed router's first pass
  left 18,617 violations, 11,412 of them met1 shorts (controller with the clock gates and the shared
  normalisation divider, 28,817 cells after synthesis). Global routing now takes 0.45 of met1 and 0.35
  of met2 away, and the same design left 12,525 after the first pass, 6,321 of them met1 shorts.
- **Register names under hierarchical synthesis.** With each module kept in synthesis, the constraints'
  register patterns (banks.fine_q, monitor.hold) matched nothing and the flow stopped on STA-0130 when
  it read them. OpenROAD links the hierarchical netlist flat and names each register by its module
  path with a slash (banks/fine_q), so the patterns now use that form.

## Layout

- **Comparator far from C_s.** With the comparator at the far end of the sink row, the vcap track ran
  120 um and the extracted vcap wiring was 45 fF, against the 5 fF that the schematic had assumed. The
  vcap devices, the vt sink and resistor and C_s now sit beside the comparator, which gives 29 fF.
- **Switch drive and comparator spread along the channel.** With the PMOS drive 40 um from the
  switches and the comparator's PMOS beside its NMOS rather than over it, gon and goff carried 14 fF,
  x 47 fF and the comparator's inner nodes 12 to 16 fF. The drive now sits beside the NMOS drive, x
  leaves its bus near the switches and the comparator's PMOS sit over its NMOS, for 11 fF on gon and
  goff, 39 fF on x and 10 to 12 fF on o1, o1n and o2. In a transient of the block alone at tt, the
  comparator still answers in 1.05 to 1.08 ns on the extracted netlist against 0.42 ns on the
  schematic, which the TDC's two periods for the comparator must still cover.
- **Switch drive through the channel.** With the drive's NMOS and PMOS on either side of the channel,
  frac, fa, fb, gon and goff carried 9 to 13 fF each, and the splitter's fraction pulse reached only
  1.21 V at the frac pin at tt, so the first conversion was lost at every corner. The drive is now a
  group of standard-cell-like inverters, NMOS under PMOS on shared poly in its own n-well beside the
  switches, with the stages joined in li and gon and goff on met2 below the pins. It carries 1.0 to
  1.4 fF on frac, fa and fb and 3 fF on gon and goff, and tt and ff passed.
- **goff's pulse shorter than gon's.** Both switch drivers had the strong PMOS, so on a weak fb pulse goff
  fell late and rose early (107 ps low against 162 ps high for gon at ss on the schematic), and the dump
  switch still took part of I1 during the fraction. At ss on the extracted netlist C_s fell only 6 mV
  under vt in the first conversion and the comparator missed it. goff's driver now has the strong NMOS
  (2 um against 1 um), the mirror of gon's, and the fa inverter's NMOS is 1 um, so fa falls early on the
  splitter's weak pulse. The schematic step moved from 16.2 ps to 16.3 to 16.4 ps, and the tdc bench's
  offset at tt on the schematic from 7.2 to -15.3 ps, because the wider pulses take more charge from C_s.
- **Comparator nets on low tracks.** o1n and o1 have more pins on the PMOS than on the NMOS but ran on
  tracks near the NMOS, so most of their stubs crossed the whole channel. They now reuse high tracks
  of stretcher nets that end before the comparator, and tail, with NMOS pins only, a low one. This
  gave 11.4 fF on o1n, 8.1 fF on o1 and 9.1 fF on tail, and the comparator answers in 0.74 to 0.97 ns
  on the extracted netlist against 0.33 to 0.41 ns on the schematic, which leaves 0.28 ns of the two
  periods at ss. The comparator still shares the block's channel; wiring of its own would bring these
  nets to a few fF.
- **A cap row of its own.** The MIM caps in a row above the PMOS made the block 62 um tall (12085 um2).
  Their bottom plates are supplies, so they now lie over the channel and shield it, and the channel's
  tracks are at 0.4 um pitch, for 32.5 um and 6312 um2.
- **Implant gap at the end dummies.** The dummies on their own diffusion 0.3 um from the sink row left a
  0.05 um gap between two NSDM shapes (nsdm.1). One NSDM now covers the row and both dummies.
- **Contacts at ring corners and on a shared side.** The mcons of the vertical ring sides overlapped those
  of the horizontal sides at the corners, and the comparator ring drew a second, offset row of contacts on
  the side it shares with the sink ring (ct.1). The vertical sides now start their cuts 0.6 um in, and a
  shared side is drawn once.
- **mcon column longer than the li strip.** The mcons are spaced wider than the licons, so on 4 um fingers
  the last mcon stood outside the li strip (ct.4). The strip now covers both columns.
- **Stubs of one net side by side.** Two vdd stubs 0.14 um apart put overlapping vias on the track
  (via.1a), and the 0.37 um via2 pads of the caps stood 0.12 um from passing stubs (m2.2). Stubs of one
  net that nearly touch are now bridged and share a via, the pads are as narrow as a stub, and the script
  stops when stubs of two nets come closer than 0.42 um.

## CI time

The loop bench must take at most 25 CPU minutes a corner and CI at most 40 minutes of wall time on 8
cores. CPU times measured here run higher on a loaded machine (the tdc bench at tt took 171.5 s alone and
294 s in CI).

- **Attempt 1: solver and run plan.** KLU, a tank start by a current pulse, xtrtol set back to 7, the fits
  in parallel threads and a settling run of 44 cycles after a 6 ns start brought the loop bench from 48 to
  56 CPU minutes a corner to 39 to 42 (2322 to 2544 s in CI), but with the model, pn and settle benches
  added CI took 3808 s of wall time.
- **Attempt 2: a 25 ps step in the TDC-only runs.** The settling run has no tank, so its step was raised to
  25 ps (910 CPU s against 1533 at tt). 13 of its 48 codes changed, and 1 of the tdc bench's 14 codes,
  while 6.25 ps gave the same codes as 12.5 ps, so the TDC is not converged at 25 ps and both keep 12.5 ps.
  The settling run is 64 % of the loop bench's CPU, and 88 % of its time is in ngspice's device loading.
- **Attempt 3: the settle bench.** A start with the tail gates at their level after the onset, to drop the
  held copy, still drifted 13 to 15 kHz at tt and ff, because the gate settles below vbp under oscillation.
  The copy stays. Keeping only the tank nodes saved 7 % of CPU, and the three copies now run side by side
  as separate runs, which cuts the bench's wall time to about a third.
- **Attempt 4: the settle bench again.** Three more cuts were tried on copies cut to 125 or 150 ns, alone
  on the machine, where the full bench took 421.6 CPU s at tt (139.9, 142.6 and 139.1 s a copy). None is
  kept, and the bench still runs three copies of 425 ns.
  - The inv_4 and clkbuf_16 loads written as their kit transistors with m in place of repeated fingers
    gave the same frequencies to 12 digits, but took 45.5 and 54.4 CPU s against 39.6 and 47.7 for the
    kit cells in two pairs of runs at tt.
  - ngspice's bypass of unchanged devices (bypass=1) took 36.3 s against 39.6 at tt but moved the tank by
    65 kHz, more than half a fine LSB.
  - A held copy stopped once its frequency holds still would save a quarter of the bench. Over 24-period
    windows from 20 to 130 ns the held copy drifts at a steady -13 Hz/ns at ss and +106 Hz/ns at ff, as
    the tail gate settles through its 3.2 us filter, so over the 380 ns between the windows it moves 5 and
    40 kHz (0.03 and 0.46 LSB) and must run to the end.
- **Attempt 5: the coarse MSB fault on a short row.** The coarse_msb_units fault failed osc_fmin at ff
  only, so the fault phase ran the osc bench at three corners (about 1800 CPU s in CI). The bank bench
  reads the coarse bank's capacitance across the tank at all 32 codes from one AC point each, in about
  1.5 CPU s a corner, and its row coarse_dnl holds the largest differential nonlinearity to 0.5 of a mean
  step. With the fault applied to a copy it reads 13.07, 12.95 and 13.25 LSB at tt, ss and ff (code 16
  below code 15), against 5.6e-7, 4.8e-6 and 2.5e-8 without it, and 8.0e-7 at ss and -40 C.
- **Attempt 6: KLU where the default solver was left, and fewer saved vectors.** Each bench ran at tt before and after, alone.

  | Bench | Deck on KLU | Bench CPU s before | After | Figures |
  |---|---|---|---|---|
  | pn | oscillator.sp, band and ISF runs | 148.7 | 127.6 | the same to the printed digit |
  | divider | divider.sp | 37.2 | 33.7 | every measure the same |
  | pd | oscillator.sp, fits (16.1 s before, 12.6 s after) | 220.7 | 218.8 | the same to the printed digit |

  The osc bench also saved every node and branch of its run. Saving only the tank nodes, ck, clk_out and
  the three supply currents gave the same figures at tt and at tt and -40 C in 173.0 and 180.3 CPU s,
  against 177.0 and 185.8. The same change to the divider bench gained nothing (34.5 s), so it was left.
  The noise deck of the pn bench keeps the sparse solver. The loop bench's fit decks stay on the default
  solver. One oscillator fit and the divider fit, run through the loop bench's own functions at tt, took
  11.8 CPU s and 11.4 s on KLU with the same frequency to 1 mHz, which does not pay for the run at tt that
  a loop bench change needs.
- **Attempt 7: the model fault at one corner.** The tail_precharge_left_on fault reruns the model bench at
  three corners, and fails jitter at ff only. Aimed at jitter_cold it would rerun one corner, but with the
  fault applied to a copy the model bench at ss and -40 C read 0.73 ps against 2.5, so the fault stays on
  jitter.
- **Attempt 8: the model fault on the pn bench, and the model bench's time-out.** A clean-clone CI run of
  c05cfd2 ran past its 7200 s: the model bench had not finished after 30 minutes at any corner, and the
  run was stopped in the faults phase. Alone the model bench takes about 13 minutes a corner on its four
  workers (signoff sim at tt: 2484 CPU s, 2051 of them in the TDC sweeps), so beside seven other workers
  30 minutes is too short; its limit is now 60. With tail_precharge_left_on applied to a copy, the pn
  bench reads -103.50 dBc/Hz at tt and -101.41 at ff against -110 (signoff sim, schematic, 206 and 240 s
  of wall time), so the fault now fails osc_phase_noise, and its faults run costs three pn runs in place
  of three model benches (about 5700 CPU s in CI). The loop model on the fast corner's typed parameters
  with the white FM and flicker corner that the pn bench read under the fault gives 2.72 ps of jitter
  against 0.79 without it, and the model test BypassedTailFilterBreaksJitterAtFastCorner holds that.
  The clean-clone CI of 393774b, with both changes, took 8784 s and 899 CPU minutes, past its 7200 s: on
  that machine the spec phase took 7646 s (the tdc_sweep and tdc_meta runs at tt, ss and ff ran out of
  their 30 minutes) and the faults 808 s (all three caught). The spec phase was long because the loop,
  model, settle, tdc_sweep, power and flow runs each took about
  twice the CPU of the run of 1391b86 with the same code (loop 2699 to 2856 CPU s a corner against 1335 to
  1473, model 3740 to 4174 against 1790 to 1952), while the pn bench took the same. The model's main
  corners started about 55 minutes into the phase, after the loop rows. CI needs a cut of more than half
  its CPU to fit on such a machine.
- **Attempt 9: core slots.** signoff keeps as many benches running as the machine has cores, and the
  loop, model, settle, tdc_sweep, power and flow benches each run two to four simulations of their own
  side by side, so the clean-clone runs kept about twice as many simulations as cores busy. On 8 cores
  one 30 ns TDC run took 28.2 CPU s alone, 31.7 s each as eight copies and 42.4 s each as sixteen. Every
  simulation of a command bench now holds one of as many core slots as the machine has cores (a lock
  file each under TMPDIR), and the flow three, for its three threads; the deck benches (osc, tdc,
  tdc_meta, divider, bank, cml) still run outside them. The tdc_sweep and tdc_meta time-outs are 45
  minutes. The clean-clone CI of 2b149b6 took 4101 s of wall time and 469 CPU minutes: spec phase 3609 s,
  faults 282 s (all three caught). CPU s a corner at tt, ss and ff: loop 1482, 1452 and 1593; model 1737,
  1639 and 1854; settle 672, 559 and 590; tdc_sweep 715, 596 and 722 (772 at ss and -40 C); flow 3514;
  power 435; pn 177 to 190; pd 260 to 287. These are about the CPU times of the run of 1391b86 (loop 1335
  to 1473, model 1790 to 1952), so that machine was as fast as this one, and whether the slots save what
  the run of 393774b lost on its slower machine is not measured. Slots went to whichever
  request polled first: pn at tt waited 11 minutes of wall time for 3 CPU minutes, pd at ss 15 minutes
  for 4, and loop at ss ended 17 minutes after loop at ff. The last runs were the three trip sweeps
  (tdc_meta, 16 to 17 minutes each), the first of the project's own rows, which start only once every
  locked row's run has started.
- **Attempt 10: a queue for the core slots.** Waiting requests now queue as ticket files, the bench that
  started first served first and then in the order asked, so signoff's order (longest benches first)
  holds among the slots. The clean-clone CI of 6854890 took 3464 s of wall time and 390 CPU minutes: spec
  phase 3016 s, faults 262 s (all three caught), with the same misses, all in pending. CPU s a corner at
  tt, ss and ff: loop 1220, 1178 and 1281; model 1363, 1266 and 1479; tdc_sweep 557, 536 and 602 (590 at
  ss and -40 C); flow 3051 in 1452 s of wall time; power 368. The short benches that start late now wait
  longest (pn 12 to 14 minutes of wall time for under 3 CPU minutes), and the trip sweeps, outside the
  slots, took 10 to 12 minutes each at the end of the rows' phase. The CI time is still above the 40 minutes of the
  Wicta architecture, and stands in signoff/pending (ci_cpu_budget).

We budget the CPU of CI with the cold rows, the TDC sweep and the model's measured transfer in, per run
in CI terms (the CI run of f378cc4 on 8 cores, where the benches took about twice the CPU of a run alone).
The new rows' figures are the planned ones: about 25 CPU s a conversion, 40 conversions a sweep and 40 more
in every model run. Before means with the new rows and without the cuts above. The cml, logic and interp benches, the drawn block's checks, the builds and the unit
tests are not itemised. The itemised runs of the f378cc4 set add up to 32,500 CPU s against the 546 CPU
minutes (32,760 s) of its CI, so the items left out are small or the tdc runs are estimated high.

| Bench | CPU s a run before | After | Runs in CI | CPU s in CI before | After |
|---|---|---|---|---|---|
| loop | 2879 | 2879 | 3 corners | 8637 | 8637 |
| model, with the measured transfer | 2133 | 2133 | 3 corners, cold, 3 for tail_precharge_left_on | 14,931 | 14,931 |
| osc | 600 | 588 | 3 corners, cold, 3 for coarse_msb_units before | 4200 | 2352 |
| tdc | 300 | 300 | 3 corners, cold, 16 mismatch samples | 6000 | 6000 |
| tdc_sweep | 1000 | 1000 | 3 corners, cold | 4000 | 4000 |
| tdc_meta | 581 | 581 | 3 corners | 1743 | 1743 |
| settle | 800 | 800 | 3 corners | 2400 | 2400 |
| pd | 498 | 494 | 3 corners | 1494 | 1482 |
| pn | 360 | 309 | 3 corners | 1080 | 927 |
| power | 826 | 826 | tt | 826 | 826 |
| divider | 80 | 72 | 3 corners | 240 | 216 |
| bank | | 2 | 3 corners, 3 for coarse_msb_units | | 12 |
| Itemised total | | | | 45,551 (759 CPU minutes) | 43,526 (725 CPU minutes) |

The cuts save about 2000 CPU s, against the 13,000 that the new rows add here (the model's fault runs
convert too), and the itemised total stays
above the 600 CPU minutes of the Wicta architecture (section Benches and CPU time). They save little wall
time. The osc, pn, divider and pd cuts are about 250 CPU s of the rows' phase, about half a minute on 8 cores,
and the osc runs that left the faults' phase ran beside the model bench's fault runs, which end that phase
(1091 s of wall time in the f378cc4 run, more with the measured transfer). The loop bench (a fifth of the
total) and the model bench (a third, with its three fault runs) are where the rest must come from.

The clean-clone CI of a9a4692, with all of the above, took 5189 s of wall time and 461 CPU minutes: 3540 s
for the rows and 1493 s for the faults. The loop bench took 1245 to 1372 CPU s a corner there, less than
half the 2879 of the budget, and the model bench 1768 to 1905. The faults run their corners one after
another, and the model fault is caught only at ff, its last corner, so three model benches in series set
that phase. The trip sweep (tdc_meta), the last row of the project's own, ran alone at the end of the rows'
phase.

## Planted faults

- **Model fault absorbed by the loop.** A tail filter resistor drawn too short raised the ff phase noise
  to -107.6 and -102.9 dBc/Hz on the pn bench, but the model's jitter stayed at 1.05 and 1.86 ps, because
  the locked loop of about 3.4 MHz takes out most oscillator noise. Slips of fine gain, TDC step, TDC
  offset and divider delay were either calibrated away or stopped the sequencer in FAIL, which crashes the
  model bench rather than failing a row. The model fault is now a precharge enable built with a buffer,
  which leaves the replica on the tail gate; it is caught at ff only (2.82 ps against 2.5).
- **Circuit fault out of reach of its bench.** Once the tdc bench simulated the extracted tdc_interp, the
  recharge finger drawn at l=2 in the stretcher's schematic no longer reached it, so the fault would not
  have been caught. That slip is now a schematic edit that the drawn block does not follow, caught by LVS
  in the block's own configuration, and the circuit fault of the loop's configuration moved to a block
  that stays schematic: the coarse MSB with the MIM lines of bit 3, caught by the osc bench in its
  lowest frequency at ff. Bit 3 with the MIM lines of bit 2 was tried first, but it reverses the band
  steps next to the band nearest 1.6 GHz, where the osc bench refuses to give figures, and a run that
  gives no figure is no catch.
- **Circuit fault on a long bench.** The osc bench caught the coarse MSB fault only at ff, by 42 MHz, and
  the fault phase ran that whole bench at every corner. The fault now names row coarse_dnl of the bank
  bench, which it fails by 26 times the limit at every corner (section CI time, attempt 5).
- **A relock run that never locked crashed the model.** With the extracted tdc_interp, the precharge
  fault left one start at tt and at ss that stopped calibration in FAIL (span coverage). The relock
  measurement threw on it, the model bench gave no figure at those corners, and the fault counted as not
  caught although ff's jitter (3.43 ps) failed. A start that never locks now counts as an unlocked relock
  run, as it already did in the cold lock, so relock_us reads the 100 us time-out and those corners print
  their jitter.

## Power

- **Controller over its power budget.** The power bench puts the synthesised controller at 7.0 mW at tt
  against the 1.5 mW planned for it, with the analog blocks at 10.9 mW against 13.3 mW, so the total of
  17.9 mW stays under the 24 mW limit. The 1392 flip-flops take 3.2 mW in clock pin energy alone (about
  45 fJ a flop a reference cycle in the kit's Liberty), whatever the data does, and the loop filter's
  gain tables and sums take most of the 3.8 mW of combinational power, which OpenSTA propagates from the
  traced register activity. Nothing was changed, because the limit holds. Clock gating of the registers
  that hold still in lock (calibration results, band steps, gain tables) is the step that would bring
  the controller towards its budget.
- **Gated clocks counted at the full clock rate.** With the first clock gates in, OpenSTA gave each gate's
  output an activity of its own, the clock's density times the enable's duty plus the enable's density
  times the clock's duty, with that duty propagated through the enable's logic as if its inputs were
  independent. For an enable on 1 cycle in 100 that is 1.5 times the true rate. The power bench now gives
  each gate's output the traced duty of its enable times the clock's activity, and fails when a gate's
  enable is not in the trace. A unit test with a register bank behind such a gate checks that its clock
  power is 1 % of the open gate's.
- **Gated registers left unreset in the Verilated controller.** The logic bench failed 16 of its 45 cases
  (no lock, the sequencer stuck in RESET or TRACK) once the register groups were clock-gated by their
  write enables, while every Icarus bench passed. The Verilated controller starts with random values and
  with rst_n already low, so the reset synchroniser's output falls only when its random start value was
  1. Otherwise there is no reset edge, and a flop on a closed gated clock never sees a clock edge in
  reset either. The gates now open while reset is asserted, and all 45 cases pass again.
- **Controller above its power budget with the gates in.** Clock gating of the registers that hold
  still took the controller from 8.06 to 7.41 mW at tt (power bench's logic part), since most of the
  power was the loop filter's wide datapath. With the shared filter datapath the controller takes
  1.93 mW against 1.5 (merged controller of 7dce715), of which the loop filter takes 1.34 mW, its state
  and datapath moving every reference cycle in lock. Isolating the datapath's operands while the tracking
  gear takes its fixed steps is the next step, and it stands in signoff/pending (controller_power).
- **Controller above its cell budget.** After the flow's synthesis the controller was 28,827 cells.
  The shared filter datapath (15,705 to 2,746 cells in plain yosys), the normalisation's products and
  divides on the divider's registers (2,750 to 2,051 cells with its divider, then 1,894 with shift-and-add
  constants, then 1,797 with one drift subtractor), band hop's two learned steps (1,432 to 648) and
  the clock gates brought it to 11,283 after the flow's synthesis (signoff sim of the flow bench on
  bd60eb9) against 10,000. Synthesis without the module hierarchy saved about 5 % on the wide
  controller, which would not close the gap and would lose each module's figures. What remains is spread
  over the band search (1,426), the register port (880), the drift meter (806) and the normalisation's
  codes-seen bitmap and band checks; it stands in signoff/pending (controller_cells).

## Detector and retiming flop

- **Stop taken for a later edge.** The first pd bench refused a conversion whose frac ended more than
  0.2 ns after the rising ck crossing, taking it for one that a later edge had stopped. With the internal
  buffer's clock, frac falls 351 ps after that crossing at tt (75 ps through the two stop-clock inverters,
  about 120 ps in the stop flop and 150 ps through the NOR, the NAND4 and the output inverter), and it
  starts 250 ps after the reference edge. The bench now checks that the first crossing after the
  reference edge is a rising ck and that pol reads low before the next edge.
- **Fit over one dither period.** Over two reference cycles, one period of the half-fraction dither, the
  quadratic trend and the reference tone are not apart: the tt spur read anywhere from -52 to -82 dBc
  with the trend's order and the number of harmonics. Over four cycles it reads -82.6 to -83.8 dBc for
  trend orders 1 to 3 and 3 to 10 harmonics a pattern, so the run holds four cycles.
- **First conversion after the idle start.** After the idle start the first conversion counted 5 ps less
  than the next three at tt. It is now a warm-up and the static error comes from the later three.
- **Reference placed from a settling tank.** The start run first read the clock from 9 to 13 ns. At ss the
  tank's frequency overshoots by 1.6 MHz while its amplitude settles and is steady only from about 13 ns,
  so the reference edges drifted 20 ps a cycle from the target (156 to 218 ps) and no later conversion
  came within 20 ps of it. The start run now reads the clock from 13 to 18 ns.
