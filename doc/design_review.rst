Design review of the plan
=========================

The plan was reviewed before design work by reviewers who had no part in it and worked only from the
requirements and the plan. They worked concrete cases by hand and reported faults that they could show.
A second reading of the plan added R11 to R15. This table keeps each finding with its fix and the run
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
     - Logic bench cases with the band edge 11 MHz below target and a forced slip; model cold lock over
       32 start conditions. Pending (band_search, lock_detect, loop_model).
   * - R2
     - Span calibration with a fixed fine word aliases at offsets such as 12.5 MHz, where 64 samples land
       on two codes. The span reads low, the sequencer fails or the loop gain doubles.
     - serious
     - The fine word ramps one LSB a cycle through the window, and the span is accepted only when both
       polarities and 80 % of the codes were seen.
     - Logic bench at offsets of 0, 6.25, 12.5 and 25 MHz; model unit test of tdc_norm. Pending
       (tdc_norm).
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
     - Icarus bench of loop_filter (gear-shift case with no integrator step); model relock over 32
       return phases (pending, loop_model).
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
     - Logic bench reference-loss case. Pending (ref_monitor, wicta_seq).
   * - R8
     - A span of 26 codes with a slow oscillator runs the conversion past the next reference edge.
     - moderate
     - Spans outside 16 to 25 codes go to FAIL, and the retiming margin is 2 ns.
     - tdc bench conv_ns at every corner; logic bench span-out-of-range case (pending, tdc_norm).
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
     - osc bench amp_v at every corner; a cml2cmos bench at 0.25 V per side at ss is pending
       (cml2cmos_small_signal).
   * - R11
     - In lock on a code boundary the comparator trips at the retiming clock edge in every conversion. A
       TSPC flop has no regeneration, so a late or half-level busy can send a runt into the counter and
       read codes other than k and k+1.
     - serious
     - The comparator output passes two regenerative flops on the oscillator clock, and only the second
       gates the counter and starts capture and reset. The extra period is in the conversion time.
     - tdc bench conv_ns and carry sweep; a metastability case with the comparator trip swept across the
       clock edge is pending (tdc_metastability).
   * - R12
     - A reference that starts after reset sets ref_lost, and its return sends the sequencer to RELOCK
       with no band search, so the loop never reaches 1.6 GHz and no path leads to FAIL.
     - serious
     - A calibrated flag, cleared by reset and set when TDCCAL succeeds. A returning reference enters
       RELOCK only with the flag set, else the sequence restarts at BIAS.
     - Logic bench case with the reference starting after reset. Pending (wicta_seq).
   * - R13
     - Coil loss moves the tank about 10 MHz between -40 and 125 C. With 8 MHz left by band search, a
       loop locked cold runs the 7-bit fine word out of range when hot.
     - serious
     - An eighth fine bit at the same LSB doubles the fine range. The fine gain is measured only at
       words within 25 MHz of target.
     - osc bench fine_range_mhz; model case that ramps the oscillator through its temperature drift in
       lock (pending, loop_model).
   * - R14
     - On a code boundary the detector's small-signal slope is set by noise, 4 to 5 times that of a linear
       detector, so the locked loop behaves as a 2 MHz loop.
     - serious
     - In the tracking gear the half-code errors get a smaller weight, so the small-signal bandwidth is
       500 kHz at the modelled noise.
     - Model bw_locked with noise on and modulation below 1 ps (pending, loop_model).
   * - R15
     - The extracted stretcher and comparator are used only in the tdc bench, so charge left on C_s from
       one conversion to the next could disturb the loop unseen.
     - moderate
     - The settling run is repeated at each corner with the extracted tdc_interp, held to 32 cycles and
       labelled extracted.
     - Pending (tdc_interp_extracted_loop).
