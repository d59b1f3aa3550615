import math
import subprocess
from dataclasses import dataclass

import numpy as np

BAND_SPACING = 12e6   # band table away from the fitted band; a step response never leaves its band
CODES = 32
TRANSFER_COLUMNS = ("conversion", "time_fs", "delay_fs", "pol", "code")


class AgreementError(ValueError):
    pass


# TDC TRANSFER RUN

@dataclass
class Quantiser:
    """The model's TDC: code k starts at (k + carries[k - 1]) * step - offset."""
    step: float
    offset: float
    carries: list

    def boundary(self, code):
        return (code + self.carries[code - 1]) * self.step - self.offset


def read_transfer(path, warm_up):
    """(delay, pol, code) of each conversion of the transfer run after the first warm_up."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or tuple(lines[0].split()) != TRANSFER_COLUMNS:
        raise AgreementError(f"{path}: missing or wrong header")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(TRANSFER_COLUMNS):
            raise AgreementError(f"{path}:{number}: {len(fields)} fields")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise AgreementError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise AgreementError(f"{path}:{number}: not a number")
        if values[0] != len(rows):
            raise AgreementError(f"{path}:{number}: conversions missing or out of order")
        rows.append((values[2] * 1e-15, int(values[3]), int(values[4])))
    if len(rows) <= warm_up:
        raise AgreementError(f"{path}: {len(rows)} conversions, {warm_up} of them warm-up")
    return rows[warm_up:]


def brackets(conversions, target, period):
    """(low, high) of the lower boundaries of codes target, target + 1 and target + 2: the highest delay
    coded below each and the lowest coded at or above it. Every conversion must be of the rising
    polarity, less than half a period from the edge."""
    found = {}
    for delay, pol, code in conversions:
        if pol != 0 or not 0 < delay < period / 2:
            raise AgreementError(f"conversion at {delay * 1e12:.2f} ps is not of the rising polarity")
    for boundary in (target, target + 1, target + 2):
        below = [delay for delay, _, code in conversions if code < boundary]
        above = [delay for delay, _, code in conversions if code >= boundary]
        if not below or not above:
            raise AgreementError(f"the lower boundary of code {boundary} is not bracketed")
        low, high = max(below), min(above)
        if low >= high:
            raise AgreementError(f"code {boundary} is seen at {high * 1e12:.2f} ps, below a lower code at "
                                 f"{low * 1e12:.2f} ps")
        found[boundary] = (low, high)
    return found


def quantiser(bracketed, target):
    """Floor quantiser through the middles of the three brackets. Its step spans the two neighbours, its
    offset puts the target boundary exactly, and the neighbours' shifts from that go in their carries."""
    lower, middle, upper = ((low + high) / 2 for low, high in (bracketed[target + i] for i in range(3)))
    step = (upper - lower) / 2
    if not lower < middle < upper:
        raise AgreementError("the three boundaries are not in order")
    offset = (target + 1) * step - middle
    carries = [0.0] * (CODES - 1)
    carries[target - 1] = (lower + offset) / step - target
    carries[target + 1] = (upper + offset) / step - (target + 2)
    return Quantiser(step, offset, carries)


def placement(pairs, tdc):
    """Smallest distance of each (delay, code) conversion inside its code of the quantiser, negative when
    the quantiser gives another code, and how many it misplaces."""
    if not pairs:
        raise AgreementError("no conversions to place")
    distances = []
    for delay, code in pairs:
        below = delay - tdc.boundary(code) if code > 0 else math.inf
        above = tdc.boundary(code + 1) - delay if code < CODES - 1 else math.inf
        distances.append(min(below, above))
    return float(min(distances)), sum(distance < 0 for distance in distances)


# SETTLING RUN'S OWN CONVERSIONS
# Compared with the transfer run only, never given to the model.

def conversions(records, first_edge, latency=2):
    """(delay, code) of each conversion from first_edge on. The record of edge k shows the word of edge
    k - latency beside the delay of edge k itself."""
    pairs = []
    for index in range(first_edge + latency, len(records)):
        row, source = records[index], records[index - latency]
        if row["pol"] != 0:
            continue
        pairs.append((source["delay_fs"] * 1e-15, int(row["code"])))
    if len({code for _, code in pairs}) < 3:
        raise AgreementError(f"{len(pairs)} conversions over fewer than three codes")
    return pairs


