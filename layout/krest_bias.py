# Beta-multiplier bias layout

import sys

import kit
from kit import CUT, CUT_PITCH, IMPLANT, TAP, TIP_IMPLANT, WELL_OVER_TAP

# rules in um
SD = 0.29          # source and drain length beyond the gate
WIRE = 0.23        # li, met1 and met2 wires
# metal squares below and above each cut
LANDINGS = {"mcon": (0.33, 0.29), "via1": (0.32, 0.32), "via2": (0.37, 0.5), "via3": (0.5, 0.4)}

drawing = kit.Drawing("krest_bias")


def units(value):
    """A length in database units."""
    return round(value / drawing.layout.dbu)


def wire(layer, *points, width=WIRE):
    drawing.wire(layer, width, *points)


def stack(x, y, low, high):
    drawing.stack(x, y, low, high, LANDINGS)


def mos(x, y, width, length, kind):
    """A strip transistor: gate from y to y + length, pads below and above; returns the pad centres."""
    drawing.rect("diff", x, y - SD, x + width, y + length + SD)
    count = max(1, int((width - 0.12 + CUT) / CUT_PITCH + 1e-6))
    span = count * CUT_PITCH - CUT
    first = x + (width - span) / 2
    pads = {}
    for side, centre in (("bottom", y - 0.145), ("top", y + length + 0.145)):
        for index in range(count):
            drawing.square("licon", first + index * CUT_PITCH + CUT / 2, centre, CUT)
        drawing.rect("li", first - 0.08, centre - 0.085, first + span + 0.08, centre + 0.085)
        pads[side] = (round(x + width / 2, 3), centre)
    return pads


def ring(x1, y1, x2, y2, kind):
    """Tap ring around the inner box, with li on its centreline."""
    implant = "psdm" if kind == "p" else "nsdm"
    # four sides on each layer, from the inner box grown by inside, outwards by width
    for layer, inside, width in (("tap", 0.0, TAP), ("li", 0.06, TAP - 0.12),
                                 (implant, -IMPLANT, TAP + 2 * IMPLANT)):
        left, bottom, right, top = x1 - inside, y1 - inside, x2 + inside, y2 + inside
        drawing.rect(layer, left - width, bottom - width, right + width, bottom)
        drawing.rect(layer, left - width, top, right + width, top + width)
        drawing.rect(layer, left - width, bottom, left, top)
        drawing.rect(layer, right, bottom, right + width, top)
    if kind == "n":
        drawing.rect("nwell", x1 - TAP - WELL_OVER_TAP, y1 - TAP - WELL_OVER_TAP, x2 + TAP + WELL_OVER_TAP,
                     y2 + TAP + WELL_OVER_TAP)
    middle = TAP / 2
    for y in (y1 - middle, y2 + middle):
        position = x1 - TAP + 0.14
        while position + CUT <= x2 + TAP - 0.14 + 1e-6:
            drawing.square("licon", position + CUT / 2, y, CUT)
            position += CUT_PITCH
    for x in (x1 - middle, x2 + middle):
        position = y1 + 0.2
        while position + CUT <= y2 - 0.2 + 1e-6:
            drawing.square("licon", x, position + CUT / 2, CUT)
            position += CUT_PITCH


def ring_metal(x1, x2, y):
    """met1 along one horizontal side of a ring, for the supply ports."""
    position = x1 - TAP + 0.14
    while position + CUT <= x2 + TAP - 0.14 + 1e-6:
        drawing.square("mcon", position + CUT / 2, y, CUT)
        position += 2 * CUT_PITCH
    drawing.rect("met1", x1 - TAP, y - 0.115, x2 + TAP, y + 0.115)


