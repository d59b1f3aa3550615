Design review of the plan
=========================

The plan was reviewed before design work by reviewers who had no part in it and worked only from the
requirements and the plan. They worked concrete cases by hand and reported faults that they could show.
A second reading of the plan added R11 to R15, a review of the band hop added R16 to R20, and a review
of the controller, the loop model and the corner benches added R21 to R26, a review of the finished
specification at slow and cold added R27 to R30, and a review of the controller's size added R33. This table keeps each finding with its fix and the run
that covers it. Where that run belongs to a part that is not built yet, the finding stands in
signoff/pending under its own key until the run exists.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Band search counts div8 for 32 cycles, 12.5 MHz a count against a coarse step near 10 MHz. A band
       11 MHz low can read 128, the search ends a band low, the proportional kick passes the 25 MHz
       unwrap limit and the loop settles at 31 or 33 times the reference while a phase-only lock detector
       asserts lock.
     - serious
     - The search ends with a 16-cycle TDC drift measurement and a one-band correction, leaving under
       8 MHz. Lock also needs a 32-cycle count of 128 +-1.
     - Logic bench cases band_edge_11mhz_below_r1 (ends on the nearest band and locks) and
       forced_slip_31x_r1 (lock stays low away from 1.6 GHz, the slip is flagged); model bench cold_lock_us,
       worst of 32 start phases at every corner.
   * - R2
     - Span calibration with a fixed fine word aliases at offsets such as 12.5 MHz, where 64 samples land
       on two codes. The span reads low, the sequencer fails or the loop gain doubles.
     - serious
     - The fine word ramps one LSB a cycle through the window, and the span is accepted only when both
       polarities and 80 % of the codes were seen.
     - Logic bench cases calibration_offset at 0, 6.25, 12.5 and 25 MHz (span within the true range, 80 %
       of codes seen, lock); Icarus unit bench tb_tdc_norm of the acceptance rules.
   * - R3
     - The kit adds 0.15 um to each MIM edge, so a small fine unit moves much more between cap corners
       than a large coarse unit. A fine range of 1.25 coarse steps leaves 7 % overlap at ff.
     - serious
     - The fine range is at least 1.6 coarse steps, and calibration measures the fine-bank gain to scale
       the loop gains.
     - osc bench overlap_pct at every corner (row osc_overlap); model bandwidth rows (pending,
       loop_model).
   * - R4
     - The counter is read while its ripple settles, and the trip gates the oscillator clock
       asynchronously. Near a carry the word can be several codes off, so lock rarely holds 32 cycles.
     - serious
     - busy is retimed on the oscillator clock, and the word is captured about 1 ns later while the
       stretcher resets.
     - tdc bench carry_dev_lsb, a fine sweep across the 7 to 8, 11 to 12 and 15 to 16 carries.
   * - R5
     - A gear shift that moves the proportional difference into the integrator keeps the fast gear's
       braking frequency. The phase overshoots to twice the error and relock misses 3 us.
     - serious
     - Both gains drop with no transfer, at an edge where the phase error crosses zero.
     - Icarus bench of loop_filter (gear-shift case with no integrator step); logic bench cases
       gear_shift_at_zero_crossing_r5 and gear_shift_no_integrator_step_r5 (held word within 1 LSB across
       the shift); model bench relock_us, worst of 32 return phases at every corner.
   * - R6
     - With the target inside a code the quantiser is not dithered, the phase wanders across the whole
       code and jitter reaches 4.6 ps.
     - serious
     - The target is a code boundary, so the TDC acts as a bang-bang detector there.
     - Loop bench settling run on the code boundary (held_cycles); model jitter row and a model unit test
       of a target inside a code (pending, loop_model).
   * - R7
     - The synchroniser that brings ref_lost into the reference domain is clocked by the lost reference,
       so the first returning word is filtered and lock stays high through the gap.
     - moderate
     - ref_lost sets HOLD asynchronously, gates lock and holds the rounded integral.
     - Logic bench case reference_loss_and_return_r7: lock low within 100 ns of the first missing edge,
       bank words still through 200 missing cycles, no word change at the first returning edge, relock
       with no band search.
   * - R8
     - A span of 26 codes with a slow oscillator runs the conversion past the next reference edge.
     - moderate
     - Spans outside 16 to 25 codes go to FAIL, and the retiming margin is 2 ns.
     - tdc bench conv_ns at every corner; logic bench cases span_15_codes_fails_r8 and
       span_26_codes_fails_r8 (FAIL with the span reason), and 16 and 25 codes accepted. The planted
       fault recharge_finger_short about doubles the stretcher's recharge current, and the tdc bench
       catches it in step_ps (schematic, 29.9, 28.6 and 31.8 ps at tt, ss and ff in a faults run of the
       sign-off on the commit that adds it).
   * - R9
     - The CPU budget left out the drawn block, the build and the faults.
     - serious for CI
     - Recounted. The settling run starts four codes from target, faults sit on short rows, and each
       bench prints its CPU time.
     - cpu_s of every bench; CI prints its total CPU time.
   * - R10
     - A 3 mA tail gives about 0.6 V of swing with the loads, below what the output buffer was designed
       for.
     - moderate
     - The tail is 4 mA, and cml2cmos gives full swing from 0.25 V per side at ss.
     - osc bench amp_v at every corner; cml bench at 0.25 V per side at every corner (rows
       cml_low_level, cml_high_level and cml_duty).
   * - R11
     - In lock on a code boundary the comparator trips at the retiming clock edge in every conversion. A
       TSPC flop has no regeneration, so a late or half-level busy can send a runt into the counter and
       read codes other than k and k+1.
     - serious
     - The comparator output passes two regenerative flops on the oscillator clock, and only the second
       gates the counter and starts capture and reset. The extra period is in the conversion time.
     - tdc bench conv_ns and carry sweep; tdc_meta bench, the comparator trip swept in 0.96 ps steps
       across the clock edge at every corner (row tdc_metastability).
   * - R12
     - A reference that starts after reset sets ref_lost, and its return sends the sequencer to RELOCK
       with no band search, so the loop never reaches 1.6 GHz and no path leads to FAIL.
     - serious
     - A calibrated flag, cleared by reset and set when TDCCAL succeeds. A returning reference enters
       RELOCK only with the flag set, else the sequence restarts at BIAS.
     - Logic bench cases reference_after_reset_r12 (full calibration, then lock) and
       reference_lost_in_calibration_r12 (full calibration on return, never RELOCK); Icarus unit bench
       tb_seq.
   * - R13
     - The tank moves -27 MHz from -40 to 125 C at tt, while the fine range is 21.9 MHz at ff. With
       8 MHz left by band search, a loop locked cold at ff loses lock after about 20 C of heating.
     - serious
     - An eighth fine bit, and the band hop: in TRACK and LOCKED, when the integral leaves 128 +- (S/2 +
       16) for 64 cycles, the banks move to the band towards the middle over 512 reference cycles. A
       first-order sigma-delta with a ramped input picks the band of each edge, and the integral moves
       by S at every change of band, so an error in S reaches the loop as a slow frequency ramp.
     - Model bench drift case at every corner (rows drift_hold, drift_hold_step_high and
       drift_hold_step_low), the measured drift ramped over 1 ms and back with the band steps right and
       3 LSB too large and too small; logic bench case drift_ramp_r13; model unit case
       ClosedLoop.DriftHoldsWithBandStepError; Icarus unit bench tb_band_hop. Lock holds and the phase
       stays within one TDC step in all nine corner runs (model).
   * - R14
     - On a code boundary the detector's small-signal slope is set by noise, 4 to 5 times that of a linear
       detector, so the locked loop behaves as a 2 MHz loop.
     - serious
     - In the tracking gear a half-code error first got a quarter weight. The model showed that this
       left the locked loop slew-limited (0.09 ps a cycle against a random walk of 0.16 ps) and unable
       to follow the drift ramp (20 ps). A half-code error now takes three linear integral steps and 5/4
       of the proportional step (0.35 ps a cycle). The price is an in-lock bandwidth of several MHz
       (R23), so the stretch row bw_locked is missed, while the jitter stays under 1 ps.
       The acquisition gear met the same slope after a phase step: its integral, left low by the step,
       came back at 1/32 LSB a cycle and the phase slid a code early at ff. There a half-code error
       takes three linear integral steps, and while the error falls the integral takes only a half-code
       error.
     - Model bench bw_locked_khz, slew_ps against walk_ps, jitter_ps and the limit cycle at every
       corner. Loop bench held_cycles (lock_corners) and agree_pct at every corner, the model's step
       response on the loop bench's own fits beside the settling run. The planted fault
       tail_precharge_left_on leaves the tail gate filter bypassed, so the random walk reaches the slew
       at ff: the pn bench catches it in osc_phase_noise (schematic, -101.41 dBc/Hz at ff), and a model
       test holds that its noise takes the jitter to 2.72 ps at ff (model, fast corner's parameters).
   * - R15
     - The extracted stretcher and comparator are used only in the tdc bench, so charge left on C_s from
       one conversion to the next could disturb the loop unseen.
     - moderate
     - tdc_interp is drawn and listed with its layout, so the tdc, model and loop benches simulate the
       extracted block at every corner, and the settling run is held to 32 cycles on it. Each conversion
       starts 20 ns after the last, and C_s settles back with a time constant of about 5 ns, so whatever
       is left on C_s reaches the settling run as it would reach the loop.
     - Loop bench on the extracted tdc_interp in .ci/run on a clean clone of a22682e: 37, 34 and 36 held
       cycles at tt, ss and ff (lock_corners), count error 0 and correction sign 1 at every corner.
   * - R16
     - The hop step S taken from the fine gain averaged over the band is off by 1.5 times the relative
       step, since the fine gain goes as f cubed. With 16 cycles of acquisition after a hop the phase leaves
       the one-step window in most hops.
     - serious
     - S is measured at both neighbour bands in TDCCAL with the curvature correction, each hop learns its
       step from the settled integral, and the acquisition gear runs at least 64 cycles after a hop.
     - Model bench drift case with the band steps right and 3 LSB off at every corner. Lock stays high
       and the phase stays within one TDC step, because the spread hop turns the step error into a
       frequency ramp that the integral follows.
   * - R17
     - Heating takes two hops at tt and three at ff in one direction, across transitions never measured,
       where a 1 % error in the largest coarse bit is 15 to 18 LSB.
     - serious
     - A transition never taken before runs with the long acquisition window, and S is learned after
       each hop. The osc bench prints every adjacent band step near 1.6 GHz in fine LSBs.
     - Model bench drift ramp at each corner with the band table measured at that corner, which takes
       steps never measured through two to three hops each way; osc bench step list.
   * - R18
     - Hop thresholds fixed at the middle half need more than 50 % band overlap, so at 37.5 % overlap the
       loop hops back and forth.
     - serious
     - Hop when the integral leaves 128 +- (S/2 + 16) for 64 cycles, which holds down to 20 % overlap.
     - Logic bench case hop_at_20pct_overlap_r18: exactly one hop, no return hop, lock held.
   * - R19
     - The coarse word stepped one edge ahead of the fine word that passed the sigma-delta, leaving the
       oscillator a band off for 20 ns, a phase step of up to 170 ps.
     - serious
     - Both words reach the banks from one register on one edge, after the sigma-delta. With the spread
       hop this holds at every change of band.
     - Logic bench case hop_coarse_and_fine_same_edge_r19 (every change of band in the first 20 edges
       moves the fine word by the step on the same edge), the Icarus control case drift (no split change
       in 1020 changes of band), and the planted fault coarse_word_late, which delays the coarse word by
       one edge and is caught by the logic bench.
   * - R20
     - The neighbour-step runs pushed the cold lock past 15 us, and band search could leave the integral
       outside the hop window at ff, so a hop fired just after lock.
     - serious
     - Band search ends on the band whose mid-scale is nearest, and the runs are in the budget.
     - Model bench cold_lock_us, worst of 32 start phases at every corner; logic bench case cold_lock.
   * - R21
     - ACQUIRE, RELOCK and TRACK waited without a bound. A PRESET start two bands off the locked band
       pinned the fine word at an end and left the sequencer in ACQUIRE with lock low and no fail reason,
       and a drift past the fine range with hops disabled, or a hold across a large drift, ended the same
       way. In LOCKED a pinned integral kept lock high with the phase codes away.
     - serious
     - 64 cycles of the integral at an end of the fine range is a loss in LOCKED and ends ACQUIRE, TRACK
       and RELOCK with reason RANGE. No lock within 4096 cycles of entering ACQUIRE or RELOCK ends them
       with reason LOCK. A calibrated loop calibrates once more from BIAS and sets RECALIBRATED in
       STATUS, and a second exit without a lock in between stops in FAIL. A preset loop stops in FAIL at
       the first exit.
     - Logic bench cases preset_two_bands_up_r21 and preset_two_bands_down_r21 (FAIL with RANGE about
       2 us after the start, lock never high), drift_past_range_hops_disabled_r21 (loss, one
       recalibration, lock on a lower band), hold_across_drift_r21 (RELOCK, recalibration, lock) and
       cold_lock_in_bounds_tt_r21, _ss_r21 and _ff_r21 (32 start phases on each corner's parameters lock
       with no bound reached); Icarus unit bench tb_seq for every exit.
   * - R22
     - The loop bench fitted the model's TDC quantiser to the settling run's own conversions, so the model
       was partly fitted to the run it was compared with.
     - serious
     - The loop bench runs a TDC transfer run of its own beside the fits, on the settling run's TDC deck,
       clocking, loads and time step. A bench in the logic places the target boundary and its two
       neighbours by bisection on the reference edge, a warm-up and ten conversions in one transient, and
       the model takes its step, offset and carries from them. The settling run's conversions are only
       compared, and each response is taken about its own settled phase.
     - Loop bench agree_pct at every corner (row model_agreement), with the transfer run's quantiser
       (agree_tdc_step_ps, agree_tdc_offset_ps, the three boundaries and their bracket) printed beside the
       fit of the settling run's conversions (settle_tdc_step_ps, settle_tdc_margin_ps) and how far those
       conversions sit from the transfer run's boundaries; unit tests in tests/loop/test_agreement.py.
   * - R23
     - In lock the detector on the code boundary gives only a sign, and the tracking gear's half-code
       steps make the locked loop 3.55 to 3.85 MHz wide at a quarter of its own rms phase error, against
       the 500 kHz of the specification. At one TDC step of modulation the same loop reads 496 to
       527 kHz (model bench in .ci/run on a clean clone of c9c5482). KI_TRACK 1 with KP_TRACK 7 gives about 0.9 MHz in lock but loses lock for 4817 cycles
       of the 1 ms drift ramp (model, tt).
     - serious
     - No fix in the present PI, which meets the drift ramp or the 500 kHz but not both. The gains stay
       as they are, and the missed stretch row stands in signoff/pending under bw_locked_in_lock with
       this reason. A slow third integrator that learns the ramp is to let the tracking gear drop to
       500 kHz once the specification is built.
     - Model bench bw_locked_khz (noise on, a quarter of the loop's own rms error, bw_locked_rms_ps and
       bw_locked_modulation_ps printed) and bw_locked_large_khz at one TDC step, with the points that
       leave lock or the tracking gear refused and counted, at every corner; model unit cases
       Bandwidth.* and ClosedLoop.LargeModulationRefusesPoints.
   * - R24
     - The TDC's noise in the model was a stated 0.8 ps, not an estimate.
     - moderate
     - The model bench estimates it at its corner from .noise on the bias, stretcher and comparator: the
       comparator's input noise over its bandwidth through the recovery slope, the recharge current over
       the longest recovery, the discharge current over the longest fraction, and kT/C of the node, each
       referred to the input through the stretch. The bias generator's noise moves both currents
       together and is counted in full, so the estimate is high.
     - Model bench tdc_noise_comparator_ps, _recharge_ps, _discharge_ps, _ktc_ps and tdc_noise_ps at
       every corner (0.86 to 0.89 ps at tt, ss and ff in .ci/run on a clean clone of c9c5482), feeding
       jitter_ps; unit tests in tests/model_bench/test_tdc_noise.py.
   * - R25
     - The committed phase-noise plot predated the tail filter and showed about -108 dBc/Hz at 1 MHz under
       a table that read -122.8. The lock transient came from an earlier loop, and there was no tuning
       curve.
     - moderate
     - make plots draws every committed plot from the run folders of the signoff run that the datasheet
       names, and each title names that run and its corner. The phase-noise plot is refused unless its
       total at 1 MHz matches the pn bench's l1m_dbc, and the osc bench writes band tables for a new
       tuning-curve plot at every corner.
     - The plots in doc/plots, redrawn by make plots from the clean-clone run that the datasheet names;
       unit tests in tests/plots (known answers, missing or garbled inputs, a run of another commit).
   * - R26
     - One reference edge 3 ns late while locked reads about 8 codes late, and the tracking gear's full
       proportional gain moved the fine word 2.6 to 3.7 LSB from its mean at tt and 3.8 to 4.9 LSB at ff,
       against 0.7 LSB in quiet lock (model, 32 start phases).
     - minor
     - In the tracking gear an error beyond five half codes takes the fixed steps of five half codes. The
       acquisition gear is not limited, so relock and hops are unchanged, and the drift ramp's errors stay
       within three half codes. The fine word now moves 0.6 to 1.7 LSB at tt and 0.8 to 1.9 LSB at ff.
     - Logic bench case late_reference_edge_r26 (fine word within 2 LSB of its mean, lock held); Icarus
       loop filter bench tb_loop_logic, section tracking limit.
   * - R27
     - At ss, 1.71 V and -40 C with high passives, inside the specified range, the TDC read 0 up to 73 ps
       and 10 at 108 ps, so codes 1 to 9 were missing. The model bench's fit hid it, and with those codes
       in the model every cold-lock start stopped in FAIL on span coverage (15 codes seen of 24). The bias
       current falls about 40 % there, and the signed corners paired high resistors only with 125 C.
     - serious
     - The rows that the cold end threatens run again at ss and -40 C with high passives, and
       calibration counts the codes it sees (R28). The circuit is not mended yet. A TDC bias of its own,
       within 17 to 19 % over temperature and both resistor corners, did not bring the small fractions
       back, because the comparator's first stage sits saturated between conversions and its delay on a
       small dip, not its current, loses them. The cold rows stand in signoff/pending with the attempts
       in the design failures, section TDC.
     - tdc_sweep bench missing_codes at tt, ss and ff (row tdc_missing_codes) and at ss and -40 C (row
       tdc_missing_codes_cold); tdc bench step at ss and -40 C (tdc_step_cold); model bench cold_lock_us,
       relock_us and jitter_ps at ss and -40 C; logic bench cases codes_6_to_8_missing_calibrates_r27 and
       codes_1_to_9_missing_fails_coverage_r27.
   * - R28
     - The span was the largest code plus one, coverage needed 5 x codes seen >= 4 x span and the target
       was span/2. A TDC offset hides the lowest codes (code 3.6 at zero fraction at ss from idle, 4.6 in
       steady state), so 19 codes seen of a span of 24 failed, two fast-and-hot starts of 32 sat on the
       80 % limit, and the target sat off the middle of the codes the TDC gives.
     - serious
     - The span runs from the smallest to the largest code seen, coverage counts over that range, the
       target is the middle of the seen range and the unwrap subtracts the smallest code. The largest code
       seen must be 24 or less, the count that a capture by 18 ns allows with the oscillator 3 % low, or
       calibration stops in FAIL with reason 7 (conversion time).
     - Logic bench cases lowest_three_codes_hidden_r28, lowest_five_codes_hidden_r28,
       offset_4p6_codes_ss_r28 (each locks on the middle of the half period) and
       largest_code_past_timing_count_r28 (FAIL, reason 7); Icarus unit bench tb_tdc_norm; model bench
       cold_lock_us at every corner and at ss and -40 C.
   * - R29
     - The tdc, model-conversion and trip-sweep decks converted once from idle. Back to back at 20 ns the
       TDC read one code higher at ss, captured 0.6 ns later and ended a 293 ps conversion at 18.57 ns,
       and at tt a 143.4 ps fraction read 11 after a long conversion and 12 after a mid one, so every
       signed TDC figure was a first-conversion figure.
     - serious
     - Every TDC deck clocks the TDC through cml2cmos and converts back to back at the reference period
       after a warm-up conversion. The tdc bench prints the capture time at the largest code, and the
       tdc_sweep bench prints the change of a word with the conversion before it.
     - tdc bench conv_ns at every corner and at ss and -40 C; tdc_sweep bench memory_lsb (project rows
       tdc_memory and tdc_memory_cold, at most half a code); trip sweep (tdc_meta) with a warm-up
       conversion ahead of each conversion of its search.
   * - R30
     - The model bench fitted the TDC to six conversions from an idle start, accepted any residual and
       modelled an ideal counter, so missing codes and a bent transfer never reached the model. At ss,
       1.71 V and -40 C with high passives it fitted 12.24 ps with a 2.96 LSB residual while codes 1 to 9
       were missing.
     - serious
     - The model bench converts back to back at the reference period after a warm-up, clocked through
       cml2cmos, in two sweeps of 40 conversions over a whole oscillator period, and the model takes the
       measured boundaries of both polarities with a missing code as a zero-width code. A conversion more
       than 0.5 LSB off the line through the codes present, other than through a missing code, fails the
       bench. The latency comes from the same conversions.
     - Model bench at every corner and at ss and -40 C (tdc_off_line_lsb, tdc_missing_codes and the
       boundaries in params.txt); unit tests in tests/model_bench; GoogleTest Calibration cases with codes
       missing below the target (calibrates on the middle of the seen range) and codes 1 to 9 missing
       (FAIL on span coverage).
   * - R33
     - The controller was 28,827 cells after the flow's synthesis (18,605 in plain yosys) with 1,392
       flip-flops, of which about 1,100 hold still in lock, and took 6.99 mW against 1.5. The loop filter
       alone was 12,131 cells, with a datapath for each gear, three wrap sums and twelve 32-bit fixed-step
       adders. One flow run took two hours, so the four flow rows stood outside the sign-off.
     - serious
     - The loop filter is one datapath that both gears share, with gain_scale applied once, the gains as
       shifts, one wrap sum and the fixed steps as small multiples of gain_scale picked ahead of the
       shifts. tdc_norm runs its products and divides on the divider's registers, and band_hop keeps two
       learned steps. Registers that hold still are clock-gated with the kit's clock-gate cell, each group
       by its own write enable. The flow runs at 50 % utilisation and its bench is in the sign-off.
     - Flow bench in every CI run (flow_drc, flow_antenna, flow_setup, flow_hold, and the cells of each
       module after the flow's synthesis); power bench's controller share and each module's power;
       random filter test against the filter's equations (tests/rtl/tb_loop_filter_random.sv); logic
       bench cases hop_learned_step_in_lock and range_exit_from_locked_gated; Icarus benches
       tb_ref_monitor and tb_lock_detect for the stopped div8 count.
