# Output divider layout

# Run as: $PYTHON_EXE layout/krest_divider.py build/gds/krest_divider.gds
import sys

import kit

# unit lengths in um, as in cells/krest_divider.spice
LENGTH = {"xr1": 414.0, "xr2": 414.0, "xr3": 414.0, "xr4": 414.0, "xr5": 414.0, "xr6": 414.0}
DUMMY_LENGTH = 414.0

# res_xhigh_po bar, um
WIDTH = 0.69
HEAD = 2.0               # contact slot at each end
SLOT = 0.19
POLY_END = 0.08          # poly and li beyond the slot
URPM_SIDE = 0.29
URPM_END = 0.2
PSDM_OVER = 0.11
NPC_OVER = 0.095
PITCH = 1.4

# wiring, um
STUB = 0.3               # met1 from a head to its track
TRACK = 0.3              # met2 along the row
TRACK_PITCH = 1.0
RING_GAP = 4.0           # row to the inner edge of the tap ring
SIDE = 38.7              # feedforward MIM, 3 pF

# Row, left to right, as (instance, net at the top head, net at the bottom head).
# Units read L U L L U L, so both legs share the row's centre as their centroid and
# a linear gradient along the row leaves the ratio alone. Each unit is one straight bar, so
# that extraction keeps one device per unit and the inner nets keep their names for
# the operating-point guesses of the whole-circuit benches. A dummy at each end,
# both heads on gnd, gives the outer units the same neighbours as the inner ones.
ROW = [
    ("dummy", "gnd", "gnd"),
    ("xr5", "l2", "l3"),
    ("xr1", "vout", "u1"),
    ("xr4", "l2", "l1"),
    ("xr3", "fb", "l1"),
    ("xr2", "fb", "u1"),
    ("xr6", "gnd", "l3"),
    ("dummy", "gnd", "gnd"),
]

# met2 tracks above or below the row, numbered outward from it; gnd heads go to the ring
TRACKS = {"l2": ("top", 1), "fb": ("top", 2), "vout": ("top", 3),
          "l3": ("bottom", 1), "u1": ("bottom", 2), "l1": ("bottom", 3)}

drawing = kit.Drawing("krest_divider")
rect, square, cuts, label = drawing.rect, drawing.square, drawing.cuts, drawing.label

# via stacks: pads below and above each cut
LANDINGS = {"via1": (0.32, 0.32), "via2": (0.37, 0.5), "via3": (0.4, 0.4)}


def stack(x, y, low, high):
    drawing.stack(x, y, low, high, LANDINGS)


def resistor(x, y, length):
    """One straight res_xhigh_po bar with a slot contact, li and met1 at each head; returns the head centres."""
    rect("poly", x, y - POLY_END, x + WIDTH, y + 2 * HEAD + length + POLY_END)
    rect("polyres", x, y + HEAD, x + WIDTH, y + HEAD + length)
    centre, heads = x + WIDTH / 2, []
    for bottom in (y, y + HEAD + length):
        rect("licon", centre - SLOT / 2, bottom, centre + SLOT / 2, bottom + HEAD)
        rect("li", x, bottom - POLY_END, x + WIDTH, bottom + HEAD + POLY_END)
        cuts("mcon", kit.CUT, kit.MCON_PITCH, centre - 0.35, bottom + 0.1, centre + 0.35, bottom + HEAD - 0.1)
        rect("met1", centre - 0.295, bottom + 0.05, centre + 0.295, bottom + HEAD - 0.05)
        heads.append((centre, bottom + HEAD / 2))
    return heads


def ring(x1, y1, x2, y2):
    """p-tap ring around the inner box, with met1 on its top and bottom sides."""
    tap = kit.TAP
    for box in ((x1 - tap, y1 - tap, x2 + tap, y1), (x1 - tap, y2, x2 + tap, y2 + tap),
                (x1 - tap, y1 - tap, x1, y2 + tap), (x2, y1 - tap, x2 + tap, y2 + tap)):
        rect("tap", *box)
        rect("psdm", box[0] - kit.IMPLANT, box[1] - kit.IMPLANT, box[2] + kit.IMPLANT, box[3] + kit.IMPLANT)
        rect("li", box[0] + 0.06, box[1] + 0.06, box[2] - 0.06, box[3] - 0.06)
        cuts("licon", kit.CUT, kit.CUT_PITCH, box[0] + 0.06, box[1] + 0.06, box[2] - 0.06, box[3] - 0.06)
    for y in (y1 - tap / 2, y2 + tap / 2):
        rect("met1", x1 - tap, y - 0.15, x2 + tap, y + 0.15)
        cuts("mcon", kit.CUT, 2 * kit.MCON_PITCH, x1 - tap + 0.1, y - 0.085, x2 + tap - 0.1, y + 0.085)


