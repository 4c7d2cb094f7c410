# BOORA drawing steps

import os

import klayout.db as db

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

# map the sky130 GDS layers
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
    "lvtn": (125, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# res_high_po heads, as the kit's generator draws them
R_HEAD = 2.08
R_GAP = 0.59


def grid(value):
    return round(value / 0.005) * 0.005


class Drawing:
    """One cell drawn with klayout.db on the kit's layers."""

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def rect(self, name, x1, y1, x2, y2):
        box = db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
        self.top.shapes(self.layer(name)).insert(box)

    def cuts(self, name, x1, y1, x2, y2, size, pitch):
        """Centre an array of square cuts in a box."""
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        left = (x1 + x2 - (columns - 1) * pitch - size) / 2
        bottom = (y1 + y2 - (rows - 1) * pitch - size) / 2
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.rect(name, x, y, x + size, y + size)

    # vias, each with its landing pads
    def via1(self, x, y):
        self.rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.rect("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.rect("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def via2(self, x, y):
        self.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.rect("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def via3(self, x, y):
        self.rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.rect("met4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def mcon(self, x, y):
        """Join li to met1 at one point."""
        self.rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.rect("li", x - 0.17, y - 0.17, x + 0.17, y + 0.17)
        self.rect("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def riser(self, x, y1, y2, metal="met3"):
        self.rect(metal, x - 0.25, min(y1, y2) - 0.25, x + 0.25, max(y1, y2) + 0.25)

    def label(self, metal, net, x, y):
        """Mark a port with a pin square and its text."""
        self.rect_on(PINS[metal], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        text = db.DText(net, db.DTrans(db.DVector(grid(x), grid(y))))
        self.top.shapes(self.layout.layer(*LABELS[metal])).insert(text)

    def rect_on(self, number, x1, y1, x2, y2):
        box = db.DBox(grid(x1), grid(y1), grid(x2), grid(y2))
        self.top.shapes(self.layout.layer(*number)).insert(box)

    def ring(self, x1, y1, x2, y2, kind, metal_sides="lrtb"):
        """Draw a tap ring with li all round and met1 on the chosen sides; an n ring gets its nwell."""
        width = 0.41
        implant = "psdm" if kind == "p" else "nsdm"
        sides = {
            "b": (x1, y1, x2, y1 + width), "t": (x1, y2 - width, x2, y2),
            "l": (x1, y1, x1 + width, y2), "r": (x2 - width, y1, x2, y2),
        }
        for side, (a, b, c, d) in sides.items():
            self.rect("tap", a, b, c, d)
            self.rect("li", a, b, c, d)
            self.rect(implant, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
            along = side in "bt"
            if along:
                self.cuts("licon", a + 0.12, b + 0.12, c - 0.12, d - 0.12, 0.17, 0.34)
            else:
                self.cuts("licon", a + 0.12, b + 0.63, c - 0.12, d - 0.63, 0.17, 0.34)
            if side in metal_sides:
                self.rect("met1", a + 0.03, b + 0.03, c - 0.03, d - 0.03)
                if along:
                    self.cuts("mcon", a + 0.15, b + 0.12, c - 0.15, d - 0.12, 0.17, 0.36)
                else:
                    self.cuts("mcon", a + 0.12, b + 0.65, c - 0.12, d - 0.65, 0.17, 0.36)
        if kind == "n":
            self.rect("nwell", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)

    def channel(self, pins, exits, base, step):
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
            self.rect("met2", left, y - 0.2, right, y + 0.2)
        for net, x, y, width in pins:
            self.rect("met1", x - width / 2, y, x + width / 2, tracks[net])
            self.via1(x, tracks[net])
        return tracks

    def resistor(self, x, y, width, length):
        """Draw one res_high_po unit upright, its body from y to y + length; return its head pins' y.

        The implants are left to the caller, who covers a whole array at once (resistor_cover)."""
        half = width / 2
        self.rect("poly", x - half, y - R_HEAD, x + half, y + length + R_HEAD)
        self.rect("polyres", x - half, y, x + half, y + length)
        strips = max(1, int((width - 0.16 - 0.19) / 0.71 + 1e-6) + 1)
        first = x - (strips - 1) * 0.71 / 2
        for y0, y1 in ((y + length, y + length + 2.0), (y - 2.0, y)):
            for strip in range(strips):
                xs = first + strip * 0.71
                self.rect("licon", xs - 0.095, y0, xs + 0.095, y1)
        for y0, y1 in ((y + length - 0.08, y + length + R_HEAD), (y - R_HEAD, y + 0.08)):
            self.rect("li", x - half, y0, x + half, y1)
            self.cuts("mcon", x - half + 0.08, y0 + 0.09, x + half - 0.08, y1 - 0.09, 0.17, 0.36)
            self.rect("met1", x - half + 0.05, y0 + 0.025, x + half - 0.05, y1 - 0.03)
        return y - 1.0, y + length + 1.0

    def resistor_cover(self, x1, x2, y, length):
        """Cover resistor units whose poly spans x1 to x2 with their implants."""
        y1, y2 = y - R_HEAD, y + length + R_HEAD
        self.rect("psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
        self.rect("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)
        self.rect("rpm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)

    def string(self, x, y, width, length, count, pitch=None):
        """Fold count units into a serpentine, joined at alternate heads by met1.

        Returns the first unit's bottom pin, the last unit's free pin and the poly's x span."""
        pitch = pitch or grid(width + R_GAP)
        heads = []
        for index in range(count):
            heads.append(self.resistor(x + index * pitch, y, width, length))
        for index in range(count - 1):
            head = 1 if index % 2 == 0 else 0
            y_head = heads[index][head]
            self.rect("met1", x + index * pitch, y_head - 0.5, x + (index + 1) * pitch, y_head + 0.5)
        last = x + (count - 1) * pitch
        end = heads[-1][1] if count % 2 == 1 else heads[-1][0]
        self.resistor_cover(x - width / 2, last + width / 2, y, length)
        return (x, heads[0][0]), (last, end), (x - width / 2, last + width / 2)

    def capacitor(self, x, y, width, length):
        """Draw a MIM capacitor with its top plate (capm) from x, y; met3 is the bottom plate.

        The top plate is tied to a met4 strip along its top edge through via3. Met4 over the whole
        plate would add about 0.2 fF/um2 to the bottom plate in the extraction. Returns the strip's box
        and the bottom plate's box."""
        self.rect("capm", x, y, x + width, y + length)
        self.rect("met3", x - 0.14, y - 0.14, x + width + 0.14, y + length + 0.14)
        self.cuts("via3", x + 0.28, y + length - 0.88, x + width - 0.28, y + length - 0.28, 0.2, 0.8)
        self.rect("met4", x + 0.2, y + length - 1.0, x + width - 0.2, y + length - 0.2)
        return (x + 0.2, y + length - 1.0, x + width - 0.2, y + length - 0.2), \
            (x - 0.14, y - 0.14, x + width + 0.14, y + length + 0.14)

    def gate_contact(self, x, top, pad):
        """Contact poly on a pad of half width pad centred on x, 0.25 um above a diffusion's top edge.

        The clearance is the pfet's licon.9. Returns the contact's y."""
        c1, c2 = top + 0.25, top + 0.42
        self.rect("poly", x - pad, c1 - 0.08, x + pad, c2 + 0.08)
        self.cuts("licon", x - pad + 0.1, c1, x + pad - 0.1, c2, 0.17, 0.34)
        self.rect("npc", x - pad, c1 - 0.1, x + pad, c2 + 0.1)
        self.rect("li", x - pad, c1, x + pad, c2)
        self.cuts("mcon", x - pad + 0.1, c1, x + pad - 0.1, c2, 0.17, 0.36)
        self.rect("met1", x - pad, c1 - 0.03, x + pad, c2 + 0.03)
        return (c1 + c2) / 2

    def mos(self, x, y, w, l, kind, lvt=False):
        """Draw one transistor from its diffusion's lower left corner; return its pins' x and y.

        The gate is contacted above the diffusion. Returns (source x, gate x, drain x), (strip y, gate y)."""
        g1, g2 = x + 0.29, x + 0.29 + l
        self.rect("diff", x, y, g2 + 0.29, y + w)
        self.rect("poly", g1, y - 0.13, g2, y + w + 0.5)
        self.rect("nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, g2 + 0.415, y + w + 0.125)
        if lvt:
            self.rect("lvtn", g1 - 0.18, y - 0.18, g2 + 0.18, y + w + 0.18)

        # contact the gate, widened for short gates
        gate = (g1 + g2) / 2
        y_gate = self.gate_contact(gate, y + w, max(l, 0.37) / 2)

        # contact the source and drain strips
        count = int((w - 0.12 - 0.17) / 0.34) + 1
        first = y + (w - (count - 1) * 0.34 - 0.17) / 2
        low, high = first - 0.08, first + (count - 1) * 0.34 + 0.17 + 0.08
        for c in (x + 0.145, g2 + 0.145):
            for i in range(count):
                self.rect("licon", c - 0.085, first + i * 0.34, c + 0.085, first + i * 0.34 + 0.17)
            self.rect("li", c - 0.085, low, c + 0.085, high)
            self.cuts("mcon", c - 0.085, low + 0.06, c + 0.085, high - 0.06, 0.17, 0.36)
            self.rect("met1", c - 0.115, low, c + 0.115, high)
        return (x + 0.145, gate, g2 + 0.145), (low, y_gate)

    def mos_row(self, x, y, islands, kind, gap=1.0, lvt=False):
        """Place islands (w, l, left net, gate net, right net[, lvt]) left to right, bottom aligned.

        Returns the strip pins, the gate pins and the middle of each gap."""
        bottom, top_side, gaps = [], [], []
        for w, l, left, gate, right, *flag in islands:
            (xl, xg, xr), (y_sd, y_gate) = self.mos(x, y, w, l, kind, flag[0] if flag else lvt)
            bottom += [(left, xl, y_sd + 0.2, 0.23), (right, xr, y_sd + 0.2, 0.23)]
            top_side.append((gate, xg, y_gate, 0.4))
            x += 0.58 + l + gap
            gaps.append(x - gap / 2)
        return bottom, top_side, gaps[:-1]

    def place(self, path, x, y):
        """Place a fixed cell read from a GDS file."""
        source = db.Layout()
        source.read(path)
        name = source.top_cell().name
        cell = self.layout.cell(name)
        if cell is None:
            cell = self.layout.create_cell(name)
            cell.copy_tree(source.top_cell())
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(grid(x), grid(y)))))

    def write(self, path):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        box = self.top.dbbox()
        print(f"{self.name}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
        self.layout.write(path)
        print(f"{self.name}: wrote {path}")
