# Wicta datasheet

Wicta is a 1.6 GHz integer-N all-digital PLL on SKY130 with a 50 MHz reference and a feedback ratio of
32. It runs from 1.8 V +-5 % at -40 to 125 C. Every figure below comes from `signoff run
signoff/wicta.toml` in `.ci/run` on a clean clone of commit 6854890,
unless a line says otherwise. The stretcher and comparator (tdc_interp) are the one drawn block. Every
bench that holds them simulates their extracted layout (capacitance only), so a figure of the tdc, model or
loop bench is labelled "extracted tdc_interp": the TDC's stretcher and comparator extracted, every other
block schematic. Schematic figures are transistor netlists with junction areas and estimated wire loads.
Model figures come from the event-driven loop model around the Verilated controller, with parameters that
the model bench measures at the same corner.

## Corners

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 V | 27 C | typical |
| ss | slow | 1.71 V | 125 C | high |
| ff | fast | 1.89 V | -40 C | low |

## Oscillator

From the osc bench, schematic. The cold column is the slow corner again at -40 C (ss, 1.71 V, high
passives), where the range rows are held a second time.

| Figure | Limit | tt | ss | ff | cold |
|---|---|---|---|---|---|
| Lowest frequency, every bank bit on (GHz) | at most 1.56 | 1.4243 | 1.3365 | 1.5194 | 1.3441 |
| Highest frequency, every bank bit off (GHz) | at least 1.64 | 1.7502 | 1.6613 | 1.8457 | 1.6891 |
| Least overlap of adjacent coarse bands (% of fine range) | at least 20 | 64.9 | 68.7 | 60.2 | 67.6 |
| Band nearest 1.6 GHz at fine word 128 | | 12 | 3 | 22 | 5 |
| Fine-bank gain (kHz a LSB) | at most 200 | 115.3 | 151.2 | 87.4 | 157.1 |
| Fine range (MHz) | | 29.4 | 38.6 | 22.3 | 40.0 |
| Largest coarse step (MHz) | | 12.67 | 12.87 | 12.63 | 13.71 |
| Differential tank amplitude (V) | | 0.993 | 0.996 | 0.996 | 0.707 |
| Core and bank current (mA) | | 3.87 | 4.03 | 3.79 | 2.36 |
| Both cml2cmos buffers (mA) | | 1.34 | 1.24 | 1.53 | 1.12 |

Adjacent band steps near 1.6 GHz, in fine LSBs at mid-scale (osc bench, schematic):

| Corner | Steps from band K-2 to K+3 |
|---|---|
| tt (K = 12) | 86.3, 86.3, 86.4, 86.5, 86.7 |
| ss (K = 3) | 77.3, 77.0, 77.0, 77.2, 77.2 |
| ff (K = 22) | 98.8, 98.6, 98.3, 98.7, 98.7 |

![Range of every band, and the bands near 1.6 GHz against the fine word, at tt, ss and ff](plots/tuning_curve.png)

The bank inner nodes are biased through resistors that settle in 1 to 2 ns. The settle bench changes a
coarse code by one band and the fine MSB, and measures the frequency 20 ns and 400 ns after each change
against a third oscillator whose code does not change (schematic).

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Frequency change from 20 to 400 ns after a coarse change (LSB) | | 0.064 | 0.022 | 0.019 |
| The same after a fine change (LSB) | | 0.045 | 0.093 | 0.044 |
| Larger of the two (project row bank_settle) | at most 0.5 | 0.064 | 0.093 | 0.044 |

The bank bench takes the coarse bank alone, its tank nodes held at 0.7 V of common mode, and reads its
capacitance across the tank at 1.6 GHz for each of the 32 codes from one AC point a code (schematic).
The differential nonlinearity of a step is its share of the mean step, less one.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Mean step across the tank (fF) | | 63.0 | 72.6 | 54.3 |
| Largest differential nonlinearity (LSB, project row coarse_dnl) | at most 0.5 | 5.6e-07 | 4.8e-06 | 2.5e-08 |

A band change with its fine compensation, as the band hop makes it (band 12 at fine 128 to band 11 at
fine 214 and back), leaves a phase kick of +4.3 and +3.7 ps at tt, +2.5 and +2.1 ps at ss and +7.6 and
+4.9 ps at ff (benches/kick.sp, schematic, run by hand outside the sign-off on the commit that scales the
coarse drivers by weight). The loop model does not include it yet, and it stands in signoff/pending.

