# BOORA hold layout

import sys

from draw import R_HEAD, Drawing

d = Drawing("boora_hold")
rect, via1, via2, via3, riser, label, ring, channel = (d.rect, d.via1, d.via2, d.via3, d.riser, d.label, d.ring,
                                                       d.channel)

# Each resistor unit is five folds of 0.35 x 89.23 um. A fold of 89.225 um would put the string ring's
# cut arrays half a grid step off and fail licon and mcon spacing.
R_WIDTH = 0.35
R_LENGTH = 89.23
R_PITCH = 0.94
TRACK = 1.6
REF_FOLDS = 16 * 5
RESERVOIR_FOLDS = 4 * 5

# list the devices, (w, l, left, gate, right)
NFETS = [(0.42, 2, "VSS", "nbias", "nbias"), (0.42, 2, "VSS", "nbias", "nbias"), (0.42, 2, "VSS", "nbias", "nbias"),
         (0.42, 2, "VSS", "nbias", "pbias"), (0.42, 2, "VSS", "nbias", "sense"), (0.42, 0.5, "VSS", "release", "hold")]
NFETS_LVT = [(0.42, 0.5, "VSS", "detect", "release")]
NFETS_PAIR = [(2, 1, "VSS", "nbias", "detect_source"), (1, 4, "detect_source", "sense", "detect")]
PFETS = [(1, 8, "VDD", "sense", "sense"), (0.42, 2, "VDD", "pbias", "pbias"), (0.42, 2, "VDD", "pbias", "detect"),
         (0.42, 16, "VDD", "pbias", "hyst_tap"), (0.42, 0.5, "hyst_tap", "release", "detect"),
         (0.42, 1, "VDD", "detect", "release"), (1, 0.5, "VDD", "release", "hold")]
KICK = [(0.5, 1, "reservoir", "VDD", "detect")]


def width(islands, gap=1.0):
    return sum(0.58 + island[1] + gap for island in islands) - gap


# plan the columns: nfets, the VDD well, the kick well, the capacitors
# The stack pfet opens the VDD well and the detect nfet closes the nfet ring, so the two sit side by side
# with only the two rings between them.
MARGIN = 1.5
LVT_GAP = 1.5
N_LEFT = 0.0
N_X0 = N_LEFT + MARGIN
N_RIGHT = N_X0 + width(NFETS) + 2 * LVT_GAP + width(NFETS_LVT) + width(NFETS_PAIR) + MARGIN
P_LEFT = N_RIGHT + 0.8
P_X0 = P_LEFT + MARGIN
P_RIGHT = P_X0 + width(PFETS) + MARGIN
K_LEFT = P_RIGHT + 2.0
K_X0 = K_LEFT + MARGIN
K_RIGHT = K_X0 + width(KICK) + MARGIN

# draw the rows, bottoms aligned
Y_ROW = 0.0
bottom, top = [], []
x = N_X0
for islands, lvt in ((NFETS, False), (NFETS_LVT, True), (NFETS_PAIR, False)):
    pins, gates, _ = d.mos_row(x, Y_ROW, islands, "n", lvt=lvt)
    bottom += pins
    top += gates
    x += width(islands) + LVT_GAP
for x0, islands in ((P_X0, PFETS), (K_X0, KICK)):
    pins, gates, _ = d.mos_row(x0, Y_ROW, islands, "p", lvt=True)
    bottom += pins
    top += gates


def pin(pins, index):
    return pins[index][1]


# pick the riser columns, each over one of its own pins
X_NBIAS = pin(top, 1)
X_SENSE = pin(top, 8)
X_PBIAS = pin(top, 11)
X_RELEASE = pin(top, 15)
X_VDD = P_RIGHT - 0.205
X_RESERVOIR = pin(bottom, 32)
X_DETECT = pin(bottom, 33)
CAP_X = X_DETECT + 2.75

# route the rows
tracks_bottom = channel(bottom, {"VSS": [N_LEFT + 0.205], "VDD": [X_VDD],
                                 "reservoir": [K_LEFT + 0.205, X_RESERVOIR], "nbias": [X_NBIAS], "sense": [X_SENSE],
                                 "pbias": [X_PBIAS], "detect": [X_DETECT], "release": [X_RELEASE]},
                        Y_ROW - 1.0, -TRACK)
tracks_top = channel(top, {"VDD": [X_VDD], "nbias": [X_NBIAS], "sense": [X_SENSE], "pbias": [X_PBIAS],
                           "detect": [X_DETECT], "release": [X_RELEASE]},
                     Y_ROW + 2 + 1.2, TRACK)
B_BOTTOM = min(tracks_bottom.values()) - 1.0
B_TOP = max(tracks_top.values()) + 1.0

