# BOORA output stage layout

import sys

from draw import R_HEAD, Drawing

d = Drawing("boora_output")
rect, cuts, via1, via2, via3, riser, label, ring = (d.rect, d.cuts, d.via1, d.via2, d.via3, d.riser, d.label,
                                                    d.ring)

X0 = 2.0
STEP = 0.8

# Nets that stay inside one channel get no riser.
LOCAL = {"sink", "sink_mid", "ntap", "det_tail", "det_switch", "ptap", "drop_mid", "pull_mid"}

# The driver's supplies run on their own risers, which meet the block's VSS and VDD only at the pins. A blank
# column either side of filtered and rail_low keeps their coupling low, since it adds to the release time.
COLUMNS = ["filtered", None, "rail_low", None, "det_out", "det_mir", "det_high", "steady", "VSS", "driver_VSS", "VDD",
           "driver_VDD", "timer_top", "timer_ref", "ad", "bd", "a", "b", "ok", "hold", "hold_n", "released", "bad",
           "RESET_N", "det_ref", "det_bias"]

# list the transistor rows: w, l, left strip, gate, right strip, lvt
TIMER_ROW = [
    (0.42, 0.5, "VSS", "hold", "hold_n", True),
    (0.5, 0.5, "VSS", "hold", "released", True),
    (0.42, 0.5, "VSS", "released", "det_bias", False),
    (1, 0.15, "VSS", "released", "bad", False),
    (2, 20, "VSS", "timer_ref", "timer_ref", True),
    (0.84, 20, "VSS", "timer_ref", "sink_mid", True),
    (0.84, 20, "sink_mid", "timer_ref", "sink", True),
    (0.42, 0.5, "VSS", "released", "det_high", False),
    (0.42, 0.15, "VSS", "det_high", "steady", False),
    (0.42, 1, "VSS", "released", "sink", False),
    (0.5, 0.5, "sink", "ok", "rail_low", False),
    (4, 0.5, "VSS", "filtered", "ntap", False),
    (2, 0.5, "ntap", "filtered", "released", False),
    (0.42, 2, "ntap", "released", "VDD", False),
]

# The pair is two fingers a side in the order ABBA, each side with one finger either way round, so that both
# centroids fall in the middle. A dummy closes each end.
A = (29, 2, "det_tail", "ad", "det_out", True)
B = (30, 2, "det_tail", "bd", "det_mir", True)
A_BACK = (29, 2, "det_out", "ad", "det_tail", True)
B_BACK = (30, 2, "det_mir", "bd", "det_tail", True)
DUMMY = (30, 2, "VSS", "VSS", "VSS", True)
TAIL = (20, 2, "VSS", "det_bias", "det_tail", True)
TAIL_BACK = (20, 2, "det_tail", "det_bias", "VSS", True)
DETECTOR_ROW = [(0.42, 0.5, "det_ref", "bad", "det_switch", False),
                (1.36, 20, "det_switch", "timer_ref", "VSS", True),
                (2, 2, "det_bias", "det_bias", "VSS", True),
                (4, 2, "det_high", "det_bias", "VSS", True),
                TAIL_BACK, TAIL, DUMMY, A, B, B_BACK, A_BACK, DUMMY]

PFET_ROW = [
    (0.42, 0.5, "VDD", "hold", "hold_n", False),
    (2, 0.35, "VDD", "released", "bad", False),
    (1, 0.5, "VDD", "released", "timer_top", False),
    (2, 2, "VDD", "det_ref", "det_ref", True),
    (4, 2, "VDD", "det_ref", "det_bias", True),
    (6, 6, "VDD", "det_mir", "det_mir", True),
    (6, 6, "VDD", "det_mir", "det_out", True),
    (1.2, 6, "VDD", "det_out", "det_high", True),
    (0.42, 0.15, "VDD", "bad", "det_out", False),
    (0.84, 0.15, "VDD", "det_high", "steady", False),
    (0.42, 0.35, "VDD", "steady", "drop_mid", False),
    (0.42, 0.35, "drop_mid", "RESET_N", "filtered", False),
    (1, 1, "VDD", "hold_n", "filtered", True),
    (1, 0.5, "VDD", "ok", "rail_low", False),
    (2, 0.5, "VDD", "filtered", "ptap", False),
    (2, 0.5, "ptap", "filtered", "released", False),
    (0.5, 1, "ptap", "released", "VSS", False),
]