def row(x, y, width, length, count, kind, tab_side):
    """Matched row: count devices on one gate bar between two dummies, with the bar's contact on a
    tab at the left end, above the row (tab_side 1) or below it (-1). Returns the pads of every
    device, dummies included, their left edges and the tab's contact centre."""
    gap, end_gap = 0.8, 1.6
    positions = [x] + [x + width + end_gap + index * (width + gap) for index in range(count)]
    positions.append(positions[-1] + width + end_gap)
    pads = [mos(px, y, width, length, kind) for px in positions]
    first, last = positions[1], positions[-2] + width
    drawing.rect("poly", first - 1.0, y, last + 1.0, y + length)
    # dummies: own gate, outward contact
    for px, outward in ((positions[0], -1), (positions[-1], 1)):
        inner_edge = px + width + 0.3 if outward < 0 else px - 0.3
        outer_edge = px - 1.05 if outward < 0 else px + width + 1.05
        drawing.rect("poly", inner_edge, y, outer_edge, y + length)
        drawing.poly_contact(px - 0.775 if outward < 0 else px + width + 0.775, y + length / 2)
    # tab from the bar to a contact outside the row
    tab_x1, tab_x2 = first - 1.0, first - 0.45
    if tab_side > 0:
        drawing.rect("poly", tab_x1, y + length, tab_x2, y + length + SD + 0.4)
        contact = (round((tab_x1 + tab_x2) / 2, 3), y + length + SD + 0.61)
    else:
        drawing.rect("poly", tab_x1, y - SD - 0.4, tab_x2, y)
        contact = (round((tab_x1 + tab_x2) / 2, 3), y - SD - 0.61)
    drawing.poly_contact(*contact)
    return pads, positions, contact


def dummy_tie(pads, px, width, length, y, to):
    """Source, drain and gate of one dummy to the ring side at x = to."""
    left = to < px
    gate_x = px - 0.775 if left else px + width + 0.775
    for _, centre in pads.values():
        drawing.rect("li", to, centre - 0.085, px + width / 2, centre + 0.085)
    drawing.rect("li", to, y + length / 2 - 0.085, gate_x, y + length / 2 + 0.085)


def resistor(x, y, length):
    """One straight res_xhigh_po segment, 0.69 wide, heads with 0.19 x 2.0 contacts."""
    drawing.rect("poly", x, y - 0.08, x + 0.69, y + 2 * 2.0 + length + 0.08)
    drawing.rect("polyres", x, y + 2.0, x + 0.69, y + 2.0 + length)
    heads = []
    for bottom in (y, y + 2.0 + length):
        drawing.rect("licon", x + 0.25, bottom, x + 0.44, bottom + 2.0)
        drawing.rect("li", x, bottom - 0.08, x + 0.69, bottom + 2.08)
        heads.append((x + 0.345, bottom + 1.0))
    return heads


def head_metal(x, y):
    """mcon and met1 on a resistor head."""
    for row_index in range(5):
        cy = y - 0.765 + row_index * 0.38
        for cx in (x - 0.18, x + 0.18):
            drawing.square("mcon", cx, cy, CUT)
    drawing.rect("met1", x - 0.295, y - 0.95, x + 0.295, y + 0.95)


def mim(x, y, side):
    """cap_mim_m3_1: met3 bottom plate, capm, via3 array and met4 top plate."""
    drawing.rect("capm", x, y, x + side, y + side)
    drawing.rect("met3", x - 0.2, y - 0.2, x + side + 0.2, y + side + 0.2)
    position = x + 0.4
    while position + 0.2 <= x + side - 0.4 + 1e-6:
        other = y + 0.4
        while other + 0.2 <= y + side - 0.4 + 1e-6:
            drawing.rect("via3", position, other, position + 0.2, other + 0.2)
            other += 0.4
        position += 0.4
    drawing.rect("met4", x + 0.195, y + 0.195, x + side - 0.195, y + side - 0.195)


# ---------------------------------------------------------------- NMOS ring
NX, NY = 42.1, 35.0
ring(0, 0, NX, NY, "p")
ring_metal(0, NX, -TAP / 2)
drawing.label("met1", "gnd", 1.0, -TAP / 2)

# core row, dummy ns m2a m2b m1 m2c m2d dummy, with m2 centred on m1
CORE_Y, CORE_L, CORE_W = 2.0, 8.0, 4.0
core, core_x, ngate_tab = row(1.45, CORE_Y, CORE_W, CORE_L, 6, "n", 1)
dummy_tie(core[0], core_x[0], CORE_W, CORE_L, CORE_Y, -0.1)
dummy_tie(core[-1], core_x[-1], CORE_W, CORE_L, CORE_Y, NX + 0.1)
ns, m2a, m2b, m1, m2c, m2d = core[1:7]

