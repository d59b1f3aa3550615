# Controller registers and ports

wicta_ctrl is the loop controller of Wicta. It runs in two clock domains: the reference domain at 50 MHz, which holds the register port, the sequencer, calibration and the loop filter, and the div8 domain at up to 220 MHz, which holds the frequency counter and the reference monitor. Everything here is read and written through the register port. The register port is synchronous to ref_clk, so it cannot be used while the reference is missing.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| ref_clk | in | 1 | 50 MHz reference, clock of the reference domain |
| rst_n | in | 1 | asynchronous reset, active low; each domain leaves reset on its second clock edge after rst_n rises |
| div8_clk | in | 1 | oscillator divided by 8, 200 MHz at lock and up to 220 MHz |
| tdc_pol | in | 1 | TDC polarity: oscillator level at the reference edge, 1 when the next edge is a falling one |
| tdc_code | in | 5 | TDC code, stable from about 18 ns after a reference edge until 2 ns after the next |
| reg_addr | in | 4 | register address |
| reg_wdata | in | 16 | write data, taken at the reference edge where reg_we is high |
| reg_we | in | 1 | write enable |
| reg_rdata | out | 16 | register at reg_addr, combinational |
| coarse | out | 5 | coarse bank word |
| fine | out | 8 | fine bank word, after the sigma-delta |
| lock | out | 1 | the sequencer is in LOCKED and the reference is present |
| ref_lost | out | 1 | reference lost, from the div8 domain |

A bank bit at 1 adds capacitance, so a higher code means a lower frequency. Both bank words come from one register and change on the same reference edge. The TDC word of reference edge k is registered at edge k+1, and the bank words that it produces change at edge k+2. While the reference is lost, fine shows the loop's integral rounded to a fine LSB, without waiting for a clock edge.

## Register map

| Address | Name | Access | Reset | Contents |
|---|---|---|---|---|
| 0x0 | CONTROL | read/write | 0x0159 | enable, start, preset, hop enable, lock target |
| 0x1 | STATUS | read | 0x0080 during reset | state, calibration step, lock, reference lost, calibrated, gear, fail reason, slip, recalibration |
| 0x2 | START | read/write | 0x8010 | band and fine word that the loop starts from, written by calibration |
| 0x3 | BANK | read | 0x8010 | band and fine word at the banks |
| 0x4 | GAINS | read/write | 0x396b | gain shifts of both gears |
| 0x5 | WINDOWS | read/write | 0x4020 | least acquisition cycles, at start and after a band hop |
| 0x6 | SPAN | read/write | 0x0014 | TDC span and smallest code, written by calibration, and the codes seen |
| 0x7 | GAIN_SCALE | read/write | 0x0040 | loop gain factor, written by calibration |
| 0x8 | GAIN_REFERENCE | read/write | 0x0127 | fine-bank gain at which GAINS hold unscaled |
| 0x9 | FINE_GAIN | read | 0x0000 | measured fine-bank gain |
| 0xA | STEP_UP | read/write | 0x0000 | step to the next band up in code, written by calibration |
| 0xB | STEP_DOWN | read/write | 0x0000 | step to the next band down in code, written by calibration |
| 0xC | HOPS | read | 0x0000 | band hop count and the last step learned |
| 0xD | COUNT | read | 0x0000 | last 32-cycle frequency count |
| 0xE | LOCKS | read | 0x0000 | times lock was reached and lost |
| 0xF | OFFSET | read | 0x0000 | mid-scale drift of the calibrated band |

A write to a field that calibration also writes (START, SPAN, GAIN_SCALE, STEP_UP, STEP_DOWN) is overwritten when calibration stores its result in the same cycle. Bits not listed read 0 and ignore writes.

### CONTROL (0x0)

| Bits | Field | Reset | Function |
|---|---|---|---|
| 0 | ENABLE | 1 | 0 holds the sequencer in RESET with the banks at START; a rising edge starts the sequence |
| 1 | START | 0 | write 1 to start the sequence again from the beginning; reads 0 |
| 2 | PRESET | 0 | 1 starts the loop in the acquisition gear from START, SPAN, GAINS, GAIN_SCALE and the steps as written, with no calibration |
| 3 | HOP_ENABLE | 1 | band hops allowed in TRACK and LOCKED |
| 4 | TARGET_AUTO | 1 | lock target is SPAN / 2, rounded down |
| 9:5 | TARGET | 10 | lock target when TARGET_AUTO is 0 |

The target counts from the smallest code of the half period, SPAN.SMALLEST, so the loop locks on the boundary between codes SMALLEST + TARGET and SMALLEST + TARGET + 1 of the rising-edge half period. With TARGET_AUTO that is the middle of the codes that calibration saw. The target is read when the loop starts a run, at the start of ACQUIRE and of RELOCK.