DRIVER_N = [(2, 0.15, "VSS", "bad", "RESET_N", False),
            (10, 0.5, "VSS", "hold", "RESET_N", True)]
DRIVER_P = [(4, 0.35, "VDD", "hold", "pull_mid", False),
            (4, 0.35, "pull_mid", "bad", "RESET_N", False)]


def row_width(islands, gap):
    return sum(0.58 + island[1] + gap for island in islands) - gap + 3.0


def exits_for(pins, supply, side, supply_column=None):
    exits = {}
    for net, _, _, _ in pins:
        if net == supply:
            exits[net] = [side] + ([X[supply_column]] if supply_column else [])
        elif net not in LOCAL:
            exits[net] = [X[net]]
    return exits


def track_count(x, islands, kind, gap, supply, side, supply_column):
    scratch = Drawing("scratch")
    bottom, top, _ = scratch.mos_row(x, 0, islands, kind, gap)
    counts = []
    for pins, column in ((bottom, supply_column), (top, None)):
        tracks = scratch.channel(pins, exits_for(pins, supply, side, column), 0, STEP)
        counts.append(len(set(tracks.values())))
    return counts


def draw_row(x_left, y_floor, islands, kind, gap, supply_column, stops):
    """Draw a row in its ring with a strip channel below and a gate channel above; return the ring's box."""
    supply = "VSS" if kind == "n" else "VDD"
    x_right = x_left + row_width(islands, gap)
    side = x_right - 0.205
    n_bottom, n_top = track_count(x_left + 1.5, islands, kind, gap, supply, side, supply_column)
    y0 = y_floor + 2.0 + STEP * (n_bottom - 1)
    bottom, top, gaps = d.mos_row(x_left + 1.5, y0, islands, kind, gap)
    tracks_bottom = d.channel(bottom, exits_for(bottom, supply, side, supply_column), y0 - 1.0, -STEP)
    tracks_top = d.channel(top, exits_for(top, supply, side), y0 + max(i[0] for i in islands) + 1.2, STEP)
    box = (x_left, y_floor, x_right, max(tracks_top.values()) + 1.0)
    ring(*box, "p" if kind == "n" else "n")

    # tie the supply tracks to the ring and collect the risers' stops
    for tracks in (tracks_bottom, tracks_top):
        if supply in tracks:
            via1(side, tracks[supply])
    for net, y in tracks_bottom.items():
        if net == supply:
            stops[supply_column].append(y)
        elif net not in LOCAL:
            stops[net].append(y)
    for net, y in tracks_top.items():
        if net != supply and net not in LOCAL:
            stops[net].append(y)

    # tap the substrate between tall fingers (LU.2)
    for index, x in enumerate(gaps):
        height = min(islands[index][0], islands[index + 1][0])
        if kind == "n" and height >= 10:
            rect("tap", x - 0.205, y0, x + 0.205, y0 + height)
            rect("psdm", x - 0.33, y0 - 0.125, x + 0.33, y0 + height + 0.125)
            cuts("licon", x - 0.085, y0 + 0.12, x + 0.085, y0 + height - 0.12, 0.17, 0.34)
            rect("li", x - 0.205, box[1], x + 0.205, box[3])
    return box