# core row, sources: degen bus in met1 below the row, ground to the ring
DEGEN_Y = 0.9
for pads in (ns, m1):
    wire("li", pads["bottom"], (pads["bottom"][0], -0.1))
for pads in (m2a, m2b, m2c, m2d):
    wire("li", pads["bottom"], (pads["bottom"][0], DEGEN_Y))
    stack(pads["bottom"][0], DEGEN_Y, "li", "met1")

# core row, drains: pgate and ngate buses in met1 above the row
PGATE_Y, NGATE_Y = 10.9, 11.55
for pads in (m2a, m2b, m2c, m2d):
    wire("li", pads["top"], (pads["top"][0], PGATE_Y))
    stack(pads["top"][0], PGATE_Y, "li", "met1")
wire("li", m1["top"], (m1["top"][0], NGATE_Y))
stack(m1["top"][0], NGATE_Y, "li", "met1")
wire("li", ngate_tab, (ngate_tab[0], NGATE_Y))
stack(ngate_tab[0], NGATE_Y, "li", "met1")

# second row, nc cr cb1 to cb6 xss xsd
AUX_Y = 14.0
nc = mos(8.25, AUX_Y, 1.6, 2.0, "n")
cr = mos(10.75, AUX_Y, 1.6, 2.0, "n")
triode_x = [13.25 + 1.32 * index for index in range(6)]
cb = [mos(px, AUX_Y, 0.42, 20.0 if index < 5 else 16.0, "n") for index, px in enumerate(triode_x)]
xss = mos(21.17, AUX_Y, 0.42, 1.0, "n")
xsd = mos(23.0, AUX_Y, 0.42, 4.0, "n")

# vcasn gate: short bar over nc and cr, tall bar over the stack
drawing.rect("poly", 7.2, AUX_Y, triode_x[0] - 0.3, AUX_Y + 2.0)
drawing.rect("poly", triode_x[0] - 0.3, AUX_Y, triode_x[4] + 0.42 + 0.3, AUX_Y + 20.0)
drawing.rect("poly", triode_x[0] - 0.3, AUX_Y, triode_x[5] + 0.42 + 0.3, AUX_Y + 16.0)
vcasn_gate = (7.5, AUX_Y + 1.0)
drawing.poly_contact(*vcasn_gate)
# start-up gates
drawing.rect("poly", 20.87, AUX_Y, 22.3, AUX_Y + 1.0)
kick_gate = (22.085, AUX_Y + 0.5)
drawing.poly_contact(*kick_gate)
drawing.rect("poly", 22.7, AUX_Y, 24.2, AUX_Y + 4.0)
detector_gate = (23.905, AUX_Y + 2.0)
drawing.poly_contact(*detector_gate)

# sink_tail: ns drain up to nc source
wire("li", ns["top"], (ns["top"][0], nc["bottom"][1]))
# vcasn: gate contact and cr drain on met1
VCASN_Y = 13.3
wire("li", vcasn_gate, (vcasn_gate[0], VCASN_Y))
stack(vcasn_gate[0], VCASN_Y, "li", "met1")
wire("li", cr["bottom"], (cr["bottom"][0], VCASN_Y))
stack(cr["bottom"][0], VCASN_Y, "li", "met1")
wire("met1", (vcasn_gate[0], VCASN_Y), (cr["bottom"][0], VCASN_Y), width=0.3)
# fold_replica: cr source to cb1 drain
wire("li", cr["top"], (cr["top"][0], cb[0]["top"][1]), cb[0]["top"])
# triode stack in series, alternately joined below and above
for index in range(5):
    side = "bottom" if index % 2 == 0 else "top"
    wire("li", cb[index][side], cb[index + 1][side], width=0.17)