# ring the nfets with substrate taps and each well with its own n taps
ring(N_LEFT, B_BOTTOM, N_RIGHT, B_TOP, "p")
ring(P_LEFT, B_BOTTOM, P_RIGHT, B_TOP, "n")
ring(K_LEFT, B_BOTTOM, K_RIGHT, B_TOP, "n")
via1(N_LEFT + 0.205, tracks_bottom["VSS"])
via1(X_VDD, tracks_bottom["VDD"])
via1(X_VDD, tracks_top["VDD"])
via1(K_LEFT + 0.205, tracks_bottom["reservoir"])

# stack the capacitors right of the kick well, the reservoir below
CRES_Y = B_BOTTOM
CDET_Y = CRES_Y + 12 + 1.5
cres_top, cres_bottom = d.capacitor(CAP_X, CRES_Y, 12, 12)
cdet_top, cdet_bottom = d.capacitor(CAP_X, CDET_Y, 1, 1)
CAP_TOP = cdet_bottom[3]

# take each top plate out on met4 to its riser, which lies over 2.5 um from the plate
for plate, x_riser in ((cres_top, X_RESERVOIR), (cdet_top, X_DETECT)):
    y = (plate[1] + plate[3]) / 2
    rect("met4", x_riser - 0.25, y - 0.3, plate[0] + 0.5, y + 0.3)
    via3(x_riser, y)

# fold the strings above, reference then reservoir, right edges flush with the capacitors
R_RIGHT = CAP_X + 12
R_LEFT = R_RIGHT - 2 * 1.6 - (REF_FOLDS + RESERVOIR_FOLDS - 1) * R_PITCH - R_WIDTH
RR_BOTTOM = max(B_TOP, CAP_TOP) + 1.0 + 3 * 0.8 + 0.6
Y0 = RR_BOTTOM + R_HEAD + 1.4
RR = (R_LEFT, RR_BOTTOM, R_RIGHT, Y0 + R_LENGTH + R_HEAD + 1.4)
x_first = R_LEFT + 1.6 + R_WIDTH / 2
x_reservoir = x_first + REF_FOLDS * R_PITCH
ref_start, ref_end, (poly_left, _) = d.string(x_first, Y0, R_WIDTH, R_LENGTH, REF_FOLDS, R_PITCH)
res_start, res_end, (_, poly_right) = d.string(x_reservoir, Y0, R_WIDTH, R_LENGTH, RESERVOIR_FOLDS, R_PITCH)
d.resistor_cover(poly_left, poly_right, Y0, R_LENGTH)
ring(*RR, "p", metal_sides="lrt")

# route the string ends below the ring
string_pins = [("VDD", ref_start[0], ref_start[1], 0.4), ("nbias", ref_end[0], ref_end[1], 0.4),
               ("VDD", res_start[0], res_start[1], 0.4), ("reservoir", res_end[0], res_end[1], 0.4)]
tracks_string = channel(string_pins, {"VDD": [X_VDD, CAP_X + 1.0], "nbias": [X_NBIAS], "reservoir": [X_RESERVOIR]},
                        RR[1] - 1.0, -0.8)

# join the channels with met3 risers, down to the plates' via3 where there is one
plate_y = {"detect": (cdet_top[1] + cdet_top[3]) / 2, "reservoir": (cres_top[1] + cres_top[3]) / 2}
for x, net in ((X_NBIAS, "nbias"), (X_SENSE, "sense"), (X_PBIAS, "pbias"), (X_RELEASE, "release"), (X_VDD, "VDD"),
               (X_DETECT, "detect"), (X_RESERVOIR, "reservoir")):
    ys = [tracks[net] for tracks in (tracks_bottom, tracks_top, tracks_string) if net in tracks]
    span = ys + ([plate_y[net]] if net in plate_y else [])
    riser(x, min(span), max(span))
    for y in ys:
        via2(x, y)

# tie the detect plate's bottom to VDD on the string channel
x_plate = CAP_X + 1.0
riser(x_plate, cdet_bottom[3] - 0.25, tracks_string["VDD"])
via2(x_plate, tracks_string["VDD"])

# tie the reservoir plate's bottom to the string ring on its right side
x_plate = R_RIGHT - 0.205
y_tie = RR[1] + 1.0
riser(x_plate, cres_bottom[3] - 0.25, y_tie)
via2(x_plate, y_tie)
via1(x_plate, y_tie)

# strap the string ring to the nfet ring
x_strap = max(R_LEFT, N_LEFT) + 0.205
rect("met1", x_strap - 0.175, B_TOP - 0.38, x_strap + 0.175, RR[1] + 0.38)
if R_LEFT < N_LEFT:
    d.mcon(x_strap, RR[1] + 0.205)

# label the ports
label("met1", "VSS", x_strap, (B_TOP + RR[1]) / 2)
label("met2", "VDD", ref_start[0], tracks_string["VDD"])
label("met2", "hold", pin(bottom, 11), tracks_bottom["hold"])

d.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/boora_hold.gds")