The tank frequency moves by -27.6, -23.9 and -27.1 MHz from -40 to 125 C at
the tt, ss and ff process (model bench, band nearest 1.6 GHz at fine word 128, schematic).

## Clock buffers at low swing

From the cml bench, schematic. Each tank side is a 1.6 GHz sine of 0.25 V amplitude behind 100 Ohm, in
antiphase, about the tank's own impedance at resonance, with the common mode that the running core gives
at tt. Both buffers hang on it with their loads in the PLL (the internal one drives the first divider
stage and the idle TDC with its extracted tdc_interp, the output one a clkbuf_16 input and 100 fF). Each
figure is the worst of ck, ckb and clk_out.

| Figure | Limit (project rows) | tt | ss | ff |
|---|---|---|---|---|
| Low level (fraction of vdd) | -0.1 to 0.1 | -0.013 | -0.012 | -0.010 |
| High level (fraction of vdd) | 0.9 to 1.1 | 1.031 | 1.032 | 1.028 |
| Duty cycle at half supply (%) | 45 to 55 | 51.8 | 52.0 | 51.6 |
| Delay from the tank's zero crossing (ps) | | 208 | 268 | 160 |

## Phase noise

From the pn bench, an estimate from the impulse sensitivity function (20 charge kicks in one transient)
and .noise at 16 bias points of the cycle, schematic. ngspice gives no noise in transient, so every
figure here is an estimate.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Phase noise at 1 MHz (dBc/Hz) | at most -110 | -122.8 | -126.0 | -120.0 |
| White part at 1 MHz (dBc/Hz) | | -123.4 | -126.3 | -120.8 |
| Tail device and its filter (dBc/Hz) | | -124.4 | -128.9 | -121.3 |
| Bias block (dBc/Hz) | | -130.7 | -136.0 | -126.9 |
| NMOS pair (dBc/Hz) | | -135.1 | -133.6 | -136.3 |
| PMOS pair (dBc/Hz) | | -139.1 | -137.2 | -140.8 |
| Coil (dBc/Hz) | | -136.4 | -135.2 | -137.4 |
| Flicker corner (kHz) | | 115 | 83 | 152 |
| Random walk in one reference period (ps) | | 0.060 | 0.042 | 0.081 |

![Phase noise by source at tt](plots/phase_noise.png)

## Drawn stretcher and comparator

layout/tdc_interp.py draws the stretcher and comparator into one cell, tdc_interp. The 38 I1 sink fingers
and the I2 finger share one row with the I2 finger at its centre and dummies at the ends, the comparator's
input pair is common-centroid, and C_s has its bottom plate at ground with no clock, conv or frac line near
it. `signoff run signoff/tdc_interp.toml` in the same .ci/run checks DRC and LVS, extracts the cell with
capacitance only and runs the interp bench on the extracted netlist at every corner. The interp bench
drives frac, conv and convb from kit cells as the splitter does, loads below with the retiming flop's
input, and takes the stretch from two conversions. The schematic column is `make interp-schematic` on the
same commit.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Area (um2) | | 6080 | | |
| Extracted wiring capacitance (fF) | | 610 | | |
| Step, 625 ps over the stretch, extracted (ps) | 13 to 18 | 15.81 | 15.25 | 15.77 |
| Step on the schematic (ps) | | 16.36 | 16.48 | 16.34 |
| Stretch, extracted | | 39.52 | 40.98 | 39.64 |
| Stretch on the schematic | | 38.21 | 37.92 | 38.24 |
| End of the short fraction to below, extracted / schematic (ns) | | 5.10 / 4.66 | 2.97 / 3.31 | 6.25 / 5.41 |

![The drawn tdc_interp](plots/tdc_interp_layout.png)

## TDC

From the tdc bench, extracted tdc_interp, with 16 mismatch samples at tt. The bench clocks the TDC
through cml2cmos and converts back to back at the reference period after a warm-up conversion. Missing codes and the memory
of the last conversion come from the tdc_sweep bench, which sweeps the fraction over the half period in
7 ps steps. The cold column is the slow corner again at -40 C (ss, 1.71 V, high passives).