wire("li", cb[5]["top"], (cb[5]["top"][0], NY + 0.1))
# xss: source ngate, drain pgate, gate kick
wire("li", xss["bottom"], (xss["bottom"][0], NGATE_Y))
stack(xss["bottom"][0], NGATE_Y, "li", "met1")
XSS_DRAIN_Y = 15.8
wire("li", xss["top"], (xss["top"][0], XSS_DRAIN_Y))
stack(xss["top"][0], XSS_DRAIN_Y, "li", "met2")
wire("met2", (xss["top"][0], XSS_DRAIN_Y), (xss["top"][0], PGATE_Y), width=0.3)
stack(xss["top"][0], PGATE_Y, "met1", "met2")
# xsd: gate ngate, source to the ring, drain kick
wire("li", detector_gate, (detector_gate[0], NGATE_Y))
stack(detector_gate[0], NGATE_Y, "li", "met1")
wire("li", (m1["top"][0], NGATE_Y), (detector_gate[0], NGATE_Y), width=0.33)
drawing.rect("li", xsd["top"][0], xsd["top"][1] - 0.085, NX + 0.1, xsd["top"][1] + 0.085)
# substrate tap beside the start-up devices, which lie over 15 um from the ring
drawing.rect("tap", 25.0, 16.4, 25.41, 18.4)
drawing.rect("psdm", 24.875, 16.275, 25.535, 18.525)
for index in range(5):
    drawing.square("licon", 25.205, 16.62 + index * 0.38, CUT)
drawing.rect("li", 25.12, 16.455, 25.29, 18.23)
KICK_X, KICK_Y = 22.6, 13.415
wire("li", kick_gate, (kick_gate[0], KICK_Y), (xsd["bottom"][0], KICK_Y), xsd["bottom"])
stack(KICK_X, KICK_Y, "li", "met2")

# buses along the core row
wire("met1", (m2a["top"][0], PGATE_Y), (m2d["top"][0], PGATE_Y), width=0.3)
wire("met1", (ngate_tab[0], NGATE_Y), (detector_gate[0], NGATE_Y), width=0.3)
wire("met1", (m2a["bottom"][0], DEGEN_Y), (m2d["bottom"][0], DEGEN_Y), width=0.3)
drawing.label("met1", "degen", m2d["bottom"][0], DEGEN_Y)

# amp_sink: nc drain to the left edge
AMP_SINK_Y = 16.8
wire("li", nc["top"], (nc["top"][0], AMP_SINK_Y))
stack(nc["top"][0], AMP_SINK_Y, "li", "met1")
wire("met1", (nc["top"][0], AMP_SINK_Y), (-1.2, AMP_SINK_Y), width=0.3)
drawing.label("met1", "amp_sink", -1.0, AMP_SINK_Y)

# ---------------------------------------------------------------- PMOS ring
PX, PY0, PY1 = 18.1, 37.79, 64.6
ring(0, PY0, PX, PY1, "n")
ring_metal(0, PX, PY1 + TAP / 2)
drawing.label("met1", "vin", 1.0, PY1 + TAP / 2)

# mirror row, dummy pb1 pa m3 m4 pc pb2 dummy
ROW_Y, ROW_L, ROW_W = 40.79, 20.0, 1.0
mirror, mirror_x, pgate_tab = row(1.45, ROW_Y, ROW_W, ROW_L, 6, "p", -1)
dummy_tie(mirror[0], mirror_x[0], ROW_W, ROW_L, ROW_Y, -0.1)
pb1, pa, m3, m4, pc, pb2 = mirror[1:7]

# leaker xsl above the row, whose source pad collects the row's sources
LEAKER_Y = 62.9
xsl = mos(2.5, LEAKER_Y, 10.0, 0.5, "p")
drawing.rect("poly", 1.5, LEAKER_Y, 12.8, LEAKER_Y + 0.5)
leaker_gate = (1.85, LEAKER_Y + 0.25)
drawing.poly_contact(*leaker_gate)
drawing.rect("li", -0.1, xsl["bottom"][1] - 0.085, leaker_gate[0] + 0.165, leaker_gate[1] + 0.165)
drawing.rect("li", -0.1, xsl["bottom"][1] - 0.085, xsl["bottom"][0], xsl["bottom"][1] + 0.085)
for pads in (pb1, pa, m3, m4, pc):
    wire("li", pads["top"], (pads["top"][0], xsl["bottom"][1]))
# the right dummy rises to the ring along its gate contact
tie_x = mirror_x[-1] + ROW_W + 0.775
for centre in (mirror[-1]["bottom"][1], mirror[-1]["top"][1]):
    drawing.rect("li", mirror[-1]["top"][0], centre - 0.085, tie_x, centre + 0.085)
wire("li", (tie_x, mirror[-1]["bottom"][1]), (tie_x, PY1 + 0.1))

