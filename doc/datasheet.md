# Wicta datasheet

Wicta is a 1.6 GHz integer-N all-digital PLL on SKY130 with a 50 MHz reference and a feedback ratio of
32. It runs from 1.8 V +-5 % at -40 to 125 C. This first issue of the datasheet covers the blocks and the
loop at the typical corner, with the slow and fast corners where a bench already runs there. Figures
from the schematic are transistor netlists with junction areas and estimated wire loads. No figure here
comes from an extracted layout or from the loop model, which are not built yet.

## Corners

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 V | 27 C | typical |
| ss | slow | 1.71 V | 125 C | high |
| ff | fast | 1.89 V | -40 C | low |

## Oscillator

From the osc bench in `signoff run signoff/wicta.toml`, schematic.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Lowest frequency, every bank bit on (GHz) | at most 1.56 | 1.427 | 1.339 | 1.523 |
| Highest frequency, every bank bit off (GHz) | at least 1.64 | 1.773 | 1.683 | 1.866 |
| Least overlap of adjacent coarse bands (% of fine range) | at least 20 | 62.8 | 62.0 | 56.1 |
| Fine-bank gain (kHz a LSB) | | 117.5 | 156.3 | 85.8 |
| Fine range (MHz) | | 30.0 | 39.8 | 21.9 |
| Differential tank amplitude (V) | | 1.02 | 1.01 | 1.02 |
| Largest coarse step (MHz) | | 13.6 | 13.4 | 13.4 |

At tt the band that holds 1.6 GHz is coarse code 13, with 1.6154, 1.5996 and 1.5854 GHz at fine words 0,
128 and 255. The steady supply currents at tt are 3.79 mA in the oscillator core and banks, 1.35 mA in the
two cml2cmos buffers and 0.20 mA in the bias. The tank frequency moves by -27 MHz from -40 to 125 C at
the typical process (band 13, fine word 128, a run of the osc bench outside signoff).

## TDC

From the tdc bench, `signoff sim signoff/wicta.toml tdc` at each corner and with 16 mismatch samples at
tt, on the commit that moved the retime start onto the stop flops, schematic. The mismatch samples gave
steps of 14.65 to 17.54 ps.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Step before normalisation (ps) | 13 to 18 | 15.88 | 16.75 | 16.67 |
| Offset (ps) | | 7.2 | -22.2 | 5.7 |
| Largest deviation from the linear fit (LSB) | | 0.42 | 0.71 | 0.67 |
| Largest code error in the carry sweep (LSB) | at most 1 | 0.61 | 0.60 | 0.58 |
| Worst conversion time from the reference edge (ns) | | 15.00 | 15.72 | 14.30 |
| Supply current (mA) | | 0.70 | 0.68 | 0.72 |

## Divider

From benches/divider.sp at each corner (run outside signoff), schematic.

| Figure | tt | ss | ff |
|---|---|---|---|
| Divides by 32 at 1.6 and 1.76 GHz | yes | yes | yes |
| Clock to d32 delay (ps) | 538 | 720 | 424 |
| Highest input frequency found (GHz) | 5.37 | 4.30 | 6.71 or more |
| Power (mW) | 0.13 | 0.12 | 0.14 |

## Loop

From the loop bench, `signoff sim signoff/wicta.toml loop` at each corner on the same commit as the TDC
figures. The settling run uses a behavioural oscillator and dividers fitted to transistor runs at the
same corner, with the TDC and bias on transistors and the logic co-simulated. The ten-cycle run has every
analog block on transistors and counts oscillator edges from the alignment edge on.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Band and fine preset | | 13, 118 | 5, 101 | 23, 112 | fits |
| Fine-bank gain at the band (kHz a LSB) | | -120.9 | -157.7 | -89.6 | fits |
| Reference cycles held within one TDC step at the end | at least 32 | 42 | 40 | 39 | settling run |
| True phase error, rms (ps) | | 4.05 | 2.24 | 1.39 | settling run, noiseless, not a jitter figure |
| Cycle of the gear shift | | 46 | none | none | settling run |
| Largest count error in ten reference cycles | at most 0 | 0 | 1 | 0 | ten cycles on transistors |
| Sign of the correction against the preset error | 1 | 1 | 1 | 1 | ten cycles on transistors |
| Frequency change over the ten cycles (MHz) | | -0.34 | -0.16 | -0.35 | ten cycles on transistors |
| CPU time of the bench (s) | | 2894 | 3704 | 4373 | both runs and the fits |

The count error of 1 at ss is an open row. There the oscillator on transistors runs about 1 MHz fast of
its fitted preset, so the reference edge walks about 20 ps a cycle towards the oscillator edge and the
ninth counted cycle reads 33. The banks' off-state inner nodes are held only by NMOS pull-ups, which
conduct at the bottom of the swing, so they charge for microseconds and the frequency creeps at a fixed
code. At ss and ff the settling run holds lock in the acquisition gear. The gear shifts only where the error
changes sign, and in these noiseless runs the error stays half a code on one side of the boundary to the
end of the run.
