import os
import sys
from pathlib import Path

import numpy as np

# Each output with the direction of the tank's differential edge that makes it rise: ck and clk_out
# follow coil_p, ckb follows coil_n.
OUTPUTS = {"ck": 1, "ckb": -1, "clk_out": 1}
COLUMNS = ["coil_p", "coil_n", *OUTPUTS]
MIN_CYCLES = 3


class MeasurementError(Exception):
    pass


def read_window(path):
    """Columns of the window file by name. The first column is time."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise MeasurementError(f"{path} has no column {', '.join(missing)}")
    try:
        rows = [[float(value) for value in line.split()] for line in lines[1:] if line.strip()]
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable row ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(names) or len(table) < 10:
        raise MeasurementError(f"{path}: ragged or short table")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError(f"{path}: a value is not finite or time does not rise")
    window = {"time": table[:, 0]}
    window.update({name: table[:, names.index(name)] for name in COLUMNS})
    return window


def crossings(time, signal, level):
    """Rising and falling crossings of level, linearly interpolated."""
    above = signal > level
    steps = np.nonzero(above[1:] != above[:-1])[0]
    share = (level - signal[steps]) / (signal[steps + 1] - signal[steps])
    times = time[steps] + share * (time[steps + 1] - time[steps])
    rising = above[steps + 1]
    return times[rising], times[~rising]


def output_figures(time, tank, output, vdd, direction):
    """Levels as fractions of vdd, duty cycle in % at vdd / 2 and delay in ps from the tank's zero crossing
    to the output's, the mean of both edges. direction is the sign of the tank edge that makes the output
    rise."""
    rises, falls = crossings(time, output, vdd / 2)
    tank_rises, tank_falls = crossings(time, tank, 0.0)
    if len(rises) < MIN_CYCLES or len(falls) < MIN_CYCLES:
        raise MeasurementError(f"fewer than {MIN_CYCLES} output cycles: the output does not cross vdd / 2")
    before_rise, before_fall = (tank_rises, tank_falls) if direction > 0 else (tank_falls, tank_rises)
    period = np.mean(np.diff(rises))
    highs = [fall - rise for rise in rises for fall in falls[falls > rise][:1] if fall - rise < period]
    if len(highs) < MIN_CYCLES - 1:
        raise MeasurementError("too few complete output cycles for the duty cycle")
    delays = []
    for edges, causes in ((rises, before_rise), (falls, before_fall)):
        for edge in edges:
            earlier = causes[causes < edge]
            if len(earlier):
                delays.append(edge - earlier[-1])
    if len(delays) < 2 * (MIN_CYCLES - 1):
        raise MeasurementError("too few tank edges ahead of the output edges for the delay")
    return {
        "low_frac": float(np.min(output) / vdd),
        "high_frac": float(np.max(output) / vdd),
        "duty_pct": float(100 * np.mean(highs) / period),
        "delay_ps": float(1e12 * np.mean(delays)),
    }


def worst(per_output):
    """Worst of every figure over the outputs: the low level and the high level furthest from their rails,
    whichever side, the duty cycle furthest from 50 % and the longest delay."""
    values = list(per_output.values())
    return {
        "low_frac": max((figures["low_frac"] for figures in values), key=abs),
        "high_frac": max((figures["high_frac"] for figures in values), key=lambda high: abs(high - 1)),
        "duty_pct": max((figures["duty_pct"] for figures in values), key=lambda duty: abs(duty - 50)),
        "delay_ps": max(figures["delay_ps"] for figures in values),
    }


def measure(window, vdd):
    tank = window["coil_p"] - window["coil_n"]
    per_output = {name: output_figures(window["time"], tank, window[name], vdd, direction)
                  for name, direction in OUTPUTS.items()}
    return per_output, worst(per_output)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        per_output, figures = measure(read_window(folder / "window.txt"), vdd)
    except MeasurementError as error:
        print(f"cml2cmos: {error}")
        return 1
    for name, values in per_output.items():
        print(f"{name}_duty_pct = {values['duty_pct']:.3f}")
        print(f"{name}_delay_ps = {values['delay_ps']:.2f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