| Figure | Limit | tt | ss | ff | cold |
|---|---|---|---|---|---|
| Step before normalisation (ps) | 13 to 18 | 15.66 | 16.34 | 16.53 | 20.02 |
| Offset (ps) | | -33.6 | -66.5 | -38.4 | -95.3 |
| Largest deviation from the linear fit (LSB) | | 0.63 | 0.46 | 0.51 | 1.07 |
| Conversion time from the reference edge at the largest code (ns) | | 17.50 | 18.22 | 16.80 | 17.01 |
| Missing codes in the sweep | 0 | 0 | 0 | 0 | 8 |
| Change of a word with the conversion before it (LSB) | at most 0.5 | 0.05 | 0.01 | 0.26 | 4.23 |
| Supply current (mA) | | 0.68 | 0.68 | 0.69 | 0.46 |

The tdc_meta bench runs the whole TDC on transistors (extracted tdc_interp) and sweeps the comparator's
trip across the oscillator edge that decides between two words k and k + 1. It finds that edge by
bisection and then fills a grid of 0.96 ps of trip at tt from 10 ps before it to 10 ps after.
Only k and k + 1 may appear (project row tdc_metastability).

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Words other than k and k + 1 | 0 | 0 | 0 | 0 |
| k | | 8 | 9 | 7 |
| Conversions within 10 ps of the edge | at least 21 | 22 | 22 | 22 |
| Largest step of the simulated trip near the edge (ps) | | 1.30 | 1.60 | 1.81 |
| CPU time of the bench (s) | | 631 | 634 | 671 |

At the bench's 12.5 ps time step the simulated trip scatters about the grid, so the largest step of the
trip itself can exceed 1 ps, and the case stands in signoff/pending until the conversions near the edge
run at a finer step.

## Detector and retiming flop

From the pd bench: the whole IP on transistors (extracted tdc_interp, the rest schematic) on a shared supply
with one bond wire and package lead on each rail (1 nH, 0.2 Ohm), 0.5 Ohm of on-chip grid and about 100 pF
of kit decap cells. The reference comes through 200 Ohm with 30 ps edges, a quarter period ahead of a rising
oscillator edge, the lock target in the middle of the rising half period. The sigma-delta toggles fine
bit 0 at every reference edge, the most switching it can make. The spur is the oscillator phase's component
at the reference rate, fitted over four reference cycles beside the dither's own pattern and a slow trend,
as 20 log10 of half its amplitude. The static phase error is the interval that the stretcher counts less the
true interval from the reference pin to the oscillator edge at the TDC's clock pins, so a positive figure
means the TDC reads the phase late. The loop locks to a code boundary, so this offset moves the lock point
and not its jitter.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Static phase error (ps) | printed, stretch | 21.5 | 31.2 | 25.1 |
| Reference spur on the tank (dBc) | at most -60, stretch | -83.5 | -94.4 | -78.9 |
| Reference spur at clk_out (dBc) | | -79.3 | -70.8 | -76.5 |
| Sideband of the dither at half the reference rate (dBc) | | -56.8 | -54.6 | -59.2 |
| Fine LSB measured in the same run (kHz) | | -115.1 | -147.3 | -90.1 |
| Supply ripple at the reference rate / peak to peak (mV) | | 0.26 / 4.77 | 0.23 / 3.89 | 0.28 / 5.24 |
| CPU time of the bench (s) | | 229 | 215 | 253 |

The fit of the spur is steady within about 1 dB against the trend's order and the number of dither
harmonics. A looser fit that also admits a quarter of the reference rate reads no better than -77 dBc at
any corner, so a figure below that is not resolved. The dither's sideband at half the reference rate is the
fine LSB's frequency modulation, and the loop's sigma-delta moves it with the fraction.

## Divider

From the divider bench, schematic. A kit inverter drives the first stage from 30 ps source edges, and d8
and d32 are loaded by the logic's flip-flops. The search for the highest input frequency steps by 25 % from
2.75 GHz and stops at the first that misdivides.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Divides by 32 at 1.6 and 1.76 GHz (1 = yes, project row divider_ratio) | 1 | 1 | 1 | 1 |
| Clock to d32 delay (ps) | | 538 | 720 | 421 |
| Highest input frequency that divides (GHz) | | 5.37 | 4.30 | 6.71 |
| Power at 1.6 GHz (mW) | | 0.126 | 0.118 | 0.135 |

## Loop on transistors