def draw_caps(caps, x, top, stops):
    """Draw capacitors left to right with their tops aligned, each plate taken up to its net's line."""
    nets = []
    for _, _, top_net, bottom_net in caps:
        nets += [net for net in (top_net, bottom_net) if net not in nets]
    lines = {net: top + 3.6 + index * STEP for index, net in enumerate(nets)}
    line_left = {}
    for _, size, top_net, bottom_net in caps:
        _, bottom_plate = d.capacitor(x, top - size, size, size)

        # take the top plate out on met4 and down to met3 2.5 um above the plate
        x_top = x + 1.5
        rect("met4", x_top - 0.5, top - 1.0, x_top + 0.5, top + 2.75)
        via3(x_top, top + 2.5)
        riser(x_top, top + 2.5, lines[top_net])
        via2(x_top, lines[top_net])

        # extend the bottom plate up to its line
        x_bottom = x + size - 1.0
        riser(x_bottom, bottom_plate[3] - 0.25, lines[bottom_net])
        via2(x_bottom, lines[bottom_net])
        for net, xs in ((top_net, x_top), (bottom_net, x_bottom)):
            line_left[net] = min(line_left.get(net, xs), xs)
        x += size + CAP_GAP
    for net, y_line in lines.items():
        rect("met2", line_left[net] - 0.3, y_line - 0.2, X[net] + 0.3, y_line + 0.2)
        stops[net].append(y_line)
    return max(lines.values())


# plan the resistor array: timer, dummy, xra, xrb, dummy, then the deglitch string
PITCH = 0.94
L_TIMER = 69.2
L_DEGLITCH = 54.5
R_WIDTH = 1.6 + 0.35 + 31 * PITCH + 3.0 + 7 * PITCH + 1.6
CAP_GAP = 3.0
FILTER_CAPS = [("xcdv", 12.17, "filtered", "VSS"), ("xcdg", 10.03, "filtered", "VDD")]
DETECTOR_CAPS = [("xca", 20.0, "ad", "VSS"), ("xcb", 18.14, "bd", "VSS"), ("xcf", 8.43, "bd", "VDD")]


def caps_width(caps):
    return sum(size + CAP_GAP for _, size, _, _ in caps) - CAP_GAP


# right-align every block on the risers
D_N_WIDTH, D_P_WIDTH = row_width(DRIVER_N, 1.0), row_width(DRIVER_P, 1.0)
X_RIGHT = X0 + max(row_width(TIMER_ROW, 1.0), row_width(DETECTOR_ROW, 1.4), row_width(PFET_ROW, 1.0),
                   R_WIDTH + 3.0 + caps_width(FILTER_CAPS) + 1.0, caps_width(DETECTOR_CAPS) + 1.0,
                   D_N_WIDTH, D_P_WIDTH)
X = {}
x = X_RIGHT + 1.5
for net in COLUMNS:
    if net is None:
        x += 1.0
        continue
    X[net] = x
    x += 1.0
stops = {net: [] for net in X}

# take both supplies to their pins at the foot, where the driver's own risers join them
Y_VDD_PIN, Y_VSS_PIN = 1.0, 2.0
stops["VSS"].append(Y_VSS_PIN)
stops["driver_VSS"].append(Y_VSS_PIN)
stops["VDD"].append(Y_VDD_PIN)
stops["driver_VDD"].append(Y_VDD_PIN)
rect("met2", X["VSS"] - 0.2, Y_VSS_PIN - 0.2, X["driver_VSS"] + 0.2, Y_VSS_PIN + 0.2)
rect("met2", X["VDD"] - 0.2, Y_VDD_PIN - 0.2, X["driver_VDD"] + 0.2, Y_VDD_PIN + 0.2)

# draw the driver in rings of its own
driver_n = draw_row(X_RIGHT - D_N_WIDTH, 3.5, DRIVER_N, "n", 1.0, "driver_VSS", stops)
driver_p = draw_row(X_RIGHT - D_P_WIDTH, driver_n[3] + 2.5, DRIVER_P, "p", 1.0, "driver_VDD", stops)

# draw the transistor rows, the filter's devices at the right
y = driver_p[3] + 2.5
detector_box = draw_row(X_RIGHT - row_width(DETECTOR_ROW, 1.4), y, DETECTOR_ROW, "n", 1.4, "VSS", stops)
timer_box = draw_row(X_RIGHT - row_width(TIMER_ROW, 1.0), detector_box[3] + 1.5, TIMER_ROW, "n", 1.0, "VSS", stops)
pfet_box = draw_row(X_RIGHT - row_width(PFET_ROW, 1.0), timer_box[3] + 2.5, PFET_ROW, "p", 1.0, "VDD", stops)

