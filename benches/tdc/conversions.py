import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "loop"))
from measure import crossings  # noqa: E402

SIGNALS = ("ref", "ck", "ckb", "pol", "q0", "q1", "q2", "q3", "q4", "cap", "below")
COLUMNS = SIGNALS + ("idd",)
EARLY_CODES = 10  # below this a stop on the edge before ref is early, above it the stop is on the next edge
FIT_FROM = 20e-12
FIT_CODES = (1, 30)
WORD_LEAD = 20e-12  # the word is read this long before the next reference edge, as the logic registers it


class MeasurementError(Exception):
    pass


@dataclass
class Conversion:
    reference: float  # ref edge at the pins
    fraction: float  # ref edge to the clock edge that ended frac, as pol names it
    pins_fraction: float  # ref edge to the first clock edge after it, of either polarity
    edge_polarity: int  # 1 when that first edge is a rising ckb
    pol: int
    code: int
    capture: float  # ref edge to the rise of the capture pulse
    trip: float  # ref edge to the comparator's trip, nan where it did not trip
    current: float  # mean supply current from this ref edge to the next, nan for the last


@dataclass
class Transfer:
    step: float
    intercepts: dict  # code at zero fraction for each polarity
    residuals: list

    def code(self, fraction, pol):
        return fraction / self.step + self.intercepts[pol]

    @property
    def offset(self):
        return -self.step * float(np.mean(list(self.intercepts.values())))

    @property
    def polarity_offset(self):
        if set(self.intercepts) != {0, 1}:
            raise MeasurementError("the polarity offset needs conversions of both polarities")
        return self.intercepts[1] - self.intercepts[0]


# WAVEFORMS

def read_waveforms(path, columns=COLUMNS):
    """Columns of an ngspice wrdata file with one time scale and a header of vector names."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasurementError(f"{path}: {error}") from None
    names = [name.lower().replace("v(", "").replace(")", "") for name in names]
    if not names or names[0] != "time" or sorted(names[1:]) != sorted(columns):
        raise MeasurementError(f"{path}: columns {names}, expected time and {list(columns)}")
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise MeasurementError(f"{path}: {data.shape[0]} rows of {data.shape[1]} values for {len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: not a number")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return {name: data[:, i] for i, name in enumerate(names)}


def value_at(t, v, when):
    return float(np.interp(when, t, v))


# CONVERSIONS

def split(wave, vdd, skip=0):
    """One Conversion for each rising ref edge at the pins after the first skip, which only end the
    conversions before them. The word is the one the logic registers at the next ref edge, or the last
    sample's for the last conversion, which must have been captured."""
    t = wave["time"]
    level = vdd / 2
    references = crossings(t, wave["ref"], level)
    if len(references) == 0:
        raise MeasurementError("no reference edge")
    difference = wave["ck"] - wave["ckb"]
    clock_rises = crossings(t, difference, 0.0)
    clock_falls = crossings(t, difference, 0.0, rising=False)
    captures = crossings(t, wave["cap"], level)
    capture_ends = crossings(t, wave["cap"], level, rising=False)
    trips = crossings(t, wave["below"], level, rising=False)
    result = []
    for k, start in enumerate(references):
        if k < skip:
            continue
        end = references[k + 1] if k + 1 < len(references) else t[-1]
        edges = sorted([(time, 0) for time in clock_rises[clock_rises > start][:2]]
                       + [(time, 1) for time in clock_falls[clock_falls > start][:2]])
        if len(edges) < 2:
            raise MeasurementError(f"conversion {k}: the clock stops after the reference edge")
        (t1, first_polarity), (t2, _) = edges[0], edges[1]
        inside = captures[(captures > start) & (captures < end)]
        if len(inside) == 0:
            raise MeasurementError(f"conversion {k} did not end")
        capture = inside[0]
        # A fraction too short to take C_s under the threshold leaves below low and the count at its
        # least, with no trip.
        tripped = trips[(trips > start) & (trips < capture)]
        trip = tripped[-1] - start if len(tripped) else math.nan
        read = end - WORD_LEAD if k + 1 < len(references) else t[-1]
        closed = capture_ends[capture_ends > capture]
        if len(closed) == 0 or closed[0] > read:
            raise MeasurementError(f"conversion {k}: the run ends inside the capture pulse")
        bits = [value_at(t, wave[f"q{i}"], read) > level for i in range(5)]
        code = sum(bit << i for i, bit in enumerate(bits))
        pol = int(value_at(t, wave["pol"], read) > level)

        # fraction
        # pol names the polarity of the edge that ended frac. If that is not the first edge after ref, it
        # is the next one, or for the smallest codes the one just before ref, which the stop flops still
        # catch.
        if pol == first_polarity:
            fraction = t1 - start
        elif code < EARLY_CODES:
            fraction = (t1 - start) - (t2 - t1)
        else:
            fraction = t2 - start
        current = math.nan
        if "idd" in wave and k + 1 < len(references):
            window = (t >= start) & (t <= end)
            current = float(np.trapezoid(wave["idd"][window], t[window]) / (t[window][-1] - t[window][0]))
        result.append(Conversion(start, fraction, t1 - start, first_polarity, pol, code, capture - start, trip,
                                 current))
    return result