From the loop bench, extracted tdc_interp. The settling run uses a behavioural oscillator and dividers
fitted to transistor runs at the same corner, with the TDC and bias on transistors and the logic
co-simulated. The ten-cycle
run has every analog block on transistors and counts oscillator edges from the alignment edge on.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Band and fine preset | | 12, 109 | 3, 154 | 22, 143 | fits |
| Fine-bank gain at the band (kHz a LSB) | | -115.4 | -151.2 | -87.7 | fits |
| Reference cycles held within one TDC step at the end | at least 32 | 37 | 34 | 36 | settling run |
| True phase error, rms (ps) | | 2.52 | 3.86 | 5.94 | settling run, noiseless, not a jitter figure |
| Cycle of the gear shift (-1 for none) | | 38 | -1 | 43 | settling run |
| Phase step at the start, from the settled phase (ps) | | 60.8 | 95.4 | 76.1 | settling run |
| TDC step and offset of the transfer run (ps) | | 15.20, 44.7 | 15.75, 61.4 | 16.97, 59.2 | transfer run |
| TDC step and offset fitted to the settling run's conversions (ps) | | 16.06, 52.4 | 13.80, 37.8 | 17.23, 63.6 | settling run |
| Nearest settling-run conversion to a transfer-run boundary, negative when coded otherwise (ps) | | -1.85 | -2.42 | -0.61 | settling and transfer runs |
| Largest difference of the model's step response, share of the step (%) | at most 20 | 8.5 | 4.3 | 2.7 | settling run and model |
| Largest count error in ten reference cycles | at most 0 | 0 | 0 | 0 | ten cycles on transistors |
| Sign of the correction against the preset error | 1 | 1 | 1 | 1 | ten cycles on transistors |
| Frequency change over the ten cycles (MHz) | | 0.24 | 0.31 | 0.22 | ten cycles on transistors |
| CPU time of the bench (s) | | 1220 | 1178 | 1281 | fits and all three runs |

After the settling run the loop model runs on the same fits from the same phase step. Its TDC comes from
the loop bench's own transfer run at the corner, which places the target boundary and its two neighbours
by bisection on the reference edge, with the settling run's TDC deck, clocking, loads and time step. The
settling run's own conversions are only compared with it. Each response is taken about its own settled
phase over the held cycles, and the model's stays within the figure above of the settling run's over the
whole run, as a share of the run's step.

## Loop model

From the model bench: block measurements at the corner (extracted tdc_interp), then the loop model. Jitter is
integrated from 10 kHz to 20 MHz over 655 us with every noise source on (oscillator white and flicker FM
from the pn estimate, reference floor of -150 dBc/Hz, the TDC's own noise from .noise at the comparator's
trip, below), so it is an estimate.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Integrated jitter (ps rms) | at most 2.5 | 0.80 | 0.87 | 0.77 |
| Cold lock from reset, worst of 32 start phases (us) | at most 15 | 14.78 | 14.31 | 12.71 |
| Relock after 200 missing cycles, worst of 32 (us) | at most 3 | 2.34 | 3.04 | 2.08 |
| Bandwidth while acquiring (MHz) | 1.5 to 2.5, stretch | 2.10 | 2.15 | 2.13 |
| Bandwidth once locked, a quarter of the rms phase error as modulation (kHz) | 375 to 625, stretch | 3637 | 3784 | 3969 |
| The loop's own rms phase error and the modulation (ps) | | 1.09, 0.27 | 1.18, 0.29 | 1.09, 0.27 |
| Bandwidth once locked, one TDC step of modulation (kHz), and refused points | | 523, 0 | 588, 0 | 540, 0 |
| Drift ramp -40 to 125 C and back in 2 ms: largest phase error (ps) | one TDC step | 8.7 | 8.3 | 8.6 |
| Hops in the drift ramp | | 6 | 2 | 6 |
| Same with the band step 3 LSB too large (ps) | one TDC step | 9.4 | 8.1 | 10.0 |
| Same with the band step 3 LSB too small (ps) | one TDC step | 12.2 | 9.7 | 9.2 |
| Lock held through the ramp: steps right, 3 LSB large, 3 LSB small (1 = yes) | 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 |
| Tracking-gear limit cycle, noiseless: amplitude (ps) and period (cycles) | | 1.64, 11.3 | 1.78, 12.5 | 1.60, 12.0 |
| The same with noise | | 4.08, 22.8 | 4.19, 16.3 | 4.02, 22.3 |
| Slew of a half-code error (ps a cycle) | above the walk | 0.336 | 0.359 | 0.370 |
| Oscillator random walk (ps a cycle) | | 0.060 | 0.043 | 0.081 |
| TDC noise of a conversion at its input: comparator, recharge, discharge, kT/C (ps rms) | | 0.29, 0.53, 0.54, 0.14 | 0.37, 0.52, 0.49, 0.18 | 0.23, 0.52, 0.54, 0.11 |
| TDC noise of a conversion, root sum square (ps rms) | | 0.82 | 0.83 | 0.79 |
| CPU time of the bench (s) | | 1363 | 1266 | 1479 |

