# BOORA core layout

import os
import sys

import klayout.db as db

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PNP_GDS = os.path.join(PDK_ROOT, "sky130A/libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp",
                       "sky130_fd_pr__pnp_05v5_W3p40L3p40.gds")

# map the sky130 GDS layers
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "rpm": (86, 20), "polyres": (66, 13), "lvtn": (125, 44),
}
LABELS = {"met2": (69, 5), "met3": (70, 5)}
PINS = {"met2": (69, 16), "met3": (70, 16)}

# open the top cell
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("boora_core")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def grid(value):
    return round(value / 0.005) * 0.005


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(grid(min(x1, x2)), grid(min(y1, y2)),
                                           grid(max(x1, x2)), grid(max(y1, y2))))


def cuts(name, x1, y1, x2, y2, size, pitch):
    """Centre an array of square cuts in a box."""
    columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    left = (x1 + x2 - (columns - 1) * pitch - size) / 2
    bottom = (y1 + y2 - (rows - 1) * pitch - size) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            rect(name, x, y, x + size, y + size)


def via1(x, y):
    rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    rect("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(x, y):
    rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def riser(x, y1, y2):
    rect("met3", x - 0.25, y1 - 0.25, x + 0.25, y2 + 0.25)


def label(name, net, x, y):
    """Mark a port with a pin square and its text."""
    rect_pin = db.DBox(grid(x - 0.2), grid(y - 0.2), grid(x + 0.2), grid(y + 0.2))
    top.shapes(layout.layer(*PINS[name])).insert(rect_pin)
    top.shapes(layout.layer(*LABELS[name])).insert(db.DText(net, db.DTrans(db.DVector(grid(x), grid(y)))))


def ring(x1, y1, x2, y2, kind, metal_sides="lrtb"):
    """Draw a tap ring with li all round and met1 on the chosen sides."""
    width = 0.41
    implant = "psdm" if kind == "p" else "nsdm"
    sides = {
        "b": (x1, y1, x2, y1 + width), "t": (x1, y2 - width, x2, y2),
        "l": (x1, y1, x1 + width, y2), "r": (x2 - width, y1, x2, y2),
    }
    for side, (a, b, c, d) in sides.items():
        rect("tap", a, b, c, d)
        rect("li", a, b, c, d)
        rect(implant, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        along = side in "bt"
        if along:
            cuts("licon", a + 0.12, b + 0.12, c - 0.12, d - 0.12, 0.17, 0.34)
        else:
            cuts("licon", a + 0.12, b + 0.63, c - 0.12, d - 0.63, 0.17, 0.34)
        if side in metal_sides:
            rect("met1", a + 0.03, b + 0.03, c - 0.03, d - 0.03)
            if along:
                cuts("mcon", a + 0.15, b + 0.12, c - 0.15, d - 0.12, 0.17, 0.36)
            else:
                cuts("mcon", a + 0.12, b + 0.65, c - 0.12, d - 0.65, 0.17, 0.36)


def channel(pins, exits, base, step):
    """Join pins of each net by a met2 track, one track per span, tracks stacked from base.

    pins: (net, x, y, stub width), exits: net -> x positions that a track must reach.
    Returns the y of each net's track."""
    spans = {}
    for net, x, _, _ in pins:
        spans.setdefault(net, []).append(x)
    for net, xs in exits.items():
        spans.setdefault(net, []).extend(xs)
    tracks, ends = {}, []
    for net, xs in sorted(spans.items(), key=lambda item: min(item[1])):
        left, right = min(xs) - 0.3, max(xs) + 0.3
        index = next((i for i, end in enumerate(ends) if end + 0.5 < left), len(ends))
        if index == len(ends):
            ends.append(right)
        ends[index] = right
        y = base + step * index
        tracks[net] = y
        rect("met2", left, y - 0.2, right, y + 0.2)
    for net, x, y, width in pins:
        rect("met1", x - width / 2, y, x + width / 2, tracks[net])
        via1(x, tracks[net])
    return tracks


# Each resistor unit is 1.41 x 70 um of res_high_po. The contact heads follow the kit's generator, whose
# poly contact reaches 2.16 um past the body as Magic's rule asks.
R_PITCH = 2.0
R_WIDTH = 1.41
R_LENGTH = 70.0
R_HEAD = 2.08


def resistor_unit(x, y):
    half = R_WIDTH / 2
    rect("poly", x - half, y - R_HEAD, x + half, y + R_LENGTH + R_HEAD)
    rect("polyres", x - half, y, x + half, y + R_LENGTH)
    for y0, y1 in ((y + R_LENGTH, y + R_LENGTH + 2.0), (y - 2.0, y)):
        rect("licon", x - 0.45, y0, x - 0.26, y1)
        rect("licon", x + 0.26, y0, x + 0.45, y1)
    for y0, y1 in ((y + R_LENGTH - 0.08, y + R_LENGTH + R_HEAD), (y - R_HEAD, y + 0.08)):
        rect("li", x - half, y0, x + half, y1)
        cuts("mcon", x - half + 0.08, y0 + 0.09, x + half - 0.08, y1 - 0.09, 0.17, 0.36)
        rect("met1", x - 0.655, y0 + 0.025, x + 0.655, y1 - 0.03)


def chain(name, count, first_top=False):
    """Ordered units of one resistor with the nets at their bottom and top heads."""
    nodes = {"a": ["vdiv"] + [f"na{i}" for i in range(1, count)] + ["a"],
             "b": ["vdiv"] + [f"nb{i}" for i in range(1, count)] + ["b"],
             "r2": ["b"] + [f"n2_{i}" for i in range(1, count)] + ["e12"]}[name]
    units = []
    for i in range(count):
        start, end = nodes[i], nodes[i + 1]
        upward = (i % 2 == 0) != first_top
        units.append((start, end) if upward else (end, start))
    return units


# order the units: dummy, R1a/R1b interleaved, R2 in the middle, the first half mirrored, dummy
half = ["a", "b"] * 11 + ["a"]
order = ["dummy"] + half + ["r2"] * 4 + [{"a": "b", "b": "a"}[n] for n in reversed(half)] + ["dummy"]
units = {"a": chain("a", 23), "b": chain("b", 23), "r2": chain("r2", 4, first_top=True)}
taken = {"a": 0, "b": 0, "r2": 0}

# draw the resistor units and collect their heads
R_X0, R_Y0 = 3.0, 10.0
bottom_pins, top_pins = [], []
r_right = R_X0 + (len(order) - 1) * R_PITCH
for position, kind in enumerate(order):
    x = R_X0 + position * R_PITCH
    resistor_unit(x, R_Y0)
    if kind == "dummy":
        # tie both heads to the ring so that LVS drops the unit
        side = -1 if position == 0 else 1
        for y0, y1 in ((R_Y0 + R_LENGTH + 0.5, R_Y0 + R_LENGTH + 1.5), (R_Y0 - 1.5, R_Y0 - 0.5)):
            rect("li", x, y0, x + side * 2.4, y1)
        continue
    bottom, top_net = units[kind][taken[kind]]
    taken[kind] += 1
    bottom_pins.append((bottom, x, R_Y0 - 1.0, 0.4))
    top_pins.append((top_net, x, R_Y0 + R_LENGTH + 1.0, 0.4))

# cover the whole array with its implants
r_left_edge, r_right_edge = R_X0 - R_WIDTH / 2, r_right + R_WIDTH / 2
rect("psdm", r_left_edge - 0.11, R_Y0 - R_HEAD - 0.11, r_right_edge + 0.11, R_Y0 + R_LENGTH + R_HEAD + 0.11)
rect("npc", r_left_edge - 0.095, R_Y0 - R_HEAD - 0.095, r_right_edge + 0.095, R_Y0 + R_LENGTH + R_HEAD + 0.095)
rect("rpm", r_left_edge - 0.2, R_Y0 - R_HEAD - 0.2, r_right_edge + 0.2, R_Y0 + R_LENGTH + R_HEAD + 0.2)

# ring the resistors with substrate taps, with met1 on the sides only so that the stubs cross it
RR = (r_left_edge - 1.6, R_Y0 - R_HEAD - 1.4, r_right_edge + 1.6, R_Y0 + R_LENGTH + R_HEAD + 1.4)
ring(*RR, "p", metal_sides="lr")

# Q1 sits in the centre, the twelve Q12 on the inner ring and the middle of each outer side,
# and dummies with emitter, base and collector joined fill the corners and the rest of the rim.
P_PITCH = 7.1
ROLE = [["d", "d", "e", "d", "d"],
        ["d", "e", "e", "e", "d"],
        ["e", "e", "a", "e", "e"],
        ["d", "e", "e", "e", "d"],
        ["d", "d", "e", "d", "d"]]

# read the kit's PNP cell
pnp_source = db.Layout()
pnp_source.read(PNP_GDS)
pnp = layout.create_cell(pnp_source.top_cell().name)
pnp.copy_tree(pnp_source.top_cell())


def place_pnp(x, y):
    top.insert(db.DCellInstArray(pnp.cell_index(), db.DTrans(db.DVector(grid(x), grid(y)))))


def mos(x, y, w, l, kind):
    """Draw one transistor from its diffusion's lower left corner; return its pins' x and y."""
    g1, g2 = x + 0.29, x + 0.29 + l
    rect("diff", x, y, g2 + 0.29, y + w)
    rect("poly", g1, y - 0.13, g2, y + w + 0.5)
    rect("nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, g2 + 0.415, y + w + 0.125)
    rect("lvtn", g1 - 0.18, y - 0.18, g2 + 0.18, y + w + 0.18)

    # contact the gate above the diffusion, 0.25 um clear of it for the pfet's licon.9
    c1, c2 = y + w + 0.25, y + w + 0.42
    cuts("licon", g1 + 0.1, c1, g2 - 0.1, c2, 0.17, 0.34)
    rect("npc", g1, c1 - 0.1, g2, c2 + 0.1)
    rect("li", g1, c1, g2, c2)
    cuts("mcon", g1 + 0.1, c1, g2 - 0.1, c2, 0.17, 0.36)
    rect("met1", g1 + 0.05, c1 - 0.03, g2 - 0.05, c2 + 0.03)

    # contact the source and drain strips
    count = int((w - 0.12 - 0.17) / 0.34) + 1
    first = y + (w - (count - 1) * 0.34 - 0.17) / 2
    low, high = first - 0.08, first + (count - 1) * 0.34 + 0.17 + 0.08
    for c in (x + 0.145, g2 + 0.145):
        for i in range(count):
            rect("licon", c - 0.085, first + i * 0.34, c + 0.085, first + i * 0.34 + 0.17)
        rect("li", c - 0.085, low, c + 0.085, high)
        cuts("mcon", c - 0.085, low + 0.06, c + 0.085, high - 0.06, 0.17, 0.36)
        rect("met1", c - 0.115, low, c + 0.115, high)
    return (x + 0.145, g1 + l / 2, g2 + 0.145), (low, (c1 + c2) / 2)


def mos_row(x, y, islands, kind, gap=1.0):
    """Place islands left to right, bottom aligned; return the pins and the middle of each gap."""
    bottom, top_side, gaps = [], [], []
    for w, l, left, gate, right in islands:
        (xl, xg, xr), (y_sd, y_gate) = mos(x, y, w, l, kind)
        bottom += [(left, xl, y_sd + 0.2, 0.23), (right, xr, y_sd + 0.2, 0.23)]
        top_side.append((gate, xg, y_gate, 0.4))
        x += 0.58 + l + gap
        gaps.append(x - gap / 2)
    return bottom, top_side, gaps[:-1]


# plan the columns of the blocks and the risers
PNP_CELLS = 4 * P_PITCH + 6.7
P_LEFT = RR[0]
P_RIGHT = P_LEFT + 2 * 1.01 + PNP_CELLS
X_VSS_LEFT = RR[0] - 1.5
X_VDIV = RR[0] - 3.0
X_A = P_RIGHT + 1.0
X_B = X_A + 1.0
N_LEFT = X_B + 1.2
N_X0 = N_LEFT + 1.5
PAIR = [(25, 4, "VSS", "VSS", "VSS"), (25, 4, "tail", "a", "d1"), (25, 4, "tail", "b", "o1"),
        (25, 4, "tail", "b", "o1"), (25, 4, "tail", "a", "d1"), (25, 4, "VSS", "VSS", "VSS"),
        (4, 4, "VSS", "nbias", "tail"), (4, 4, "VSS", "nbias", "tail"), (4, 4, "VSS", "nbias", "tail"),
        (4, 4, "VSS", "VSS", "VSS"), (4, 1, "o1", "d1", "d1")]
N_GAP = 1.4
N_WIDTH = sum(0.58 + w[1] + N_GAP for w in PAIR) - N_GAP
N_RIGHT = N_X0 + N_WIDTH + 1.5
X_D1 = N_RIGHT + 1.0
X_O1 = X_D1 + 1.0
X_VSS_RIGHT = X_O1 + 1.0
X_PORT = X_VSS_RIGHT + 1.0
AX = P_LEFT + 1.01
X_E12 = AX + 2 * P_PITCH + 3.35 + 0.9

# route the resistor heads
tracks_bottom = channel(bottom_pins, {"vdiv": [X_VDIV]}, RR[1] - 1.0, -0.8)
tracks_top = channel(top_pins, {"a": [X_A], "b": [X_B], "e12": [X_E12], "VSS": [X_VSS_LEFT, X_VSS_RIGHT]},
                     RR[3] + 1.0, 0.8)

# place the PNP array above the channel
AY = max(tracks_top.values()) + 1.4 + 1.01
for row in range(5):
    for column in range(5):
        ox, oy = AX + column * P_PITCH, AY + row * P_PITCH
        place_pnp(ox, oy)
        # join base and collector on every side
        middle = 3.35
        for a, b, c, d in ((0.55, middle - 0.25, 1.0, middle + 0.25), (5.7, middle - 0.25, 6.15, middle + 0.25),
                           (middle - 0.25, 0.55, middle + 0.25, 1.0), (middle - 0.25, 5.7, middle + 0.25, 6.15)):
            rect("li", ox + a, oy + b, ox + c, oy + d)
        if ROLE[row][column] == "d":
            # join the dummy's emitter to its base as well
            for a, b, c, d in ((1.25, middle - 0.25, 1.7, middle + 0.25), (5.0, middle - 0.25, 5.45, middle + 0.25),
                               (middle - 0.25, 1.25, middle + 0.25, 1.7), (middle - 0.25, 5.0, middle + 0.25, 5.45)):
                rect("li", ox + a, oy + b, ox + c, oy + d)

# route the emitters, one e12 track a row and the a track from Q1
for row in range(5):
    oy = AY + row * P_PITCH
    y_e12, y_a = oy + 2.6, oy + 4.1
    xs = [AX + column * P_PITCH + 3.35 for column in range(5) if ROLE[row][column] == "e"]
    rect("met2", min(xs + [X_E12]) - 0.3, y_e12 - 0.2, max(xs + [X_E12]) + 0.3, y_e12 + 0.2)
    for x in xs:
        via1(x, y_e12)
    via2(X_E12, y_e12)
    if "a" in ROLE[row]:
        x = AX + ROLE[row].index("a") * P_PITCH + 3.35
        rect("met2", x - 0.3, y_a - 0.2, X_A + 0.3, y_a + 0.2)
        via1(x, y_a)
        via2(X_A, y_a)
        y_pnp_a = y_a

# drop the e12 trunk to the channel and ring the array
riser(X_E12, tracks_top["e12"], AY + 4 * P_PITCH + 2.6)
via2(X_E12, tracks_top["e12"])
PR = (P_LEFT, AY - 1.01, P_RIGHT, AY + PNP_CELLS + 1.01)
ring(*PR, "p")

# draw the nfet pair, the tail and their dummies
N_Y0 = PR[1] + 5.0
n_bottom, n_top, n_gaps = mos_row(N_X0, N_Y0, PAIR, "n", N_GAP)
n_tracks_bottom = channel(n_bottom, {"d1": [X_D1], "o1": [X_O1], "VSS": [N_RIGHT - 0.205, X_VSS_RIGHT]},
                          N_Y0 - 1.0, -0.8)
n_tracks_top = channel(n_top, {"a": [X_A], "b": [X_B], "d1": [X_D1], "nbias": [X_PORT], "VSS": [N_RIGHT - 0.205]},
                       N_Y0 + 25 + 1.2, 0.8)
NR = (N_LEFT, min(n_tracks_bottom.values()) - 1.0, N_RIGHT, max(n_tracks_top.values()) + 1.0)
ring(*NR, "p")

# tap the substrate between the nfets, since the middle of a 25 um finger lies over 15 um from the ring (LU.2)
for x in n_gaps:
    rect("tap", x - 0.205, N_Y0, x + 0.205, N_Y0 + 25)
    rect("psdm", x - 0.33, N_Y0 - 0.125, x + 0.33, N_Y0 + 25.125)
    cuts("licon", x - 0.085, N_Y0 + 0.12, x + 0.085, N_Y0 + 24.88, 0.17, 0.34)
    rect("li", x - 0.205, NR[1], x + 0.205, NR[3])
via1(N_RIGHT - 0.205, n_tracks_bottom["VSS"])
via1(N_RIGHT - 0.205, n_tracks_top["VSS"])

# draw the pfet mirror in its nwell
MIRROR = [(10, 20, "VDD", "d1", "d1"), (10, 20, "VDD", "d1", "o1")]
M_WIDTH = sum(0.58 + w[1] + 1.0 for w in MIRROR) - 1.0
M_RIGHT = N_RIGHT
M_LEFT = M_RIGHT - M_WIDTH - 3.0
M_Y0 = NR[3] + 2.0 + 0.2 + 0.41 + 3.6
m_bottom, m_top, _ = mos_row(M_LEFT + 1.5, M_Y0, MIRROR, "p")
m_tracks_bottom = channel(m_bottom, {"d1": [X_D1], "o1": [X_O1], "VDD": [M_RIGHT - 0.205, X_PORT]},
                          M_Y0 - 1.0, -0.8)
m_tracks_top = channel(m_top, {"d1": [X_D1]}, M_Y0 + 10 + 1.2, 0.8)
MR = (M_LEFT, min(m_tracks_bottom.values()) - 1.0, M_RIGHT, max(m_tracks_top.values()) + 1.0)
ring(*MR, "n")
rect("nwell", MR[0] - 0.2, MR[1] - 0.2, MR[2] + 0.2, MR[3] + 0.2)
via1(M_RIGHT - 0.205, m_tracks_bottom["VDD"])

# join the blocks with met3 risers
for x, net, ys in ((X_A, "a", [tracks_top["a"], y_pnp_a, n_tracks_top["a"]]),
                   (X_B, "b", [tracks_top["b"], n_tracks_top["b"]]),
                   (X_D1, "d1", [n_tracks_bottom["d1"], n_tracks_top["d1"], m_tracks_bottom["d1"], m_tracks_top["d1"]]),
                   (X_O1, "o1", [n_tracks_bottom["o1"], m_tracks_bottom["o1"]]),
                   (X_VSS_RIGHT, "VSS", [tracks_top["VSS"], n_tracks_bottom["VSS"]])):
    riser(x, min(ys), max(ys))
    for y in ys:
        via2(x, y)

# tie the substrate rings to VSS on the left
y_r, y_p = (RR[1] + RR[3]) / 2, (PR[1] + PR[3]) / 2
for x_side, y in ((RR[0] + 0.205, y_r), (PR[0] + 0.205, y_p)):
    via1(x_side, y)
    rect("met2", X_VSS_LEFT - 0.3, y - 0.2, x_side + 0.3, y + 0.2)
    via2(X_VSS_LEFT, y)
riser(X_VSS_LEFT, y_r, max(y_p, tracks_top["VSS"]))
via2(X_VSS_LEFT, tracks_top["VSS"])

# label the ports
label("met3", "VSS", X_VSS_LEFT, y_p)
label("met2", "vdiv", X_VDIV, tracks_bottom["vdiv"])
label("met2", "nbias", X_PORT, n_tracks_top["nbias"])
label("met3", "o1", X_O1, m_tracks_bottom["o1"])
label("met3", "a", X_A, n_tracks_top["a"])
label("met3", "b", X_B, n_tracks_top["b"])
label("met2", "VDD", X_PORT, m_tracks_bottom["VDD"])

# write the layout
out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/boora_core.gds"
os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
box = top.dbbox()
print(f"boora_core: {box.width():.2f} x {box.height():.2f} um")
layout.write(out)
print(f"boora_core: wrote {out}")
