# BOORA divider layout

import sys

from draw import R_HEAD, Drawing

d = Drawing("boora_divider")

# unit sizes and spacings
WIDE, LONG, SHORT = 2.85, 23.83, 4.26
NARROW, FIXED = 1.41, 70.0
WIDE_PITCH, NARROW_PITCH = 3.44, 2.0
STEP = 0.8
CLEAR = 0.9
RISER_PITCH = 1.0


def series(nodes):
    return list(zip(nodes, nodes[1:]))


def numbered(prefix, first, last):
    return [f"{prefix}{index}" for index in range(first, last + 1)]


# order the units of every leg from VDD to VSS
hyst = series(["VDD", "nh1", "nh2", "nt0"])
top = series(["nt0", "nt1", "nt11", "nt2"] + numbered("nt2", 1, 3) + ["nt3"] + numbered("nt3", 1, 7) + ["nt4"])
top_fixed = series(["nt4"] + numbered("ntf", 1, 9))
rt = series(numbered("ntf", 9, 14) + ["vdiv"])
rb = series(["vdiv"] + numbered("nbf", 1, 20))
bottom_fixed = series(numbered("nbf", 20, 25) + ["nb4"])
rb3 = series(["nb4"] + numbered("nb3", 1, 24) + ["nb3"])
bottom = series(["nb3"] + numbered("nb2", 1, 7) + ["nb2"] + numbered("nb1", 1, 3) + ["nb1", "nb01", "nb0"]
                + numbered("nx2", 1, 3) + ["nx2", "nx11", "nx1", "VSS"])

# place each piece of a leg in a row: units in series order, their positions, side of the first unit's input
# The wide rows hold the trim and hysteresis units. Every switch node lands on the side that faces its switch.
ROW_SHORT = [(hyst[2:] + top + top_fixed[:5], range(1, 22), "top"),
             (bottom_fixed[3:] + rb3[:3], range(22, 28), "bottom")]
ROW_UPPER = [(hyst[:2], range(1, 3), "top"),
             (rb3[3:20], range(19, 2, -1), "top"),
             (top_fixed[5:], range(20, 24), "top"),
             (bottom_fixed[:3], range(24, 27), "bottom")]
ROW_LOWER = [(rb3[20:] + bottom, range(1, 27), "top")]

# interleave Rt and Rb, whose units both centre on position 13.5, and meet at vdiv on the right
RT_PLACES = [2, 7, 11, 16, 20, 25]
RB_PLACES = [26, 24, 23, 22, 21, 19, 18, 17, 15, 14, 13, 12, 10, 9, 8, 6, 5, 4, 3, 1]
ROW_FIXED = [(rt, RT_PLACES, "bottom"), (rb, RB_PLACES, "bottom")]

# switches: width, length, fingers, source, gate, drain
PFETS = {"xsh": (20, 0.15, 2, "VDD", "uv", "nt0"), "xst0": (20, 0.15, 2, "nt0", "TRIM0", "nt1"),
         "xst1": (20, 0.15, 2, "nt1", "TRIM1", "nt2"), "xst2": (20, 0.15, 2, "nt2", "TRIM2", "nt3"),
         "xst3": (20, 0.15, 2, "nt3", "t3n", "nt4"), "xi3p": (1, 0.5, 1, "VDD", "TRIM3", "t3n")}
NFETS = {"xi3n": (0.5, 0.5, 1, "VSS", "TRIM3", "t3n"), "xsb3": (10, 0.15, 1, "nb4", "t3n", "nb3"),
         "xsb2": (10, 0.15, 1, "nb3", "TRIM2", "nb2"), "xsb1": (10, 0.15, 1, "nb2", "TRIM1", "nb1"),
         "xsb0": (10, 0.15, 1, "nb1", "TRIM0", "nb0"), "xsx2a": (10, 0.15, 1, "nb0", "TRIM2", "nsx2"),
         "xsx2b": (10, 0.15, 1, "nsx2", "TRIM3", "nx2"), "xsx1a": (10, 0.15, 1, "nx2", "TRIM1", "nsx1"),
         "xsx1b": (10, 0.15, 1, "nsx1", "TRIM3", "nx1"), "xsx0a": (10, 0.15, 1, "nx1", "TRIM0", "nsx0"),
         "xsx0b": (10, 0.15, 1, "nsx0", "TRIM3", "VSS")}