At ss, 1.71 V and -40 C with high passives the PLL does not lock: the TDC misses codes there and
calibration stops in FAIL, so the cold lock, relock and jitter rows fail.
At that point the model bench's steady-state TDC sweep reads 0 and high codes in turn below about 120 ps,
and its longest conversion ends after the next reference edge, so the bench stops before the loop model
runs. The rows stand in signoff/pending with the TDC's dead zone at cold.

The worst cold lock misses the 13.5 us that the design aims for, to keep margin on the 15 us limit
(signoff/pending, cold_lock_margin). A band search by interpolated counts found the same bands in two
counts and gave 12.19, 12.11 and 10.54 us at tt, ss and ff (loop model on the parameters of the
clean-clone run of a9a4692), but it moved the worst relock over 3 us, because the relock tail depends on
where the loss falls (signoff/pending, relock_tail), so it is not in the controller. doc/failures.md,
section Controller and model, has the attempts.

The tracking gear gives a half-code error three linear integral steps and 5/4 of the proportional step,
so its slew stays above the oscillator's random walk and the drift ramp is followed. In lock, with a
modulation of a quarter of the loop's own rms phase error, this makes the locked loop a bang-bang loop of
several MHz, so the stretch row bw_locked is missed while the jitter stays well under the limit. The
response to one TDC step of modulation is a large-signal figure, printed beside it, and a point of either
sweep where lock fell or the gear left tracking is refused. A hop moves the banks to the next band over 512
reference cycles, with a sigma-delta whose input ramps from 0 to 1 choosing the band of each edge, so an
error in the measured band step reaches the loop as a slow frequency ramp that the integral follows.

## Power

From the power bench at tt. Every analog block runs on transistors (extracted tdc_interp, the rest
schematic) in lock at 1.6 GHz with the logic co-simulated, so the TDC converts and the sigma-delta dithers
the fine word each reference cycle. Each block has its own supply net behind a current probe, and the
power is averaged over 6 whole reference cycles. The controller's power comes
from its netlist synthesised to the typical Liberty, at the register activity of a
20 us window of the logic bench's cold lock on typical parameters, once locked.
OpenSTA propagates the activity through the combinational cells, and the netlist has no clock tree or
wiring yet.

| Block | Budget (mW) | Power (mW) | Share (%) |
|---|---|---|---|
| Oscillator core, tail and start-up | 7.2 | 6.88 | 53.8 |
| Coarse and fine banks with their drivers | | 0.003 | 0.03 |
| Internal cml2cmos with the divider and TDC clock loads | 3.4 for both | 1.08 | 8.4 |
| Output cml2cmos into a clkbuf_16 input and 100 fF | | 1.32 | 10.3 |
| Divider | 0.8 | 0.122 | 1.0 |
| TDC | 1.5 | 1.10 | 8.6 |
| Bias | 0.4 | 0.361 | 2.8 |
| Controller, synthesised | 1.5 | 1.93 | 15.0 |
| Total (limit 24) | 14.8 | 12.80 | |

The controller takes 1.93 mW against its budget of 1.5 mW, which it misses
(signoff/pending, controller_power). Its 32 clock gates, the kit's latch-based cell,
hold the registers that stand still in lock, each group behind its own write enable, and the div8 count
stops while the loop is locked on target. The 906 flip-flops take
0.77 mW and the combinational cells 1.11 mW. The
loop filter, whose state and datapath move every cycle in lock, takes 1344 uW of it.
The power of each module is in the section Controller through the OpenROAD flow. The two halves of
the analog window differ by 0.03 %. The bench took 368 s of CPU.

