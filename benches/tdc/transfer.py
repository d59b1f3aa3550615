import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import conversions as cv  # noqa: E402

WARM_UP = 1
LEAST = 4


def figures(wave, vdd):
    """Figures of the tdc bench from its run of back-to-back conversions. The first conversion follows
    the idle start and is left out."""
    measured = cv.split(wave, vdd, skip=WARM_UP)
    if len(measured) < LEAST:
        raise cv.MeasurementError(f"{len(measured)} conversions after the warm-up, at least {LEAST} needed")
    period = cv.clock_period(wave, measured[0].reference)
    transfer = cv.fit(measured)
    largest, capture = cv.largest_code_capture(measured, transfer, period)
    values = {
        "step_ps": transfer.step * 1e12,
        "offset_ps": transfer.offset * 1e12,
        "inl_lsb": max(abs(r) for r in transfer.residuals),
        "largest_code": largest,
        "conv_ns": capture * 1e9,
        "idd_ma": max(c.current for c in measured[:-1]) * 1e3,
        "pol_errors": cv.polarity_errors(measured),
    }
    if set(transfer.intercepts) == {0, 1}:
        values["pol_offset_lsb"] = transfer.polarity_offset
    return values


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("tdc: SIGNOFF_VDD is missing or not a number")
        return 1
    try:
        values = figures(cv.read_waveforms(folder / "conversions.txt"), vdd)
    except (cv.MeasurementError, ValueError) as error:
        print(f"tdc: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
