# Pass-gate buffer layout

# Run as: $PYTHON_EXE layout/krest_buffer.py build/gds/krest_buffer.gds
import sys

import kit
from kit import (CUT, CUT_PITCH, HV_MARKER, IMPLANT, IMPLANT_SPACE, MCON_PITCH, TAP, TIP_IMPLANT,
                 TIP_IMPLANT_SPACE, VIA1, VIA1_PITCH, VIA2, VIA2_PITCH, WELL_OVER_TAP, WELL_SPACE)

# rules used, um
STRIPE = 0.29            # source or drain stripe between gates
CONTACT_MARGIN = 0.2     # diff edge to first licon
HEAD_LOW = -0.485        # gate head bar, below the diff edge
HEAD_HIGH = -0.155
POLY_END = 0.2           # poly beyond diff on the far side

drawing = kit.Drawing("krest_buffer")


def via1(x1, y1, x2, y2):
    """Via1 cuts in the box, with met1 and met2 around them."""
    drawing.rect("met1", x1 - 0.085, y1 - 0.085, x2 + 0.085, y2 + 0.085)
    drawing.rect("met2", x1 - 0.085, y1 - 0.085, x2 + 0.085, y2 + 0.085)
    drawing.cuts("via1", VIA1, VIA1_PITCH, x1, y1, x2, y2)


def via2(x1, y1, x2, y2):
    """Via2 cuts in the box, with met2 and met3 around them."""
    drawing.rect("met2", x1 - 0.085, y1 - 0.085, x2 + 0.085, y2 + 0.085)
    drawing.rect("met3", x1 - 0.065, y1 - 0.065, x2 + 0.065, y2 + 0.065)
    drawing.cuts("via2", VIA2, VIA2_PITCH, x1, y1, x2, y2)


def band(x1, x2, track):
    """Via1 where a met1 stripe from x1 to x2 crosses a met2 track (y1, y2).

    Stripes of one net from two rows may cross a track side by side, where the kit's cut array
    leaves out the cuts too near those already placed.
    """
    drawing.cuts("via1", VIA1, VIA1_PITCH, x1 + 0.07, track[0] + 0.085, x2 - 0.07, track[1] - 0.085)


