import re

import numpy as np


class SupplyError(ValueError):
    pass


# SPLIT SUPPLIES

def joined_lines(text):
    """Netlist lines with their + continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise SupplyError("continuation without a line before it")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def split_supply(text, cell, name, supplies, renamed=None, supply="vdd"):
    """Copy of subcircuit cell under a new name in which each instance's supply pin goes to its own net.

    supplies maps an instance to the net (or nets, space-separated) that replace its supply pin, and
    renamed maps a subcircuit to the one that takes its place. The new subcircuit's supply pin becomes
    the list of those nets in order. Every element on the supply must be listed, so that no current
    reaches the old net unmeasured."""
    renamed = {key.lower(): value for key, value in (renamed or {}).items()}
    supplies = {key.lower(): value for key, value in supplies.items()}
    lines = joined_lines(text)
    start = next((i for i, line in enumerate(lines)
                  if re.match(rf"(?i)\.subckt\s+{re.escape(cell)}\s", line + " ")), None)
    if start is None:
        raise SupplyError(f"no subcircuit {cell}")
    end = next((i for i in range(start + 1, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise SupplyError(f"subcircuit {cell} has no .ends")

    header = lines[start].split()
    pins = header[2:]
    if sum(pin.lower() == supply for pin in pins) != 1:
        raise SupplyError(f"{cell} has no pin {supply}")
    nets = []
    for value in supplies.values():
        nets += [net for net in value.split() if net not in nets]

    body, seen = [], set()
    for line in lines[start + 1:end]:
        tokens = line.split()
        instance = tokens[0].lower()
        if not instance.startswith("x"):
            if any(token.lower() == supply for token in tokens[1:]):
                raise SupplyError(f"{cell}: {tokens[0]} sits on {supply} and is not an instance")
            body.append(line)
            continue
        nodes = [token for token in tokens[1:] if "=" not in token]
        parameters = [token for token in tokens[1:] if "=" in token]
        subcircuit = nodes.pop()
        on_supply = [node.lower() == supply for node in nodes]
        if any(on_supply) and instance not in supplies:
            raise SupplyError(f"{cell}: {tokens[0]} sits on {supply} and has no supply net")
        if instance in supplies:
            if sum(on_supply) != 1:
                raise SupplyError(f"{cell}: {tokens[0]} has {sum(on_supply)} {supply} pins")
            nodes = [supplies[instance] if here else node for node, here in zip(nodes, on_supply)]
            seen.add(instance)
        subcircuit = renamed.get(subcircuit.lower(), subcircuit)
        body.append(" ".join([tokens[0]] + nodes + [subcircuit] + parameters))
    missing = sorted(set(supplies) - seen)
    if missing:
        raise SupplyError(f"{cell} has no instance {', '.join(missing)}")

    pins = [" ".join(nets) if pin.lower() == supply else pin for pin in pins]
    return "\n".join([f".subckt {name} {' '.join(pins)}", *body, f".ends {name}"]) + "\n", nets


# AVERAGES

def whole_cycles(edges, first, cycles):
    """Edges of the given number of whole cycles from edge number first."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or np.any(np.diff(edges) <= 0):
        raise SupplyError("edges must rise in time")
    if first < 0 or len(edges) < first + cycles + 1:
        raise SupplyError(f"{len(edges)} edges, {first + cycles + 1} needed for {cycles} cycles from edge {first}")
    return edges[first:first + cycles + 1]


def mean_between(t, value, start, stop):
    """Time average of a sampled waveform from start to stop, trapezoidal, with the ends interpolated."""
    t = np.asarray(t, dtype=float)
    value = np.asarray(value, dtype=float)
    if t.shape != value.shape or t.ndim != 1 or len(t) < 2:
        raise SupplyError("time and value must be equal 1-D arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(value))):
        raise SupplyError("not a number in a waveform")
    if np.any(np.diff(t) < 0):
        raise SupplyError("time goes backwards")
    if not t[0] <= start < stop <= t[-1]:
        raise SupplyError(f"{start:g} to {stop:g} s lies outside the run, {t[0]:g} to {t[-1]:g} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, value)], value[inside], [np.interp(stop, t, value)]])
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (stop - start))


def block_power(t, current, edges, vdd):
    """Power of a block in watts from its supply current over whole cycles between edges, with the
    power of the first half and of the second half of those cycles."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 3 or (len(edges) - 1) % 2:
        raise SupplyError(f"{len(edges) - 1} cycles: an even number of two or more is needed")
    middle = edges[(len(edges) - 1) // 2]
    whole = vdd * mean_between(t, current, edges[0], edges[-1])
    first = vdd * mean_between(t, current, edges[0], middle)
    second = vdd * mean_between(t, current, middle, edges[-1])
    if whole < 0:
        raise SupplyError(f"negative supply power {whole:g} W: the ammeter is reversed")
    return whole, first, second


def shares(powers):
    """Share of each block in percent of the total."""
    total = sum(powers.values())
    if not total > 0:
        raise SupplyError("total power is not positive")
    return {name: 100 * value / total for name, value in powers.items()}


def steadiness_pct(first, second):
    """Difference of the halves' averages, in percent of their mean."""
    mean = (first + second) / 2
    if not mean > 0:
        raise SupplyError("mean power is not positive")
    return 100 * abs(second - first) / mean
