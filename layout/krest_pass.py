# Pass device layout

# Run as: $PYTHON_EXE layout/krest_pass.py build/gds/krest_pass.gds
#
# Rows of equal fingers, 4 um wide at L = 0.55 um, with vertical gates and sources and drains
# alternating. Every row carries its gate heads below its diffusion, joined in poly and in a met1
# gate bus that met3 trunks feed from both ends. The middle row holds the two sense devices ABBA
# about the array's centre, each finger with its own drain and an off dummy beyond it.
#
# Current density, from the kit's technology LEF (average current at Tj = 90 C):
# met1 and met2 2.8 mA/um, met3 and met4 6.8 mA/um, mcon 0.36 mA, via1 0.29 mA, via2 and via3
# 0.48 mA a cut. The kit states none for li and licon, so li carries each finger's current only
# along its own stripe. Sized for 0.35 A through the array, 175 uA a finger:
#   stripe met1, 0.29 um, 0.81 mA, at most 0.35 mA from two fingers
#   mcon, 10 a stripe, 3.6 mA
#   via1, 5 a stripe, 1.45 mA
#   met2 bars, 1.7 um, 4.8 mA, at most 0.6 mA between two straps of one net
#   via2, 16 at a crossing, 7.7 mA, at most 1.2 mA
#   met3 straps, 20 a net, 2.0 um, 13.6 mA, at most 9.3 mA where they reach their plate
#   via3, 20 at a crossing and 7 crossings a strap, 67 mA
#   met4 plates vin and vout, 106 um wide, 0.72 A, the ports
import sys

import kit

# finger, um
WIDTH = 4.0              # 3 to 7 um bin of the kit's model, away from its edges
LENGTH = 0.55           # off leakage at the fast corner a third of L = 0.5 um, same bin
STRIPE = 0.29            # source or drain stripe between gates
CONTACT_MARGIN = 0.2     # diff edge to first licon
HEAD_LOW = -0.485        # gate head bar, below the diff edge
HEAD_HIGH = -0.155
POLY_END = 0.2           # poly beyond diff on the far side
BUS_LOW = -0.6           # met1 gate bus under the heads

# array
ROWS = 15                # odd, so that the sense group sits in the middle row
PASS_PER_ROW = 134       # 14 rows of 134 and a middle row of 124: 2000 fingers, 8 mm
# The middle row's sense group takes 8 gate places, so the middle row has two
# places to spare, which become one more dummy at each end.
PASS = 2000
ROW_PITCH = 6.0
TAP_BAR = 4.715          # n-tap bar above each row's diffusion, within 15 um of every p-diff (LU.3)
VIN_BAR = (0.135, 1.85)      # met2 bars over the diffusion, vin beside the gate heads
VOUT_BAR = (2.15, 3.865)     # vout away from them, for less gate-drain wiring
SENSE_A_TRACK = (3.265, 3.865)
SENSE_B_TRACK = (2.15, 2.75)

# straps and trunks
STRAP = 2.0              # met3
STRAP_GAP = 0.6
SENSE_LINE = 0.6         # met3 sense lines in the middle column
CENTRE_CLEAR = 1.7       # array centre to the nearest strap
PLATE_GAP = 1.0          # between the vin and vout plates, met4
TRUNK = 1.0              # met3 gate trunks beside the rows
TRUNK_CLEAR = 0.8        # row end to trunk
RING_CLEAR = 1.2         # trunk to the n-tap ring
EDGE = 1.0               # ring to the block's edge, where the sense lines end

draw = kit.Drawing("krest_pass")


def box(layer, x1, y1, x2, y2):
    draw.rect(layer, x1, y1, x2, y2)


def via1(x1, y1, x2, y2):
    """Via1 cuts in the box, which met1 and met2 already enclose."""
    draw.cuts("via1", kit.VIA1, kit.VIA1_PITCH, x1, y1, x2, y2)


def via2(x1, y1, x2, y2):
    """Via2 cuts where a met2 box meets a met3 box, with the kit's enclosures."""
    draw.cuts("via2", kit.VIA2, kit.VIA2_PITCH, x1 + 0.065, y1 + 0.085, x2 - 0.065, y2 - 0.085)


def via3(x1, y1, x2, y2):
    """Via3 cuts where a met3 box meets a met4 box, with the kit's enclosures."""
    draw.cuts("via3", kit.VIA3, kit.VIA3_PITCH, x1 + 0.065, y1 + 0.065, x2 - 0.065, y2 - 0.065)


def overlap(a, b):
    """The common part of two boxes (x1, y1, x2, y2), or None."""
    x1, y1, x2, y2 = max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3])
    return (x1, y1, x2, y2) if x2 > x1 and y2 > y1 else None