# centre each switch on its segment, in unit positions of the wide rows
PFET_PLACES = {"xsh": 1, "xst0": 2, "xst1": 3.5, "xst2": 6.5, "xst3": 12.5, "xi3p": 15.5}
NFET_PLACES = {"xi3n": 1.5, "xsb3": 3.5, "xsb2": 9.5, "xsb1": 15.5, "xsb0": 18.5, "xsx2a": 21.1, "xsx2b": 21.9,
               "xsx1a": 24.1, "xsx1b": 24.9, "xsx0a": 25.6, "xsx0b": 26.4}

# plan the columns of the wide group
X0 = 4.0
GX1 = X0 - WIDE / 2 - 1.6
GX2 = X0 + 28 * WIDE_PITCH + WIDE / 2 + 1.6


def heads(row, count):
    """Nets at the bottom and top heads of each position; positions 0 and count + 1 are dummies."""
    sides = {}
    for units, places, first in row:
        for index, ((start, end), place) in enumerate(zip(units, places)):
            flipped = (index % 2 == 1) != (first == "top")
            sides[place] = (end, start) if flipped else (start, end)
    assert sorted(sides) == list(range(1, count + 1))
    return sides


def resistor_row(dw, x0, pitch, y, width, length, row, count, ring):
    """Draw a row of units with a dummy at each end; return the pins at the bottom and top heads.

    Both heads of each dummy are tied to the substrate ring, so that LVS drops it."""
    sides = heads(row, count)
    bottom_pins, top_pins = [], []
    for place in range(count + 2):
        x = x0 + place * pitch
        dw.resistor(x, y, width, length)
        if place in sides:
            bottom_pins.append((sides[place][0], x, y - 1.0, 0.4))
            top_pins.append((sides[place][1], x, y + length + 1.0, 0.4))
            continue
        edge = ring[0] + 0.2 if place == 0 else ring[1] - 0.2
        for y0, y1 in ((y + length + 0.5, y + length + 1.5), (y - 1.5, y - 0.5)):
            dw.rect("li", x, y0, edge, y1)
    dw.resistor_cover(x0 - width / 2, x0 + (count + 1) * pitch + width / 2, y, length)
    return bottom_pins, top_pins


