import re

UNITS = {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


class ActivityError(ValueError):
    pass


# VCD

def read_vcd(text, scope):
    """Toggle density (transitions per second) and duty (share of time high) of every bit under a scope,
    with the trace's duration in seconds.

    Bits are named as the synthesised netlist names its nets below that scope: the instance path joined
    by /, then the signal with its generate scopes joined by dots, and [i] for a bit of a vector. Time
    runs from the first time stamp to the last. An x or z level counts as neither high nor a toggle."""
    root = [part for part in scope.split("/") if part]
    tokens = iter(text.split())
    unit = None
    stack, codes = [], {}
    for token in tokens:
        if token == "$timescale":
            unit = timescale_seconds("".join(words_to_end(tokens)))
        elif token == "$scope":
            words = words_to_end(tokens)
            if len(words) != 2:
                raise ActivityError(f"$scope {' '.join(words)}")
            stack.append(words[1])
        elif token == "$upscope":
            if not stack:
                raise ActivityError("$upscope without a scope")
            stack.pop()
            words_to_end(tokens)
        elif token == "$var":
            fields = words_to_end(tokens)
            if len(fields) < 4 or not fields[1].isdigit():
                raise ActivityError(f"$var {' '.join(fields)}")
            if stack[:len(root)] == root:
                width, code = int(fields[1]), fields[2]
                codes.setdefault(code, []).extend(
                    bit_names(stack[len(root):], fields[3], width, "".join(fields[4:])))
        elif token == "$enddefinitions":
            words_to_end(tokens)
            break
    else:
        raise ActivityError("no $enddefinitions")
    if unit is None:
        raise ActivityError("no $timescale")
    if not codes:
        raise ActivityError(f"no signal under scope {scope}")

    levels, toggles, high, changed = {}, {}, {}, {}
    now = start = None
    for token in tokens:
        if token[0] == "#":
            time = int(token[1:])
            if now is not None and time < now:
                raise ActivityError(f"time goes back at {token}")
            now = time
            start = time if start is None else start
            continue
        if token[0] == "$":
            continue
        if token[0] in "bB":
            value, code = token[1:].lower(), next(tokens, None)
        elif token[0] in "rR":
            next(tokens, None)
            continue
        else:
            value, code = token[0].lower(), token[1:]
        if code is None or not value or any(bit not in "01xz" for bit in value):
            raise ActivityError(f"value {token!r}")
        if code not in codes:
            continue
        if now is None:
            raise ActivityError("a value before the first time stamp")
        width = max(bit for _, bit in codes[code]) + 1
        if len(value) < width:
            value = value.rjust(width, "0" if value[0] == "1" else value[0])
        value = value[-width:]
        if code in levels:
            count(levels[code], value, now - changed[code], toggles[code], high[code])
        else:
            toggles[code], high[code] = [0] * width, [0] * width
        levels[code], changed[code] = value, now
    if start is None or now <= start:
        raise ActivityError("the trace spans no time")

    result = {}
    for code, level in levels.items():
        count(level, level, now - changed[code], toggles[code], high[code])
        for name, bit in codes[code]:
            result[name] = (toggles[code][bit] / ((now - start) * unit), high[code][bit] / (now - start))
    for alias, name in packed_aliases(result).items():
        result.setdefault(alias, result[name])
    return result, (now - start) * unit


ELEMENT = re.compile(r"^(.*?)((?:\[\d+\])+)\[(\d+)\]$")


def packed_aliases(names):
    """Names of unpacked array bits as synthesis packs the array into one vector: row-major, the first
    element in the top bits. The trace names a bit name[i][j][k] (element i, j and bit k)."""
    arrays = {}
    for name in names:
        found = ELEMENT.match(name)
        if found:
            index = tuple(int(value) for value in re.findall(r"\d+", found.group(2)))
            arrays.setdefault((found.group(1), len(index)), []).append((index, int(found.group(3)), name))
    aliases = {}
    for (base, _), bits in arrays.items():
        sizes = [max(index[axis] for index, _, _ in bits) + 1 for axis in range(len(bits[0][0]))]
        width = max(bit for _, bit, _ in bits) + 1
        elements = 1
        for size in sizes:
            elements *= size
        for index, bit, name in bits:
            element = 0
            for axis, value in enumerate(index):
                element = element * sizes[axis] + value
            aliases[f"{base}[{(elements - 1 - element) * width + bit}]"] = name
    return aliases


def words_to_end(tokens):
    words = []
    for word in tokens:
        if word == "$end":
            return words
        words.append(word)
    raise ActivityError("a declaration without $end")


def count(old, new, span, toggles, high):
    """Add a level's time high and the toggles into the next level, bit 0 last in the strings."""
    for bit, (before, after) in enumerate(zip(reversed(old), reversed(new))):
        if before == "1":
            high[bit] += span
        if before in "01" and after in "01" and before != after:
            toggles[bit] += 1


def bit_names(scopes, name, width, index):
    """Netlist names and bit numbers of one $var. Generate scopes (a name with [i]) join the signal's name
    with dots, as in the netlist of a module; other scopes are instances."""
    instances, generated = [], []
    for scope in scopes:
        (generated if "[" in scope or generated else instances).append(scope)
    base = "/".join(instances + [".".join(generated + [name])])
    if width == 1 and not index:
        return [(base, 0)]
    found = re.fullmatch(r"\[(\d+)(?::(\d+))?\]", index)
    if not found:
        raise ActivityError(f"{name}: range {index!r} for {width} bits")
    msb = int(found.group(1))
    lsb = int(found.group(2)) if found.group(2) is not None else msb
    if abs(msb - lsb) + 1 != width:
        raise ActivityError(f"{name}: range {index} for {width} bits")
    step = 1 if lsb <= msb else -1
    return [(f"{base}[{lsb + step * bit}]", bit) for bit in range(width)]


def timescale_seconds(text):
    found = re.fullmatch(r"(1|10|100)(s|ms|us|ns|ps|fs)", text.strip())
    if not found:
        raise ActivityError(f"timescale {text!r}")
    return int(found.group(1)) * UNITS[found.group(2)]
