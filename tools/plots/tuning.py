from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

BANDS = 32
HELD_STATES = 8
BANDS_COLUMNS = ("band", "fine0_hz", "fine255_hz")
HELD_COLUMNS = ("state", "held_band", "held_fine", "held_hz")
FINE_WORDS = (0, 128, 255)
TARGET_GHZ = 1.6
LOWEST_LIMIT_GHZ = 1.56
HIGHEST_LIMIT_GHZ = 1.64
FIGURE_TOLERANCE = 1e-5  # relative; tables and figures are the same vectors, printed to six digits or more
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}


@dataclass
class Tuning:
    top: np.ndarray  # every band at fine 0, Hz
    bottom: np.ndarray  # every band at fine 255, Hz
    held: list  # (band, fine word, Hz) of each held state

    @property
    def nearest(self):
        """The band that the osc bench found nearest 1.6 GHz, held at fine 0 and 255 at the end."""
        return self.held[-1][0]


# TABLES

def read_table(path, columns, rows):
    """The rows of a wrdata table with vector names, as an array."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0].split()) != columns:
        raise ValueError(f"{path}: missing or wrong header")
    table = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(columns):
            raise ValueError(f"{path}:{number}: {len(words)} fields")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None
        if not all(np.isfinite(values)):
            raise ValueError(f"{path}:{number}: not a number")
        table.append(values)
    if len(table) != rows:
        raise ValueError(f"{path}: {len(table)} rows, expected {rows}")
    return np.array(table)


def counted(values, count, path, what):
    if list(values) != list(range(count)):
        raise ValueError(f"{path}: {what} are not 0 to {count - 1} in order")


def read_bands(path):
    """Frequencies of every band at fine 0 and at fine 255 from the osc bench's sweep."""
    table = read_table(path, BANDS_COLUMNS, BANDS)
    counted(table[:, 0], BANDS, path, "bands")
    top, bottom = table[:, 1], table[:, 2]
    for band in range(BANDS):
        if not 0 < bottom[band] < top[band]:
            raise ValueError(f"{path}: band {band} is not lower at fine 255 than at fine 0")
    return top, bottom


def read_held(path):
    """Band, fine word and frequency of each state of the osc bench's held run."""
    table = read_table(path, HELD_COLUMNS, HELD_STATES)
    counted(table[:, 0], HELD_STATES, path, "states")
    held = []
    for state, band, fine, frequency in table:
        if band != round(band) or not 0 <= band < BANDS or fine not in FINE_WORDS or frequency <= 0:
            raise ValueError(f"{path}: state {state:.0f} holds band {band:g} at fine {fine:g}, {frequency:g} Hz")
        held.append((int(band), int(fine), frequency))
    nearest = held[-1][0]
    if [(band, fine) for band, fine, _ in held[-2:]] != [(nearest, 0), (nearest, 255)]:
        raise ValueError(f"{path}: the last two states are not one band at fine 0 and 255")
    return held


def read_tuning(folder):
    folder = Path(folder)
    top, bottom = read_bands(folder / "bands.txt")
    return Tuning(top, bottom, read_held(folder / "held.txt"))


def check_figures(tuning, figures):
    """The tables against the figures that the same osc run printed."""
    expected = {"fmax_ghz": tuning.top[0] * 1e-9, "fmin_ghz": tuning.bottom[-1] * 1e-9, "band_1g6": tuning.nearest}
    for name, value in expected.items():
        if name not in figures:
            raise ValueError(f"the osc run printed no {name}")
        if abs(figures[name] - value) > FIGURE_TOLERANCE * abs(value):
            raise ValueError(f"the osc run printed {name} = {figures[name]:g}, its tables give {value:g}")


# PLOT

def draw(corners, output, title):
    figure = plt.figure(figsize=(9, 7.4))
    grid = figure.add_gridspec(2, len(corners), height_ratios=(1.25, 1))

    # EVERY BAND
    ranges = figure.add_subplot(grid[0, :])
    for index, (corner, tuning) in enumerate(corners.items()):
        bands = np.arange(BANDS) + (index - (len(corners) - 1) / 2) * 0.25
        ranges.vlines(bands, tuning.bottom * 1e-9, tuning.top * 1e-9, color=COLOURS[corner], linewidth=2.5,
                      label=f"{corner}, fine 255 to fine 0")
    ranges.axhline(TARGET_GHZ, color="black", linewidth=0.6, linestyle=":", label="1.6 GHz")
    for limit in (LOWEST_LIMIT_GHZ, HIGHEST_LIMIT_GHZ):
        ranges.axhline(limit, color="grey", linewidth=0.8, linestyle="--",
                       label="lowest at most 1.56, highest at least 1.64" if limit == LOWEST_LIMIT_GHZ else None)
    ranges.set_xlabel("coarse band")
    ranges.set_ylabel("frequency (GHz)")
    ranges.set_xticks(range(0, BANDS, 2))
    ranges.grid(True, linewidth=0.3)
    ranges.legend(fontsize=7, loc="upper right")

    # BANDS NEAR 1.6 GHZ
    for index, (corner, tuning) in enumerate(corners.items()):
        axis = figure.add_subplot(grid[1, index])
        held = sorted({band for band, fine, _ in tuning.held if fine == 128})
        colours = plt.cm.viridis(np.linspace(0, 0.9, len(held)))
        for band, colour in zip(held, colours):
            axis.plot([0, 255], [tuning.top[band] * 1e-9, tuning.bottom[band] * 1e-9], color=colour,
                      linewidth=1, label=f"band {band}")
        for band, fine, frequency in tuning.held:
            colour = colours[held.index(band)] if band in held else "black"
            axis.plot(fine, frequency * 1e-9, marker="o" if fine == 128 else "s", markersize=4, color=colour,
                      linestyle="none")
        axis.axhline(TARGET_GHZ, color="black", linewidth=0.6, linestyle=":")
        axis.set_xlim(-10, 265)
        axis.set_xticks(FINE_WORDS)
        axis.set_xlabel("fine word")
        if index == 0:
            axis.set_ylabel("frequency (GHz)")
        axis.set_title(f"{corner}, band {tuning.nearest} nearest 1.6 GHz", fontsize=8)
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=6, loc="upper right")

    figure.suptitle(title, fontsize=9)
    figure.text(0.5, 0.005, "Lines join each band's ends in the sweep. Dots are the held run at fine 128, "
                "squares the nearest band held at fine 0 and 255.", ha="center", fontsize=7)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=100)
    plt.close(figure)