### STATUS (0x1)

| Bits | Field | Function |
|---|---|---|
| 3:0 | STATE | sequencer state, in the table below |
| 5:4 | STEP | part of TDCCAL: 0 span ramp, 1 band walk, 2 fine gain, 3 store |
| 6 | LOCK | same as the lock output |
| 7 | REF_LOST | hold flag of the reference domain: set at once when ref_lost rises, cleared two reference edges after it falls |
| 8 | CALIBRATED | set when TDCCAL succeeds, cleared by reset and by every start |
| 9 | GEAR | loop gear, 0 acquisition, 1 tracking |
| 12:10 | FAIL_REASON | why the sequencer stopped in FAIL, in the table below |
| 13 | SLIPPED | a slip to another multiple of the reference restarted calibration since the last start |
| 14 | RECALIBRATED | a loop bound (fail reasons 5 and 6) restarted calibration since the last start |

| STATE | Name | Function |
|---|---|---|
| 0 | RESET | waiting for ENABLE and a present reference; banks at START |
| 1 | BIAS | 32 cycles for bias and oscillator start |
| 2 | BAND | binary search of the band on 32-cycle counts |
| 3 | TDCCAL | span ramp, band walk, fine-bank gain, store |
| 4 | ACQUIRE | loop in the acquisition gear until its gear shift, within the loop bounds |
| 5 | TRACK | tracking gear, waiting for lock, within the loop bounds |
| 6 | LOCKED | lock asserted |
| 7 | HOLD | reference lost, words held |
| 8 | RELOCK | acquisition gear from the held words after a loss, no calibration, within the loop bounds |
| 9 | FAIL | calibration failed or the loop reached a bound; left only by START or ENABLE |

### START (0x2) and BANK (0x3)

| Bits | Field | Function |
|---|---|---|
| 4:0 | BAND | coarse word |
| 15:8 | FINE | fine word |

START holds the words that the banks take in RESET and that the loop starts from in ACQUIRE. Calibration writes the band it found and fine word 128. With ENABLE at 0, writing START sets the banks directly. BANK reads the words at the banks.

### GAINS (0x4)

| Bits | Field | Reset | Function |
|---|---|---|---|
| 3:0 | KP_ACQUIRE | 11 | proportional shift, acquisition gear |
| 7:4 | KI_ACQUIRE | 6 | integral shift, acquisition gear |
| 11:8 | KP_TRACK | 9 | proportional shift, tracking gear |
| 15:12 | KI_TRACK | 3 | integral shift, tracking gear |

The integral has 12 fraction bits below the fine LSB. An error of e half codes moves the integral by e × 2^KI × GAIN_SCALE / 64 integral units and the word by a further e × 2^KP × GAIN_SCALE / 64. So KP_ACQUIRE 11 at GAIN_SCALE 64 is half a fine LSB a half code. Shifts above 12 act as 12. In the tracking gear an error of exactly one half code takes three times the linear integral step and 5/4 times the linear proportional step, and an error beyond five half codes takes the steps of five half codes. On the lock target the detector gives only the sign of the error, and these steps keep the phase moving faster than the oscillator's random walk and let the integral follow a temperature ramp from inside the code. The limit keeps a single wrong edge in lock, such as a late reference edge, from moving the word by its whole error. A locked loop's own errors stay within a code or two, and a loss of lock returns to the acquisition gear, which has no limit.

### WINDOWS (0x5)

| Bits | Field | Reset | Function |
|---|---|---|---|
| 7:0 | ACQUIRE_CYCLES | 32 | least cycles in the acquisition gear before the gear shift, at every start of the loop |
| 15:8 | HOP_CYCLES | 64 | least acquisition cycles after the last change of band in a hop over a step that is known; a step never taken runs twice as long, up to 255 |

The gear shifts at the first zero crossing of the phase error after the least cycles, with no transfer into the integrator.

### SPAN (0x6)

| Bits | Field | Function |
|---|---|---|
| 4:0 | SPAN | TDC codes in a half oscillator period, 20 at reset; calibration writes the largest code seen less the smallest, plus one (31 when larger) |
| 9:5 | SMALLEST | smallest code of the half period, 0 at reset; calibration writes the smallest code seen |
| 15:10 | CODES | distinct codes seen by the span ramp, read only |

A TDC offset hides the lowest codes (code 3.6 at zero fraction at ss), so the half period runs from SMALLEST to SMALLEST + SPAN - 1. The loop filter counts its phase from SMALLEST, and a preset start takes SMALLEST as written.

### GAIN_SCALE (0x7), GAIN_REFERENCE (0x8) and FINE_GAIN (0x9)