def clock_period(wave, start=0.0):
    """Mean period of the rising ck edges from start, after the clock buffer has settled."""
    rises = crossings(wave["time"], wave["ck"] - wave["ckb"], 0.0)
    rises = rises[rises >= start]
    if len(rises) < 3:
        raise MeasurementError("fewer than three clock periods")
    return float((rises[-1] - rises[0]) / (len(rises) - 1))


# TRANSFER

def fit(conversions):
    """Least squares of code against fraction with one slope and an intercept for each polarity, over
    codes 1 to 30 and fractions from 20 ps."""
    used = [c for c in conversions if FIT_CODES[0] <= c.code <= FIT_CODES[1] and c.fraction >= FIT_FROM]
    groups = {pol: [c for c in used if c.pol == pol] for pol in (0, 1)}
    groups = {pol: group for pol, group in groups.items() if len(group) >= 2}
    if not groups:
        raise MeasurementError("fewer than two conversions of one polarity in the fit range")
    covariance = variance = 0.0
    means = {}
    for pol, group in groups.items():
        x = np.array([c.fraction for c in group])
        y = np.array([c.code for c in group], dtype=float)
        means[pol] = (x.mean(), y.mean())
        covariance += float(np.sum((x - x.mean()) * (y - y.mean())))
        variance += float(np.sum((x - x.mean()) ** 2))
    if variance <= 0 or covariance <= 0:
        raise MeasurementError("the codes do not grow with the fraction")
    slope = covariance / variance
    intercepts = {pol: my - slope * mx for pol, (mx, my) in means.items()}
    transfer = Transfer(1 / slope, intercepts, [])
    transfer.residuals = [c.code - transfer.code(c.fraction, c.pol) for pol in groups for c in groups[pol]]
    return transfer


def largest_code_capture(conversions, transfer, period):
    """Capture time at the largest code that a fraction below the half period reads. The count stops on
    an oscillator edge, so the capture moves by one period a code, from the conversion with the largest
    fraction to the fitted code at the half period."""
    top = max(conversions, key=lambda c: c.fraction)
    fitted = round(transfer.code(period / 2, top.pol))
    largest = max(top.code, fitted)
    return largest, top.capture + (largest - top.code) * period


def polarity_errors(conversions):
    return sum(1 for c in conversions if c.fraction > FIT_FROM and c.pol != c.edge_polarity)


# SWEEP

def missing_codes(conversions):
    codes = {c.code for c in conversions}
    return sorted(set(range(min(codes), max(codes) + 1)) - codes)


def largest_gap(conversions, period):
    """Largest step of the fraction at the pins between neighbours of the sweep, taken around the half
    period, where the first edge after ref changes polarity."""
    half = period / 2
    points = sorted(c.pins_fraction % half for c in conversions)
    if len(points) < 2:
        raise MeasurementError("a sweep needs two conversions")
    gaps = np.diff(points)
    return float(max(gaps.max(), points[0] + half - points[-1]))


def memory(after_short, after_long, period):
    """Change of the stretched interval, ref edge to comparator trip, in oscillator periods, between a
    conversion that follows a short one and the same fraction after a long one."""
    if abs(after_short.pins_fraction - after_long.pins_fraction) > 1e-12:
        raise MeasurementError("the two conversions that follow the short and the long one differ in fraction")
    if math.isnan(after_short.trip) or math.isnan(after_long.trip):
        raise MeasurementError("the comparator did not trip in a conversion that measures the memory")
    return (after_long.trip - after_short.trip) / period