def fit_tdc(pairs, steps=np.arange(10e-12, 25e-12, 0.005e-12)):
    """Step and offset of a floor quantiser, code = floor((delay + offset) / step), that leave the widest
    margin to every conversion. The margin is negative when no step places every conversion."""
    delays = np.array([delay for delay, _ in pairs])
    codes = np.array([code for _, code in pairs], dtype=float)
    best = None
    for step in steps:
        low = np.max(codes * step - delays)
        high = np.min((codes + 1) * step - delays)
        if best is None or high - low > best[2]:
            best = (float(step), float((low + high) / 2), float(high - low) / 2)
    return best


# PARAMETER FILE

def parameter_text(band, fit, divider_delay, tdc, temperature):
    f128, gain = fit[0], fit[1]
    bands = " ".join(f"{(f128 - (index - band) * BAND_SPACING) * 1e-9:.6f}" for index in range(32))
    boundaries = " ".join(f"{tdc.boundary(code) * 1e12:.5f}" for code in range(1, CODES))
    return "\n".join([
        "# Loop bench: the settling run's own fits and the transfer run's TDC, for the model's step response.",
        "reference_mhz = 50",
        "reference_floor_dbc = -150",
        "# Only the fitted band is measured; the others are spaced for the table's form.",
        f"band_mid_ghz = {bands}",
        f"band_temperature_c = {temperature:g}",
        f"fine_gain_khz = {gain * 1e-3:.6f}",
        f"fine_gain_at_ghz = {f128 * 1e-9:.6f}",
        "drift_mhz = 0",
        "phase_noise_dbc = -120",
        "flicker_corner_khz = 0",
        "# The bench's oscillator takes a new word at its next half period.",
        "bank_delay_ns = 0.3",
        f"div8_delay_ps = {divider_delay * 1e12:.4f}",
        "# Quantiser from the loop bench's own TDC transfer run.",
        f"tdc_step_ps = {tdc.step * 1e12:.5f}",
        f"tdc_offset_ps = {tdc.offset * 1e12:.5f}",
        "# The transfer run converts in the rising polarity alone, so both polarities take its boundaries.",
        "tdc_boundary_low_ps = " + boundaries,
        "tdc_boundary_high_ps = " + boundaries,
        "tdc_latency_ns = 15",
        "tdc_noise_ps = 0",
        "seed = 1",
        "",
    ])


def gains_word(gains):
    return (gains["KI_TRACK"] << 12) | (gains["KP_TRACK"] << 8) | (gains["KI_ACQUIRE"] << 4) | gains["KP_ACQUIRE"]


# MODEL RUN

def step_rows(text):
    """Rows of the model's step table as (cycle, error_s)."""
    rows = []
    header = False
    for line in text.splitlines():
        if line.startswith("# cycle"):
            header = True
            continue
        if not header or "=" in line or not line.strip():
            continue
        fields = line.split()
        if len(fields) != 10:
            raise AgreementError(f"model step: unreadable row '{line}'")
        rows.append((int(fields[0]), float(fields[2]) * 1e-12))
    if not header or not rows:
        raise AgreementError("model step: no table printed")
    if [cycle for cycle, _ in rows] != list(range(len(rows))):
        raise AgreementError("model step: cycles missing or out of order")
    return rows


def run_step(model, folder, band, fine, span, offset_codes, cycles, gains, log):
    command = [str(model), "step", "params.txt", "--band", str(band), "--fine", str(fine), "--span", str(span),
               "--offset-codes", f"{offset_codes:.6f}", "--cycles", str(cycles), "--gains", str(gains_word(gains)),
               "--gain-scale", "64"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise AgreementError(f"model step exited with {result.returncode}, see {log}")
    return [error for _, error in step_rows(result.stdout)]


# COMPARISON

def settled_phase(phases, held):
    """Mean phase over the last held cycles."""
    if not 2 <= held <= len(phases):
        raise AgreementError(f"a settled phase over {held} of {len(phases)} cycles")
    return float(np.mean(phases[-held:]))


def agreement_pct(run_phases, model_phases, held):
    """Largest difference of two phase responses, each taken about its own settled phase over the last
    held cycles, as a share of the run's step from its settled phase; and that step."""
    if len(run_phases) != len(model_phases) or len(run_phases) < 2:
        raise AgreementError(f"{len(run_phases)} and {len(model_phases)} cycles to compare")
    run = np.asarray(run_phases, dtype=float) - settled_phase(run_phases, held)
    model = np.asarray(model_phases, dtype=float) - settled_phase(model_phases, held)
    if run[0] == 0:
        raise AgreementError("no phase step to compare")
    return float(100 * np.max(np.abs(run - model)) / abs(run[0])), float(run[0])