class Island:
    """One diffusion with vertical gates, contacted at their heads on one side.

    nets are the stripe nets from left to right, gates the (net, length) between them. A gate on the
    net of both its stripes is a dummy, tied to them at its head. Neighbouring gates of one net share
    a head bar, which their stripes of that net join. With flip the heads lie above the diffusion.
    """

    def __init__(self, x0, y0, width, kind, nets, gates, flip=False):
        self.y0, self.width, self.kind, self.nets, self.flip = y0, width, kind, nets, flip
        self.stripes, self.gates, x = [], [], x0
        for number, net in enumerate(nets):
            self.stripes.append((x, x + STRIPE))
            x += STRIPE
            if number < len(gates):
                self.gates.append((x, x + gates[number][1], gates[number][0]))
                x += gates[number][1]
        self.x1, self.x2 = x0, x
        self.head = sorted((self.y(HEAD_LOW), self.y(HEAD_HIGH)))
        self.strap = sorted((self.y(CONTACT_MARGIN - 0.065), self.y(width - CONTACT_MARGIN + 0.065)))
        self.far = self.y(width + POLY_END)
        self.bars = {}
        self.draw()

    def y(self, local):
        """Layout y of a height above the diff edge on the head side."""
        return self.y0 + self.width - local if self.flip else self.y0 + local

    def box(self, layer, x1, low, x2, high):
        drawing.rect(layer, x1, self.y(low), x2, self.y(high))

    def dummy(self, number):
        return self.nets[number] == self.nets[number + 1] == self.gates[number][2]

    def draw(self):
        width = self.width
        self.box("diff", self.x1, 0, self.x2, width)
        implant = "nsdm" if self.kind == "n" else "psdm"
        self.box(implant, self.x1 - IMPLANT, -IMPLANT, self.x2 + IMPLANT, width + IMPLANT)
        if self.kind == "n":
            self.box("hvntm", self.x1 - TIP_IMPLANT, -TIP_IMPLANT, self.x2 + TIP_IMPLANT, width + TIP_IMPLANT)
        # live gates in groups of one net
        groups = []
        for number, (_, _, net) in enumerate(self.gates):
            if self.dummy(number):
                continue
            if groups and groups[-1][-1] == number - 1 and self.gates[number - 1][2] == net:
                groups[-1].append(number)
            else:
                groups.append([number])
        joined = {}
        for group in groups:
            net = self.gates[group[0]][2]
            beside = {number for gate in group for number in (gate, gate + 1) if self.nets[number] == net}
            for number in beside:
                joined[number] = net
            low = min([self.gates[group[0]][0] + 0.12] + [sum(self.stripes[n]) / 2 - 0.085 for n in beside])
            high = max([self.gates[group[-1]][1] - 0.12] + [sum(self.stripes[n]) / 2 + 0.085 for n in beside])
            self.bars.setdefault(net, []).append((low, high))
            self.box("li", low, HEAD_LOW, high, HEAD_HIGH)
            self.box("met1", low, HEAD_LOW, high, HEAD_HIGH)
            drawing.cuts("mcon", CUT, MCON_PITCH, low + 0.03, self.head[0], high - 0.03, self.head[1])
        # stripes: licon, li, mcon, met1
        for number, ((x1, x2), net) in enumerate(zip(self.stripes, self.nets)):
            centre = (x1 + x2) / 2
            drawing.cuts("licon", CUT, CUT_PITCH, centre - 0.085, self.y(CONTACT_MARGIN),
                         centre + 0.085, self.y(width - CONTACT_MARGIN))
            low = HEAD_LOW if number in joined else CONTACT_MARGIN - 0.065
            self.box("li", centre - 0.085, low, centre + 0.085, width - CONTACT_MARGIN + 0.065)
            self.box("met1", x1, CONTACT_MARGIN - 0.065, x2, width - CONTACT_MARGIN + 0.065)
            self.box("met1", centre - 0.085, low, centre + 0.085, CONTACT_MARGIN)
            drawing.cuts("mcon", CUT, MCON_PITCH, centre - 0.085, self.strap[0] + 0.03, centre + 0.085,
                         self.strap[1] - 0.03)
        # gates, heads and dummy ties
        for number, (x1, x2, _) in enumerate(self.gates):
            self.box("poly", x1, HEAD_LOW, x2, width + POLY_END)
            drawing.cuts("licon", CUT, CUT_PITCH, x1 + 0.12, self.head[0] + 0.08, x2 - 0.12, self.head[1] - 0.08)
            if self.dummy(number):
                left, right = sum(self.stripes[number]) / 2, sum(self.stripes[number + 1]) / 2
                for centre in (left, right):
                    self.box("li", centre - 0.085, HEAD_LOW, centre + 0.085, CONTACT_MARGIN)
                self.box("li", left - 0.085, HEAD_LOW, right + 0.085, HEAD_HIGH)
        self.box("npc", self.gates[0][0] - 0.1, HEAD_LOW - 0.02, self.gates[-1][1] + 0.1, HEAD_HIGH + 0.02)

    def stripes_of(self, net):
        return [stripe for stripe, name in zip(self.stripes, self.nets) if name == net]

    def to_track(self, net, track):
        """Carry every stripe of net in met1 to a met2 track (y1, y2) beyond the diffusion."""
        for x1, x2 in self.stripes_of(net):
            if track[0] > self.strap[1]:
                drawing.rect("met1", x1, self.strap[1] - 0.1, x2, track[1])
            else:
                drawing.rect("met1", x1, track[0], x2, self.strap[0] + 0.1)
            band(x1, x2, track)


def convex(before, corner, after):
    """Whether a counter-clockwise outline turns left at corner."""
    return (corner[0] - before[0]) * (after[1] - corner[1]) - (corner[1] - before[1]) * (after[0] - corner[0]) > 0


