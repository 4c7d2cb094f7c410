# BOORA bias layout

import sys

from draw import Drawing

d = Drawing("boora_bias")

# fold the string, 40 units of 0.35 x 69.2 um, from VDD at the first unit's foot to nbias
Y0 = 4.0
start, end, (left, right) = d.string(2.5, Y0, 0.35, 69.2, 40)
ring_box = (left - 1.6, Y0 - 2.08 - 3.0, right + 12.0, Y0 + 69.2 + 2.08 + 1.4)

# place the diode beside the string
(xs, xg, xd), (y_sd, y_gate) = d.mos(right + 4.0, Y0 + 20.0, 4.0, 4.0, "n", lvt=True)

# join the string's end, the gate and the drain as nbias, and the source to the ring
x_bias = right + 9.5
d.via1(end[0], end[1])
d.rect("met2", end[0] - 0.16, end[1] - 0.2, x_bias + 0.25, end[1] + 0.2)
d.riser(x_bias, min(end[1], y_sd + 0.4), max(end[1], y_gate), "met2")
for x, y in ((xd, y_sd + 0.4), (xg, y_gate)):
    d.via1(x, y)
    d.rect("met2", x - 0.16, y - 0.2, x_bias + 0.25, y + 0.2)
d.rect("li", xs - 0.085, ring_box[1] + 0.2, xs + 0.085, y_sd + 0.3)

# draw the capacitor over the string, its top plate taken to the nbias riser on metal 4
CAP = 22.0
x_cap, y_cap = left + 2.0, Y0 + 69.2 - CAP - 2.0
strip, plate = d.capacitor(x_cap, y_cap, CAP, CAP)
y_strip = (strip[1] + strip[3]) / 2
d.rect("met4", strip[0], strip[1], x_bias + 0.25, strip[3])
d.via3(x_bias, y_strip)
d.via2(x_bias, y_strip)
d.riser(x_bias, max(end[1], y_gate), y_strip, "met2")

# tie the bottom plate to the ring's top side
y_top = ring_box[3] - 0.205
x_tie = x_cap + 1.0
d.riser(x_tie, plate[3] - 0.25, y_top, "met3")
d.via2(x_tie, y_top)
d.rect("met2", x_tie - 0.185, y_top - 0.185, x_tie + 1.2, y_top + 0.185)
d.via1(x_tie + 1.0, y_top)

# take VDD out across the ring
d.via1(start[0], start[1])
y_vdd = ring_box[1] - 1.0
d.rect("met2", start[0] - 0.2, y_vdd - 0.2, start[0] + 0.2, start[1])
d.ring(*ring_box, "p")

# label the ports
d.label("met2", "VDD", start[0], y_vdd)
d.label("met2", "nbias", x_bias, end[1])
d.label("met1", "VSS", ring_box[2] - 0.205, (ring_box[1] + ring_box[3]) / 2)

d.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/boora_bias.gds")
