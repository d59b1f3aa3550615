import sys

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "lvtn": (125, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "li": (67, 20),
    "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "rpm": (86, 20),
    "polyres": (66, 13), "boundary": (235, 4),
}
LABELS = {"m1": (68, 5)}

library = gdstk.Library(unit=1e-6, precision=1e-9)
top = library.new_cell("tdc_interp")


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    layer_number, datatype = LAYERS[layer]
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    layer_number, texttype = LABELS[layer]
    top.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number, texttype=texttype))


def spread(start, stop, size, pitch):
    """Centres of as many cuts of this size as fit in [start, stop] at this pitch, centred."""
    count = max(1, int((stop - start - size) // pitch) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [first + i * pitch for i in range(count)]


# VIA STACK
# Pads meet every enclosure rule and the minimum areas.
PADS = {"li": 0.33, "m1": 0.3, "m2": 0.32, "m3": 0.5, "m4": 0.5}
CUTS = {("li", "m1"): ("mcon", 0.17), ("m1", "m2"): ("via1", 0.15),
        ("m2", "m3"): ("via2", 0.2), ("m3", "m4"): ("via3", 0.2)}
ORDER = ["li", "m1", "m2", "m3", "m4"]


def stack(x, y, bottom, upper):
    levels = ORDER[ORDER.index(bottom):ORDER.index(upper) + 1]
    for lower, higher in zip(levels, levels[1:]):
        cut, size = CUTS[(lower, higher)]
        square(cut, x, y, size)
        for layer in (lower, higher):
            if layer in ("m1", "m2") and cut != "mcon":
                # as narrow as a stub, so that stubs can pass at the stub pitch
                half_width = 0.14 if cut == "via2" and layer == "m2" else 0.13
                half_height = 0.185 if cut == "via2" and layer == "m2" else 0.16
                box(layer, x - half_width, y - half_height, x + half_width, y + half_height)
            else:
                square(layer, x, y, PADS[layer])


def poly_contact(x, y):
    square("licon", x, y, 0.17)
    square("poly", x, y, 0.33)
    square("npc", x, y, 0.37)
    square("li", x, y, 0.33)


# MOS FINGER ROW
# Strips and gates alternate from the left. Every strip is brought to its own met1 pin, and the
# gates share a poly bar with one contact beyond the right end. Pins lie above the diffusion
# (direction +1) or below it (direction -1). Returns the pins as (net, x, y) and the next free x.
STRIP = 0.29


def mos(x0, y0, kind, width, length, strips, gate, direction=1, lvt=False, pin_gap=0.75,
        gate_via=True):
    fingers = len(strips) - 1
    span = fingers * length + (fingers + 1) * STRIP

    def y(offset):
        return y0 + direction * offset

    box("diff", x0, y(0), x0 + span, y(width))
    implant = "nsdm" if kind == "n" else "psdm"
    box(implant, x0 - 0.125, y(-0.125), x0 + span + 0.125, y(width + 0.125))
    if lvt:
        box("lvtn", x0 - 0.18, y(-0.18), x0 + span + 0.18, y(width + 0.18))

    pins = []
    pin_y = y(width + pin_gap)
    cuts = spread(0.06, width - 0.06, 0.17, 0.34)
    mcons = spread(0.06, width - 0.06, 0.17, 0.36)
    li_low = min(cuts[0], mcons[0]) - 0.165
    li_high = max(cuts[-1], mcons[-1]) + 0.165
    for i, net in enumerate(strips):
        xc = x0 + i * (STRIP + length) + STRIP / 2
        for c in cuts:
            square("licon", xc, y(c), 0.17)
        box("li", xc - 0.085, y(li_low), xc + 0.085, y(li_high))
        for c in mcons:
            square("mcon", xc, y(c), 0.17)
        box("m1", xc - 0.115, y(mcons[0] - 0.145), xc + 0.115, pin_y)
        square("via1", xc, pin_y, 0.15)
        box("m1", xc - 0.13, pin_y - 0.16, xc + 0.13, pin_y + 0.16)
        pins.append((net, xc, pin_y))

    for i in range(fingers):
        xg = x0 + STRIP + i * (STRIP + length)
        box("poly", xg, y(-0.13), xg + length, y(width + 0.13))
    contact_x = x0 + span + 0.415
    bar = width + 0.295
    box("poly", x0 + STRIP, y(width + 0.13), contact_x + 0.165, y(width + 0.46))
    poly_contact(contact_x, y(bar))
    square("mcon", contact_x, y(bar), 0.17)
    box("m1", contact_x - 0.15, y(bar - 0.15), contact_x + 0.15, y(bar + 0.15))
    box("m1", contact_x - 0.13, y(bar), contact_x + 0.13, pin_y)
    if gate_via:
        square("via1", contact_x, pin_y, 0.15)
    box("m1", contact_x - 0.13, pin_y - 0.16, contact_x + 0.13, pin_y + 0.16)
    pins.append((gate, contact_x, pin_y))
    return pins, x0 + span + 0.58


# POLY RESISTOR
# res_high_po_0p35 laid flat: the marker spans l, a 2 um contact at each end as the kit draws it.
def resistor(x0, yc, length, left, right, pin_y):
    head = 2.08
    x1 = x0 + 2 * head + length
    box("poly", x0, yc - 0.175, x1, yc + 0.175)
    box("polyres", x0 + head, yc - 0.175, x1 - head, yc + 0.175)
    box("rpm", x0 - 0.2, yc - 0.635, x1 + 0.2, yc + 0.635)
    box("psdm", x0 - 0.11, yc - 0.285, x1 + 0.11, yc + 0.285)
    box("npc", x0 - 0.095, yc - 0.27, x1 + 0.095, yc + 0.27)
    pins = []
    for net, end, sign in ((left, x0, 1), (right, x1, -1)):
        inner = end + sign * head
        outer = end + sign * 0.08
        box("licon", outer, yc - 0.095, inner, yc + 0.095)
        box("li", end, yc - 0.175, inner + sign * 0.08, yc + 0.175)
        centre = (end + inner) / 2
        for c in spread(min(end, inner) + 0.15, max(end, inner) - 0.15, 0.17, 0.36):
            square("mcon", c, yc, 0.17)
        box("m1", end + sign * 0.05, yc - 0.15, inner + sign * 0.03, yc + 0.15)
        box("m1", centre - 0.13, yc, centre + 0.13, pin_y)
        square("via1", centre, pin_y, 0.15)
        box("m1", centre - 0.13, pin_y - 0.16, centre + 0.13, pin_y + 0.16)
        pins.append((net, centre, pin_y))
    return pins, x1


# MIM CAPACITOR
# Bottom plate on met3 with a via2 tab on the left, top plate on met4 with a tab on the right that
# drops to met2 beyond the bottom plate's spacing. Each tab sits at the height of its net's track,
# as far as the plate reaches. Returns the two met2 pins (net, x, y).
def mim(x0, y0, side, top_net, bottom_net):
    box("capm", x0, y0, x0 + side, y0 + side)
    box("m3", x0 - 0.14, y0 - 0.14, x0 + side + 0.14, y0 + side + 0.14)
    bottom_y = min(max(track_y[bottom_net], y0 + 0.36), y0 + side - 0.36)
    box("m3", x0 - 1.0, bottom_y - 0.5, x0, bottom_y + 0.5)
    stack(x0 - 0.6, bottom_y, "m2", "m3")
    box("m4", x0 + 0.2, y0 + 0.2, x0 + side - 0.2, y0 + side - 0.2)
    for cx in spread(x0 + 0.34, x0 + side - 0.34, 0.2, 0.8):
        for cy in spread(y0 + 0.34, y0 + side - 0.34, 0.2, 0.8):
            square("via3", cx, cy, 0.2)
    tab_x = x0 + side + 1.9
    top_y = min(max(track_y[top_net], y0 + 0.7), y0 + side - 0.7)
    box("m4", x0 + side - 1.0, top_y - 0.5, tab_x + 0.25, top_y + 0.5)
    stack(tab_x, top_y, "m2", "m4")
    return [(bottom_net, x0 - 0.6, bottom_y), (top_net, tab_x, top_y)]


# TAP RING
# A tap ring on li, with met1 over the sides named in straps. A side shared with another ring is
# drawn by that ring alone.
def side_cuts(layer, a, b, c, d, horizontal):
    """A row of cuts along one side of a ring; the vertical sides start 0.6 um in, clear of the corners."""
    if horizontal:
        for cx in spread(a + 0.1, c - 0.1, 0.17, 0.5):
            square(layer, cx, (b + d) / 2, 0.17)
    else:
        for cy in spread(b + 0.6, d - 0.6, 0.17, 0.5):
            square(layer, (a + c) / 2, cy, 0.17)


def ring(x0, y0, x1, y1, kind, straps=(), width=0.41, shared=()):
    implant = "psdm" if kind == "p" else "nsdm"
    sides = {
        "bottom": (x0, y0, x1, y0 + width), "top": (x0, y1 - width, x1, y1),
        "left": (x0, y0, x0 + width, y1), "right": (x1 - width, y0, x1, y1),
    }
    for name, (a, b, c, d) in sides.items():
        if name in shared:
            continue
        box("tap", a, b, c, d)
        box("li", a, b, c, d)
        horizontal = name in ("bottom", "top")
        side_cuts("licon", a, b, c, d, horizontal)
        if name in straps:
            box("m1", a, b, c, d)
            side_cuts("mcon", a, b, c, d, horizontal)
    box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + width + 0.125)
    box(implant, x0 - 0.125, y1 - width - 0.125, x1 + 0.125, y1 + 0.125)
    box(implant, x0 - 0.125, y0 - 0.125, x0 + width + 0.125, y1 + 0.125)
    box(implant, x1 - width - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)


# INPUT PAIR, ABBA
# The outer fingers (A) take their gate from a poly bar below the diffusion, the inner ones (B)
# from a bar above it, so both gates leave the pair without crossing.
def gate_riser(x, y, pin_y):
    """From a gate contact's li up on met1 to a via at the pin height."""
    square("mcon", x, y, 0.17)
    box("m1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("m1", x - 0.13, y, x + 0.13, pin_y)
    square("via1", x, pin_y, 0.15)
    box("m1", x - 0.13, pin_y - 0.16, x + 0.13, pin_y + 0.16)


def pair(x0, y0, width, length, strips, gate_a, gate_b, pin_gap):
    span = 4 * length + 5 * STRIP
    box("diff", x0, y0, x0 + span, y0 + width)
    box("nsdm", x0 - 0.125, y0 - 0.125, x0 + span + 0.125, y0 + width + 0.125)
    pin_y = y0 + width + pin_gap
    pins = []
    cuts = spread(0.06, width - 0.06, 0.17, 0.34)
    mcons = spread(0.06, width - 0.06, 0.17, 0.36)
    li_low = min(cuts[0], mcons[0]) - 0.165
    li_high = max(cuts[-1], mcons[-1]) + 0.165
    centres = [x0 + i * (STRIP + length) + STRIP / 2 for i in range(5)]
    for net, xc in zip(strips, centres):
        for c in cuts:
            square("licon", xc, y0 + c, 0.17)
        box("li", xc - 0.085, y0 + li_low, xc + 0.085, y0 + li_high)
        for c in mcons:
            square("mcon", xc, y0 + c, 0.17)
        box("m1", xc - 0.115, y0 + mcons[0] - 0.145, xc + 0.115, pin_y)
        square("via1", xc, pin_y, 0.15)
        box("m1", xc - 0.13, pin_y - 0.16, xc + 0.13, pin_y + 0.16)
        pins.append((net, xc, pin_y))
    gates = [x0 + STRIP + i * (STRIP + length) for i in range(4)]
    for i, xg in enumerate(gates):
        if i in (0, 3):
            box("poly", xg, y0 - 0.36, xg + length, y0 + width + 0.13)
        else:
            box("poly", xg, y0 - 0.13, xg + length, y0 + width + 0.2)

    # B above, contact over the middle strip, li out to the right end
    box("poly", gates[1], y0 + width + 0.2, gates[2] + length, y0 + width + 0.53)
    bar_y = y0 + width + 0.365
    square("licon", centres[2], bar_y, 0.17)
    square("npc", centres[2], bar_y, 0.37)
    right_x = x0 + span + 0.415
    box("li", centres[2] - 0.165, bar_y - 0.165, right_x + 0.165, bar_y + 0.165)
    gate_riser(right_x, bar_y, pin_y)
    pins.append((gate_b, right_x, pin_y))

    # A below, contact beyond the left end
    left_x = x0 - 0.415
    low_y = y0 - 0.525
    box("poly", left_x - 0.165, y0 - 0.69, gates[3] + length, y0 - 0.36)
    poly_contact(left_x, low_y)
    gate_riser(left_x, low_y, pin_y)
    pins.append((gate_a, left_x, pin_y))
    return pins, x0 + span + 0.58


# SINK ROW
# One row of 42 fingers of w=2 l=4 that share diffusion. Strips alternate between vss (odd) and a
# drain (even), so the xm22 fingers at the two ends drain into vcp at the outer strips. The I2
# finger is finger 21, on the drain strip 22, and an off dummy (finger 22) shares that strip.
# The I1 centroid (finger 20.45) lies 0.55 finger, 2.4 um, from the I2 finger, and the row's
# centre (finger 20.5) lies between them.
SINK_X = 6.38
SINK_Y = 2.0
SINK_W = 2.0
PITCH = 4.0 + STRIP
FINGERS = 42
SINK_END = SINK_X + FINGERS * 4.0 + (FINGERS + 1) * STRIP
BUS_X_Y = 5.25
BUS_VCP_Y = 5.91
RISE_Y = 6.55
BAR_Y = SINK_Y + SINK_W + 0.365
X_STRIP = 20    # x leaves the bus near the switches


def sink_strip_net(i):
    if i in (0, FINGERS):
        return "vcp"
    if i % 2:
        return "vss"
    return "p2" if i == 22 else "x"


def sink_x(i):
    return SINK_X + i * PITCH + STRIP / 2


def sink_strip(xc, net):
    cuts = spread(SINK_Y + 0.06, SINK_Y + SINK_W - 0.06, 0.17, 0.34)
    mcons = spread(SINK_Y + 0.06, SINK_Y + SINK_W - 0.06, 0.17, 0.36)
    for c in cuts:
        square("licon", xc, c, 0.17)
    box("li", xc - 0.085, min(cuts[0], mcons[0]) - 0.165, xc + 0.085,
        max(cuts[-1], mcons[-1]) + 0.165)
    for c in mcons:
        square("mcon", xc, c, 0.17)
    top_y = {"vss": mcons[-1] + 0.145, "x": BUS_X_Y, "vcp": BUS_VCP_Y, "p2": RISE_Y}[net]
    bottom_y = 1.2 if net == "vss" else mcons[0] - 0.145
    box("m1", xc - 0.115, bottom_y, xc + 0.115, top_y)
    if net != "vss":
        stack(xc, top_y, "m1", "m2")
    if net == "vcp":
        stack(xc, top_y, "m2", "m3")


def tied_gate(xg, length):
    """A dummy gate led down to the vss strap."""
    xc = xg + length / 2
    box("poly", xg, SINK_Y - 0.465, xg + length, SINK_Y + SINK_W + 0.13)
    poly_contact(xc, SINK_Y - 0.3)
    square("mcon", xc, SINK_Y - 0.3, 0.17)
    box("m1", xc - 0.15, 1.2, xc + 0.15, SINK_Y - 0.15)


box("diff", SINK_X, SINK_Y, SINK_END, SINK_Y + SINK_W)
box("nsdm", SINK_X - 5.005, SINK_Y - 0.125, SINK_END + 5.005, SINK_Y + SINK_W + 0.125)
for i in range(FINGERS + 1):
    sink_strip(sink_x(i), sink_strip_net(i))
for f in range(FINGERS):
    xg = SINK_X + STRIP + f * PITCH
    if f == 22:
        tied_gate(xg, 4.0)
    else:
        box("poly", xg, SINK_Y - 0.13, xg + 4.0, SINK_Y + SINK_W + 0.2)
box("poly", SINK_X + STRIP, BAR_Y - 0.165, SINK_X + 22 * PITCH, BAR_Y + 0.165)
box("poly", SINK_X + STRIP + 23 * PITCH, BAR_Y - 0.165, SINK_END - STRIP, BAR_Y + 0.165)
box("li", sink_x(1) - 0.165, BAR_Y - 0.165, sink_x(FINGERS - 1) + 0.165, BAR_Y + 0.165)
box("npc", sink_x(1) - 0.185, BAR_Y - 0.185, sink_x(FINGERS - 1) + 0.185, BAR_Y + 0.185)
for i in list(range(1, 22, 2)) + list(range(25, FINGERS, 2)):
    square("licon", sink_x(i), BAR_Y, 0.17)

# vbn leaves from the bar over the first vss strip
VBN_X = sink_x(1)
square("mcon", VBN_X, BAR_Y, 0.17)
box("m1", VBN_X - 0.15, BAR_Y - 0.15, VBN_X + 0.15, BAR_Y + 0.15)
box("m1", VBN_X - 0.13, BAR_Y, VBN_X + 0.13, RISE_Y)
stack(VBN_X, RISE_Y, "m1", "m2")

# x collects on met2 and vcp on met3, above the row
box("m2", sink_x(2) - 0.16, BUS_X_Y - 0.16, sink_x(FINGERS - 2) + 0.16, BUS_X_Y + 0.16)
box("m3", sink_x(0) - 0.25, BUS_VCP_Y - 0.25, sink_x(FINGERS) + 0.25, BUS_VCP_Y + 0.25)

# end dummies on their own diffusion, all at vss
for island in (SINK_X - 0.3 - 4.58, SINK_END + 0.3):
    box("diff", island, SINK_Y, island + 4.58, SINK_Y + SINK_W)
    sink_strip(island + STRIP / 2, "vss")
    sink_strip(island + 4.58 - STRIP / 2, "vss")
    tied_gate(island + STRIP, 4.0)

# substrate ring and the vss strap that takes the sink current
WIDTH = SINK_END + 0.3 + 4.58 + 1.5
SINK_RING_TOP = 7.41
ring(0, 0.3, WIDTH, SINK_RING_TOP, "p", straps=("bottom", "top", "left", "right"))
box("m1", 0, 0, WIDTH, 1.5)
label("m1", "vss", 2.0, 0.75)

stubs = []          # (net, x, y of the pin), the pin already on met2 or with a via1 pad
stubs += [("vcp", sink_x(0), BUS_VCP_Y), ("vbn", VBN_X, RISE_Y), ("x", sink_x(X_STRIP), BUS_X_Y),
          ("p2", sink_x(22), RISE_Y)]


# DEVICE ROWS
# NMOS below the channel with their pins up, PMOS above it with their pins down. Gates of
# 0.15 um sit on 0.29 um strips, so every strip reaches its own pin.
N_Y = 8.6
N_START = 17.0
P_MIRROR = 9.8
P_STEER = 73.3
N_PIN_Y = 14.35
GAP = 1.0


DRIVE_WIDTH = 4.98
# the switch gates take their drive from below the pins, not from the channel
SWITCH_GATES = {"goff": 13.1, "gon": 13.6}
switch_gate_x = {}


def n_row(x, devices):
    for name, width, length, strips, gate in devices:
        if name == "gap":
            x += width
            continue
        if name.startswith("xr"):
            pins, end = resistor(x, 9.5, length, strips[0], strips[1], N_PIN_Y)
            x = end + 1.5
        else:
            local = gate in SWITCH_GATES
            pins, end = mos(x, N_Y, "n", width, length, strips, gate, pin_gap=N_PIN_Y - N_Y - width,
                            gate_via=not local)
            if local:
                switch_gate_x[gate] = pins.pop()[1]
            x = end + GAP
        stubs.extend(pins)
    return x


def p_row(x, devices, pin_y):
    for name, width, length, strips, gate, lvt in devices:
        if name == "gap":
            x += width
            continue
        pins, end = mos(x, pin_y + 0.75 + width, "p", width, length, strips, gate, direction=-1,
                        lvt=lvt, pin_gap=0.75)
        stubs.extend(pins)
        x = end + GAP + (0.4 if lvt else 0)
    return x


# stretcher NMOS: the long resistor, the switch drive (drawn below), each switch beside its
# cascode, and the vt sink and resistor last, so that vcap and vt reach the comparator in a few um
drive_x = n_row(N_START, [
    ("xr2", None, 40.0, ["vss", "rcn"], None),
    ("xm21", 1.0, 0.5, ["rcn", "vcn"], "vcn"),
]) + 0.4
n_end = n_row(drive_x + DRIVE_WIDTH + 0.9, [
    ("xm5", 5.0, 0.5, ["y2", "vdd", "y2"], "vcn"),
    ("xm3", 4.0, 0.15, ["x", "y2"], "goff"),
    ("xm2", 4.0, 0.15, ["x", "y1"], "gon"),
    ("xm4", 5.0, 0.5, ["y1", "vcap", "y1"], "vcn"),
    ("xm25", 5.0, 1.0, ["vss", "vt"], "vbn"),
    ("gap", 0.8, None, None, None),  # the vrst pin clear of the PMOS stubs
    ("xr1", None, 9.5, ["vrst", "vt"], None),
])

# SWITCH DRIVE
# The two phases of frac are drawn as standard cells, NMOS under PMOS on shared poly, so that frac,
# fa, fb, gon and goff stay inside the cell on li or over it on met2. From the left: the goff
# inverter, mirrored, the ties of the pass gate, the pass gate, the fa inverter and the gon
# inverter. The gate contacts and the li between stages lie in one row between the diffusions,
# and the supplies leave through li to the sink ring below and to a tap above.
DRIVE_N_Y = 7.7
DRIVE_P_Y = 11.6
DRIVE_PAD_Y = 10.6
TAP_Y = 14.23


def drive_strip(xc, y0, width, up, down):
    """Contacts along one strip, and li from below the diffusion to above it."""
    cuts = spread(y0 + 0.06, y0 + width - 0.06, 0.17, 0.34)
    for c in cuts:
        square("licon", xc, c, 0.17)
    box("li", xc - 0.085, min(y0 - down, cuts[0] - 0.165), xc + 0.085,
        max(y0 + width + up, cuts[-1] + 0.165))


def drive_device(x0, y0, kind, width):
    box("diff", x0, y0, x0 + 2 * STRIP + 0.15, y0 + width)


def drive_inverter(x0, n_width, p_width, mirrored, output_reach):
    """Returns the x of the gate contact and of the output strip."""
    source_x, output_x = x0 + STRIP / 2, x0 + 1.5 * STRIP + 0.15
    if mirrored:
        source_x, output_x = output_x, source_x
    drive_device(x0, DRIVE_N_Y, "n", n_width)
    drive_device(x0, DRIVE_P_Y, "p", p_width)
    box("poly", x0 + STRIP, DRIVE_N_Y - 0.13, x0 + STRIP + 0.15, DRIVE_P_Y + p_width + 0.13)
    poly_contact(source_x, DRIVE_PAD_Y)
    box("poly", min(source_x, x0 + STRIP), DRIVE_PAD_Y - 0.165, max(source_x, x0 + STRIP + 0.15),
        DRIVE_PAD_Y + 0.165)
    drive_strip(source_x, DRIVE_N_Y, n_width, 0.0, DRIVE_N_Y - 7.2)
    drive_strip(source_x, DRIVE_P_Y, p_width, TAP_Y + 0.2 - DRIVE_P_Y - p_width, 0.0)
    drive_strip(output_x, DRIVE_N_Y, n_width, 0.0, 0.0)
    drive_strip(output_x, DRIVE_P_Y, p_width, output_reach - DRIVE_P_Y - p_width, 0.0)
    box("li", output_x - 0.085, DRIVE_N_Y + n_width - 0.1, output_x + 0.085, DRIVE_P_Y + 0.1)
    return source_x, output_x


def drive_output(x, y, net):
    """From the output strip up to met2, and along met2 to the switch gate's contact."""
    square("mcon", x, y, 0.17)
    box("m1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)
    square("via1", x, y, 0.15)
    gate_x = switch_gate_x[net]
    box("m2", x - 0.13, y - 0.16, gate_x + 0.13, y + 0.16)
    square("via1", gate_x, y, 0.15)


goff_pad, goff_x = drive_inverter(drive_x, 2.0, 1.0, True, SWITCH_GATES["goff"] + 0.3)

# pass gate, its NMOS gate tied to vdd and its PMOS gate to vss through pads on its left
pass_x = drive_x + 2.25
tie_vss_x, tie_vdd_x = drive_x + 1.25, drive_x + 1.75
tie_vdd_y, tie_vss_y = 9.95, 11.25
drive_device(pass_x, DRIVE_N_Y, "n", 0.65)
drive_device(pass_x, DRIVE_P_Y, "p", 0.65)
gate_left = pass_x + STRIP
box("poly", gate_left, DRIVE_N_Y - 0.13, gate_left + 0.15, tie_vdd_y + 0.165)
box("poly", tie_vdd_x, tie_vdd_y - 0.165, gate_left + 0.15, tie_vdd_y + 0.165)
box("poly", gate_left, tie_vss_y - 0.165, gate_left + 0.15, DRIVE_P_Y + 0.65 + 0.13)
box("poly", tie_vss_x, tie_vss_y - 0.165, gate_left + 0.15, tie_vss_y + 0.165)
for x, y in ((tie_vdd_x, tie_vdd_y), (tie_vss_x, tie_vss_y)):
    poly_contact(x, y)
    square("mcon", x, y, 0.17)
    box("m1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
box("m1", tie_vdd_x - 0.13, tie_vdd_y, tie_vdd_x + 0.13, TAP_Y + 0.205)
box("m1", tie_vss_x - 0.13, 7.2, tie_vss_x + 0.13, tie_vss_y)
fb_x, frac_x = pass_x + STRIP / 2, pass_x + 1.5 * STRIP + 0.15
for xc in (fb_x, frac_x):
    drive_strip(xc, DRIVE_N_Y, 0.65, 0.0, 0.0)
    drive_strip(xc, DRIVE_P_Y, 0.65, 0.0, 0.0)
    box("li", xc - 0.085, DRIVE_N_Y + 0.55, xc + 0.085, DRIVE_P_Y + 0.1)

fa_pad, fa_x = drive_inverter(pass_x + 1.0, 1.0, 1.0, False, DRIVE_P_Y + 1.0)
gon_pad, gon_x = drive_inverter(pass_x + 2.0, 1.0, 2.0, False, SWITCH_GATES["gon"] + 0.3)

# stage to stage in li along the contact row
for left, right in ((goff_pad, fb_x), (frac_x, fa_pad), (fa_x, gon_pad)):
    box("li", left - 0.085, DRIVE_PAD_Y - 0.085, right + 0.085, DRIVE_PAD_Y + 0.085)
frac_pin_x = (frac_x + fa_pad) / 2
square("mcon", frac_pin_x, DRIVE_PAD_Y, 0.17)
box("m1", frac_pin_x - 0.15, DRIVE_PAD_Y - 0.15, frac_pin_x + 0.15, DRIVE_PAD_Y + 0.15)
label("m1", "frac", frac_pin_x, DRIVE_PAD_Y)
for net, x in (("goff", goff_x), ("gon", gon_x)):
    drive_output(x, SWITCH_GATES[net], net)

# implants over each row, and the tap over the PMOS with vdd from the channel. The NMOS implant
# abuts that of the sink ring, because the 2 um goff NMOS leaves no room for the 0.38 um spacing.
box("nsdm", drive_x - 0.125, SINK_RING_TOP + 0.125, drive_x + DRIVE_WIDTH + 0.125, DRIVE_N_Y + 2.125)
box("psdm", drive_x - 0.125, DRIVE_P_Y - 0.125, drive_x + DRIVE_WIDTH + 0.125, DRIVE_P_Y + 2.125)
drive_left, drive_right = drive_x - 0.2, drive_x + DRIVE_WIDTH + 0.2
box("tap", drive_left, TAP_Y, drive_right, TAP_Y + 0.41)
box("li", drive_left, TAP_Y, drive_right, TAP_Y + 0.41)
box("nsdm", drive_left - 0.125, TAP_Y - 0.125, drive_right + 0.125, TAP_Y + 0.535)
for cx in spread(drive_left + 0.1, drive_right - 0.1, 0.17, 0.5):
    square("licon", cx, TAP_Y + 0.205, 0.17)
square("mcon", tie_vdd_x, TAP_Y + 0.205, 0.17)
box("m1", tie_vdd_x - 0.15, TAP_Y + 0.045, tie_vdd_x + 0.15, TAP_Y + 0.365)
square("via1", tie_vdd_x, TAP_Y + 0.205, 0.15)
stubs.append(("vdd", tie_vdd_x, TAP_Y + 0.205))
box("nwell", drive_left - 0.2, 10.3, drive_right + 0.2, TAP_Y + 0.59)

# comparator NMOS, inside its own ring from COMP_X
COMP_X = n_end + 0.5
pins, x = pair(COMP_X + 2.2, N_Y, 4.0, 0.3, ["o1n", "tail", "o1", "tail", "o1n"], "vcap", "vt",
               N_PIN_Y - N_Y - 4.0)
stubs.extend(pins)
n_row(x + GAP, [
    ("xm3", 4.0, 1.0, ["vss", "tail", "vss", "tail"], "vbnc"),
    ("xm7", 4.0, 1.0, ["vss", "o2", "vss", "o2"], "vbnc"),
    ("xm8", 0.65, 0.15, ["vss", "o3"], "o2"),
    ("xm10", 0.65, 0.15, ["vss", "below"], "o3"),
    ("xr1", None, 20.0, ["vbn", "vbnc"], None),
])

# CHANNEL
# One met1 track a net at the minimum pitch with a via, except that nets of the comparator reuse
# the tracks of stretcher nets that end before it. o1n and o1 have more pins on the PMOS, so their
# tracks lie high, and tail, with pins on the NMOS only, lies low. The supplies are 1 um wide, and vcap lies
# between vt and vdd, away from conv, convb and frac.
TRACKS = [("vss",), ("x", "tail"), ("y1", "o2"), ("y2",), ("o3",), ("below",),
          ("rcn", "vbnc"), ("vbn",), ("vcn",), ("vcp",), ("p2",), ("xp",), ("zp",), ("vrst",),
          ("conv", "o1n"), ("convb", "o1"), ("vt",), ("vcap",), ("vdd",)]
track_y = {}
track_w = {}
y = N_PIN_Y + 0.5
for nets in TRACKS:
    w = 1.0 if nets[0] in ("vss", "vdd") else 0.26
    for net in nets:
        track_y[net] = y + w / 2
        track_w[net] = w
    y += w + 0.14
CHANNEL_TOP = y - 0.14
P_PIN_Y = CHANNEL_TOP + 0.5

# stretcher PMOS: the p2 mirror side by side, and the I2 steering and the vt diode over the
# switches, towards the comparator
p_row(P_MIRROR, [
    ("xm23", 1.0, 0.5, ["vdd", "vcp"], "vcp", False),
    ("xm20", 4.0, 2.0, ["vdd", "vcn"] * 4 + ["vdd"], "p2", False),
    ("xm16", 4.0, 2.0, ["vdd", "xp", "vdd"], "p2", False),
    ("xm15", 4.0, 2.0, ["vdd", "p2", "vdd"], "p2", False),
    ("xm26", 4.0, 2.0, ["vdd", "vrst", "vdd"], "p2", False),
], P_PIN_Y)
p_row(P_STEER, [
    ("xm17", 2.0, 0.5, ["xp", "zp"], "vcp", True),
    ("xm19", 1.0, 0.15, ["zp", "vss"], "conv", False),
    ("xm18", 1.0, 0.15, ["zp", "vcap"], "convb", False),
    ("xm27", 2.0, 0.15, ["vrst", "vcap"], "conv", False),
    ("xm24", 4.0, 0.5, ["vdd", "vt", "vdd", "vt"], "vt", True),
], P_PIN_Y)


# comparator PMOS over its NMOS, for short o1, o1n and o2 tracks; the gaps keep their pins clear
# of the NMOS stubs below
COMP_P_START = COMP_X + 5.9
p_row(COMP_P_START, [
    ("xm4", 2.0, 0.15, ["vdd", "o1n"], "o1n", False),
    ("xm5", 2.0, 0.15, ["vdd", "o1"], "o1n", False),
    ("gap", 0.9, None, None, None, None),
    ("xm6", 4.0, 0.15, ["vdd", "o2"], "o1", False),
    ("gap", 0.7, None, None, None, None),
    ("xm9", 1.0, 0.15, ["vdd", "o3"], "o2", False),
    ("xm11", 1.3, 0.15, ["vdd", "below"], "o3", False),
], P_PIN_Y)

# n-well rings, each with a vdd strap on its top side
WELL_BOTTOM = P_PIN_Y - 0.75
WELL_TOP = P_PIN_Y + 5.71
for x0, x1 in ((1.0, COMP_X - 1.5), (COMP_X + 1.5, WIDTH - 1.5)):
    ring(x0, WELL_BOTTOM, x1, WELL_TOP, "n", straps=("top",))
    box("nwell", x0 - 0.18, WELL_BOTTOM - 0.18, x1 + 0.18, WELL_TOP + 0.18)
box("m1", 1.0, WELL_TOP - 0.41, COMP_X - 1.5, WELL_TOP + 1.0)
label("m1", "vdd", 2.0, WELL_TOP + 0.5)

# comparator substrate ring, its bottom side shared with the sink ring
COMP_TOP = WELL_TOP + 1.3
ring(COMP_X, SINK_RING_TOP - 0.41, WIDTH, COMP_TOP, "p", straps=("top", "right"),
     shared=("bottom",))

# ring ties of the comparator
ties = [("vss", COMP_X + 0.8, SINK_RING_TOP - 0.205), ("vdd", COMP_X + 1.7, WELL_TOP - 0.205)]
for net, x, y in ties:
    stack(x, y, "m1", "m2")
stubs.extend(ties)

# CAPACITORS
# Over the channel, on met3 and met4. Every bottom plate is a supply, between the top plate and
# the wires below. C_s (xc1) lies over the input pair, where no clock, conv or frac wire runs,
# and the comparator's own cap over the rest of the comparator.
CAP_Y = N_PIN_Y + 0.3
C4_X, C2_X, C3_X = 5.8, 34.2, 55.8
stubs.extend(mim(C4_X, 7.6, 22.0, "vt", "vss"))         # xc4, down over the long resistor
stubs.extend(mim(C2_X, CAP_Y, 14.0, "vcn", "vss"))      # xc2
stubs.extend(mim(COMP_X + 1.2, CAP_Y, 10.0, "vcap", "vss"))  # xc1, C_s
stubs.extend(mim(C3_X, 19.5, 7.0, "vcp", "vdd"))        # xc3, high enough for its vdd tab
stubs.extend(mim(COMP_X + 20.3, CAP_Y, 10.0, "vbnc", "vss"))  # comparator xc1
HEIGHT = COMP_TOP

# STUBS AND TRACKS
# Stubs of one net that nearly touch are bridged and share one via on the track.
spans = {}
for i, (net, x, y) in enumerate(stubs):
    ty = track_y[net]
    low, high = sorted((y, ty))
    box("m2", x - 0.13, low - 0.16, x + 0.13, high + 0.16)
    if all(abs(x - other) >= 0.32 for other in spans.get(net, [])):
        square("via1", x, ty, 0.15)
    for other_net, other_x, other_y in stubs[:i]:
        if other_net == net and abs(other_x - x) < 0.42:
            other_low, other_high = sorted((other_y, ty))
            box("m2", min(x, other_x), max(low, other_low) - 0.16, max(x, other_x),
                min(high, other_high) + 0.16)
    spans.setdefault(net, []).append(x)
# SUPPLY JUMPERS
# 1 um of met2 with three vias at each landing, from the straps to the supply tracks, for the
# 0.3 mA of the stretcher and the comparator's 0.25 mA.
def jumper(net, x, landings):
    box("m2", x - 0.5, min(landings) - 0.25, x + 0.5, max(landings) + 0.25)
    for y in landings:
        for dx in (-0.32, 0, 0.32):
            square("via1", x + dx, y, 0.15)
    spans[net] += [x - 0.3, x + 0.3]
    return (x, min(landings) - 0.25, max(landings) + 0.25)


wide = [
    jumper("vss", 3.0, [0.75, SINK_RING_TOP - 0.205, track_y["vss"]]),
    jumper("vdd", 1.6, [track_y["vdd"], WELL_TOP + 0.3]),
]
for net, xs in spans.items():
    w = track_w[net]
    box("m1", min(xs) - 0.3, track_y[net] - w / 2, max(xs) + 0.3, track_y[net] + w / 2)

# stubs that cross must not meet
clashes = []
for i, (net_a, xa, ya) in enumerate(stubs):
    for net_b, xb, yb in stubs[i + 1:]:
        if net_a == net_b or abs(xa - xb) >= 0.42:
            continue
        low_a, high_a = sorted((ya, track_y[net_a]))
        low_b, high_b = sorted((yb, track_y[net_b]))
        if low_a < high_b + 0.5 and low_b < high_a + 0.5:
            clashes.append((net_a, round(xa, 3), net_b, round(xb, 3)))
for net, x, y in stubs:
    low, high = sorted((y, track_y[net]))
    for jx, jlow, jhigh in wide:
        if abs(x - jx) < 0.8 and low < jhigh + 0.3 and jlow < high + 0.3:
            clashes.append((net, round(x, 3), "jumper", jx))
for nets in TRACKS:
    if len(nets) == 2:
        a, b = (spans.get(n, [0]) for n in nets)
        if max(a) + 1.0 > min(b):
            clashes.append(("track", nets))
if clashes:
    for clash in clashes:
        print("clash", clash)
    sys.exit(1)

# PORTS
for net in ("conv", "convb", "vbn", "below", "vcap", "vt"):
    label("m1", net, min(spans[net]), track_y[net])
box("boundary", 0, 0, WIDTH, HEIGHT)

output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/tdc_interp.gds"
library.write_gds(output)
print(f"wrote {output}, {WIDTH:.2f} x {HEIGHT:.2f} um")