def ring(corners, kind):
    """A guard ring of tap, li and met1 just outside a counter-clockwise rectilinear outline.

    An n-tap ring also draws its well. Returns the outer box.
    """
    count = len(corners)
    for number in range(count):
        (xa, ya), (xb, yb) = corners[number], corners[(number + 1) % count]
        before, after = corners[number - 1], corners[(number + 2) % count]
        # a side runs on over a convex corner only, since at a concave one it would enter the outline
        grow_a = TAP if convex(before, (xa, ya), (xb, yb)) else 0.0
        grow_b = TAP if convex((xa, ya), (xb, yb), after) else 0.0
        if ya == yb:
            sign = 1 if xb > xa else -1
            x1, x2 = xa - sign * grow_a, xb + sign * grow_b
            y1, y2 = (ya - TAP, ya) if sign > 0 else (ya, ya + TAP)
        else:
            sign = 1 if yb > ya else -1
            y1, y2 = ya - sign * grow_a, yb + sign * grow_b
            x1, x2 = (xa, xa + TAP) if sign > 0 else (xa - TAP, xa)
        # Order the side's box before the implant grows it, since a side drawn westward or southward
        # has x1 above x2 or y1 above y2, and growing that pair shrinks the implant off the corner's tap.
        x1, x2 = min(x1, x2), max(x1, x2)
        y1, y2 = min(y1, y2), max(y1, y2)
        drawing.rect("tap", x1, y1, x2, y2)
        drawing.rect("met1", x1, y1, x2, y2)
        drawing.rect("psdm" if kind == "p" else "nsdm", x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
        drawing.rect("li", x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06)
        if ya == yb:
            along = (x1 + 0.5, y1 + 0.06, x2 - 0.5, y2 - 0.06)
        else:
            along = (x1 + 0.06, y1 + 0.5, x2 - 0.06, y2 - 0.5)
        drawing.cuts("licon", CUT, CUT_PITCH, *along)
        drawing.cuts("mcon", CUT, MCON_PITCH, *along)
    xs, ys = [x for x, _ in corners], [y for _, y in corners]
    outer = (min(xs) - TAP, min(ys) - TAP, max(xs) + TAP, max(ys) + TAP)
    if kind == "n":
        drawing.rect("nwell", outer[0] - WELL_OVER_TAP, outer[1] - WELL_OVER_TAP,
                     outer[2] + WELL_OVER_TAP, outer[3] + WELL_OVER_TAP)
    return outer


def box_ring(x1, y1, x2, y2, kind):
    return ring([(x1, y1), (x2, y1), (x2, y2), (x1, y2)], kind)


def tracks(start, names, widths, gap=0.3):
    """Met2 tracks stacked upwards from start: {net: (y1, y2)}."""
    rows = {}
    for name, width in zip(names, widths):
        rows[name] = (start, start + width)
        start += width + gap
    return rows


def horizontal(track, x1, x2):
    drawing.rect("met2", x1, track[0], x2, track[1])


print("krest_buffer: placing the n rows")
LENGTH_BIAS, LENGTH_SINK, LENGTH_MIRROR, LENGTH_MINIMUM, LENGTH_HOLD = 3.0, 6.0, 1.5, 0.5, 1.2
left = 1.0

# sense receiver xnd (20 fingers), its mirror xnm at the end beside a dummy, and the holder's copy
# xhold_copy (5 fingers) at the other end, all on one gate bar; heads below
nets = ["pbias", "pbias", "gnd"] + ["sense_line", "gnd"] * 10 + ["sense_hold", "gnd"] * 2 + ["sense_hold"]
gates = [("pbias", LENGTH_MIRROR)] + [("sense_line", LENGTH_MIRROR)] * 26
sense_row = Island(left, 1.4, 4.0, "n", nets, gates)

# tracks shared by the rows below and above them; pbias on top so that no strap crosses another net's
shared = tracks(sense_row.far + 0.3, ["gnd", "pbias"], [0.8, 0.4])

# static bias receiver xnb (4 fingers) with its mirror xnr at the end; heads above
nets = ["pbias", "pbias", "gnd", "buffer_source", "gnd", "buffer_source", "gnd", "gnd"]
gates = [("pbias", LENGTH_BIAS)] + [("buffer_source", LENGTH_BIAS)] * 5 + [("gnd", LENGTH_BIAS)]
bias_row = Island(left, shared["pbias"][1] + 0.3 + POLY_END, 4.0, "n", nets, gates, flip=True)

print("krest_buffer: placing the p rows")
main_top = bias_row.head[1] + 0.5
well_bottom = main_top + TAP + 0.5 + WELL_OVER_TAP + TAP

# pull-up mirror: xpd beside a dummy, then xpu (14 fingers); heads below
nets = ["pbias", "pbias", "vin"] + ["gate", "vin"] * 7 + ["vin"]
gates = [("pbias", LENGTH_MIRROR)] + [("pbias", LENGTH_MIRROR)] * 15 + [("vin", LENGTH_MIRROR)]
pull_up = Island(left, well_bottom + 1.0, 4.0, "p", nets, gates)
pull_up_tracks = tracks(pull_up.far + 0.3, ["gate", "vin"], [1.0, 1.0])
supply_ring = box_ring(0.0, well_bottom, pull_up.x2 + 1.0, pull_up_tracks["vin"][1] + 0.4, "n")

# follower xf, 8 fingers of 10 um in its own well on the gate net; heads above, x track below
follower_left = supply_ring[2] + WELL_OVER_TAP + WELL_SPACE + WELL_OVER_TAP + TAP
follower_tracks = tracks(well_bottom + 0.5, ["x"], [0.4])
nets = ["gate", "gate"] + ["x", "gate"] * 4 + ["gate"]
gates = [("gate", LENGTH_MINIMUM)] + [("amp_out", LENGTH_MINIMUM)] * 8 + [("gate", LENGTH_MINIMUM)]
follower = Island(follower_left + 1.0, follower_tracks["x"][1] + 0.3 + POLY_END, 10.0, "p", nets, gates, flip=True)
follower_ring = box_ring(follower_left, well_bottom, follower.x2 + 1.0, follower.head[1] + 0.5, "n")

print("krest_buffer: placing the shunt feedback")
# xxn, one 18 um finger, in a column of the n ring beside the follower's well and past the sense row; heads above
column = max(follower_ring[2] + 0.76 + TAP, sense_row.x2 - 0.2)
pull_down = Island(column + 0.8, 0.985, 18.0, "n", ["gnd", "gnd", "gate", "gate"],
                   [("gnd", LENGTH_MINIMUM), ("x", LENGTH_MINIMUM), ("gate", LENGTH_MINIMUM)], flip=True)
# xns and xxd share the x drain, level with the bias row; heads above
nets = ["gnd", "gnd", "x", "gnd", "gnd"]
gates = [("gnd", LENGTH_SINK), ("buffer_source", LENGTH_SINK), ("x", LENGTH_MINIMUM), ("gnd", LENGTH_MINIMUM)]
width = 5 * STRIPE + 2 * LENGTH_SINK + 2 * LENGTH_MINIMUM
diode_row = Island(pull_down.x1 - 0.6 - width, bias_row.y0, 4.0, "n", nets, gates, flip=True)

right_edge = pull_down.x2 + 0.8
column_top = pull_down.head[1] + 0.5
substrate_ring = ring([(0.0, 0.0), (right_edge, 0.0), (right_edge, column_top), (column, column_top),
                       (column, main_top), (0.0, main_top)], "p")

print("krest_buffer: placing the sense drain holder")
# Each holder PMOS has a well of its own tied to its source, since a well on vin lifts
# the held drain 0.1 to 0.3 V above vout by body effect.
holder_top = substrate_ring[1] - 0.5 - WELL_OVER_TAP - TAP
holder_y = holder_top - 0.5 + HEAD_LOW - 4.0
# cascode xhold_cascode, 8 fingers between dummies, well on sense_buffer; heads above, tracks below
nets = ["sense_buffer", "sense_buffer"] + ["sense_line", "sense_buffer"] * 4 + ["sense_buffer"]
gates = [("sense_buffer", LENGTH_HOLD)] + [("sense_hold", LENGTH_HOLD)] * 8 + [("sense_buffer", LENGTH_HOLD)]
cascode = Island(left, holder_y, 4.0, "p", nets, gates, flip=True)
holder_tracks = {"sense_line": (cascode.far - 0.7, cascode.far - 0.3)}
holder_tracks["sense_buffer"] = (holder_tracks["sense_line"][0] - 0.7, holder_tracks["sense_line"][0] - 0.3)
holder_bottom = holder_tracks["sense_buffer"][0] - 0.4
cascode_ring = box_ring(0.0, holder_bottom, cascode.x2 + 1.0, holder_top, "n")
# reference xhold_reference, 2 fingers between dummies, well on vout; heads above, vout track below
reference_left = cascode_ring[2] + WELL_OVER_TAP + WELL_SPACE + WELL_OVER_TAP + TAP
nets = ["vout", "vout", "sense_hold", "vout", "vout"]
gates = [("vout", LENGTH_HOLD), ("sense_hold", LENGTH_HOLD), ("sense_hold", LENGTH_HOLD), ("vout", LENGTH_HOLD)]
reference = Island(reference_left + 1.0, holder_y, 4.0, "p", nets, gates, flip=True)
holder_tracks["vout"] = holder_tracks["sense_line"]
reference_ring = box_ring(reference_left, holder_bottom, reference.x2 + 1.0, holder_top, "n")

print("krest_buffer: routing")
west = -2.2                      # port edge
pbias_trunk = (-1.6, -1.0)       # met3 outside the n ring
east = substrate_ring[2] + 0.6
gate_trunk = (east, east + 2.0)

# n straps to the shared tracks
for island in (sense_row, bias_row):
    island.to_track("pbias", shared["pbias"])
    island.to_track("gnd", shared["gnd"])
diode_row.to_track("gnd", shared["gnd"])
for x1, x2 in pull_down.stripes_of("gnd"):
    band(x1, x2, shared["gnd"])
pull_down_gate = (2.4, 3.4)
for x1, x2 in pull_down.stripes_of("gate"):
    band(x1, x2, pull_down_gate)

# ground: the shared track to the ring on both sides
horizontal(shared["gnd"], substrate_ring[0], substrate_ring[2])
for x1 in (substrate_ring[0], substrate_ring[2] - TAP):
    band(x1, x1 + TAP, shared["gnd"])

# pbias: the shared track and the p-row head bar to one met3 trunk
horizontal(shared["pbias"], pbias_trunk[0], bias_row.stripes_of("pbias")[-1][1])
via2(pbias_trunk[0] + 0.1, shared["pbias"][0] + 0.1, pbias_trunk[1] - 0.1, shared["pbias"][1] - 0.1)
bar = pull_up.bars["pbias"][0]
via1(bar[0] + 0.1, pull_up.head[0] + 0.09, bar[0] + 0.6, pull_up.head[1] - 0.09)
drawing.rect("met2", pbias_trunk[0], pull_up.head[0] - 0.04, bar[0] + 0.7, pull_up.head[1] + 0.04)
via2(pbias_trunk[0] + 0.1, pull_up.head[0], pbias_trunk[1] - 0.1, pull_up.head[1])
drawing.rect("met3", pbias_trunk[0], shared["pbias"][0], pbias_trunk[1], pull_up.head[1] + 0.1)

# bias input: head bar out to the west edge, and on to the sink xns
bar = bias_row.bars["buffer_source"][0]
via1(bar[0] + 0.1, bias_row.head[0] + 0.09, bar[0] + 0.6, bias_row.head[1] - 0.09)
drawing.rect("met2", west, bias_row.head[0] - 0.04, bar[0] + 0.7, bias_row.head[1] + 0.04)
drawing.rect("met1", bias_row.bars["buffer_source"][0][1] - 0.1, bias_row.head[0],
             diode_row.bars["buffer_source"][0][0] + 0.1, bias_row.head[1])

# x: both shunt heads and the follower's x track on one short met2 link
bar = diode_row.bars["x"][0]
link = (bar[0] + 0.05, bar[1] - 0.05)
via1(link[0] + 0.085, diode_row.head[0] + 0.09, link[1] - 0.085, diode_row.head[1] - 0.09)
bar = pull_down.bars["x"][0]
via1(bar[0] + 0.02, pull_down.head[0] + 0.09, bar[1] - 0.02, pull_down.head[1] - 0.09)
drawing.rect("met2", link[0], diode_row.head[0] + 0.005, link[1], pull_down.head[1] - 0.005)
drawing.rect("met2", link[0], pull_down.head[0] + 0.005, bar[1] + 0.065, pull_down.head[1] - 0.005)
horizontal(follower_tracks["x"], follower.stripes_of("x")[0][0], link[1])
follower.to_track("x", follower_tracks["x"])

# gate: wide tracks from xpu, through the follower's sources and well ring, and from xxn to a wide met3 trunk
horizontal(pull_up_tracks["gate"], pull_up.stripes_of("gate")[0][0], gate_trunk[1])
for x1, x2 in follower.stripes_of("gate"):
    band(x1, x2, pull_up_tracks["gate"])
for x1 in (follower_ring[0], follower_ring[2] - TAP):
    band(x1, x1 + TAP, pull_up_tracks["gate"])
pull_up.to_track("gate", pull_up_tracks["gate"])
horizontal(pull_down_gate, pull_down.stripes_of("gate")[0][0], gate_trunk[1])
for track in (pull_up_tracks["gate"], pull_down_gate):
    via2(gate_trunk[0] + 0.1, track[0] + 0.1, gate_trunk[1] - 0.1, track[1] - 0.1)
drawing.rect("met3", gate_trunk[0], pull_down_gate[0] - 0.2, gate_trunk[1], pull_up_tracks["gate"][1] + 0.2)

# vin: track to its ring on both sides, and out to the west edge
pull_up.to_track("vin", pull_up_tracks["vin"])
horizontal(pull_up_tracks["vin"], west, supply_ring[2])
for x1 in (supply_ring[0], supply_ring[2] - TAP):
    band(x1, x1 + TAP, pull_up_tracks["vin"])

# amp_out: the follower's head bar up to the top edge
upper = follower_ring[3] + WELL_OVER_TAP + 0.3
bar = follower.bars["amp_out"][0]
middle = (bar[0] + bar[1]) / 2
via1(middle - 0.4, follower.head[0] + 0.09, middle + 0.4, follower.head[1] - 0.09)
drawing.rect("met2", middle - 0.5, follower.head[0] + 0.005, middle + 0.5, upper)

# sense_line: the receivers' head bar straight down over the cascode to its drain track
bar = sense_row.bars["sense_line"][0]
line = (bar[0] + 0.1, bar[0] + 0.6)
via1(line[0], sense_row.head[0] + 0.09, line[1], sense_row.head[1] - 0.09)
drawing.rect("met2", line[0] - 0.085, holder_tracks["sense_line"][0], line[1] + 0.085, sense_row.head[1] + 0.085)
horizontal(holder_tracks["sense_line"], line[0] - 0.085, cascode.stripes_of("sense_line")[-1][1])
cascode.to_track("sense_line", holder_tracks["sense_line"])

# sense_buffer: cascode sources and well ring, out to the west edge
cascode.to_track("sense_buffer", holder_tracks["sense_buffer"])
horizontal(holder_tracks["sense_buffer"], west, cascode_ring[2])
for x1 in (cascode_ring[0], cascode_ring[2] - TAP):
    band(x1, x1 + TAP, holder_tracks["sense_buffer"])

# vout: reference sources and well ring, out past the ring's east side
reference.to_track("vout", holder_tracks["vout"])
vout_end = reference_ring[2] + 1.5
horizontal(holder_tracks["vout"], reference_ring[0], vout_end)
for x1 in (reference_ring[0], reference_ring[2] - TAP):
    band(x1, x1 + TAP, holder_tracks["vout"])

# sense_hold: both holder head bars and the copy's drains, on one met2 run at the heads
hold_bar = cascode.bars["sense_hold"][0]
via1(hold_bar[1] - 0.6, cascode.head[0] + 0.09, hold_bar[1] - 0.1, cascode.head[1] - 0.09)
hold_bar = reference.bars["sense_hold"][0]
via1(hold_bar[0] + 0.05, reference.head[0] + 0.09, hold_bar[1] - 0.05, reference.head[1] - 0.09)
copy_drains = sense_row.stripes_of("sense_hold")
drawing.rect("met2", cascode.bars["sense_hold"][0][1] - 0.7, cascode.head[0] - 0.04, copy_drains[-1][1],
             cascode.head[1] + 0.04)
for x1, x2 in copy_drains:
    drawing.rect("met2", x1, cascode.head[0] - 0.04, x2, sense_row.strap[0] + 0.5)
    band(x1, x2, (sense_row.strap[0], sense_row.strap[0] + 0.5))

print("krest_buffer: markers and ports")
extent = drawing.top.dbbox()
drawing.rect("hvi", extent.left - HV_MARKER, extent.bottom - HV_MARKER, extent.right + HV_MARKER,
             extent.top + HV_MARKER)
drawing.label("met2", "vin", west + 0.2, sum(pull_up_tracks["vin"]) / 2)
drawing.label("met1", "gnd", right_edge / 2, -TAP / 2)
drawing.label("met2", "sense_buffer", west + 0.2, sum(holder_tracks["sense_buffer"]) / 2)
drawing.label("met2", "vout", vout_end - 0.2, sum(holder_tracks["vout"]) / 2)
drawing.label("met2", "buffer_source", west + 0.2, sum(bias_row.head) / 2)
drawing.label("met2", "amp_out", middle, upper - 0.2)
drawing.label("met3", "gate", sum(gate_trunk) / 2, sum(pull_up_tracks["gate"]) / 2)

# implants and tip implant merged where their gaps are under the spacing rule
for name, gap in (("nsdm", IMPLANT_SPACE), ("psdm", IMPLANT_SPACE), ("hvntm", TIP_IMPLANT_SPACE)):
    drawing.fill_gaps(name, gap)

drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/krest_buffer.gds")
