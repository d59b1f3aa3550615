import math

import numpy as np

VDD = 1.8
PERIOD = 625e-12
REFERENCE = 20e-9
SAMPLE = 4e-12
RAMP = 20e-12


def ramp_up(t, start):
    return np.clip((t - start) / RAMP, 0.0, 1.0)


def wave(conversions, period=PERIOD, first=5e-9, current=0.6e-3):
    """Waveforms of back-to-back conversions. Each conversion is (fraction, polarity, code, capture, trip):
    its ref edge falls the fraction before a rising ck (polarity 0) or ckb (polarity 1) edge at the pins,
    about one reference period after the last, and its word and pol appear at the capture."""
    references = []
    for k, (fraction, polarity, *_rest) in enumerate(conversions):
        near = first + k * REFERENCE
        edge = math.ceil(near / period) * period + polarity * period / 2 - fraction
        references.append(edge)
    stop = references[-1] + max(c[3] for c in conversions[-1:]) + 1e-9
    t = np.arange(0.0, stop, SAMPLE)
    ck = VDD / 2 + VDD / 2 * np.clip(8 * np.sin(2 * math.pi * t / period), -1, 1)
    ref = np.zeros_like(t)
    cap = np.zeros_like(t)
    below = np.zeros_like(t)
    pol = np.zeros_like(t)
    bits = np.zeros((5, len(t)))
    for edge, (_fraction, polarity, code, capture, trip) in zip(references, conversions):
        ref += VDD * (ramp_up(t, edge - RAMP / 2) - ramp_up(t, edge + REFERENCE / 2))
        cap += VDD * (ramp_up(t, edge + capture - RAMP / 2) - ramp_up(t, edge + capture + 0.35e-9))
        below += VDD * (ramp_up(t, edge + 1e-9) - ramp_up(t, edge + trip - RAMP / 2))
        after = t >= edge + capture + 0.1e-9
        pol[after] = VDD * polarity
        for i in range(5):
            bits[i][after] = VDD * (code >> i & 1)
    data = {"time": t, "ref": ref, "ck": ck, "ckb": VDD - ck, "pol": pol, "cap": cap, "below": below,
            "idd": np.full_like(t, current)}
    for i in range(5):
        data[f"q{i}"] = bits[i]
    return data


def write(path, data, names=None):
    names = names or [name for name in data if name != "time"]
    table = np.column_stack([data["time"]] + [data[name] for name in names])
    header = "time " + " ".join(f"v({name})" if name != "idd" else name for name in names)
    np.savetxt(path, table, header=header, comments="", fmt="%.10e")


def transfer(fractions, step=15.6e-12, intercepts=(2.0, 2.0), polarity_of=lambda k: k % 2):
    """Conversions of an ideal TDC that rounds, with a capture one period a code after 2 ns and the trip
    0.5 ns before it."""
    rows = []
    for k, fraction in enumerate(fractions):
        polarity = polarity_of(k)
        code = int(round(fraction / step + intercepts[polarity]))
        capture = 2e-9 + code * PERIOD
        rows.append((fraction, polarity, code, capture, capture - 0.5e-9))
    return rows