def fingers(dw, x, y, w, l, count, kind, source, gate, drain):
    """Draw count gates on one diffusion, the strips alternating source and drain; return the pins.

    A poly bar above the diffusion joins the gates."""
    pitch = 0.29 + l
    right = x + count * pitch + 0.29
    dw.rect("diff", x, y, right, y + w)
    dw.rect("nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, right + 0.125, y + w + 0.125)
    for index in range(count):
        g1 = x + 0.29 + index * pitch
        dw.rect("poly", g1, y - 0.13, g1 + l, y + w + 0.5)
    dw.rect("poly", x + 0.29, y + w + 0.17, right - 0.29, y + w + 0.5)

    # contact the bar in its middle, on a pad wide enough for two cuts
    middle = (x + right) / 2
    y_gate = dw.gate_contact(middle, y + w, 0.47)

    # contact the strips
    contacts = int((w - 0.12 - 0.17) / 0.34) + 1
    first = y + (w - (contacts - 1) * 0.34 - 0.17) / 2
    low, high = first - 0.08, first + (contacts - 1) * 0.34 + 0.17 + 0.08
    pins = []
    for index in range(count + 1):
        c = x + 0.145 + index * pitch
        for row in range(contacts):
            dw.rect("licon", c - 0.085, first + row * 0.34, c + 0.085, first + row * 0.34 + 0.17)
        dw.rect("li", c - 0.085, low, c + 0.085, high)
        dw.cuts("mcon", c - 0.085, low + 0.06, c + 0.085, high - 0.06, 0.17, 0.36)
        dw.rect("met1", c - 0.115, low, c + 0.115, high)
        pins.append((source if index % 2 == 0 else drain, c, low + 0.2, 0.23))
    return pins, (gate, middle, y_gate, 0.4)


def switch_row(dw, y, switches, places, kind):
    """Draw the switches centred on their places; return the strip pins and the gate pins."""
    strips, gates = [], []
    for name, (w, l, count, source, gate, drain) in switches.items():
        width = count * (0.29 + l) + 0.29
        x = X0 + places[name] * WIDE_PITCH - width / 2
        pins, gate_pin = fingers(dw, x, y, w, l, count, kind, source, gate, drain)
        strips += pins
        gates.append(gate_pin)
    return strips, gates


# elements of the wide group, from the bottom up
def nfets(dw, y):
    return switch_row(dw, y, NFETS, NFET_PLACES, "n")


def lower(dw, y):
    return resistor_row(dw, X0, WIDE_PITCH, y, WIDE, LONG, ROW_LOWER, 26, (GX1, GX2))


def upper(dw, y):
    return resistor_row(dw, X0, WIDE_PITCH, y, WIDE, LONG, ROW_UPPER, 26, (GX1, GX2))


def short(dw, y):
    return resistor_row(dw, X0, WIDE_PITCH, y, WIDE, SHORT, ROW_SHORT, 27, (GX1, GX2))


def pfets(dw, y):
    return switch_row(dw, y, PFETS, PFET_PLACES, "p")


# reach of each element below and above its y
SWITCH_REACH = max(switch[0] for switch in list(PFETS.values()) + list(NFETS.values())) + 0.5
ELEMENTS = [(nfets, 0.2, SWITCH_REACH), (lower, R_HEAD, LONG + R_HEAD), (upper, R_HEAD, LONG + R_HEAD),
            (short, R_HEAD, SHORT + R_HEAD), (pfets, 0.2, SWITCH_REACH)]

# collect the pins of every channel on a scratch drawing, channel 2k below element k and 2k + 1 above it
plan = Drawing("plan")
channels = []
for element, _, _ in ELEMENTS:
    channels += list(element(plan, 0.0))
where = {}
for index, pins in enumerate(channels):
    for net, x, _, _ in pins:
        where.setdefault(net, {"channels": set(), "xs": []})
        where[net]["channels"].add(index)
        where[net]["xs"].append(x)

# take the trim and hysteresis inputs up to the top edge, as if from a channel above the last
PORTS_TOP = ["TRIM3", "TRIM2", "TRIM1", "TRIM0", "uv"]
for net in PORTS_TOP:
    where[net]["channels"].add(len(channels))

# give each net that spans channels a met3 riser near its pins, clear of the risers beside it
# VSS reaches the substrate ring in each channel instead, and ntf9 and nbf20 rise beside the group.
X_GAP = {"ntf9": GX2 + 1.2, "nbf20": GX2 + 2.4}
risers = {}
for net, seen in sorted(where.items(), key=lambda item: (-len(item[1]["channels"]), item[0])):
    if len(seen["channels"]) < 2 or net == "VSS" or net in X_GAP:
        continue
    low, high = min(seen["channels"]), max(seen["channels"])
    target = round(sum(seen["xs"]) / len(seen["xs"]))
    for offset in [0] + [sign * step for step in range(1, 60) for sign in (1, -1)]:
        x = min(max(target + offset * RISER_PITCH, GX1 + 1.5), GX2 - 1.5)
        if all(abs(x - other) > 0.9 or high < other_low or low > other_high
               for other, other_low, other_high in risers.values()):
            break
    else:
        raise ValueError(f"no room for the riser of {net}")
    risers[net] = (x, low, high)

# tie VSS to the substrate ring below the nfets and above the lower row, and VDD to the nwell ring below the pfets
RING_EXITS = {0: {"VSS": GX2 - 0.205}, 3: {"VSS": GX2 - 0.205}, 8: {"VDD": GX1 + 0.205}}


def exits(index):
    nets = {pin[0] for pin in channels[index]}
    out = {net: [risers[net][0]] for net in nets if net in risers}
    out.update({net: [X_GAP[net]] for net in nets if net in X_GAP})
    for net, x in RING_EXITS.get(index, {}).items():
        out[net] = out.get(net, []) + [x]
    return out


def track_count(pins, ends):
    return max(Drawing("plan").channel(pins, ends, 0.0, 1.0).values()) + 1


# draw the elements with their channels, the substrate ring round the nfets and resistors
# and the nwell ring round the pfets
tracks, rows = [], []
GY1 = 0.0
lowest = GY1 + 0.41 + 1.0
for number, (element, below, above) in enumerate(ELEMENTS):
    if element is pfets:
        GY2 = lowest - STEP + 1.0
        NY1 = GY2 + 1.5
        lowest = NY1 + 0.41 + 1.0
    base = lowest + (track_count(channels[2 * number], exits(2 * number)) - 1) * STEP
    y = base + CLEAR + below
    pins_below, pins_above = element(d, y)
    rows.append(y)
    tracks.append(d.channel(pins_below, exits(2 * number), base, -STEP))
    tracks.append(d.channel(pins_above, exits(2 * number + 1), y + above + CLEAR, STEP))
    lowest = max(tracks[-1].values()) + STEP
NY2 = lowest - STEP + 1.0
d.ring(GX1, GY1, GX2, GY2, "p")
# Round the nwell ring's width to 10 nm, or the cuts centred in its sides fall off the 5 nm grid.
reach = max([x for index in (8, 9) for _, x, _, _ in channels[index]]
            + [x for index in (8, 9) for xs in exits(index).values() for x in xs]) + 1.4
NX2 = GX1 + round(reach - GX1, 2)
d.ring(GX1, NY1, NX2, NY2, "n")
for index, ring_exits in RING_EXITS.items():
    for net, x in ring_exits.items():
        d.via1(x, tracks[index][net])

# join each net's tracks by its riser
Y_TOP = NY2 + 1.0
for net, (x, _, _) in risers.items():
    ys = [tracks[index][net] for index in sorted(where[net]["channels"]) if index < len(tracks)]
    d.riser(x, min(ys), Y_TOP if net in PORTS_TOP else max(ys))
    for y in ys:
        d.via2(x, y)

# draw the interleaved Rt and Rb units in their own ring beside the group, vdiv at its bottom right
AX0 = GX2 + 3.6 + 1.6 + NARROW / 2
ring_left, ring_right = AX0 - NARROW / 2 - 1.6, AX0 + 27 * NARROW_PITCH + NARROW / 2 + 1.6
X_VDIV = ring_right + 1.0
fixed_plan = resistor_row(plan, AX0, NARROW_PITCH, 0.0, NARROW, FIXED, ROW_FIXED, 26, (ring_left, ring_right))
fixed_exits = {"vdiv": [X_VDIV], **{net: [x] for net, x in X_GAP.items()}}
AY = GY1 + 0.5 + (track_count(fixed_plan[0], fixed_exits) - 1) * STEP + 1.0 + 1.4 + R_HEAD
AR = (ring_left, AY - R_HEAD - 1.4, ring_right, AY + FIXED + R_HEAD + 1.4)
fixed_bottom, fixed_top = resistor_row(d, AX0, NARROW_PITCH, AY, NARROW, FIXED, ROW_FIXED, 26, (AR[0], AR[2]))
fixed_low = d.channel(fixed_bottom, fixed_exits, AR[1] - 1.0, -STEP)
d.channel(fixed_top, {}, AR[3] + 1.0, STEP)
d.ring(*AR, "p", metal_sides="lr")

# take ntf9 and nbf20 up to the group between the rings
for net, index in (("ntf9", 5), ("nbf20", 4)):
    ys = (fixed_low[net], tracks[index][net])
    d.riser(X_GAP[net], *ys)
    for y in ys:
        d.via2(X_GAP[net], y)

# join the two substrate rings
y_strap = rows[1] + LONG / 2
d.rect("met2", GX2 - 0.4, y_strap - 0.2, AR[0] + 0.4, y_strap + 0.2)
d.via1(GX2 - 0.205, y_strap)
d.via1(AR[0] + 0.205, y_strap)

# label the ports
for net in PORTS_TOP:
    d.label("met3", net, risers[net][0], Y_TOP)
d.label("met1", "VDD", GX1 + 0.205, (NY1 + NY2) / 2)
d.label("met1", "VSS", GX1 + 0.205, (GY1 + GY2) / 2)
d.label("met2", "vdiv", X_VDIV, fixed_low["vdiv"])

d.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/boora_divider.gds")