# buffer_half below the row, pgate from the tab to the diode m4
HALF_Y, PGATE_ROW_Y, DROP_Y = 39.7, 39.1, 38.5
for pads in (pb1, pb2):
    wire("li", pads["bottom"], (pads["bottom"][0], HALF_Y))
    stack(pads["bottom"][0], HALF_Y, "li", "met1")
wire("met1", (pb1["bottom"][0], HALF_Y), (pb2["bottom"][0], HALF_Y), width=0.3)
wire("li", pgate_tab, (pgate_tab[0], PGATE_ROW_Y))
stack(pgate_tab[0], PGATE_ROW_Y, "li", "met1")
wire("li", m4["bottom"], (m4["bottom"][0], DROP_Y))
stack(m4["bottom"][0], PGATE_ROW_Y, "li", "met1")
wire("met1", (pgate_tab[0], PGATE_ROW_Y), (m4["bottom"][0], PGATE_ROW_Y), width=0.3)

# drains down to the NMOS ring on met2
for pads in (pa, m3, m4, pc):
    wire("li", pads["bottom"], (pads["bottom"][0], DROP_Y))
    stack(pads["bottom"][0], DROP_Y, "li", "met2")
wire("met2", (m3["bottom"][0], DROP_Y), (m3["bottom"][0], NGATE_Y), width=0.3)
stack(m3["bottom"][0], NGATE_Y, "met1", "met2")
wire("met2", (m4["bottom"][0], DROP_Y), (m4["bottom"][0], PGATE_Y), width=0.3)
stack(m4["bottom"][0], PGATE_Y, "met1", "met2")
wire("met1", (m4["bottom"][0], PGATE_Y), (m2a["top"][0], PGATE_Y), width=0.3)
wire("met2", (pc["bottom"][0], DROP_Y), (pc["bottom"][0], VCASN_Y), width=0.3)
stack(pc["bottom"][0], VCASN_Y, "met1", "met2")
wire("met1", (pc["bottom"][0], VCASN_Y), (cr["bottom"][0], VCASN_Y), width=0.3)

# amp_source and vcasn ports on the left edge, between the rings
AMP_SOURCE_Y, VCASN_PORT_Y = 36.3, 36.8
wire("met2", (pa["bottom"][0], DROP_Y), (pa["bottom"][0], AMP_SOURCE_Y), width=0.3)
stack(pa["bottom"][0], AMP_SOURCE_Y, "met1", "met2")
wire("met1", (pa["bottom"][0], AMP_SOURCE_Y), (-1.2, AMP_SOURCE_Y), width=0.3)
drawing.label("met1", "amp_source", -1.0, AMP_SOURCE_Y)
stack(pc["bottom"][0], VCASN_PORT_Y, "met1", "met2")
wire("met1", (pc["bottom"][0], VCASN_PORT_Y), (-1.2, VCASN_PORT_Y), width=0.3)
drawing.label("met1", "vcasn", -1.0, VCASN_PORT_Y)

# buffer_source: pb2 drain above the row to the left edge
BUFFER_Y = 61.6
wire("li", pb2["top"], (pb2["top"][0], BUFFER_Y))
stack(pb2["top"][0], BUFFER_Y, "li", "met1")
wire("met1", (pb2["top"][0], BUFFER_Y), (-1.2, BUFFER_Y), width=0.3)
drawing.label("met1", "buffer_source", -1.0, BUFFER_Y)

# kick from the leaker's drain, down beside the ring to the start-up devices
LEAKER_DRAIN_X, KICK_TOP_Y, KICK_CHANNEL_X, KICK_JOG_Y = 12.2, 64.1, 19.7, 32.0
wire("li", (LEAKER_DRAIN_X, xsl["top"][1]), (LEAKER_DRAIN_X, KICK_TOP_Y))
stack(LEAKER_DRAIN_X, KICK_TOP_Y, "li", "met2")
wire("met2", (LEAKER_DRAIN_X, KICK_TOP_Y), (KICK_CHANNEL_X, KICK_TOP_Y), (KICK_CHANNEL_X, KICK_JOG_Y),
     (KICK_X, KICK_JOG_Y), (KICK_X, KICK_Y), width=0.3)

