import subprocess

import numpy as np

BAND_SPACING = 12e6   # band table away from the fitted band; a step response never leaves its band


class AgreementError(ValueError):
    pass


# TDC FROM THE SETTLING RUN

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
    step, offset, _ = tdc
    return "\n".join([
        "# Loop bench: the settling run's own fits, for the model's step response.",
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
        "# Floor quantiser fitted to the settling run's own conversions.",
        f"tdc_step_ps = {step * 1e12:.5f}",
        f"tdc_offset_ps = {offset * 1e12:.5f}",
        "tdc_polarity_offset_ps = 0",
        "tdc_carry_error_lsb = " + " ".join(["0"] * 31),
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

def agreement_pct(run_errors, model_errors):
    """Largest difference of two phase responses, as a share of the step that starts them."""
    if len(run_errors) != len(model_errors) or len(run_errors) < 2:
        raise AgreementError(f"{len(run_errors)} and {len(model_errors)} cycles to compare")
    step = run_errors[0]
    if step == 0:
        raise AgreementError("no phase step to compare")
    difference = np.max(np.abs(np.asarray(run_errors) - np.asarray(model_errors)))
    return float(100 * difference / abs(step))