# finger sequences: stripe nets and gate nets from left to right
def row_nets(pass_fingers, middle=False, pad=0):
    """A row of pass fingers between end dummies; the middle row has the sense group at its centre."""
    stripes, gates = ["vin"], []

    def add(gate, stripe):
        gates.append(gate)
        stripes.append(stripe)

    def fingers(count):
        for number in range(count):
            add("gate", "vout" if number % 2 == 0 else "vin")

    for _ in range(1 + pad):
        add("vin", "vin")
    if middle:
        side = pass_fingers // 2
        fingers(side)
        # sense_buffer A outside, sense_amp B inside: A B B A, each drain with an off dummy beyond
        for gate, stripe in (("gate", "sense_buffer"), ("vin", "vin"), ("vin", "sense_amp"), ("gate", "vin"),
                             ("gate", "sense_amp"), ("vin", "vin"), ("vin", "sense_buffer"), ("gate", "vin")):
            add(gate, stripe)
        fingers(side)
    else:
        fingers(pass_fingers)
    for _ in range(1 + pad):
        add("vin", "vin")
    return stripes, gates


class Row:
    """One diffusion with vertical gates, heads below, every stripe contacted up to met1."""

    def __init__(self, x0, y0, stripes, gates):
        self.y0, self.nets, self.gate_nets = y0, stripes, gates
        self.stripes, self.gates, x = [], [], x0
        for number, net in enumerate(stripes):
            self.stripes.append((x, x + STRIPE))
            x += STRIPE
            if number < len(gates):
                self.gates.append((x, x + LENGTH))
                x += LENGTH
        self.x1, self.x2 = x0, x
        self.draw()

    def y(self, local):
        return self.y0 + local

    def runs(self):
        """Consecutive gates of one net, as (net, first, last)."""
        found = []
        for number, net in enumerate(self.gate_nets):
            if found and found[-1][0] == net and found[-1][2] == number - 1:
                found[-1][2] = number
            else:
                found.append([net, number, number])
        return found

    def draw(self):
        y = self.y
        box("diff", self.x1, y(0), self.x2, y(WIDTH))
        box("psdm", self.x1 - kit.IMPLANT, y(-kit.IMPLANT), self.x2 + kit.IMPLANT, y(WIDTH + kit.IMPLANT))
        box("npc", self.gates[0][0] - 0.1, y(HEAD_LOW - 0.02), self.gates[-1][1] + 0.1, y(HEAD_HIGH + 0.02))
        # gates and their head contacts
        for x1, x2 in self.gates:
            box("poly", x1, y(HEAD_LOW), x2, y(WIDTH + POLY_END))
            draw.cuts("licon", kit.CUT, kit.CUT_PITCH, x1 + 0.12, y(HEAD_LOW + 0.08), x2 - 0.12, y(HEAD_HIGH - 0.08))
        # heads joined in poly and li, live runs up to the met1 bus, dummy runs tied to a vin stripe
        tied = set()
        for net, first, last in self.runs():
            left, right = self.gates[first][0], self.gates[last][1]
            box("poly", left, y(HEAD_LOW), right, y(HEAD_HIGH))
            box("li", left + 0.12, y(HEAD_LOW), right - 0.12, y(HEAD_HIGH))
            if net == "gate":
                draw.cuts("mcon", kit.CUT, kit.MCON_PITCH, left + 0.15, y(HEAD_LOW), right - 0.15, y(HEAD_HIGH))
                continue
            # the vin stripe inside the run, or the row's end stripe beyond it
            inside = list(range(first + 1, last + 1))
            ends = [number for number in (first, last + 1) if number in (0, len(self.nets) - 1)]
            for number in inside + ends:
                centre = sum(self.stripes[number]) / 2
                tied.add(number)
                box("li", min(centre - 0.085, left + 0.12), y(HEAD_LOW), max(centre + 0.085, right - 0.12), y(HEAD_HIGH))
        # stripes: licon, li, mcon, met1
        for number, (x1, x2) in enumerate(self.stripes):
            centre = (x1 + x2) / 2
            draw.cuts("licon", kit.CUT, kit.CUT_PITCH, centre - 0.085, y(CONTACT_MARGIN),
                      centre + 0.085, y(WIDTH - CONTACT_MARGIN))
            low = HEAD_LOW if number in tied else CONTACT_MARGIN - 0.065
            box("li", centre - 0.085, y(low), centre + 0.085, y(WIDTH - CONTACT_MARGIN + 0.065))
            box("met1", x1, y(CONTACT_MARGIN - 0.065), x2, y(WIDTH - CONTACT_MARGIN + 0.065))
            draw.cuts("mcon", kit.CUT, kit.MCON_PITCH, centre - 0.085, y(CONTACT_MARGIN - 0.035),
                      centre + 0.085, y(WIDTH - CONTACT_MARGIN + 0.035))

    def stripes_of(self, net):
        return [stripe for stripe, name in zip(self.stripes, self.nets) if name == net]

    def centre(self):
        return (self.x1 + self.x2) / 2


