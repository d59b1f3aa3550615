# Wicta datasheet

Wicta is a 1.6 GHz integer-N all-digital PLL on SKY130 with a 50 MHz reference and a feedback ratio of
32. It runs from 1.8 V +-5 % at -40 to 125 C. Every figure below comes from `signoff run
signoff/wicta.toml` in `.ci/run` on a clean clone of the commit that adds this issue of the datasheet,
unless a line says otherwise. Schematic figures are transistor netlists with junction areas and estimated
wire loads. Model figures come from the event-driven loop model around the Verilated controller, with
parameters that the model bench measures on the schematic at the same corner. No figure comes from an
extracted layout yet.

## Corners

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 V | 27 C | typical |
| ss | slow | 1.71 V | 125 C | high |
| ff | fast | 1.89 V | -40 C | low |

## Oscillator

From the osc bench, schematic.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Lowest frequency, every bank bit on (GHz) | at most 1.56 | 1.4244 | 1.3366 | 1.5195 |
| Highest frequency, every bank bit off (GHz) | at least 1.64 | 1.7504 | 1.6613 | 1.8459 |
| Least overlap of adjacent coarse bands (% of fine range) | at least 20 | 64.9 | 68.5 | 60.5 |
| Band nearest 1.6 GHz at fine word 128 | | 12 | 3 | 22 |
| Fine-bank gain (kHz a LSB) | at most 200 | 115.5 | 151.2 | 87.5 |
| Fine range (MHz) | | 29.4 | 38.6 | 22.3 |
| Largest coarse step (MHz) | | 12.67 | 12.87 | 12.61 |
| Differential tank amplitude (V) | | 0.990 | 0.996 | 0.995 |
| Core and bank current (mA) | | 3.87 | 4.03 | 3.78 |
| Both cml2cmos buffers (mA) | | 1.34 | 1.24 | 1.53 |

Adjacent band steps near 1.6 GHz, in fine LSBs at mid-scale (osc bench, schematic):

| Corner | Steps from band K-2 to K+3 |
|---|---|
| tt (K = 12) | 86.3, 86.0, 86.3, 86.4, 86.5 |
| ss (K = 3) | 77.2, 77.1, 76.9, 77.2, 77.2 |
| ff (K = 22) | 98.6, 98.7, 98.3, 98.5, 98.8 |

The bank inner nodes are biased through resistors that settle in 1 to 2 ns. The settle bench changes a
coarse code by one band and the fine MSB, and measures the frequency 20 ns and 400 ns after each change
against a third oscillator whose code does not change (schematic).

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Frequency change from 20 to 400 ns after a coarse change (LSB) | | 0.019 | 0.044 | 0.065 |
| The same after a fine change (LSB) | | 0.045 | 0.100 | 0.062 |
| Larger of the two (project row bank_settle) | at most 0.5 | 0.045 | 0.100 | 0.065 |

The tank frequency moves by -27.7, -24.0 and -27.2 MHz from -40 to 125 C at
the tt, ss and ff process (model bench, band nearest 1.6 GHz at fine word 128, schematic).

## Phase noise

From the pn bench, an estimate from the impulse sensitivity function (20 charge kicks in one transient)
and .noise at 16 bias points of the cycle, schematic. ngspice gives no noise in transient, so every
figure here is an estimate.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Phase noise at 1 MHz (dBc/Hz) | at most -110 | -122.8 | -126.0 | -120.0 |
| White part at 1 MHz (dBc/Hz) | | -123.3 | -126.3 | -120.7 |
| Tail device and its filter (dBc/Hz) | | -124.3 | -128.9 | -121.3 |
| Bias block (dBc/Hz) | | -130.6 | -136.0 | -126.9 |
| NMOS pair (dBc/Hz) | | -135.1 | -133.6 | -136.4 |
| PMOS pair (dBc/Hz) | | -139.0 | -137.2 | -140.8 |
| Coil (dBc/Hz) | | -136.4 | -135.2 | -137.4 |
| Flicker corner (kHz) | | 115 | 83 | 152 |
| Random walk in one reference period (ps) | | 0.060 | 0.043 | 0.081 |

![Phase noise by source at tt](plots/phase_noise.png)

## TDC

From the tdc bench, schematic, with 16 mismatch samples at tt.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Step before normalisation (ps) | 13 to 18 | 15.88 | 16.75 | 16.67 |
| Offset (ps) | | 7.2 | -22.2 | 5.7 |
| Largest deviation from the linear fit (LSB) | | 0.42 | 0.71 | 0.67 |
| Largest code error in the carry sweep (LSB) | | 0.61 | 0.60 | 0.58 |
| Worst conversion time from the reference edge (ns) | | 15.00 | 15.72 | 14.30 |
| Supply current (mA) | | 0.70 | 0.68 | 0.72 |

