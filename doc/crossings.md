<!-- Written by tools/crossings/table.py from the run folders of make crossings. -->

# Crossings

Each block's shortest bench ran once at every crossing below (`make -j 2 crossings`), on the commit named in its section. The signed-off corners are tt, ss (1.71 V, 125 C, passives high) and ff (1.89 V, -40 C, passives low), and the crossings configuration gives the reason for each crossing's supply and temperature. Every figure comes from a transistor simulation, and each bench names its netlists. A limit is the specification's where a row of the locked limits names the figure, and the project's where a row of the crossings configuration does. A figure without a limit is printed only.

| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 | -40 | res high, cap high |
| ff_hot | ff | 1.71 | 125 | res low, cap low |
| ff_passives_high | ff | 1.71 | -40 | res high, cap high |
| ss_passives_low | ss | 1.71 | -40 | res low, cap low |
| ff_passives_high_hot | ff | 1.71 | 125 | res high, cap high |

## osc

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

## tdc

Netlists: schematic, extracted tdc_interp. Commit: 0175a07, 60a9ea0.

| Figure | Limit | ss_cold | ff_hot | ff_passives_high | ss_passives_low | ff_passives_high_hot |
|---|---|---|---|---|---|---|
| TDC step before normalisation (schematic) (ps) | at least 13 ps, at most 18 ps (specification) | 20.02 missed | 17.096 met | 16.265 met | 19.282 missed | 15.334 met |
| Largest deviation from the linear fit, codes 1 to 30 (LSB) |  | 1.0692 | 0.71542 | 0.30996 | 0.95144 | 0.53535 |
| Offset of the linear fit (ps) |  | -95.301 | -38.869 | -27.399 | -79.74 | -40.768 |
| Conversion time from the reference edge at the largest code, conversions back to back, for a word stable 2 ns before the next (ns) | at most 18 ns (project) | 17.007 met | 16.218 met | 16.853 met | 17.007 met | 18.094 missed |
| CPU time of the tdc bench (s) |  | 122.9 | 97.8 | 119.9 | 96.8 | 87.6 |

## tdc_sweep

Netlists: schematic, extracted tdc_interp. Commit: 0175a07.

| Figure | Limit | ss_cold | ff_hot | ff_passives_high | ss_passives_low | ff_passives_high_hot |
|---|---|---|---|---|---|---|
| Codes between the smallest and the largest that a sweep of the fraction over the half period in steps of at most half a code, conversions back to back, never reads (transistors) | at most 0 (specification) | 8 missed | 0 met | 3 missed | 5 missed | 0 met |
| Codes between the smallest and the largest that a sweep of the fraction in half-code steps, conversions back to back, never reads | at most 0 (project) | 8 missed | 0 met | 3 missed | 5 missed | 0 met |
| Change of a conversion's stretched interval between a short and a long conversion ahead of it (LSB) | at most 0.5 LSB (project) | 4.2293 missed | 0.039639 met | 0.12156 met | 3.6605 missed | 0.63761 missed |

## interp

Netlists: extracted tdc_interp. Commit: 0175a07.

| Figure | Limit | ss_cold | ff_hot | ff_passives_high | ss_passives_low | ff_passives_high_hot |
|---|---|---|---|---|---|---|
| TDC step before normalisation, 625 ps over the stretch of the extracted stretcher and comparator (ps) | at least 13 ps, at most 18 ps (specification) | no figure | 17.06 met | 14.87 met | no figure | 15.29 met |
| Stretch of the extracted stretcher and comparator |  | no figure | 36.635 | 42.029 | no figure | 40.875 |
| End of the short fraction to the fall of below (ns) |  | no figure | 5.1717 | 4.5241 | no figure | 5.2752 |
| CPU time of the interp bench (s) |  | no figure | 12.5 | 13.4 | no figure | 11.2 |

At ss_cold the interp bench gave no figure: conversion 1: below did not fall within the conversion

At ss_passives_low the interp bench gave no figure: C_s did not return to its reset level between the conversions

## divider

Netlists: schematic. Commit: 0175a07.

| Figure | Limit | ss_cold | ff_hot | ff_passives_high | ss_passives_low | ff_passives_high_hot |
|---|---|---|---|---|---|---|
| Divides by 32 at 1.6 and 1.76 GHz, 1 for yes (schematic) | at least 1 (project) | 1 met | 1 met | 1 met | 1 met | 1 met |
| Clock to d32 delay at 1.6 GHz (schematic) (ps) |  | 699.44 | 518.18 | 498.35 | 699.44 | 518.18 |
| Highest input frequency found that divides right (schematic) (GHz) |  | 3.44 | 5.37 | 5.37 | 3.44 | 5.37 |
| CPU time of the divider bench (s) |  | 25.21 | 34.91 | 35.22 | 27.16 | 39.04 |

## Misses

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