print("krest_pass: placing the rows")
# middle row's fingers and its spare dummies at each end
middle_fingers = PASS - (ROWS - 1) * PASS_PER_ROW
pad = (PASS_PER_ROW - middle_fingers - 8) // 2
assert middle_fingers % 4 == 0 and pad >= 0 and PASS_PER_ROW - middle_fingers - 8 == 2 * pad, "rows of unequal length"
left = 0.0
rows = []
for number in range(ROWS):
    middle = number == ROWS // 2
    stripes, gates = row_nets(middle_fingers if middle else PASS_PER_ROW, middle, pad if middle else 0)
    rows.append(Row(left, number * ROW_PITCH, stripes, gates))
array_left, array_right = rows[0].x1, rows[0].x2
assert all(abs(row.x2 - array_right) < 1e-6 for row in rows)
centre = rows[ROWS // 2].centre()
live = sum(net == "gate" for row in rows for net in row.gate_nets)
print(f"krest_pass: {ROWS} rows, {live - 4} pass fingers and 4 sense fingers, {array_right - array_left:.2f} um long")

# frame: trunks, n-tap bars and ring, block edge
trunk_left = (array_left - TRUNK_CLEAR - TRUNK, array_left - TRUNK_CLEAR)
trunk_right = (array_right + TRUNK_CLEAR, array_right + TRUNK_CLEAR + TRUNK)
ring = (trunk_left[0] - RING_CLEAR, trunk_right[1] + RING_CLEAR)      # inner x of the ring's sides
outer = (ring[0] - kit.TAP, rows[0].y(TAP_BAR - ROW_PITCH), ring[1] + kit.TAP, rows[-1].y(TAP_BAR + kit.TAP))
link = (outer[1] - 0.8 - TRUNK, outer[1] - 0.8)          # met3 gate link under the ring

print("krest_pass: met2 bars and sense tracks")
bars = []          # (net, box) on met2
group_left = min(x1 for row in rows for x1, _ in row.stripes_of("sense_buffer"))
group_right = max(x2 for row in rows for _, x2 in row.stripes_of("sense_buffer"))
for number, row in enumerate(rows):
    low, high = row.y(VIN_BAR[0]), row.y(VIN_BAR[1])
    bars.append(("vin", (outer[0], low, outer[2], high)))
    if number == ROWS // 2:
        bars.append(("vout", (array_left, row.y(VOUT_BAR[0]), group_left - 0.6, row.y(VOUT_BAR[1]))))
        bars.append(("vout", (group_right + 0.6, row.y(VOUT_BAR[0]), array_right, row.y(VOUT_BAR[1]))))
        for net, track in (("sense_buffer", SENSE_A_TRACK), ("sense_amp", SENSE_B_TRACK)):
            stripes = row.stripes_of(net)
            bars.append((net, (stripes[0][0], row.y(track[0]), stripes[-1][1], row.y(track[1]))))
    else:
        bars.append(("vout", (array_left, row.y(VOUT_BAR[0]), array_right, row.y(VOUT_BAR[1]))))
for net, area in bars:
    box("met2", *area)
# each stripe to the bar of its net above it
for row in rows:
    for (x1, x2), net in zip(row.stripes, row.nets):
        for name, area in bars:
            common = overlap((x1, row.y(0), x2, row.y(WIDTH)), area)
            if name == net and common:
                via1(x1 + 0.07, common[1] + 0.085, x2 - 0.07, common[3] - 0.085)

print("krest_pass: met3 straps and sense lines")
straps = []        # (net, box) on met3
strap_low, strap_high = rows[0].y(VIN_BAR[0]), rows[-1].y(VOUT_BAR[1])
for side in (-1, 1):
    edge, net = centre + side * CENTRE_CLEAR, "vin"
    while True:
        x1, x2 = sorted((edge, edge + side * STRAP))
        if x1 < array_left or x2 > array_right:
            break
        straps.append((net, (x1, strap_low, x2, strap_high)))
        edge += side * (STRAP + STRAP_GAP)
        net = "vout" if net == "vin" else "vin"
for net, area in straps:
    box("met3", *area)
    for name, bar in bars:
        common = overlap(area, bar)
        if name == net and common:
            via2(*common)
middle_row = rows[ROWS // 2]
sense_lines = {}
for net, track, offset in (("sense_buffer", SENSE_A_TRACK, -0.6), ("sense_amp", SENSE_B_TRACK, 0.6)):
    x1, x2 = centre + offset - SENSE_LINE / 2, centre + offset + SENSE_LINE / 2
    sense_lines[net] = (x1, middle_row.y(track[0]), x2, outer[3] + EDGE)
    box("met3", *sense_lines[net])
    via2(x1, middle_row.y(track[0]), x2, middle_row.y(track[1]))

print("krest_pass: met4 plates")
plate_left = min(area[0] for _, area in straps)
plate_right = max(area[2] for _, area in straps)
split = middle_row.y(WIDTH / 2)
plates = {"vin": (plate_left, split + PLATE_GAP / 2, plate_right, strap_high),
          "vout": (plate_left, strap_low, plate_right, split - PLATE_GAP / 2)}
# via3 where a strap crosses a bar of its own net under its own plate
for net, area in plates.items():
    box("met4", *area)
    for name, strap in straps:
        for bar_net, bar in bars:
            common = overlap(area, strap) and overlap(overlap(area, strap), bar)
            if name == net == bar_net and common:
                via3(*common)

print("krest_pass: gate buses, trunks and link")
for row in rows:
    box("met1", trunk_left[0], row.y(BUS_LOW), trunk_right[1], row.y(HEAD_HIGH))
    for trunk in (trunk_left, trunk_right):
        box("met2", trunk[0], row.y(BUS_LOW), trunk[1], row.y(HEAD_HIGH))
        via1(trunk[0] + 0.085, row.y(BUS_LOW) + 0.085, trunk[1] - 0.085, row.y(HEAD_HIGH) - 0.085)
        via2(trunk[0], row.y(BUS_LOW), trunk[1], row.y(HEAD_HIGH))
for trunk in (trunk_left, trunk_right):
    box("met3", trunk[0], link[0], trunk[1], rows[-1].y(HEAD_HIGH))
box("met3", trunk_left[0], link[0], trunk_right[1], link[1])

print("krest_pass: n-tap bars, ring, well and markers")


def tap_bar(x1, y1, x2, y2):
    """N-tap with licon, li, mcon and met1 along it."""
    box("tap", x1, y1, x2, y2)
    box("nsdm", x1 - kit.IMPLANT, y1 - kit.IMPLANT, x2 + kit.IMPLANT, y2 + kit.IMPLANT)
    box("li", x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06)
    box("met1", x1, y1, x2, y2)
    # cuts clear of the ends, where li would enclose them on two adjacent sides only
    along = (x1 + 0.5, y1 + 0.06, x2 - 0.5, y2 - 0.06) if x2 - x1 > y2 - y1 else (x1 + 0.06, y1 + 0.5, x2 - 0.06, y2 - 0.5)
    for layer, pitch in (("licon", kit.CUT_PITCH), ("mcon", kit.MCON_PITCH)):
        draw.cuts(layer, kit.CUT, pitch, *along)


# one bar below every row and one above the top row, so that each row sees the same taps
for row in rows:
    tap_bar(outer[0], row.y(TAP_BAR - ROW_PITCH), outer[2], row.y(TAP_BAR - ROW_PITCH + kit.TAP))
tap_bar(outer[0], rows[-1].y(TAP_BAR), outer[2], rows[-1].y(TAP_BAR + kit.TAP))
for x1, x2 in ((outer[0], ring[0]), (ring[1], outer[2])):
    tap_bar(x1, outer[1], x2, outer[3])
# vin bars onto the ring's sides
for name, (x1, y1, x2, y2) in bars:
    if name == "vin":
        for side in ((outer[0], ring[0]), (ring[1], outer[2])):
            via1(side[0] + 0.07, y1 + 0.085, side[1] - 0.07, y2 - 0.085)
box("nwell", outer[0] - kit.WELL_OVER_TAP, outer[1] - kit.WELL_OVER_TAP,
    outer[2] + kit.WELL_OVER_TAP, outer[3] + kit.WELL_OVER_TAP)
extent = draw.top.dbbox()
box("hvi", extent.left - kit.HV_MARKER, extent.bottom - kit.HV_MARKER,
    extent.right + kit.HV_MARKER, extent.top + kit.HV_MARKER)

print("krest_pass: ports")
for net, area in plates.items():
    draw.label("met4", net, (area[0] + area[2]) / 2, (area[1] + area[3]) / 2)
draw.label("met3", "gate", centre, (link[0] + link[1]) / 2)
for net, (x1, _, x2, y2) in sense_lines.items():
    draw.label("met3", net, (x1 + x2) / 2, y2 - 0.3)

draw.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/krest_pass.gds")
