# BOORA second stage layout

import sys

from draw import Drawing

d = Drawing("boora_stage2")

# devices: width, length, left strip, gate, right strip, lvt
NFETS = [(4, 4, "VSS", "nbias", "cs", True), (0.42, 1, "VSS", "cs", "csn", False),
         (0.5, 0.5, "VSS", "csn", "ok", False), (0.5, 0.5, "ok", "hold", "VSS", True),
         (1, 0.5, "uv", "ok", "nand1", False), (1, 0.5, "nand1", "released", "VSS", False)]
PFETS = [(0.5, 2, "VDD", "o1", "cs", True), (0.42, 1, "VDD", "cs", "csn", False),
         (1, 0.5, "VDD", "hold", "nor1", False), (1, 0.5, "nor1", "csn", "ok", False),
         (1, 0.5, "VDD", "ok", "uv", False), (1, 0.5, "uv", "released", "VDD", False)]
GAP = 1.2
CROSSING = ["cs", "csn", "ok", "uv", "hold", "released"]


def exits(pins, extra):
    """Send every crossing net of a channel to its riser, with the extra exits given."""
    nets = {pin[0] for pin in pins}
    return {**{net: [X_RISER[net]] for net in CROSSING if net in nets}, **extra}


# plan the columns
X0 = 1.5
width = sum(0.58 + device[1] + GAP for device in NFETS) - GAP
RIGHT = X0 + width + 1.5
X_RISER = {net: RIGHT + 1.2 + 1.0 * index for net, index in zip(CROSSING, range(len(CROSSING)))}
X_PORT = RIGHT + 1.2 + 1.0 * len(CROSSING)

# draw the nfets and their channels inside a substrate ring
N_Y0 = 5.0
n_strips, n_gates, _ = d.mos_row(X0, N_Y0, NFETS, "n", GAP)
n_low = d.channel(n_strips, exits(n_strips, {"VSS": [RIGHT - 0.205]}), N_Y0 - 1.0, -0.8)
n_high = d.channel(n_gates, exits(n_gates, {"nbias": [X_PORT]}), N_Y0 + 4 + 1.2, 0.8)
NR = (0.0, min(n_low.values()) - 1.0, RIGHT, max(n_high.values()) + 1.0)
d.ring(*NR, "p")
d.via1(RIGHT - 0.205, n_low["VSS"])

# draw the pfets and their channels in an nwell ringed by VDD taps
P_Y0 = NR[3] + 2.0 + 0.2 + 0.41 + 3.6
p_strips, p_gates, _ = d.mos_row(X0, P_Y0, PFETS, "p", GAP)
p_low = d.channel(p_strips, exits(p_strips, {"VDD": [RIGHT - 0.205, X_PORT]}), P_Y0 - 1.0, -0.8)
p_high = d.channel(p_gates, exits(p_gates, {"o1": [X_PORT]}), P_Y0 + 1 + 1.2, 0.8)
PR = (0.0, min(p_low.values()) - 1.0, RIGHT, max(p_high.values()) + 1.0)
d.ring(*PR, "n")
d.via1(RIGHT - 0.205, p_low["VDD"])

# join the rows with met3 risers
for net in CROSSING:
    ys = [tracks[net] for tracks in (n_low, n_high, p_low, p_high) if net in tracks]
    d.riser(X_RISER[net], min(ys), max(ys))
    for y in ys:
        d.via2(X_RISER[net], y)

# label the ports and the probed nets
d.label("met1", "VSS", RIGHT - 0.205, (NR[1] + NR[3]) / 2)
d.label("met2", "VDD", X_PORT, p_low["VDD"])
d.label("met2", "o1", X_PORT, p_high["o1"])
d.label("met2", "nbias", X_PORT, n_high["nbias"])
for net in CROSSING:
    d.label("met3", net, X_RISER[net], (NR[3] + PR[1]) / 2)

d.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/boora_stage2.gds")
