# BOORA core layout

import os
import sys

from draw import PDK_ROOT, R_HEAD, Drawing

PNP_GDS = os.path.join(PDK_ROOT, "sky130A/libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp",
                       "sky130_fd_pr__pnp_05v5_W3p40L3p40.gds")

d = Drawing("boora_core")
rect, cuts, via1, via2, riser, label, ring, channel = (d.rect, d.cuts, d.via1, d.via2, d.riser, d.label, d.ring,
                                                       d.channel)

# Each resistor unit is 1.41 x 70 um of res_high_po.
R_PITCH = 2.0
R_WIDTH = 1.41
R_LENGTH = 70.0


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


# order the units: dummy, R1a and R1b alternating outwards from R2 in the middle, dummy
# Units at the same distance from the middle mostly carry the same resistor. At distances 1, 2 and 4 they
# are split, so that the centroids of R1a and R1b lie 0.09 um apart, the least that 23 units either side
# of a block of four allow.
SPLIT = {1: ("b", "a"), 2: ("b", "a"), 4: ("a", "b")}
left, right = [], []
for distance in range(1, 24):
    pair = SPLIT.get(distance, ("a", "a") if distance % 2 == 0 or distance == 3 else ("b", "b"))
    left.insert(0, pair[0])
    right.append(pair[1])
order = ["dummy"] + left + ["r2"] * 4 + right + ["dummy"]
units = {"a": chain("a", 23), "b": chain("b", 23), "r2": chain("r2", 4, first_top=True)}
taken = {"a": 0, "b": 0, "r2": 0}

# draw the resistor units and collect their heads
R_X0, R_Y0 = 3.0, 10.0
bottom_pins, top_pins = [], []
r_right = R_X0 + (len(order) - 1) * R_PITCH
for position, kind in enumerate(order):
    x = R_X0 + position * R_PITCH
    d.resistor(x, R_Y0, R_WIDTH, R_LENGTH)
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
d.resistor_cover(r_left_edge, r_right_edge, R_Y0, R_LENGTH)

# ring the resistors with substrate taps, with met1 on the sides only so that the stubs cross it
RR = (r_left_edge - 1.6, R_Y0 - R_HEAD - 1.4, r_right_edge + 1.6, R_Y0 + R_LENGTH + R_HEAD + 1.4)
ring(*RR, "p", metal_sides="lr")

# Q1 sits in the centre and the twelve Q12 round it, each with a dummy (emitter, base and collector
# joined) beyond it on every side. The corners hold no cell.
P_PITCH = 7.1
ROLE = ["---d---",
        "-ddedd-",
        "-deeed-",
        "deeaeed",
        "-deeed-",
        "-ddedd-",
        "---d---"]
P_COUNT = len(ROLE)


# plan the columns of the blocks and the risers
PNP_CELLS = (P_COUNT - 1) * P_PITCH + 6.7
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
X_E12 = AX + (P_COUNT // 2) * P_PITCH + 3.35 + 0.9

# route the resistor heads
tracks_bottom = channel(bottom_pins, {"vdiv": [X_VDIV]}, RR[1] - 1.0, -0.8)
tracks_top = channel(top_pins, {"a": [X_A], "b": [X_B], "e12": [X_E12], "VSS": [X_VSS_LEFT, X_VSS_RIGHT]},
                     RR[3] + 1.0, 0.8)

# place the PNP array above the channel
AY = max(tracks_top.values()) + 1.4 + 1.01
for row in range(P_COUNT):
    for column in range(P_COUNT):
        if ROLE[row][column] == "-":
            continue
        ox, oy = AX + column * P_PITCH, AY + row * P_PITCH
        d.place(PNP_GDS, ox, oy)
        # join base and collector on every side
        middle = 3.35
        for a, b, c, e in ((0.55, middle - 0.25, 1.0, middle + 0.25), (5.7, middle - 0.25, 6.15, middle + 0.25),
                           (middle - 0.25, 0.55, middle + 0.25, 1.0), (middle - 0.25, 5.7, middle + 0.25, 6.15)):
            rect("li", ox + a, oy + b, ox + c, oy + e)
        if ROLE[row][column] == "d":
            # join the dummy's emitter to its base as well
            for a, b, c, e in ((1.25, middle - 0.25, 1.7, middle + 0.25), (5.0, middle - 0.25, 5.45, middle + 0.25),
                               (middle - 0.25, 1.25, middle + 0.25, 1.7), (middle - 0.25, 5.0, middle + 0.25, 5.45)):
                rect("li", ox + a, oy + b, ox + c, oy + e)

# route the emitters, one e12 track a row and the a track from Q1
for row in range(P_COUNT):
    oy = AY + row * P_PITCH
    y_e12, y_a = oy + 2.6, oy + 4.1
    xs = [AX + column * P_PITCH + 3.35 for column in range(P_COUNT) if ROLE[row][column] == "e"]
    if not xs:
        continue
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
riser(X_E12, tracks_top["e12"], AY + (P_COUNT - 2) * P_PITCH + 2.6)
via2(X_E12, tracks_top["e12"])
PR = (P_LEFT, AY - 1.01, P_RIGHT, AY + PNP_CELLS + 1.01)
ring(*PR, "p")

# draw the nfet pair, the tail and their dummies
N_Y0 = PR[1] + 5.0
n_bottom, n_top, n_gaps = d.mos_row(N_X0, N_Y0, PAIR, "n", N_GAP, lvt=True)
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
m_bottom, m_top, _ = d.mos_row(M_LEFT + 1.5, M_Y0, MIRROR, "p", lvt=True)
m_tracks_bottom = channel(m_bottom, {"d1": [X_D1], "o1": [X_O1], "VDD": [M_RIGHT - 0.205, X_PORT]},
                          M_Y0 - 1.0, -0.8)
m_tracks_top = channel(m_top, {"d1": [X_D1]}, M_Y0 + 10 + 1.2, 0.8)
MR = (M_LEFT, min(m_tracks_bottom.values()) - 1.0, M_RIGHT, max(m_tracks_top.values()) + 1.0)
ring(*MR, "n")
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
d.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/boora_core.gds")