| Register | Bits | Function |
|---|---|---|
| GAIN_SCALE | 7:0 | both gains times GAIN_SCALE / 64; calibration writes 64 × GAIN_REFERENCE / FINE_GAIN, rounded, at most 255 |
| GAIN_REFERENCE | 9:0 | the FINE_GAIN at which GAINS apply unscaled; 295 is 180 kHz a fine LSB at a span of 20 |
| FINE_GAIN | 9:0 | drift difference in TDC codes over 16 reference cycles between fine words 192 and 64 |

FINE_GAIN is the product of the fine-bank gain and the TDC gain, so GAIN_SCALE normalises both. A fine LSB of f Hz at a span of s gives FINE_GAIN = 2048 × 2 s f / 50 MHz.

### STEP_UP (0xA) and STEP_DOWN (0xB)

| Bits | Function |
|---|---|
| 11:0 | band step in 1/16 fine LSB, to the band one code up (STEP_UP) or down (STEP_DOWN) from START.BAND; 0 means no hop that way |

These steps load the band hop's two steps, to the band above and below START.BAND, when the loop starts, and again when calibration writes them during ACQUIRE. Each hop then learns the step it made. The band it reached becomes the hop's center band: its step back is the learned one, and its step onwards starts as a copy of the learned one and counts as never taken, except that a step onwards of 0 stays 0.

### HOPS (0xC), COUNT (0xD), LOCKS (0xE) and OFFSET (0xF)

| Register | Bits | Function |
|---|---|---|
| HOPS | 7:0 | band hops since the loop started, counted as each hop starts, up to 255 |
| HOPS | 15:8 | last step learned, in fine LSB, rounded |
| COUNT | 9:0 | div8 cycles in the last 32-cycle window, 128 at 1.6 GHz; in lock, the window that confirmed it |
| LOCKS | 7:0 | times LOCKED was entered since the last start, up to 255 |
| LOCKS | 15:8 | times lock was lost since the last start, up to 255 |
| OFFSET | 15:0 | drift of the calibrated band at fine word 128, TDC codes over 64 cycles, signed, positive for a slow oscillator |

## Sequence

After reset, with ENABLE at 1, the sequencer leaves RESET as soon as the reference is present. BIAS waits 32 cycles. BAND then finds the band by a binary search: each trial band runs with fine word 128 for 3 settling cycles and a 32-cycle count of div8 (12.5 MHz a count), and a trial bit stays set while its count is 128 or more.

TDCCAL follows in four steps:

- The span ramp moves the fine word one LSB a cycle from 96 to 159 and collects the TDC codes, so that the phase sweeps at any frequency offset. The count over the ramp's middle 32 words gives the frequency at mid-scale. The span runs from the smallest code seen to the largest. It is accepted only if both polarities and at least 80 % of the codes in that range were seen, it lies between 16 and 25, and the largest code is 24 or less. A ramp that fails runs once more and adds its codes to the first.
- The band walk measures the TDC drift of the found band for 16 cycles, unwrapped about the advance that the count predicts, which makes it exact modulo 50 MHz with the count choosing the alias. A band more than 5.1 MHz off moves one band towards the target at once. The walk then measures each neighbour band for 64 cycles, moving while the neighbour towards the target is nearer, and ends on the band whose mid-scale frequency is nearest the target.
- The fine gain is the drift at fine words 64 and 192 of that band, 16 cycles each, which stays within 25 MHz of the target.
- The results are stored, and the loop starts in ACQUIRE. The band steps are worked out from the neighbour drifts, corrected for the f^3 law of the fine gain, while the loop acquires.

The count of each 32-cycle window starts again at every cycle where the phase is more than one code from the target. Lock is asserted when the phase has stayed within one code for 32 cycles and the count of those cycles is 127 to 129. A loop that holds its phase with any other count has slipped to another multiple of the reference, and the sequencer starts calibration again from BIAS. Lock is lost after 4 cycles beyond 4 codes, and the loop goes back to ACQUIRE from its present words.

While the loop is locked with the phase within 4 codes, nothing reads the count, so the frequency counter stops on both sides of the crossing and COUNT keeps the window that confirmed the lock. It runs again from the first cycle beyond 4 codes, three cycles before a loss can be declared, and from any exit from the loop. Its windows start again for four reference edges after it wakes, so that the first count covers a running counter.

