import os
import sys
from pathlib import Path

import numpy as np

CODES = 32


class MeasurementError(Exception):
    pass


def read_capacitances(path):
    """Capacitance across the tank at codes 0 to 31, in F, from the deck's table."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["index", "capacitance"]:
        raise MeasurementError(f"{path}: the header is not 'index capacitance'")
    try:
        table = np.array([[float(value) for value in line] for line in lines[1:]], dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable row ({error})") from None
    if table.shape != (CODES, 2):
        raise MeasurementError(f"{path}: {len(lines) - 1} rows of codes, {CODES} expected")
    if not np.all(np.isfinite(table)) or not np.array_equal(table[:, 0], np.arange(CODES)):
        raise MeasurementError(f"{path}: a value is not finite or the codes are not 0 to {CODES - 1}")
    return table[:, 1]


def linearity(capacitance):
    """Mean step and differential nonlinearity of every step, in mean steps. The worst is the step
    furthest from the mean, whichever side."""
    steps = np.diff(capacitance)
    mean_step = (capacitance[-1] - capacitance[0]) / (len(capacitance) - 1)
    if not mean_step > 0:
        raise MeasurementError("the capacitance does not rise from the lowest code to the highest")
    dnl = steps / mean_step - 1
    worst = int(np.argmax(np.abs(dnl)))
    return {
        "coarse_dnl": float(abs(dnl[worst])),
        "coarse_dnl_signed": float(dnl[worst]),
        "coarse_dnl_code": worst + 1,
        "coarse_step_ff": float(mean_step * 1e15),
        "coarse_span_pf": float((capacitance[-1] - capacitance[0]) * 1e12),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = linearity(read_capacitances(folder / "capacitance.txt"))
    except MeasurementError as error:
        print(f"bank: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