## Divider

From benches/divider.sp at each corner, run outside signoff on an earlier commit with the same divider,
schematic.

| Figure | tt | ss | ff |
|---|---|---|---|
| Divides by 32 at 1.6 and 1.76 GHz | yes | yes | yes |
| Clock to d32 delay (ps) | 538 | 720 | 424 |
| Highest input frequency found (GHz) | 5.37 | 4.30 | 6.71 or more |
| Power (mW) | 0.13 | 0.12 | 0.14 |

## Loop on transistors

From the loop bench. The settling run uses a behavioural oscillator and dividers fitted to transistor
runs at the same corner, with the TDC and bias on transistors and the logic co-simulated. The ten-cycle
run has every analog block on transistors and counts oscillator edges from the alignment edge on.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Band and fine preset | | 12, 110 | 3, 155 | 22, 144 | fits |
| Fine-bank gain at the band (kHz a LSB) | | -115.6 | -151.3 | -87.7 | fits |
| Reference cycles held within one TDC step at the end | at least 32 | 37 | 34 | 12 | settling run |
| True phase error, rms (ps) | | 2.49 | 3.05 | 2.98 | settling run, noiseless, not a jitter figure |
| Cycle of the gear shift (-1 for none) | | 37 | 37 | -1 | settling run |
| Largest count error in ten reference cycles | at most 0 | 0 | 0 | 0 | ten cycles on transistors |
| Sign of the correction against the preset error | 1 | 1 | 1 | 1 | ten cycles on transistors |
| Frequency change over the ten cycles (MHz) | | 0.26 | 0.46 | 0.21 | ten cycles on transistors |
| CPU time of the bench (s) | | 2387 | 2322 | 2544 | fits and both runs |

At ff the settling run misses its row. The acquisition gear leaves the integral about 1.8 LSB low after
the 4.5-code start, and inside the code next to the target boundary the detector gives only a half-code
error, so the integral recovers at 1/32 LSB a cycle while the phase slides one code early for three
cycles and the held count restarts. No zero crossing follows, so the gear does not shift. This stands
in signoff/pending.

## Loop model

From the model bench: block measurements at the corner on the schematic, then the loop model. Jitter is
integrated from 10 kHz to 20 MHz over 655 us with every noise source on (oscillator white and flicker FM
from the pn estimate, reference floor of -150 dBc/Hz, comparator noise of 0.8 ps), so it is an estimate.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Integrated jitter (ps rms) | at most 2.5 | 0.79 | 0.84 | 0.78 |
| Cold lock from reset, worst of 32 start phases (us) | at most 15 | 12.67 | 13.06 | 12.78 |
| Relock after 200 missing cycles, worst of 32 (us) | at most 3 | 2.40 | 2.36 | 2.28 |
| Bandwidth while acquiring (MHz) | 1.5 to 2.5, stretch | 2.07 | 2.18 | 2.17 |
| Bandwidth once locked, 0.8 ps modulation (kHz) | 375 to 625, stretch | 3352 | 3404 | 3672 |
| Drift ramp -40 to 125 C and back in 2 ms: largest phase error (ps) | one TDC step | 6.5 | 7.3 | 7.2 |
| Hops in the drift ramp | | 6 | 2 | 6 |
| Same with the band step 3 LSB too large (ps) | one TDC step | 32.1 | 34.6 | 20.3 |
| Same with the band step 3 LSB too small (ps) | one TDC step | 26.8 | 36.7 | 24.2 |
| Tracking-gear limit cycle, noiseless: amplitude (ps) and period (cycles) | | 1.44, 85.3 | 1.85, 12.6 | 1.64, 18.0 |
| The same with noise | | 4.12, 14.6 | 3.77, 22.3 | 4.10, 22.8 |
| Slew of a half-code error (ps a cycle) | above the walk | 0.373 | 0.366 | 0.359 |
| Oscillator random walk (ps a cycle) | | 0.060 | 0.043 | 0.081 |
| CPU time of the bench (s) | | 786 | 760 | 858 |

The tracking gear gives a half-code error three linear integral steps and 5/4 of the proportional step,
so its slew stays above the oscillator's random walk and the drift ramp is followed. At 0.8 ps of
modulation this makes the locked loop about a 3 MHz bang-bang loop, so the stretch row bw_locked is
missed while the jitter stays well under the limit. With a 3 LSB error in the band step the hop transient
passes one TDC step while lock stays high, which stands in signoff/pending.

## Controller

From the logic bench (Verilated controller in the loop model, typical parameters in tests/cases) and
its Icarus reset test: 31 cases, 0 failures, 0 unknown outputs after reset. The register map
and ports are in doc/registers.md.

<!-- Written by tools/datasheet/fill.py from tools/datasheet/datasheet.md.in and the figures of a signoff run. -->
