# Kit layers and drawing primitives

# Every block script imports this module for the kit's layer table, the rules it
# draws to, and rectangles, cut arrays, contacts, via stacks and labels in one cell.
# Placement, matching and wiring stay in the block scripts.
import os

import klayout.db as db

# kit layers, GDS layer and datatype
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20), "hvntm": (125, 20),
    "urpm": (79, 20), "polyres": (66, 13),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44),
    "li_label": (67, 5), "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5),
    "met4_label": (71, 5), "met5_label": (72, 5),
}

# rules used, um
GRID = 0.005
CUT = 0.17               # licon and mcon
CUT_PITCH = 0.34         # licon
MCON_PITCH = 0.36
VIA1 = 0.15
VIA1_PITCH = 0.32
VIA2 = 0.2
VIA2_PITCH = 0.43
VIA3 = 0.2
VIA3_PITCH = 0.4
VIA4 = 0.8
VIA4_PITCH = 1.6
TAP = 0.29               # tap bar width
IMPLANT = 0.125          # nsdm or psdm around diff and tap
TIP_IMPLANT = 0.185      # hvntm around n diff
WELL_OVER_TAP = 0.33     # HV n-well around its n-tap
WELL_SPACE = 2.0         # between HV n-wells on different nets
HV_MARKER = 0.3          # hvi beyond everything
IMPLANT_SPACE = 0.38     # nsdm to nsdm, psdm to psdm
TIP_IMPLANT_SPACE = 0.7  # hvntm to hvntm
NPC_SPACE = 0.27         # npc to npc

# metal levels from li up, and the cut from each to the next
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]
CUT_ABOVE = {"li": ("mcon", CUT), "met1": ("via1", VIA1), "met2": ("via2", VIA2), "met3": ("via3", VIA3),
             "met4": ("via4", VIA4)}


def snap(value):
    """A coordinate on the manufacturing grid."""
    return round(value / GRID) * GRID


class Drawing:
    """One cell, drawn as rectangles, cut arrays and labels on the kit's layers.

    With enabled false, rect and cuts draw nothing, so that a script can measure a
    placement before it draws it.
    """

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {layer: self.layout.layer(*pair) for layer, pair in LAYERS.items()}
        self.placed = {}
        self.enabled = True

    def rect(self, layer, x1, y1, x2, y2):
        if self.enabled:
            box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
            self.top.shapes(self.index[layer]).insert(box)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def wire(self, layer, width, *points):
        """Straight segments of one width through the points, with square ends that join at the corners."""
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def label(self, layer, text, x, y):
        """A port label on a metal layer, as 'met1' names met1's label layer."""
        self.top.shapes(self.index[layer + "_label"]).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def clear(self, layer, x, y, pitch):
        """Whether a new cut keeps its spacing from the cuts already placed on its layer."""
        bucket = self.placed.setdefault(layer, {})
        key = (int(x // 2), int(y // 2))
        for i in (-1, 0, 1):
            for j in (-1, 0, 1):
                for u, v in bucket.get((key[0] + i, key[1] + j), []):
                    if abs(u - x) < pitch - 1e-6 and abs(v - y) < pitch - 1e-6:
                        return False
        bucket.setdefault(key, []).append((x, y))
        return True

    def cuts(self, layer, size, pitch, x1, y1, x2, y2):
        """A centred array of square cuts inside the box, leaving out any too near one already placed."""
        if not self.enabled:
            return
        x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        left = snap((x1 + x2) / 2 - ((columns - 1) * pitch + size) / 2)
        bottom = snap((y1 + y2) / 2 - ((rows - 1) * pitch + size) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                if self.clear(layer, x, y, pitch):
                    self.rect(layer, x, y, x + size, y + size)

    def poly_contact(self, x, y):
        """A licon on a poly pad, with npc around it and li over it."""
        self.square("poly", x, y, 0.45)
        self.square("licon", x, y, CUT)
        self.square("npc", x, y, 0.37)
        self.square("li", x, y, 0.33)

    def stack(self, x, y, low, high, landings):
        """One cut of every level from metal low up to metal high, centred on x, y.

        landings gives, by cut layer, the sizes of the squares of metal below and above the cut.
        """
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        for lower, upper in zip(levels, levels[1:]):
            cut, size = CUT_ABOVE[lower]
            below, above = landings[cut]
            self.square(cut, x, y, size)
            self.square(lower, x, y, below)
            self.square(upper, x, y, above)

    def region(self, layer):
        """The shapes on a layer so far, as one region."""
        return db.Region(self.top.begin_shapes_rec(self.index[layer]))

    def replace(self, layer, region):
        """Put a region in place of everything on a layer."""
        self.top.shapes(self.index[layer]).clear()
        self.top.shapes(self.index[layer]).insert(region)

    def fill_gaps(self, layer, gap):
        """Merge a layer, closing every gap under gap between its shapes, as a spacing rule asks."""
        step = int(gap / 2 / self.layout.dbu) + 1
        self.replace(layer, self.region(layer).merged().sized(step).sized(-step))

    def write(self, path):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.layout.write(path)
        box = self.top.dbbox()
        print(f"wrote {path}, {box.width():.2f} x {box.height():.2f} um")
