import os
import sys
from pathlib import Path

COLUMNS = ["stage", "trip_s", "simulated_s", "word", "pol", "skew_s"]
FIRST, SECOND, BISECTION, FILL = 0, 1, 2, 3
MIN_SWEEP = 21
MAX_STEP_S = 1.0e-12
REACH_S = 10e-12
SLACK_S = 1e-15  # rounding of the printed trip times


class MeasurementError(Exception):
    pass


def read_table(path):
    """Rows of the conversion table as dictionaries. The first column is the conversion number."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if not lines:
        raise MeasurementError(f"{path} is empty")
    names = lines[0].split()
    if names[1:] != COLUMNS:
        raise MeasurementError(f"{path}: columns {names[1:]}, expected {COLUMNS}")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}: ragged row '{line}'")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise MeasurementError(f"{path}: unreadable row '{line}'") from None
        row = dict(zip(COLUMNS, values))
        for name in ("stage", "word", "pol"):
            if row[name] != round(row[name]):
                raise MeasurementError(f"{path}: {name} {row[name]} is not a whole number")
            row[name] = int(round(row[name]))
        rows.append(row)
    return rows


def figures(rows):
    """k is the word of the first conversion, which sits inside a code. The bisection and the fill lie on
    one grid of trip times between the first conversion and one that read k + 1, the sweep, and every
    word of it must be k or k + 1 with pol 0: any other word or polarity is a bad code. The sweep must
    read both k and k + 1, or it has not crossed the edge and measures nothing, and it must step the trip
    by 1 ps or less from 10 ps before its first k + 1 to 10 ps after its last k. flicker_ps is how far
    the last k lies beyond the first k + 1, and simulated_step_ps the largest step of the simulated trip
    times there."""
    if any(row["stage"] not in (FIRST, SECOND, BISECTION, FILL) for row in rows):
        raise MeasurementError("a row has an unknown stage")
    firsts = [row for row in rows if row["stage"] == FIRST]
    if len(firsts) != 1:
        raise MeasurementError(f"{len(firsts)} first conversions, expected one")
    code = firsts[0]["word"]
    sweep = sorted((row for row in rows if row["stage"] in (BISECTION, FILL)), key=lambda row: row["trip_s"])
    words = {row["word"] for row in sweep}
    if code not in words or code + 1 not in words:
        raise MeasurementError(f"the sweep does not read both {code} and {code + 1}: it missed the edge")
    first_above = min(row["trip_s"] for row in sweep if row["word"] == code + 1)
    last_below = max(row["trip_s"] for row in sweep if row["word"] == code)
    start, end = first_above - REACH_S, last_below + REACH_S
    trips = [row["trip_s"] for row in sweep]
    if trips[0] > start + SLACK_S or trips[-1] < end - SLACK_S:
        raise MeasurementError("the sweep does not reach 10 ps either side of the edge")
    low = max(i for i, trip in enumerate(trips) if trip <= start + SLACK_S)
    high = min(i for i, trip in enumerate(trips) if trip >= end - SLACK_S)
    covering = trips[low:high + 1]
    step = max(after - before for before, after in zip(covering, covering[1:]))
    if step > MAX_STEP_S + SLACK_S:
        raise MeasurementError(f"the sweep steps the trip by {step * 1e12:.3f} ps near the edge, more than 1 ps")
    if len(covering) < MIN_SWEEP:
        raise MeasurementError(f"{len(covering)} conversions cover the edge, at least {MIN_SWEEP} needed")
    bad = [row for row in sweep if row["word"] not in (code, code + 1) or row["pol"] != 0]
    simulated = sorted(row["simulated_s"] for row in sweep[low:high + 1])
    simulated_step = max(after - before for before, after in zip(simulated, simulated[1:]))
    return {
        "bad_codes": len(bad),
        "conversions": len(rows),
        "sweep_conversions": len(covering),
        "code_k": code,
        "sweep_step_ps": step * 1e12,
        "simulated_step_ps": simulated_step * 1e12,
        "flicker_ps": max(0.0, last_below - first_above) * 1e12,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = figures(read_table(folder / "conversions.txt"))
    except MeasurementError as error:
        print(f"tdc_meta: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
