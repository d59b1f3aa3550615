# Loop model

The loop model is an event-driven C++17 simulator of the whole PLL around the controller. The controller
is the RTL itself, wicta_ctrl built by Verilator, and the model supplies everything outside it: the
reference, the oscillator, the divider and the TDC. Its parameters come from a text file that a bench
writes at its corner, so the same program serves every corner.

## Events

The model keeps the oscillator's phase in cycles and integrates it exactly between events, with the
frequency held constant from one event to the next. These events drive the controller's ports:

- Rising and falling reference edges. A rising edge also starts a TDC conversion and takes a register
  write that a case has queued.
- div8 edges. The divider toggles when the oscillator's phase crosses a multiple of four cycles, and
  the edge reaches the controller after the div8 delay.
- TDC words. The word of a reference edge reaches the controller after the TDC latency and stays until
  the next word, so the controller registers it at the following reference edge.
- Bank words. Whenever an evaluation changes coarse or fine, the oscillator takes the new words after
  the bank delay.
- A noise tick four times a reference period. It draws the next oscillator noise sample, applies the
  temperature profile and takes an output sample for the jitter figure.

A rising reference edge costs a few evaluations of the Verilated controller, and every command prints
the reference cycles it simulated per CPU second.

Registers that reset does not clear start from seeded random values (Verilator's `--x-initial
unique`). Reset is asserted by a falling edge at time 0, because an edge-triggered asynchronous reset
that is low from the first evaluation would never be seen by the Verilated flops.

## Oscillator

Every bank bit adds capacitance, so 1/f² is linear in the fine word. Its slope follows from the fine gain
K measured at the frequency f_K:

    1/f² = 1/f_mid(band)² − 2 K (w − 128) / f_K³

The fine gain therefore grows as f³ from band to band, which is what the band hop's step measurement
has to correct for. The temperature drift adds drift_mhz × (T − band_temperature_c) / 165 C to every band.
A case can also spread the band steps by a number of fine LSB to model an error in the step that the
controller measured.

The oscillator's phase noise is white FM sized from L(1 MHz), held as a frequency offset over each noise
tick, so that the phase takes a random walk of f1²·L(f1)·h cycles² in a tick of length h. Flicker FM
below the corner frequency is a sum of first-order processes two to a decade from 1 kHz to 100 MHz. The
walk over one reference period is about 0.16 ps at −115 dBc/Hz.

## TDC and reference

At each rising reference edge the TDC measures the time to the next oscillator edge of either polarity.
The polarity bit is the oscillator's level at the edge. The comparator noise is added to the interval,
which is then quantised against the measured code boundaries of that polarity. A missing code starts
where the next one does, so it is never read. The TDC is never modelled as added white noise on the
code. The step and offset of the line through the codes present set only the loop's scales (the span
estimate, the modulation amplitudes and the one-step phase limit).

The model bench measures the boundaries in steady state. Two runs side by side each convert once to
warm up and then 40 times back to back, clocked through cml2cmos from a tank stand-in, at a reference
period one fortieth of an oscillator period longer than 32 of them. Each run sweeps the fraction over a
whole oscillator period, both polarities, and the second starts half a sweep step later, so every
boundary lies in a bracket of 7.8 ps. A boundary sits in the middle of its bracket. The bench fails
when a conversion lies more than 0.5 LSB outside the span that the line gives its code, after one LSB
is allowed for each missing code in between. Conversions in the short-pulse region place no boundary
and fail nothing. The region covers the first 20 ps after the clock edge, where a stop flop resolves the
coincidence of the edge with ref, and reaches to the last conversion below 80 ps that reads a higher
code than the next longer one. The bench prints the region's length in each polarity and how far the
worst of its conversions lies off the line (tdc_short_pulse_off_line_lsb), and the model follows the
line there. A word is read 1 ns before the next reference edge, or once done has risen if the conversion
ends later (tdc_late_conversions), and a conversion still running at the next reference edge fails the
bench.

The comparator noise stands for all of the TDC's own noise in one conversion, referred to its input. The
model bench estimates it at its corner from .noise on the stretcher, comparator and bias (schematic),
with C_s held at the comparator's trip and the currents steered as in the recovery and in the fraction.
Each term is a charge q on the C_s node, which reaches the input as q / (I2 × stretch), where the stretch
is the oscillator period over the measured TDC step.

| Term | Charge variance on C_s |
|---|---|
| comparator | C² times its input noise over its own bandwidth (output noise over the low-frequency gain) |
| recharge current | I2's noise density integrated over the longest recovery, the stretch times half a period |
| discharge current | the net current's density during the fraction, over the longest fraction, half a period |
| kT/C | k T C of the C_s node |

The currents' densities are weighted by the window's sinc², so white noise S over T gives S T / 2. Noise
below 10 kHz, the lower edge of the jitter band, is left out. The bias generator's noise moves I1 and I2
in ratio, and the threshold's noise moves the reset level with it, so much of their slow noise cancels
within a conversion. The estimate takes no credit for either, which makes it an upper estimate of those
parts. The bench prints each term and the root sum square that it writes as tdc_noise_ps.

Each reference edge moves by a seeded Gaussian deviation from the white phase floor integrated over 0 to
25 MHz (0.71 ps rms at −150 dBc/Hz).

The true phase error of an edge is the time to the next rising oscillator edge minus the time at which
the TDC boundary between codes target and target + 1 lies. A positive error is a late oscillator, the
convention of the loop filter.

## Parameter file

One key a line as `key = value`, with arrays as space-separated numbers and `#` starting a comment.
Every key must be given exactly once. A missing, unknown, repeated or unreadable key stops the model with
a message that names the key and the line. The same happens for a value that makes no physical sense,
such as a positive fine gain or a TDC latency longer than the reference period.

| Key | Unit | Meaning |
|---|---|---|
| reference_mhz | MHz | reference frequency; the target is 32 times it |
| reference_floor_dbc | dBc/Hz | white phase-noise floor of the reference |
| band_mid_ghz | GHz | 32 values, the frequency of each coarse band at fine word 128 |
| band_temperature_c | C | temperature at which the band table was measured |
| fine_gain_khz | kHz/LSB | fine-bank gain, negative because a higher word lowers the frequency |
| fine_gain_at_ghz | GHz | frequency at which the fine gain was measured |
| drift_mhz | MHz | tank frequency change from −40 to 125 C |
| phase_noise_dbc | dBc/Hz | oscillator phase noise at 1 MHz offset, white FM |
| flicker_corner_khz | kHz | corner below which L(f) falls as 1/f³, 0 for none |
| bank_delay_ns | ns | from the controller's bank register to the new frequency |
| div8_delay_ps | ps | from the oscillator edge to the div8 edge |
| tdc_step_ps | ps | TDC step before normalisation, of the line through the codes present |
| tdc_offset_ps | ps | added to every interval on that line |
| tdc_boundary_low_ps | ps | 31 values, the interval where codes 1 to 31 start with the oscillator low at the reference edge; a missing code starts where the next one does |
| tdc_boundary_high_ps | ps | the same with the oscillator high |
| tdc_latency_ns | ns | from the reference edge to a stable TDC word |
| tdc_noise_ps | ps | noise of one conversion referred to the TDC input, rms |
| seed | | seed of every noise sequence and start condition |

tests/cases/make_typical.py writes tests/cases/typical.txt from the typical-corner figures measured so
far, and the file marks every number that is still a placeholder. tests/cases/make_corners.py writes
tests/cases/slow.txt and tests/cases/fast.txt from the figures that the model bench measured at ss and ff
in the signoff run of c38263f, for the logic bench's cases at every corner.

## Commands

`build/model/wicta_model COMMAND PARAMETER_FILE [--seed N] [--runs N]` prints its figures as
`name = number`, and ends with the reference cycles simulated per CPU second (`cycles_per_cpu_s`) and
the CPU time. `all` runs every command but `step`. A run that fails to lock where a figure needs lock
stops the model with a non-zero exit.

| Command | Figures | What is run |
|---|---|---|
| jitter | jitter_ps, jitter_record_us, jitter_unlocked_cycles | cold lock, 20 us of settling, then 2^17 output samples (655 us) against an ideal 1.6 GHz clock, integrated from 10 kHz to 20 MHz |
| cold-lock | cold_lock_us, cold_lock_worst_run, cold_lock_unlocked_runs | reset release to a lock that holds 2 us, worst of 32 seeded start phases of the oscillator, divider and reference |
| relock | relock_us, relock_worst_run, relock_unlocked_runs | lock, then 200 missing reference cycles with a return phase spread over one oscillator period by run, worst of 32 |
| bandwidth | bw_acquire_mhz, bw_acquire_peak_db, bw_locked_khz, bw_locked_peak_db, bw_locked_rms_ps, bw_locked_modulation_ps, bw_locked_refused_points, bw_locked_points, and all of these but the rms again for bw_locked_large_ | sinusoidal phase modulation of the reference, lock-in of the output, −3 dB point on a grid of 12 points a decade |
| drift | drift_phase_ps, drift_hops, drift_unlocked_cycles, drift_held, and the same with _plus3 and _minus3 | lock at −40 C, ramp to 125 C in 1 ms and back in 1 ms, with the band steps right and 3 LSB too large or too small |
| limit-cycle | limit_amplitude_ps, limit_rms_ps, limit_period_cycles, limit_tracking, and the same with limit_noise_ | 4096 cycles of true phase error in the tracking gear, noiseless and with noise |
| slew | slew_ps, walk_ps, slew_ratio | two identical noiseless runs fed a half-code error of opposite sign from one edge |
| step | one row a reference cycle | preset start with the first used word a given number of steps late of the target |

The notes below give what is not obvious from the table.

- The relock time runs from the first returning reference edge. The cold-lock and relock figures are the
  worst run, and a run that never locks counts as 100 us and is also counted in the `_unlocked_runs`
  figure.
- The locked bandwidth is the jitter transfer in lock with every noise source on. The loop's own rms
  phase error is read first over 4096 cycles (bw_locked_rms_ps), and the modulation is a quarter of it,
  so the detector on the code boundary sees mostly its own noise. Each point settles for five
  modulation periods and then reads at least 800 us, because the loop's dither lies near the bandwidth
  and shorter windows scatter the points by more than 1 dB.
- The large-signal figure (bw_locked_large_) is the same sweep on a fresh lock with one TDC step of
  modulation, two steps peak to peak, and windows of at least 200 us.
- In both locked sweeps, lock and the gear are logged at every reference edge of a point. A point where
  lock fell or the gear left tracking is refused and not used, and a loop that dropped lock gets 100 us
  to lock again before the next point. A loop that does not lock again in that time stops the model,
  because the sequencer's bounds may have stopped it in FAIL, and the message names the last refused
  point and the state. The model writes each point's frequency, gain, edges, edges with lock low, edges
  in the acquisition gear and refusal to stderr, which the model bench keeps as model.err beside the
  parameter file. The −3 dB point is interpolated between the accepted points on either side
  of it, with at most one refused point between them. A sweep with no accepted point, with more
  refused points at the crossing, or that ends in refused points with no accepted point below −3 dB,
  stops the model.
- The acquisition gear lasts at least acquire_cycles after a start, so the acquisition bandwidth
  restarts the loop in preset mode from its own words six times a frequency, with acquire_cycles at 255
  and two TDC steps of modulation.
- The drift case holds (`drift_held = 1`) when lock stays high and the true phase error stays within one
  TDC step for the whole ramp. The hop count comes from the HOPS register.
- The slew is half the difference of the two runs' phases, fitted with a parabola over 32 cycles to take
  out the integral, as phase per reference period. walk_ps is the oscillator's white-FM random walk over
  one reference period, and a ratio below 1 means the locked loop is slew-limited.
- `step --band B --fine F --span S --offset-codes X --cycles N [--noise] [--gains WORD] [--gain-scale N]`
  delays the reference once so that the first word the loop uses lies X TDC steps late of the target
  boundary, then prints cycle, time, true phase error, delay to the next rising edge, TDC word, bank
  words, state and gear for each reference cycle.

## Locked bandwidth

In lock the detector on the code boundary gives only a sign, and the tracking gear's half-code steps
move the banks. The sign's gain grows as the inverse of the phase error it sees, so the bandwidth of the
locked loop depends on the modulation that measures it. We print two figures. bw_locked_khz, the figure
of the stretch row bw_locked, is the in-lock response at a quarter of the loop's own rms phase error.
bw_locked_large_khz is the response to one TDC step of modulation, a large-signal figure.

The table holds this model's figures on the parameter files that the model bench wrote at each corner in
the signoff run of c38263f. Every other model figure of that run came out unchanged. The CPU time of all
commands was 5.3 to 5.8 s before, and the in-lock sweep's long windows take most of the rise. The tracking
gear's limit and the sequencer's bounds left every figure of the model's commands unchanged at the three
corners.

| Figure | tt | ss | ff |
|---|---|---|---|
| Loop's own rms phase error (ps) | 1.11 | 1.15 | 1.12 |
| In-lock modulation (ps) | 0.28 | 0.29 | 0.28 |
| In-lock bandwidth (kHz) and peak (dB) | 3767, 1.9 | 3683, 1.9 | 4048, 2.0 |
| Refused points in lock, of 24 | 0 | 0 | 0 |
| One TDC step of modulation (ps) | 16.9 | 16.2 | 16.9 |
| Large-signal bandwidth (kHz) and peak (dB) | 507, 2.1 | 495, 2.0 | 526, 2.4 |
| Refused points at one step | 0 of 14 | 0 of 13 | 0 of 14 |
| Model CPU time of all commands (s) | 12.2 | 12.2 | 11.6 |

The in-lock loop is 3.7 to 4.0 MHz wide, seven to eight times the 500 kHz of the specification, so the
stretch row is missed. Seeds 2 and 3 at tt read 3597 and 3761 kHz. The fixed 0.8 ps of modulation used
before, about 0.7 of the rms error, read 3153 to 3760 kHz in the same run, partly a large-signal figure.
With more modulation the loop narrows and then loses lock. Two TDC steps of amplitude read 420 to 444 kHz
with one refused point at ff. At three steps the error passes the tracking gear's limit of five half
codes on 10 to 40 % of the edges near the crossing, and the limit's fixed steps make the loop slew-limited
there. It reads 381, 372 and 399 kHz at tt, ss and ff (425, 416 and 442 kHz without the limit), with two
or three refused points. At four steps lock stays low long enough at 232 to 413 kHz that the sequencer's
lock bound calibrates the loop once more under the modulation and then stops it in FAIL with a lock
reason, and the sweep gives no figure. These sweeps were run on the same parameter files, outside the
model's commands.

This is a conflict of the present PI, which meets the drift ramp or the 500 kHz in lock but not both. The
1 ms drift ramp needs an integral half-code step of about 540 Hz a cycle, and the proportional step that
damps it sets the in-lock bandwidth. With KI_TRACK 1 and KP_TRACK 7 written to GAINS after lock at tt, in
a run of the same sweeps and drift ramp outside the model's commands, the loop reads 876 kHz in lock with
2.8 dB of peaking and 187 kHz at one step, but in the drift ramp lock falls for 4817 cycles and the phase
error reaches 72.6 ps. The gains therefore stay as they are. A slow third integrator that learns the
frequency ramp is to take it off the integral's half-code step, so that the tracking gear can drop to 500
kHz in lock (Wicta architecture, section Frequency plan and loop).

## Build and tests

model/model.mk holds the rules. `make model` builds the model, the logic bench and the unit tests under
build/model, `make model-test` runs the GoogleTest unit tests (model/tests, a few seconds) and `make
logic-bench` runs the logic bench into build/model/logic.

The unit tests check known answers tight enough to catch a factor of 2, a swapped edge or a flipped
sign: a free-running oscillator's phase, div8 edges and TDC words after 1000 reference periods, the
tuning law, the quantiser on both sides of a code, carry and polarity boundary, missing codes of zero
width, calibration on a transfer with missing codes, the integral of white-FM
and flicker-FM spectra against their closed forms, the lock-in, bandwidth, parabola and period
estimators, the worst-of picker in both orders, and bad parameter files. The bandwidth cases include a
one-pole filter at 500 kHz read through the lock-in as the locked sweep reads the loop, a point that
loses lock or the tracking gear and would end the sweep early, refused points at the crossing, and a
sweep where every point is refused or that ends in refused points, which must give no figure. One
closed-loop case runs the drift ramp on the test parameters with every band step 3 LSB too large and
then 3 LSB too small, and expects lock and the phase to hold through four hops or more. Another runs the
large-signal sweep at one TDC step, which must refuse no point, and at four steps, which must refuse
points or give no figure.

## Logic bench

benches/logic/logic.py builds and runs build/model/wicta_logic_bench on tests/cases/typical.txt, with
tests/cases/slow.txt and tests/cases/fast.txt for the cases that run at every corner, then compiles benches/logic/reset_tb.sv with the RTL in Icarus. It prints each case as PASS or FAIL with its
reasons, then `failures` and `unknown_outputs`. A failed build, a crash, a missing file or a missing
figure makes it exit non-zero.

| Case | Review item | Checks |
|---|---|---|
| cold_lock | | lock in 30 us through every calibration state, nearest band, span, count 128 ± 1, mean frequency within 50 kHz, measured gain and band steps |
| band_edge_11mhz_below_r1 | R1 | band 14 at −11 MHz, band 13 at −1 MHz: ends on band 13 and locks |
| forced_slip_31x_r1 | R1 | preset on the band nearest 1.55 GHz: no lock high away from 1.6 GHz, a slip is flagged, lock follows at 1.6 GHz |
| calibration_offset_*_r2 | R2 | tank pulled to 0, 6.25, 12.5 and 25 MHz fast at mid-ramp during the span run alone: span within the true range, 80 % of codes seen, lock |
| span_15_codes_fails_r8, span_26_codes_fails_r8 | R8 | FAIL with the span reason, lock never high, FAIL held |
| span_16_codes_accepted_r8, span_25_codes_accepted_r8 | R8 | the limits themselves are accepted and lock |
| target_*_every_band | | nearest band's mid-scale 30 or 60 MHz above or below the target: FAIL with the band reason, held |
| gear_shift_at_zero_crossing_r5 | R5 | preset four steps late: error within one step at the shift, mean fine word steady within 1 LSB across it, phase within two steps for 100 cycles |
| gear_shift_no_integrator_step_r5 | R5 | forced words one half code early, then 15 half codes late, shift the gear: the held word (the rounded integral) read through a reference stop just before and just after the shift differs by at most 1 LSB |
| reference_loss_and_return_r7 | R7 | lock low within 100 ns of the first missing edge, hold flag set, bank words still through 200 missing cycles, no word change at the first returning edge, RELOCK and lock again with no band search |
| reference_after_reset_r12 | R12 | reference starting 5 us after reset: ref_lost meanwhile, full calibration, lock |
| reference_lost_in_calibration_r12 | R12 | reference lost in TDCCAL: full calibration on its return, never RELOCK |
| drift_ramp_r13 | R13 | the drift command's ramp: lock high and phase within one step throughout, at least two hops |
| hop_at_20pct_overlap_r18 | R18 | band steps of 204 LSB (20 % overlap), heating to 125 C: exactly one hop, to the next band, lock held |
| hop_coarse_and_fine_same_edge_r19 | R19 | a 70 C step forces a hop: at every change of band in the spread, coarse and fine change on one edge, the fine word by the measured step, phase within two steps after it |
| hop_disabled | | with hops off a 55 C step makes no hop and lock holds |
| preset_two_bands_up_r21, preset_two_bands_down_r21 | R21 | preset start two bands above or below the band that holds the target: FAIL with the range reason, no sooner than 64 cycles, lock never high, no calibration, FAIL held |
| drift_past_range_hops_disabled_r21 | R21 | locked at −40 C with hops off, heated to 125 C in 40 µs: a loss counted, the range bound recalibrates with the flag set, lock again on a lower band |
| hold_across_drift_r21 | R21 | locked at −40 C, the reference stops for 100 µs while the tank heats to 125 C: RELOCK, a bound recalibrates with the flag set, lock again on a lower band |
| cold_lock_in_bounds_tt_r21, _ss_r21, _ff_r21 | R21 | the 32 start phases of the cold lock at each corner's parameters: lock within 30 µs, no bound reached |
| late_reference_edge_r26 | R26 | one reference edge 3 ns late while locked: the fine word's largest distance over the 8 edges from the late one on, from its mean over the 64 edges before, stays under 2 LSB, and lock holds |
| preset_into_lock, disable_and_enable, start_while_locked, target_override, gains_override | | the register port as a user drives it |
| registers_after_reset, registers_write_read | | every register's reset value, every writable field read back, read-only registers unchanged by writes |