# ---------------------------------------------------------------- resistor row
ROW_X, ROW_Y = 1.5, RING_GAP
ROW_TOP = ROW_Y + 2 * HEAD + max(list(LENGTH.values()) + [DUMMY_LENGTH])
heads = []
for index, (name, _, _) in enumerate(ROW):
    bottom_head, top_head = resistor(ROW_X + index * PITCH, ROW_Y, DUMMY_LENGTH if name == "dummy" else LENGTH[name])
    heads.append({"top": top_head, "bottom": bottom_head})

# one urpm, psdm and npc over the whole row
ROW_X2 = ROW_X + (len(ROW) - 1) * PITCH + WIDTH
rect("urpm", ROW_X - URPM_SIDE, ROW_Y - POLY_END - URPM_END, ROW_X2 + URPM_SIDE, ROW_TOP + POLY_END + URPM_END)
rect("psdm", ROW_X - PSDM_OVER, ROW_Y - POLY_END - PSDM_OVER, ROW_X2 + PSDM_OVER, ROW_TOP + POLY_END + PSDM_OVER)
rect("npc", ROW_X - NPC_OVER, ROW_Y - POLY_END - NPC_OVER, ROW_X2 + NPC_OVER, ROW_TOP + POLY_END + NPC_OVER)

# ---------------------------------------------------------------- substrate ring on gnd
RING_X2, RING_Y2 = ROW_X2 + ROW_X, ROW_TOP + RING_GAP
ring(0, 0, RING_X2, RING_Y2)
label("met1", "gnd", RING_X2 / 2, -kit.TAP / 2)


def track_y(net):
    side, number = TRACKS[net]
    return ROW_TOP + number * TRACK_PITCH if side == "top" else ROW_Y - number * TRACK_PITCH


# ---------------------------------------------------------------- stubs from the heads
ends = {}
for (name, top_net, bottom_net), head in zip(ROW, heads):
    for side, net in (("top", top_net), ("bottom", bottom_net)):
        x, y = head[side]
        if net == "gnd":
            end = RING_Y2 + kit.TAP / 2 if side == "top" else -kit.TAP / 2
        elif TRACKS[net][0] != side:
            raise SystemExit(f"krest_divider: {name} meets {net} at its {side} head, whose track is on the other side")
        else:
            end = track_y(net)
            stack(x, end, "met1", "met2")
            ends.setdefault(net, []).append(x)
        rect("met1", x - STUB / 2, min(y, end), x + STUB / 2, max(y, end))

# ---------------------------------------------------------------- tracks
for net in TRACKS:
    y = track_y(net)
    rect("met2", min(ends[net]) - 0.16, y - TRACK / 2, max(ends[net]) + 0.16, y + TRACK / 2)
    if net not in ("vout", "fb"):
        label("met2", net, min(ends[net]), y)

# ---------------------------------------------------------------- feedforward capacitor
# cap_mim_m3_1 right of the ring, level with the top tracks
MIM_X = RING_X2 + kit.TAP + 4.0
MIM_Y2 = track_y("vout") + 1.0
MIM_Y = MIM_Y2 - SIDE
rect("capm", MIM_X, MIM_Y, MIM_X + SIDE, MIM_Y2)
rect("met3", MIM_X - 0.2, MIM_Y - 0.2, MIM_X + SIDE + 0.2, MIM_Y2 + 0.2)
cuts("via3", kit.VIA3, kit.VIA3_PITCH, MIM_X + 0.4, MIM_Y + 0.4, MIM_X + SIDE - 0.4, MIM_Y2 - 0.4)
rect("met4", MIM_X + 0.195, MIM_Y + 0.195, MIM_X + SIDE - 0.195, MIM_Y2 - 0.195)

# fb to the bottom plate in met3
fb_y, FB_X = track_y("fb"), MIM_X - 1.5
rect("met2", max(ends["fb"]), fb_y - TRACK / 2, FB_X + 0.2, fb_y + TRACK / 2)
stack(FB_X, fb_y, "met2", "met3")
rect("met3", FB_X - 0.25, fb_y - 0.25, MIM_X, fb_y + 0.25)

# vout up to met4 and the top plate. The stack keeps 1.2 um from the bottom plate,
# because other met3 may come no nearer to it.
vout_y, VOUT_X = track_y("vout"), MIM_X - 3.0
rect("met2", max(ends["vout"]), vout_y - TRACK / 2, VOUT_X + 0.2, vout_y + TRACK / 2)
stack(VOUT_X, vout_y, "met2", "met4")
rect("met4", VOUT_X - 0.3, vout_y - 0.3, MIM_X + 0.5, vout_y + 0.3)

# ---------------------------------------------------------------- ports
# vout and fb at the left edge, over the ring
for net in ("vout", "fb"):
    y = track_y(net)
    rect("met2", -kit.TAP - 0.5, y - TRACK / 2, min(ends[net]), y + TRACK / 2)
    label("met2", net, -kit.TAP - 0.3, y)

drawing.write(sys.argv[1])
