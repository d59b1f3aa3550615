import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
LIMIT_DBC = -110
REPORT_OFFSET = 1e6
LABELS = {
    "pair_n": "NMOS pair", "pair_p": "PMOS pair", "tail": "tail device and filter", "bias": "bias block",
    "coil": "coil series resistance", "banks": "coarse and fine banks", "buffers": "cml2cmos buffers and loads",
}
KIND = "estimate from the ISF and .noise, schematic"


def spectrum_file(path):
    if path.is_file():
        return path
    found = sorted(path.glob("**/pn/spectrum.txt"))
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} pn spectra found, one needed")
    return found[0]


def read_spectrum(path):
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if names[:3] != ["offset_hz", "total", "white"]:
        raise ValueError(f"{path}: not a pn spectrum")
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[0] < 2 or table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: garbled spectrum")
    if not np.all(np.diff(table[:, 0]) > 0) or table[0, 0] <= 0:
        raise ValueError(f"{path}: offsets not positive and rising")
    return {name: table[:, i] for i, name in enumerate(names)}


def level_at(spectrum, offset, name="total"):
    """L(f) at an offset inside the table, interpolated on a log offset as the pn bench does."""
    offsets = spectrum["offset_hz"]
    if not offsets[0] <= offset <= offsets[-1]:
        raise ValueError(f"{offset:g} Hz lies outside the spectrum's {offsets[0]:g} to {offsets[-1]:g} Hz")
    return float(np.interp(np.log(offset), np.log(offsets), spectrum[name]))


def draw(spectrum, output, title):
    offsets = spectrum["offset_hz"]
    figure, axis = plt.subplots(figsize=(6.4, 4.4))
    axis.semilogx(offsets, spectrum["total"], color="black", linewidth=2, label="total")
    for name, label in LABELS.items():
        if name in spectrum:
            axis.semilogx(offsets, spectrum[name], linewidth=1, label=label)
    axis.plot([REPORT_OFFSET], [LIMIT_DBC], marker="v", color="red", linestyle="none", label="limit at 1 MHz")
    level = level_at(spectrum, REPORT_OFFSET)
    axis.plot([REPORT_OFFSET], [level], marker="o", color="black", linestyle="none",
              label=f"total at 1 MHz, {level:.1f} dBc/Hz")
    axis.set_xlim(offsets[0], offsets[-1])
    axis.set_ylim(max(min(spectrum["total"].min(), LIMIT_DBC) - 45, -190), spectrum["total"].max() + 5)
    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="upper right")
    axis.set_title(title, fontsize=8)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Oscillator phase noise by source from a pn bench run")
    parser.add_argument("run", type=Path, help="run folder of the pn bench at tt, or its spectrum.txt")
    parser.add_argument("--output", type=Path, default=ROOT / "build" / "plots" / "phase_noise.png")
    parser.add_argument("--run-name", default="a run in the working copy", help="the run named in the title")
    arguments = parser.parse_args()
    try:
        spectrum = read_spectrum(spectrum_file(arguments.run))
    except (OSError, ValueError) as failure:
        raise SystemExit(f"phase noise: {failure}") from None
    draw(spectrum, arguments.output, f"Oscillator phase noise by source ({KIND})\n{arguments.run_name}")
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