## Controller

From the logic bench (Verilated controller in the loop model, on typical parameters in tests/cases and,
for the cold lock within the loop bounds, on slow and fast ones) and its Icarus reset test: 47 cases, 0 failures, 0 unknown outputs after reset. The register map
and ports are in doc/registers.md.

## Controller through the OpenROAD flow

The flow bench runs flow/run.sh in every signoff run. It takes the controller through the kit's stock
OpenROAD flow on sky130hd, with read_slang for synthesis and the module hierarchy kept, 50 % utilisation
with placement spread evenly, and repair at the slow and fast corners together. It then times the routed
design at each corner alone on its own extraction (resistance and capacitance up 10 % at slow, down 10 %
at fast) with the 5 % derate of the constraints. The reference clock is 50 MHz and the div8 clock
220 MHz, and the crossings between them are bounded at one div8 period. The slow corner is the kit's ss
Liberty at 1.60 V and 100 C, below the specification's 1.71 V, and the fast one ff at 1.95 V and
-40 C. The figures come from the routed and extracted layout of the run of commit 6854890, which took
1452 s of wall time and 3051 CPU s on three threads beside the rest of CI.

| Figure | Limit | Routed layout |
|---|---|---|
| Cells after the flow's synthesis, flip-flops | 10,000 cells | 11283, 906 |
| Cells routed, area (um2), utilisation (%) | at least 50 % | 11707, 83330, 58.6 |
| Routing DRC violations | 0 | 0 |
| Antenna violations, nets and pins | 0 | 0 and 0 |
| Worst setup slack, slow / fast corner (ns) | at least 0 | +0.589 / +1.635 |
| Worst hold slack, slow / fast corner (ns) | at least 0 | +0.226 / +0.101 |
| Clock gates, worst setup / hold slack at their enables (ns) | at least 0 | 32, +2.347 / +0.464 |

The controller is above its budget of 10,000 cells after the flow's synthesis, and stands in
signoff/pending (controller_cells) with its attempts in doc/failures.md. The timing reports list
90 drivers without extracted parasitics at each corner, each of them shown by the
report as driving nothing, and the bench passes only such drivers.

Each module after the flow's synthesis, with its power from the power bench at tt (synthesised to the
typical Liberty, at the activity of a locked run, as in the section Power). The power of TDC
normalisation includes its multiply and divide unit.

| Module | Cells | Flip-flops | Area (um2) | Power (uW) |
|---|---|---|---|---|
| Loop filter | 3986 | 120 | 21170 | 1344 |
| TDC normalisation | 1566 | 173 | 10925 | 169 |
| Its multiply and divide unit | 669 | 39 | 3954 |  |
| Band search | 1426 | 90 | 8447 | 2 |
| Drift meter | 806 | 39 | 4847 | 5 |
| Band hop | 786 | 107 | 5889 | 57 |
| Register port | 880 | 165 | 7421 | 17 |
| Sequencer | 403 | 47 | 2900 | 60 |
| Frequency counter | 338 | 71 | 3148 | 34 |
| Lock detector | 117 | 12 | 791 | 15 |
| Reference monitor | 60 | 14 | 564 | 132 |
| Bank register | 94 | 18 | 812 | 54 |
| Reset synchronisers (two) | 6 | 4 | 108 |  |
| Clock gates | 32 | 0 | 561 |  |
| Top level | 114 | 7 | 673 | 18 |

![The routed controller](plots/wicta_ctrl_routed.png)

## Crossings

Outside CI, `make -j 2 crossings` runs each block's shortest bench once at the crossings of process,
supply, temperature and passives that the specification's ranges allow and the signed-off corners leave
out. The tables below are doc/crossings.md, as tools/crossings/table.py wrote it from those runs, with the
commit of each bench's runs. Misses there stand in signoff/pending.

Each block's shortest bench ran once at every crossing below (`make -j 2 crossings`), on the commit named in its section. The signed-off corners are tt, ss (1.71 V, 125 C, passives high) and ff (1.89 V, -40 C, passives low), and the crossings configuration gives the reason for each crossing's supply and temperature. Every figure comes from a transistor simulation, and each bench names its netlists. A limit is the specification's where a row of the locked limits names the figure, and the project's where a row of the crossings configuration does. A figure without a limit is printed only.

| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 | -40 | res high, cap high |
| ff_hot | ff | 1.71 | 125 | res low, cap low |
| ff_passives_high | ff | 1.71 | -40 | res high, cap high |
| ss_passives_low | ss | 1.71 | -40 | res low, cap low |
| ff_passives_high_hot | ff | 1.71 | 125 | res high, cap high |

### osc

Netlists: schematic. Commit: 60a9ea0.

| Figure | Limit | ss_cold | ff_hot | ff_passives_high | ss_passives_low | ff_passives_high_hot |
|---|---|---|---|---|---|---|
| Lowest oscillator frequency, every bank on (schematic) (GHz) | at most 1.56 GHz (specification) | 1.3441 met | 1.4981 met | 1.3426 met | 1.5238 met | 1.3351 met |
| Highest oscillator frequency, every bank off (schematic) (GHz) | at least 1.64 GHz (specification) | 1.6891 met | 1.8149 met | 1.6991 met | 1.8392 met | 1.6695 met |
| Least overlap of adjacent coarse bands, share of the fine range (schematic) (%) | at least 20 % (specification) | 67.627 met | 59.556 met | 67.517 met | 60.302 met | 68.603 met |
| Differential tank amplitude in the band nearest 1.6 GHz (schematic) (V) |  | 0.70735 | 1.2051 | 0.64606 | 1.0465 | 0.85827 |
| Core and bank current (schematic) (mA) |  | 2.363 | 5.8405 | 2.2626 | 3.8125 | 3.8015 |
| Bias block supply current (schematic) (mA) |  | 0.12474 | 0.33314 | 0.11656 | 0.19853 | 0.19605 |
| CPU time of the osc bench (s) |  | 227.8 | 230.2 | 213.2 | 234.5 | 220.5 |

### tdc

Netlists: schematic, extracted tdc_interp. Commit: 0175a07, 60a9ea0.

| Figure | Limit | ss_cold | ff_hot | ff_passives_high | ss_passives_low | ff_passives_high_hot |
|---|---|---|---|---|---|---|
| TDC step before normalisation (schematic) (ps) | at least 13 ps, at most 18 ps (specification) | 20.02 missed | 17.096 met | 16.265 met | 19.282 missed | 15.334 met |
| Largest deviation from the linear fit, codes 1 to 30 (LSB) |  | 1.0692 | 0.71542 | 0.30996 | 0.95144 | 0.53535 |
| Offset of the linear fit (ps) |  | -95.301 | -38.869 | -27.399 | -79.74 | -40.768 |
| Conversion time from the reference edge at the largest code, conversions back to back, for a word stable 2 ns before the next (ns) | at most 18 ns (project) | 17.007 met | 16.218 met | 16.853 met | 17.007 met | 18.094 missed |
| CPU time of the tdc bench (s) |  | 122.9 | 97.8 | 119.9 | 96.8 | 87.6 |

### tdc_sweep

Netlists: schematic, extracted tdc_interp. Commit: 0175a07.

| Figure | Limit | ss_cold | ff_hot | ff_passives_high | ss_passives_low | ff_passives_high_hot |
|---|---|---|---|---|---|---|
| Codes between the smallest and the largest that a sweep of the fraction over the half period in steps of at most half a code, conversions back to back, never reads (transistors) | at most 0 (specification) | 8 missed | 0 met | 3 missed | 5 missed | 0 met |
| Codes between the smallest and the largest that a sweep of the fraction in half-code steps, conversions back to back, never reads | at most 0 (project) | 8 missed | 0 met | 3 missed | 5 missed | 0 met |
| Change of a conversion's stretched interval between a short and a long conversion ahead of it (LSB) | at most 0.5 LSB (project) | 4.2293 missed | 0.039639 met | 0.12156 met | 3.6605 missed | 0.63761 missed |

### interp

Netlists: extracted tdc_interp. Commit: 0175a07.

| Figure | Limit | ss_cold | ff_hot | ff_passives_high | ss_passives_low | ff_passives_high_hot |
|---|---|---|---|---|---|---|
| TDC step before normalisation, 625 ps over the stretch of the extracted stretcher and comparator (ps) | at least 13 ps, at most 18 ps (specification) | no figure | 17.06 met | 14.87 met | no figure | 15.29 met |
| Stretch of the extracted stretcher and comparator |  | no figure | 36.635 | 42.029 | no figure | 40.875 |
| End of the short fraction to the fall of below (ns) |  | no figure | 5.1717 | 4.5241 | no figure | 5.2752 |
| CPU time of the interp bench (s) |  | no figure | 12.5 | 13.4 | no figure | 11.2 |