# ---------------------------------------------------------------- kick capacitor
# free corner of the NMOS ring, top plate vin on met4
MIM_X, MIM_Y = 24.5, 26.0
mim(MIM_X, MIM_Y, 5.0)
stack(KICK_X, MIM_Y + 2.5, "met2", "met3")
drawing.rect("met3", KICK_X - 0.25, MIM_Y + 2.25, MIM_X - 0.2, MIM_Y + 2.75)
VIN_CHANNEL_X = 18.0
drawing.rect("met4", VIN_CHANNEL_X - 0.3, MIM_Y + 2.2, MIM_X + 0.5, MIM_Y + 2.8)
drawing.rect("met4", VIN_CHANNEL_X - 0.3, MIM_Y + 2.2, VIN_CHANNEL_X + 0.3, PY1 + TAP / 2 + 0.2)
stack(VIN_CHANNEL_X, PY1 + TAP / 2, "met1", "met4")

# ---------------------------------------------------------------- resistor
# 1.2 MOhm as sixteen 25.875 um segments joined alternately above and below.
# The first segment, at the right, meets degen and the last meets ground.
SEGMENTS, SEGMENT_L, RES_X, RES_Y, RES_PITCH = 16, 25.875, 41.3, 36.2, 1.4
heads = [resistor(RES_X - index * RES_PITCH, RES_Y, SEGMENT_L) for index in range(SEGMENTS)]
for index in range(SEGMENTS - 1):
    end = 1 if index % 2 == 0 else 0
    (x1, y), (x2, _) = heads[index][end], heads[index + 1][end]
    drawing.rect("li", x2, y - 1.08, x1, y + 1.08)
bank = (RES_X - (SEGMENTS - 1) * RES_PITCH, RES_Y - 0.08, RES_X + 0.69, RES_Y + 4.0 + SEGMENT_L + 0.08)
for layer, beyond_x, beyond_y in (("urpm", 0.29, 0.2), ("psdm", 0.11, 0.11), ("npc", 0.095, 0.095)):
    drawing.rect(layer, bank[0] - beyond_x, bank[1] - beyond_y, bank[2] + beyond_x, bank[3] + beyond_y)
# degen rises on met2 from the core row's bus
degen_x, degen_y = heads[0][0]
head_metal(degen_x, degen_y)
stack(degen_x, degen_y, "met1", "met2")
stack(degen_x, DEGEN_Y, "met1", "met2")
wire("met1", (m2d["bottom"][0], DEGEN_Y), (degen_x, DEGEN_Y), width=0.3)
wire("met2", (degen_x, DEGEN_Y), (degen_x, degen_y), width=0.3)
# ground end straight down to the ring
gnd_x, gnd_y = heads[-1][0]
wire("li", (gnd_x, gnd_y - 1.0), (gnd_x, NY + 0.1))

# ---------------------------------------------------------------- implants and markers
# n devices lie outside the well, p devices inside it
well = drawing.region("nwell")
ndiff, pdiff = drawing.region("diff") - well, drawing.region("diff") & well
for layer, diff, beyond, gap in (("nsdm", ndiff, IMPLANT, 0.4), ("psdm", pdiff, IMPLANT, 0.4),
                                 ("hvntm", ndiff, TIP_IMPLANT, 0.8)):
    grown = diff.sized(units(beyond)).sized(units(gap / 2)).sized(-units(gap / 2))
    drawing.replace(layer, drawing.region(layer) + grown)
drawing.replace("npc", drawing.region("npc").merged().sized(units(0.15)).sized(-units(0.15)))
# thick oxide over both rings, not over the resistor
well_box = well.bbox().to_dtype(drawing.layout.dbu)
for x1, y1, x2, y2 in ((-TAP, -TAP, NX + TAP, NY + TAP),
                       (well_box.left, well_box.bottom, well_box.right, well_box.top)):
    drawing.rect("hvi", x1 - 0.6, y1 - 0.6, x2 + 0.6, y2 + 0.6)
drawing.replace("hvi", drawing.region("hvi").merged().sized(units(0.4)).sized(-units(0.4)))

# ---------------------------------------------------------------- write
# every layer as merged polygons
for layer in kit.LAYERS:
    if not layer.endswith("_label"):
        drawing.replace(layer, drawing.region(layer).merged())
drawing.write(sys.argv[1])
