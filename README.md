# Wicta

Wicta is a 1.6 GHz all-digital PLL on SKY130, the general clock generator of a system on chip. It
multiplies a 50 MHz reference by 32. An LC oscillator with switched MIM banks is steered by a
reference-clocked digital loop, and the phase detector is a time-to-digital converter that stretches the
interval from the reference edge to the next oscillator edge 40 times, so that a counter clocked by the
oscillator resolves it to 15.6 ps.

```
                 +------------------- controller (SystemVerilog, reference clock) ----------------+
 ref_clk 50M --->|  loop_filter (unwrap, two-gear PI)  ->  sigma_delta  ->  coarse[4:0] fine[7:0]  |
                 +--^ {pol, code[4:0]} -------------------------------------------------|---------+
                    |                                                                    v
 ref_clk -> tdc_splitter -> tdc_interp (tdc_stretcher, tdc_comparator)      dco_bank_coarse, dco_bank_fine
                 ^                              |                                        |
                 |          tdc_counter <- tdc_retime (oscillator clock)   dco_core <-> coil (pi model, Q = 10)
                 |                                                                       |
                 +------------- cml2cmos (internal clock) <------------------------------+--> cml2cmos -> clk_out
                                      |
                                      +--> divider (five div2_tspc): div8, div32
 bias (beta multiplier): oscillator tail, stretcher currents, comparator
```

## Status

Every block of the loop is a first-cut transistor circuit, and the loop holds lock at every corner. The
controller (register block, sequencer, band search, TDC normalisation, loop filter with the band hop, lock
detection, reference monitor) is synthesisable SystemVerilog, and the event-driven C++ loop model runs it
through Verilator with parameters that its own bench measures at each corner. The stretcher and comparator
(tdc_interp) are drawn by a short gdstk script, pass DRC and LVS, and every bench that holds them simulates
their extracted layout. The controller's loop filter is one datapath that both gears share, its
registers that hold still in lock are clock-gated, and the flow bench takes it through the kit's stock
OpenROAD flow (flow/run.sh) in every sign-off run, beside the power, detector, clock-buffer and
trip-sweep benches. The crossings of process, supply,
temperature and passives are run outside CI by `make crossings`. Every TDC bench converts back to back
at the reference period after a warm-up conversion, the model's TDC is the measured steady-state transfer,
and calibration takes the span from the smallest to the largest code it sees. The rows that the cold end
threatens run again at ss, 1.71 V and -40 C with high passives. There the TDC still loses its short
fractions, so calibration stops in FAIL and the PLL does not lock: the TDC's cold rows and the cold
lock, relock and jitter rows fail. Every row and part that is still open stands in signoff/pending
with its reason.

## Results

<!-- Written by tools/datasheet/fill.py from tools/datasheet/results.md.in and the figures of a signoff run. -->
Figures at the typical corner (tt, 1.8 V, 27 C) from `signoff run signoff/wicta.toml` in `.ci/run` on a
clean clone of commit 6854890. doc/datasheet.md has every corner. "Extracted tdc_interp" means
the TDC's drawn stretcher and comparator simulated from their extracted layout (capacitance only) and the
other blocks from their schematics. "Schematic" means transistor netlists with junction areas and
estimated wire loads, "behavioural" a block replaced by a model fitted to
its bench in the same run, and "model" the loop model around the Verilated controller on parameters that
the model bench measures at the same corner. Jitter and phase noise are estimates from
simulated sensitivities and device noise.