At ss_cold the interp bench gave no figure: conversion 1: below did not fall within the conversion

At ss_passives_low the interp bench gave no figure: C_s did not return to its reset level between the conversions

### divider

Netlists: schematic. Commit: 0175a07.

| Figure | Limit | ss_cold | ff_hot | ff_passives_high | ss_passives_low | ff_passives_high_hot |
|---|---|---|---|---|---|---|
| Divides by 32 at 1.6 and 1.76 GHz, 1 for yes (schematic) | at least 1 (project) | 1 met | 1 met | 1 met | 1 met | 1 met |
| Clock to d32 delay at 1.6 GHz (schematic) (ps) |  | 699.44 | 518.18 | 498.35 | 699.44 | 518.18 |
| Highest input frequency found that divides right (schematic) (GHz) |  | 3.44 | 5.37 | 5.37 | 3.44 | 5.37 |
| CPU time of the divider bench (s) |  | 25.21 | 34.91 | 35.22 | 27.16 | 39.04 |

### Misses

- tdc at ss_cold: tdc_step, 20.02 missed
- tdc at ss_passives_low: tdc_step, 19.282 missed
- tdc at ff_passives_high_hot: crossing_tdc_conversion, 18.094 missed
- tdc_sweep at ss_cold: tdc_missing_codes, 8 missed
- tdc_sweep at ff_passives_high: tdc_missing_codes, 3 missed
- tdc_sweep at ss_passives_low: tdc_missing_codes, 5 missed
- tdc_sweep at ss_cold: crossing_tdc_missing_codes, 8 missed
- tdc_sweep at ff_passives_high: crossing_tdc_missing_codes, 3 missed
- tdc_sweep at ss_passives_low: crossing_tdc_missing_codes, 5 missed
- tdc_sweep at ss_cold: crossing_tdc_memory, 4.2293 missed
- tdc_sweep at ss_passives_low: crossing_tdc_memory, 3.6605 missed
- tdc_sweep at ff_passives_high_hot: crossing_tdc_memory, 0.63761 missed
- interp at ss_cold: interp_step, no figure
- interp at ss_passives_low: interp_step, no figure

The benches' own CPU time adds up to 1850 s, counting only the runs that gave figures.

## Planted faults

Each fault is a patch that the sign-off applies to a copy of the design, and the row or check named must
fail on the copy (faults checks of the same signoff runs of both configurations).

| Fault | Caught | What the row showed |
|---|---|---|
| coarse_msb_units | yes | caught by spec:coarse_dnl: 13.2474 LSB (at most 0.5) at ff; 3 values from 12.946 to 13.247, 3 outside |
| coarse_word_late | yes | caught by spec:logic_bench: 5 (at most 0) at tt |
| tail_precharge_left_on | yes | caught by spec:osc_phase_noise: -101.406 dBc/Hz (at most -110) at ff; 3 values from -107.08 to -101.41, 3 outside |
| recharge_finger_short | yes | caught by lvs:tdc_interp: xstretcher/xm14 is nfet_01v8 W=2 L=2 in the schematic and W=2 L=4 in the layout |
| i2_drain_strip | yes | caught by lvs:tdc_interp: nfet_01v8: 19 in the layout, 20 in the schematic (parallel ones as one); in the layout, port vbn lacks 1 nfet_01v8 gate; in the layout, port vss lacks 1 nfet_01v8 body, 1 nfet_01v8 source/drain; unmatched nets of the layout: net@(14.96,2) (4 nfet_01v8 source/drain), net@(12.75,24.58) (4 pfet_01v8 gate, 1 pfet_01v8 source/drain); unmatched nets of the schematic: xstretcher/p2 (2 nfet_01v8 source/drain, 4 pfet_01v8 gate, 1 pfet_01v8 source/drain), xstretcher/x (3 nfet_01v8 source/drain), xcomparator/tail (3 nfet_01v8 source/drain) |

<!-- Written by tools/datasheet/fill.py from tools/datasheet/datasheet.md.in and the figures of a signoff run. -->