# place the resistor array above the pfets, its heads' channel facing them
R_LEFT = X_RIGHT - 1.0 - caps_width(FILTER_CAPS) - 3.0 - R_WIDTH
R_BOTTOM = pfet_box[3] + 2.5 + STEP * 6
R_Y0 = R_BOTTOM + R_HEAD + 1.4
X_TIMER = R_LEFT + 1.6 + 0.175
X_DUMMY_LEFT = X_TIMER + 20 * PITCH
X_A = X_DUMMY_LEFT + PITCH
X_B = X_A + 5 * PITCH
X_DUMMY_RIGHT = X_B + 5 * PITCH
X_DEGLITCH = X_DUMMY_RIGHT + 3.0
RR = (R_LEFT, R_BOTTOM, X_DEGLITCH + 7 * PITCH + 0.175 + 1.6, R_Y0 + L_TIMER + R_HEAD + 1.4)

# draw the timer string, the matched pair xra and xrb with a dummy each side, and the deglitch string
timer_start, timer_end, _ = d.string(X_TIMER, R_Y0, 0.35, L_TIMER, 20)
a_start, a_end, _ = d.string(X_A, R_Y0, 0.35, L_TIMER, 5)
b_start, b_end, _ = d.string(X_B, R_Y0, 0.35, L_TIMER, 5)
for x in (X_DUMMY_LEFT, X_DUMMY_RIGHT):
    d.resistor(x, R_Y0, 0.35, L_TIMER)
    rect("li", x - 0.175, RR[1], x + 0.175, R_Y0 - R_HEAD + 0.1)
    rect("li", x - 0.175, R_Y0 + L_TIMER + R_HEAD - 0.1, x + 0.175, RR[3])
d.resistor_cover(X_TIMER - 0.175, X_DUMMY_RIGHT + 0.175, R_Y0, L_TIMER)
deglitch_start, deglitch_end, _ = d.string(X_DEGLITCH, R_Y0, 0.35, L_DEGLITCH, 8)

# ring the array, with met1 on the sides only so that the head stubs cross it
ring(*RR, "p", metal_sides="lr")

# route the heads to the risers
pins = [("timer_top", *timer_start, 0.25), ("timer_ref", *timer_end, 0.25), ("a", *a_start, 0.25),
        ("b", *b_start, 0.25), ("rail_low", *deglitch_start, 0.25), ("filtered", *deglitch_end, 0.25),
        ("VSS", RR[2] - 0.205, RR[1] + 0.5, 0.23)]
tracks = d.channel(pins, {net: [X[net]] for net, _, _, _ in pins}, RR[1] - 1.0, -STEP)
for net, y in tracks.items():
    stops[net].append(y)
top_tracks = d.channel([("ad", *a_end, 0.25), ("bd", *b_end, 0.25)], {"ad": [X["ad"]], "bd": [X["bd"]]},
                       RR[3] + 1.0, STEP)
for net, y in top_tracks.items():
    stops[net].append(y)

# draw the deglitch capacitors beside the array and the detector's above it
draw_caps(FILTER_CAPS, RR[2] + 3.0, RR[1] + 1.0 + 12.17, stops)
draw_caps(DETECTOR_CAPS, X_RIGHT - 1.0 - caps_width(DETECTOR_CAPS), max(top_tracks.values()) + 3.0 + 20.0, stops)

# join each net's stops with its riser
for net, ys in stops.items():
    riser(X[net], min(ys), max(ys))
    for y in ys:
        via2(X[net], y)

# label the ports
label("met3", "VSS", X["VSS"], Y_VSS_PIN)
label("met3", "VDD", X["VDD"], Y_VDD_PIN)
for net in ("ok", "hold", "released", "a", "b", "RESET_N"):
    label("met3", net, X[net], min(stops[net]))

d.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/boora_output.gds")