| Figure | Limit | tt | Run | Kind |
|---|---|---|---|---|
| Lowest oscillator frequency (GHz) | at most 1.56 | 1.424 | osc bench | schematic |
| Highest oscillator frequency (GHz) | at least 1.64 | 1.750 | osc bench | schematic |
| Least coarse band overlap (% of fine range) | at least 20 | 64.9 | osc bench | schematic |
| Fine-bank gain (kHz a LSB) | | 115.3 | osc bench | schematic |
| Frequency change from 20 to 400 ns after a code change (LSB) | at most 0.5 | 0.064 | settle bench | schematic |
| Phase noise at 1 MHz (dBc/Hz) | at most -110 | -122.8 | pn bench | schematic, estimate |
| TDC step before normalisation (ps) | 13 to 18 | 15.66 | tdc bench | extracted tdc_interp |
| Missing codes in the sweep of the fraction | 0 | 0 | tdc_sweep bench | extracted tdc_interp |
| Reference cycles held in lock at the end of the settling run | at least 32 | 37 | loop bench, settling run | extracted tdc_interp, schematic TDC and bias, behavioural oscillator and dividers |
| Largest count error in ten reference cycles | at most 0 | 0 | loop bench, ten cycles | extracted tdc_interp |
| Sign of the correction against a preset error | 1 | 1 | loop bench, ten cycles | extracted tdc_interp |
| Model against the settling run, largest difference of the step responses (% of the step) | at most 20 | 8.5 | loop bench, settling run and model | model and extracted tdc_interp |
| Integrated jitter, 10 kHz to 20 MHz (ps rms) | at most 2.5 | 0.80 | model bench | model, estimate |
| Cold lock from reset, worst of 32 (us) | at most 15 | 14.78 | model bench | model |
| Relock after a 200-cycle loss, worst of 32 (us) | at most 3 | 2.34 | model bench | model |
| Bandwidth acquiring / locked, in lock | 2 MHz / 500 kHz, stretch | 2.10 MHz / 3637 kHz | model bench | model |
| Bandwidth once locked at one TDC step of modulation (kHz) | | 523 | model bench | model, large-signal |
| TDC noise of a conversion at its input (ps rms) | | 0.82 | model bench | extracted tdc_interp, estimate from .noise |
| Drift ramp -40 to 125 C and back, largest phase error (ps) | one TDC step | 8.7 | model bench | model |
| The same with the band steps 3 LSB too large / too small (ps) | one TDC step | 9.4 / 12.2 | model bench | model |
| Total power in lock (mW) | at most 24 | 12.80 | power bench | extracted tdc_interp, schematic, logic from the synthesised netlist |
| Controller's share of the power (mW) | budget 1.5 | 1.93 | power bench | synthesised netlist, traced activity |
| Reference spur (dBc) | at most -60, stretch | -83.5 | pd bench | extracted tdc_interp |
| Static phase error of the detector (ps) | stretch, printed | 21.5 | pd bench | extracted tdc_interp |
| Clock buffers from 0.25 V a side: low / high level (of vdd), duty (%) | 0.1 / 0.9, 45 to 55 | -0.013 / 1.031, 51.8 | cml bench | schematic, extracted tdc_interp as load |
| Words other than k and k + 1 in the trip sweep | 0 | 0 | tdc_meta bench | extracted tdc_interp |
| Divider divides by 32 at 1.6 and 1.76 GHz | 1 | 1 | divider bench | schematic |
| Step of the drawn tdc_interp, 625 ps over its stretch (ps) | 13 to 18 | 15.81 | interp bench, signoff/tdc_interp.toml | extracted |
| Area of the drawn tdc_interp (um2) | | 6080 | signoff/tdc_interp.toml | layout |
| Controller cells after the flow's synthesis | budget 10,000 | 11283 | flow bench | flow's synthesis |
| Routing DRC / antenna violations of the controller | 0 / 0 | 0 / 0 | flow bench | routed, extracted |
| Controller's worst setup / hold slack, slow and fast corners (ns) | at least 0 | +0.589 / +0.101 | flow bench | routed, extracted |
| Logic bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | logic bench | RTL in the model, Icarus |
| Loop bench CPU time (s) | | 1220 | loop bench | |

That CI run took 3464 s (57.7 minutes) of wall time and 390 CPU minutes on 8 cores, against the 40 minutes and 25 CPU minutes a
corner for the loop bench of the Wicta architecture (section Benches and CPU time); both stand in
signoff/pending.

![Lock transient of the settling run at tt](doc/plots/lock_transient.png)

## Commands

The tools are those of the chip machine: ngspice, Icarus Verilog, the SKY130 kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending. `make lock`
and `make test` install the Python packages in requirements.txt on a fresh machine before they run.

| Command | What it does |
|---|---|
| `make lock` | Main job. Runs the loop bench at the typical corner (fits, TDC transfer run, settling run, ten cycles on transistors) and draws build/plots/lock_transient.png. |
| `make test` | Builds the logic and draws tdc_interp, runs the unit tests of the logic and of the bench measurements, then `signoff run signoff/tdc_interp.toml` (DRC, LVS, extraction and the interp bench of the drawn block) and `signoff run signoff/wicta.toml` over every corner, and the interp bench on the schematic (`make interp-schematic`) for the datasheet. This is what CI runs. |
| `make datasheet CI_LOG=ci.log` | Writes doc/datasheet.md and the results above from the figures of the signoff run in build/signoff/wicta (or `RUN_FOLDER`), the runs of tdc_interp beside it and the output of the .ci/run that made it. |
| `make crossings` | Runs the shortest bench of each block once at each crossing of process, supply, temperature and passives outside the signed-off corners (about 85 CPU minutes; use `-j 2` or more) and writes doc/crossings.md. Not part of CI. |
| `make plots CI_LOG=ci.log` | Draws every plot in doc/plots. The lock transient, phase noise and tuning curve come from the run folders of the same signoff run and name the commit of its clone, and gm_id.png comes from the sizing tables. Nothing is drawn if a bench folder or file is missing. |

`make layout-plot` draws doc/plots/tdc_interp_layout.png from build/gds/tdc_interp.gds with `$PYTHON_EXE`, which has the klayout module. The title names the last commit of the layout's generator.

`make tables` rebuilds the device and delay tables in tools/sizing/tables and draws doc/plots/gm_id.png from them.
`make gds` draws the stretcher and comparator (tdc_interp) into build/gds/tdc_interp.gds, and `make build` does
so too. `signoff run signoff/tdc_interp.toml --only drc,lvs,pex` checks that layout.

## Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | One SPICE subcircuit a block. Parents (dco, divider, tdc, tdc_interp, wicta_pll) only instantiate leaves. |
| rtl/ | the controller, one module a file, with wicta_ctrl at the top (doc/registers.md) |
| model/ | the event-driven C++ loop model around the Verilated controller, and its unit tests |
| benches/ | osc, bank, tdc, interp, divider, cml2cmos and tdc_meta decks; the loop, pn, model, logic, settle, power, pd, tdc_sweep and flow command benches; the crossings configuration |
| signoff/ | the configuration, the locked limits and the list of open items |
| layout/ | the gdstk script that draws tdc_interp |
| flow/ | the controller's stock OpenROAD flow on sky130hd: configuration, constraints and its run script |
| tools/sizing/ | gm/ID and delay tables and their generator |
| doc/ | design review, design failures, datasheet and plots |
| tests/ | unit tests of the logic and of the bench measurements, typical model parameters, planted faults |
| tools/ | set-up, sizing tables, the datasheet generator and the plots |