In TRACK and LOCKED the loop hops band when its integral stays outside 128 ± (S/2 + 16) fine LSB for 64 cycles, S being the step to the band it would hop to. A hop is spread over 512 reference cycles. A first-order sigma-delta, whose input ramps from 0 to 1 over those cycles, picks for each edge either the old band or the new one, so the banks spend a growing share of the edges in the new band and stay there from the last cycle on. At every change of band the coarse word and the integral move together on one edge, the integral by S. An error in S therefore reaches the loop as a frequency ramp of the error over 512 cycles, which the integral follows, plus a dither of at most half a cycle of the error in the phase. Every change of band restarts the acquisition gear, which runs for HOP_CYCLES after the last one. 128 cycles after the spread ends the loop learns the step it made. A hold or a loss of lock during the spread ends it in whichever band the banks are then in. A loop left a band off the center band hops on the center's steps, each counted as never taken. Lock is judged through a hop by the loss rule alone.

The loop states are bounded. The fine integral is at an end when its whole-LSB part reads 0 or 255. An integral that stays at an end for 64 reference cycles is a loss of lock in LOCKED, and ends ACQUIRE, TRACK and RELOCK with reason 5. The count runs on through that loss, so the loop leaves ACQUIRE at the next edge unless the integral has come off the end. A loop that has not locked 4096 cycles (82 µs) after entering ACQUIRE or RELOCK ends with reason 6. A calibrated loop that reaches a bound starts a full calibration from BIAS and sets RECALIBRATED. A second bound without a lock in between, or any bound of a loop started with PRESET, stops in FAIL with its reason. Both counts stop while the reference is lost. The end count carries on in RELOCK from where it stood, and the lock wait starts again there. A healthy cold lock, a band hop and a relock after a 200-cycle loss all stay well clear of both bounds.

When ref_lost rises, the reference domain holds at once: lock falls, the fine word shows the rounded integral, and the loop and the sequencer freeze. ref_lost rises when no reference edge reaches the div8 domain for 16 div8 cycles and falls after four reference edges. Two reference edges later the sequencer goes to RELOCK if it was calibrated, or starts again otherwise, from BIAS or, with PRESET, from START. A reference that starts only after reset therefore leads to a full calibration.

## FAIL reasons

| Code | Reason | Test |
|---|---|---|
| 0 | none | |
| 1 | span outside 16 to 25 codes | largest code seen less the smallest, plus one, after the second ramp |
| 2 | span ramp saw one polarity only or fewer than 80 % of the codes | codes from the smallest seen to the largest, after the second ramp |
| 3 | fine-bank gain out of range | FINE_GAIN outside 32 to 1023, which includes a gain of the wrong sign |
| 4 | target outside every band | the nearest band's mid-scale is more than 127 fine LSB from the target, or the span ramp's count is more than 3 from 128 |
| 5 | fine integral at an end | the integral stayed at 0 or 255 for 64 cycles in ACQUIRE, TRACK or RELOCK |
| 6 | no lock | no lock 4096 cycles after entering ACQUIRE or RELOCK |
| 7 | conversion time | largest code seen above 24, after the second ramp |

The span reasons are given in the order 1, 2, 7, because a range or coverage failure leaves the largest code untrusted. A span counted from the smallest code no longer bounds the conversion time, so reason 7 holds the largest code to the steady-state timing budget. The word must be captured by 18 ns with the oscillator 3 % below 1.6 GHz, which leaves 16.15 ns after the pulse, the trip and the capture delay. That is 25.1 periods, and code n can count n + 1 of them.

Reasons 5 and 6 stop the sequencer in FAIL only at a loop's second bound since its last lock, or at the first one when it was started with PRESET. The band reason is given ahead of the gain reason. A band beyond the TDC's range also spoils the fine-gain runs, so a failed gain there says nothing about the fine bank.

## Clock gating

Registers that hold still in lock are clocked through the kit's latch-based gate (sky130_fd_sc_hd__dlclkp_1), each group by its own write enable and never by a sequencer state. Every gate also opens while its reset is asserted, and the gated flip-flops keep their asynchronous reset.

| Group | Clock | Enable |
|---|---|---|
| CONTROL | ref_clk | port write to CONTROL |
| START | ref_clk | port write to START, or calibration's result |
| GAINS, WINDOWS, GAIN_REFERENCE | ref_clk | port write to that register |
| SPAN and CODES | ref_clk | port write to SPAN, or the span ramp's result |
| GAIN_SCALE | ref_clk | port write to GAIN_SCALE, or calibration's result |
| FINE_GAIN and OFFSET | ref_clk | calibration's result |
| STEP_UP and STEP_DOWN | ref_clk | port write to either, or the band steps from calibration |
| COUNT | ref_clk | a new 32-cycle count |
| LOCKS | ref_clk | a lock or loss while its count is below 255, or a start |
| lock detector's run and loss counters | ref_clk | the counter moves |
| coarse bank word | ref_clk | the word changes |
| frequency counter, reference side | ref_clk | a count is needed |
| frequency counter, div8 side | div8_clk | a count is needed, through a two-flop synchroniser |
