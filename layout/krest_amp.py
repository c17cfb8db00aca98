# Error amplifier layout

# Run as: $PYTHON_EXE layout/krest_amp.py build/gds/krest_amp.gds
import statistics
import sys

import klayout.db as db

import kit
from kit import (CUT, CUT_PITCH, HV_MARKER, IMPLANT, IMPLANT_SPACE, MCON_PITCH, NPC_SPACE, TAP, TIP_IMPLANT,
                 TIP_IMPLANT_SPACE, VIA3, VIA3_PITCH, WELL_OVER_TAP, WELL_SPACE, snap)

# rules used, um
SD = 0.29                # source and drain beyond the gate
GAP = 0.8                # between devices on one gate bar
GROUP_GAP = 1.6          # between gate bars, room for the next bar's contact tab
TAB_REACH = 0.9          # gate edge to the tab's contact centre
TAP_TO_WELL = 0.8        # p-tap to a foreign n-well
TAP_CLEAR = 0.5          # tap to poly
TRACK_PITCH = 0.5        # met1 tracks, 0.32 wide
TRUNK_PITCH = 0.7        # met2 trunks, 0.32 wide
ROW_CLEAR = 1.4          # gate edge to the nearest track centre
BAR_CLEAR = 0.76         # tap bar to the nearest track centre
# metal squares below and above each cut
LANDINGS = {"via1": (0.32, 0.32), "via2": (0.37, 0.4), "via3": (0.5, 0.4)}

drawing = kit.Drawing("krest_amp")


def mcon(x, y):
    """An mcon on li, for a met1 track that covers it."""
    drawing.square("li", x, y, 0.33)
    drawing.square("mcon", x, y, CUT)


def device(x, y, width, length, kind):
    """A strip transistor, gate from y to y + length, contacted pads below and above."""
    drawing.rect("diff", x, y - SD, x + width, y + length + SD)
    drawing.rect("nsdm" if kind == "n" else "psdm", x - IMPLANT, y - SD - IMPLANT, x + width + IMPLANT,
                 y + length + SD + IMPLANT)
    if kind == "n":
        drawing.rect("hvntm", x - TIP_IMPLANT, y - SD - TIP_IMPLANT, x + width + TIP_IMPLANT,
                     y + length + SD + TIP_IMPLANT)
    for centre in (y - 0.145, y + length + 0.145):
        drawing.cuts("licon", CUT, CUT_PITCH, x + 0.14, centre - 0.085, x + width - 0.14, centre + 0.085)
        drawing.rect("li", x + 0.06, centre - 0.085, x + width - 0.06, centre + 0.085)


def row(x, y, length, kind, tab, devices):
    """Devices (width, gate, bottom, top) left to right. A run of one gate net shares a poly bar
    whose contact sits on a tab before its first device, below the row (tab -1) or above it (1).
    Returns the right end and the pins (net, x, y, side, gate)."""
    pins, position, number = [], x, 0
    while number < len(devices):
        gate, first = devices[number][1], position
        while number < len(devices) and devices[number][1] == gate:
            width, _, bottom, top_net = devices[number]
            device(position, y, width, length, kind)
            pins.append((bottom, position + width / 2, y - 0.145, -1, False))
            pins.append((top_net, position + width / 2, y + length + 0.145, 1, False))
            position += width + GAP
            number += 1
        last = position - GAP
        drawing.rect("poly", first - 1.0, y, last + 0.3, y + length)
        edge = y if tab < 0 else y + length
        contact = (first - 0.725, edge + tab * TAB_REACH)
        drawing.rect("poly", first - 1.0, edge, first - 0.45, edge + tab * (SD + 0.4))
        drawing.poly_contact(*contact)
        pins.append((gate, contact[0], contact[1], tab, True))
        position = last + GROUP_GAP
    return position - GROUP_GAP + 0.3, pins


class Band:
    """Rows side by side on one base line, in frames of tap (one a segment: net, rows), with a
    channel of met1 tracks below and above the rows and tap columns between rows."""

    def __init__(self, kind, segments, width=None):
        self.kind, self.segments, self.width = kind, segments, width
        self.length = max(length for _, rows in segments for length, _, _ in rows)
        self.place(0.0, dry=True)

    def place(self, base, dry=False):
        drawing.enabled = not dry
        self.base, self.pins, self.frames, x = base, [], [], 0.0
        for number, (net, rows) in enumerate(self.segments):
            if number:
                x += TAP + (WELL_SPACE + 2 * WELL_OVER_TAP if self.kind == "p" else 1.0) + TAP
            left, columns = x, []
            for row_number, (length, tab, devices) in enumerate(rows):
                if row_number:
                    columns.append(x + TAP_CLEAR)
                    x += TAP_CLEAR + TAP
                end, pins = row(x + TAP_CLEAR + 1.0, base, length, self.kind, tab, devices)
                self.pins += [(pin_net, px, py, side, gate, net, (number, row_number))
                              for pin_net, px, py, side, gate in pins]
                x = end
            right = x + TAP_CLEAR
            if self.width and len(self.segments) == 1:
                right = max(right, self.width)
            self.frames.append((net, left, right, columns))
            x = right
        drawing.enabled = True
        self.right = x

    def bridges(self):
        """Neighbouring pads of one net on one side of a row, joined in li; returns the clusters
        (net, x of each pad, side, y, frame net)."""
        clusters = []
        for side in (-1, 1):
            pads = sorted((place, px, py, net, segment) for net, px, py, s, gate, segment, place in self.pins
                          if s == side and not gate)
            for number, (place, px, py, net, segment) in enumerate(pads):
                if number and pads[number - 1][3] == net and pads[number - 1][0] == place:
                    drawing.rect("li", pads[number - 1][1], py - 0.085, px, py + 0.085)
                    clusters[-1][1].append(px)
                else:
                    clusters.append((net, [px], side, py, segment))
        return clusters


def frame(kind, x1, x2, y1, y2, columns, bars):
    """Tap frame around the inner box x1..x2, y1..y2: li on all of it, met1 on the bars named in
    bars ('bottom', 'top'), tap columns at the given x. An n-tap frame also draws its well."""
    implant = "psdm" if kind == "n" else "nsdm"
    pieces = [(x1 - TAP, y1 - TAP, x2 + TAP, y1, "bottom"), (x1 - TAP, y2, x2 + TAP, y2 + TAP, "top"),
              (x1 - TAP, y1 - TAP, x1, y2 + TAP, ""), (x2, y1 - TAP, x2 + TAP, y2 + TAP, "")]
    pieces += [(column, y1 - TAP, column + TAP, y2 + TAP, "") for column in columns]
    for px1, py1, px2, py2, name in pieces:
        drawing.rect("tap", px1, py1, px2, py2)
        drawing.rect(implant, px1 - IMPLANT, py1 - IMPLANT, px2 + IMPLANT, py2 + IMPLANT)
        drawing.rect("li", px1 + 0.06, py1 + 0.06, px2 - 0.06, py2 - 0.06)
        if name:
            drawing.cuts("licon", CUT, CUT_PITCH, px1 + 0.3, py1 + 0.06, px2 - 0.3, py2 - 0.06)
            if name in bars:
                drawing.rect("met1", px1, py1 - 0.03, px2, py2 + 0.03)
                drawing.cuts("mcon", CUT, MCON_PITCH, px1 + 0.3, py1 + 0.06, px2 - 0.3, py2 - 0.06)
        else:
            drawing.cuts("licon", CUT, CUT_PITCH, px1 + 0.06, py1 + 0.3, px2 - 0.06, py2 - 0.3)
    if kind == "p":
        drawing.rect("nwell", x1 - TAP - WELL_OVER_TAP, y1 - TAP - WELL_OVER_TAP, x2 + TAP + WELL_OVER_TAP,
                     y2 + TAP + WELL_OVER_TAP)


def mim(x, y, side):
    """cap_mim_m3_1: met3 bottom plate, capm, via3 array and met4 top plate."""
    drawing.rect("capm", x, y, x + side, y + side)
    drawing.rect("met3", x - 0.2, y - 0.2, x + side + 0.2, y + side + 0.2)
    drawing.cuts("via3", VIA3, VIA3_PITCH, x + 0.4, y + 0.4, x + side - 0.4, y + side - 0.4)
    drawing.rect("met4", x + 0.195, y + 0.195, x + side - 0.195, y + side - 0.195)


print("krest_amp: placing the bands")
N, P = "n", "p"
TAIL_DUMMY = (2.0, "tail", "tail", "tail")
PAIR_A, PAIR_B = (10.0, "fb", "tail", "fold_diode"), (10.0, "vref", "tail", "fold_out")
GND_DUMMY, VIN_DUMMY = (0.5, "gnd", "gnd", "gnd"), (2.0, "vin", "vin", "vin")
SINK_1, SINK_2 = (0.5, "amp_source", "gnd", "fold_diode"), (0.5, "amp_source", "gnd", "fold_out")
bands = [
    # input pair, cross-coupled halves of 10 um fingers, and the hold-off sense device in its own well
    # xin1 (A) and xin2 (B) in four fingers each, then xhp
    Band(P, [("tail", [(8.0, -1, [TAIL_DUMMY, PAIR_A, PAIR_B, PAIR_B, PAIR_A, TAIL_DUMMY])]),
             ("hold_source", [(8.0, -1, [(1.0, "vref", "hold_source", "hold_sense")])])]),
    Band(P, [("tail", [(8.0, -1, [TAIL_DUMMY, PAIR_B, PAIR_A, PAIR_A, PAIR_B, TAIL_DUMMY])])]),
    # the cascode gate filter xedge_filter, in a well of its own on vcasn between the pair and the sinks
    Band(P, [("vcasn", [(20.0, -1, [(0.5, "gnd", "vcasn", "edge_cascode_gate")])])]),
    # sinks interdigitated about their diode, with the boost and hold-off stacks on one gate bar
    # xbr1 to xbr4, xs1a xs2a xs1b xs2b xsd xs2c xs1c xs2d xs1d, xhn3 to xhn1, xdc, xdamp_floor;
    # xln1 to xln4; xdn1 xdn2
    Band(N, [("gnd", [
        (20.0, 1, [GND_DUMMY, (0.5, "amp_source", "br1", "boost_up"), (0.5, "amp_source", "br1", "br2"),
                   (0.5, "amp_source", "br3", "br2"), (0.5, "amp_source", "br3", "gnd"),
                   SINK_1, SINK_2, SINK_1, SINK_2, (0.5, "amp_source", "gnd", "amp_source"),
                   SINK_2, SINK_1, SINK_2, SINK_1,
                   (0.5, "amp_source", "gnd", "hn2"), (0.5, "amp_source", "hn1", "hn2"),
                   (0.5, "amp_source", "hn1", "hold_sense"), (0.5, "amp_source", "damp_clamp", "damp_tail"),
                   (0.5, "amp_source", "gnd", "edge_fall_mirror"), (0.5, "amp_source", "gnd", "restore_detect"),
                   (0.5, "edge_replica", "gnd", "damp_clamp"), GND_DUMMY]),
        (20.0, 1, [GND_DUMMY, (0.5, "sense_line", "ln1", "limit_gate"), (0.5, "sense_line", "ln1", "ln2"),
                   (0.5, "sense_line", "ln3", "ln2"), (0.5, "sense_line", "ln3", "gnd"), GND_DUMMY]),
        (20.0, 1, [(1.0, "gnd", "gnd", "gnd"), (1.0, "copy_diode", "gnd", "copy_diode"),
                   (1.0, "copy_diode", "gnd", "boost_down"), (0.5, "copy_diode", "guard_sink_mid", "guard_sense"),
                   (0.5, "copy_diode", "guard_sink_mid", "gnd"), (1.0, "gnd", "gnd", "gnd")]),
        (1.5, 1, [(8.0, "edge_fall_mirror", "gnd", "edge_fall_mirror"), (2.0, "edge_fall_mirror", "gnd", "amp_out")])])]),
    # pull-down boost references, replicas, pull-down boost, cascodes as ABBA halves and the hold-off
    # switch, with the amp_out drains together at the right beside Cd
    # xdrr xdr; xr1 xr2; xhq, xdd xds; xc1 and xc2 in two fingers each; xho
    Band(N, [("gnd", [
        (1.0, -1, [(0.5, "down_reference", "down_reference", "gnd"), (5.0, "down_return", "down_return", "gnd")]),
        (9.0, -1, [(1.0, "gnd", "gnd", "gnd"), (2.0, "edge_cascode_gate", "fold_diode", "replica_diode"),
                   (2.0, "edge_cascode_gate", "fold_out", "replica_out"), (1.0, "gnd", "gnd", "gnd")]),
        (4.0, 1, [(0.5, "hold_sense", "gnd", "hold_gate"), (1.0, "boost_down", "down_reference", "boost_down"),
                  (10.0, "boost_down", "down_return", "amp_out")]),
        (4.0, -1, [(2.0, "gnd", "gnd", "gnd"), (4.0, "edge_cascode_gate", "fold_diode", "mirror"),
                   (4.0, "edge_cascode_gate", "fold_out", "amp_out"), (4.0, "edge_cascode_gate", "fold_out", "amp_out"),
                   (4.0, "edge_cascode_gate", "fold_diode", "mirror"), (2.0, "gnd", "gnd", "gnd")]),
        (1.0, 1, [(1.0, "hold_gate", "vin", "amp_out")])])]),
    # tail and hold-off bias, replica loads, mirror load as ABBA and the pull-up boost outputs
    # xhu1 to xhu4, xhs, xtd, xtail, xlp; xpr1 xdc1, xpr2 xdc2 xbc; xm1a xm2a xm2b xm1b; xbs, xls
    Band(P, [("vin", [
        (20.0, -1, [(0.5, "amp_sink", "hold_gate", "hu1"), (0.5, "amp_sink", "hu2", "hu1"),
                    (0.5, "amp_sink", "hu2", "hu3"), (0.5, "amp_sink", "vin", "hu3"),
                    (1.0, "amp_sink", "hold_source", "vin"), (2.0, "amp_sink", "amp_sink", "vin"),
                    (5.0, "amp_sink", "tail", "vin"), (2.0, "amp_sink", "limit_gate", "vin"),
                    (0.5, "amp_sink", "vin", "edge_bias_mid"), (0.5, "amp_sink", "edge_clamp_bias", "edge_bias_mid"),
                    (2.0, "amp_sink", "edge_rise_mirror", "vin")]),
        (20.0, -1, [VIN_DUMMY, (2.0, "replica_diode", "replica_diode", "vin"),
                    (2.0, "replica_diode", "copy_diode", "vin"), (2.0, "replica_out", "replica_out", "vin"),
                    (1.6, "replica_out", "boost_down", "vin"), (5.0, "replica_out", "boost_up", "vin"), VIN_DUMMY]),
        (20.0, -1, [VIN_DUMMY, (2.0, "mirror", "mirror", "mirror_mid"), (2.0, "mirror", "amp_out", "out_mid"),
                    (2.0, "mirror", "vin", "out_mid"), (2.0, "mirror", "vin", "mirror_mid"), VIN_DUMMY]),
        (1.0, -1, [(0.5, "boost_up", "amp_out", "up_limit"), (0.5, "limit_gate", "amp_out", "up_limit")])])]),
    # current-limit source in two fingers, damping follower load
    # xbl in two fingers; xdpd xdpo
    Band(P, [("vin", [
        (5.0, -1, [(12.0, "amp_sink", "up_limit", "vin"), (12.0, "amp_sink", "up_limit", "vin")]),
        (4.0, 1, [VIN_DUMMY, (2.0, "damp_diode", "vin", "damp_diode"), (2.0, "damp_diode", "vin", "damp"),
                  VIN_DUMMY])])]),
    # guard source in three fingers, guard switch and level detector
    # xguard_source; xguard_switch; xguard_detect
    Band(P, [("vin", [
        (2.5, -1, [(10.0, "amp_sink", "guard_limit", "vin")] * 3),
        (1.5, -1, [(2.0, "guard_sense", "guard_gate", "guard_limit")]),
        (0.55, -1, [(4.0, "amp_out", "guard_sense", "vin")])])]),
    # supply-edge detector capacitor, falling and rising mirrors, restoring drive's loads and push mirror
    # xedge_cap; xedge_fall_diode xedge_fall_copy; xedge_rise_diode xedge_rise_out; xrestore_diode xrestore_copy;
    # xrestore_mirror xrestore_push
    Band(P, [("vin", [
        (17.0, -1, [(5.0, "edge_detect", "vin", "vin")]),
        (3.0, -1, [(2.0, "edge_fall_diode", "vin", "edge_fall_diode"), (2.0, "edge_fall_diode", "vin", "edge_fall_mirror")]),
        (1.5, -1, [(2.0, "edge_rise_mirror", "vin", "edge_rise_mirror"), (2.0, "edge_rise_mirror", "vin", "amp_out")]),
        (6.0, -1, [(4.0, "restore_diode", "vin", "restore_diode"), (4.0, "restore_diode", "vin", "restore_detect")]),
        (3.0, -1, [(6.0, "restore_mirror", "vin", "restore_mirror"), (6.0, "restore_mirror", "vin", "damp")])])]),
    # sense drain holder, the cascode in a well on its source and the reference in a well on vout_sense
    # xhold_cascode in eight fingers; xhold_reference in two
    Band(P, [("sense_amp", [(1.2, 1, [(4.0, "sense_hold", "sense_amp", "sense_line")] * 8)]),
             ("vout_sense", [(1.2, 1, [(4.0, "sense_hold", "vout_sense", "sense_hold")] * 2)])]),
    # sense receiver with the holder's copy at its centre, follower tail and the damping pair as ABBA halves
    # xsense in its four fingers about xhold_copy; xdt; xda and xdb in two fingers each
    Band(N, [("gnd", [
        (2.0, 1, [(10.0, "sense_line", "gnd", "sense_line")] * 2 + [(10.0, "sense_line", "gnd", "sense_hold")]
         + [(10.0, "sense_line", "gnd", "sense_line")] * 2),
        (7.5, 1, [(6.5, "sense_line", "damp_clamp", "gnd")]),
        (2.0, -1, [(1.0, "gnd", "gnd", "gnd"), (4.0, "amp_sink", "damp_diode", "damp_tail"),
                   (4.0, "damp", "damp", "damp_tail"), (4.0, "damp", "damp", "damp_tail"),
                   (4.0, "amp_sink", "damp_diode", "damp_tail"), (1.0, "gnd", "gnd", "gnd")])])]),
    # guard diode and the guard in 15 fingers of 10 um over two bands, drains on vout
    # xguard_diode, xguard
    Band(N, [("gnd", [(0.7, 1, [(0.5, "guard_gate", "guard_gate", "gnd")] + [(10.0, "guard_gate", "gnd", "vout")] * 7)])]),
    Band(N, [("gnd", [(0.7, 1, [(10.0, "guard_gate", "gnd", "vout")] * 8)])]),
    # edge detector alone in its band, so that its node stays inside the band's ring of p-tap
    # xedge_replica_top xedge_clamp xedge_replica xedge_detect xedge_rise_copy
    Band(N, [("gnd", [(3.0, 1, [(8.0, "edge_clamp_bias", "edge_replica", "edge_clamp_bias"),
                                (2.0, "edge_clamp_bias", "edge_detect", "edge_fall_diode"),
                                (8.0, "edge_replica", "gnd", "edge_replica"), (2.0, "edge_detect", "gnd", "edge_detect"),
                                (2.0, "edge_detect", "gnd", "edge_rise_mirror")])])]),
    # restoring drive's pair and switch, tail and threshold, push and pull sinks
    # xrestore_pair_target xrestore_pair_damp xrestore_switch; xrestore_tail xrestore_threshold;
    # xrestore_push_sink xrestore_pull_sink
    Band(N, [("gnd", [
        (1.5, 1, [(2.0, "amp_sink", "restore_source", "restore_diode"), (2.0, "damp", "restore_source", "vin"),
                  (2.0, "restore_detect", "gnd", "restore_common")]),
        (3.75, 1, [(1.5, "sense_line", "gnd", "restore_source"), (1.2, "sense_line", "gnd", "restore_detect")]),
        (6.0, 1, [(2.4, "sense_line", "restore_common", "restore_mirror"),
                  (2.2, "sense_line", "restore_common", "amp_out")])])]),
    # cascode gate filter capacitor, three gates on gnd
    # xedge_filter_cap_a to _c
    Band(N, [("gnd", [(19.5, 1, [(17.5, "edge_cascode_gate", "gnd", "gnd")] * 3)])]),
]
WIDTH = max(band.right for band in bands[2:])
print("krest_amp: natural widths", [round(band.right, 1) for band in bands])
for band in bands[1:]:
    band.width = WIDTH if band is not bands[1] else bands[0].frames[0][2]

PORTS = {"vref": -1, "fb": -1, "amp_source": -1, "vcasn": -1, "amp_sink": 1, "sense_amp": 1, "vout_sense": 1, "amp_out": 0}
STRAPS = {"fold_out": ("cc", "top"), "amp_out": ("cd", "top"), "damp": ("cd", "bottom"), "vout": ("cc", "bottom")}
NEAR_ROW = ["amp_out", "fold_out", "fold_diode", "mirror"]

print("krest_amp: choosing tracks")
# clusters of pads joined in li, found without drawing
drawing.enabled = False
channels = {}        # (band, side): {net: number of clusters}
for number, band in enumerate(bands):
    for net, _, side, _, segment in band.bridges():
        if net != segment:
            channels.setdefault((number, side), {}).setdefault(net, 0)
            channels[(number, side)][net] += 1
    for net, _, _, side, gate, segment, _ in band.pins:
        if gate and net != segment:
            channels.setdefault((number, side), {}).setdefault(net, 0)
            channels[(number, side)][net] += 1
drawing.enabled = True
frame_regions = {}
for number, band in enumerate(bands):
    for net, *_ in band.frames:
        frame_regions.setdefault(net, set()).add(number)
seen = {}
for (number, side), nets in channels.items():
    for net in nets:
        seen.setdefault(net, set()).add((number, side))
trunk_nets = {net for net, where in seen.items()
              if len(where) > 1 or net in PORTS or net in STRAPS or net in frame_regions}
# a frame net in frames apart, such as gnd below and above the n-wells, is joined in metal
trunk_nets |= {net for net, regions in frame_regions.items() if max(regions) - min(regions) + 1 > len(regions)}
# a port that only frames a well, as vcasn frames the filter's, still runs to the edge
trunk_nets |= {net for net in PORTS if net in frame_regions}
tracks = {}          # (band, side): [net, ...] from the row outwards
for key, nets in channels.items():
    chosen = [net for net, count in nets.items() if count > 1 or net in trunk_nets]
    chosen.sort(key=lambda net: (NEAR_ROW.index(net) if net in NEAR_ROW else len(NEAR_ROW), net))
    tracks[key] = chosen

print("krest_amp: stacking the bands")
track_y = {}         # (band, side, net): y
bars = []            # (net, x1, x2, y) of met1 bars
y = 0.0
previous = None
for number, band in enumerate(bands):
    below, above = len(tracks.get((number, -1), [])), len(tracks.get((number, 1), []))
    region = (band.kind, band.segments[0][0])
    if previous is None:
        inner = TAP
    elif previous == region:
        inner = y + TAP
    elif band.kind != bands[number - 1].kind:
        inner = y + TAP + WELL_OVER_TAP + TAP_TO_WELL + TAP
    else:
        inner = y + TAP + 2 * WELL_OVER_TAP + WELL_SPACE + TAP
    base = inner + BAR_CLEAR + (below - 1) * TRACK_PITCH + ROW_CLEAR if below else inner + 1.6
    band.place(base)
    for position, net in enumerate(tracks.get((number, -1), [])):
        track_y[(number, -1, net)] = base - ROW_CLEAR - position * TRACK_PITCH
    for position, net in enumerate(tracks.get((number, 1), [])):
        track_y[(number, 1, net)] = base + band.length + ROW_CLEAR + position * TRACK_PITCH
    outer = base + band.length + (ROW_CLEAR + (above - 1) * TRACK_PITCH + BAR_CLEAR if above else 1.6)
    band.bottom, band.top = inner, outer
    shared_bottom = previous == region
    for net, left, right, columns in band.frames:
        frame(band.kind, left, right, inner, outer, columns, ("top",) if shared_bottom else ("bottom", "top"))
        bars.append((net, left, right, inner - TAP / 2, number, -1))
        bars.append((net, left, right, outer + TAP / 2, number, 1))
    previous, y = region, outer

print("krest_amp: stubs and tracks")
spans = {}           # (band, side, net): [x, ...]
stubs = []           # (x, y1, y2, net)


def stub(net, px, y1, y2):
    drawing.rect("li", px - 0.085, min(y1, y2), px + 0.085, max(y1, y2))
    stubs.append((px, min(y1, y2), max(y1, y2), net))


for number, band in enumerate(bands):
    for net, xs, side, py, segment in band.bridges():
        if net == segment:
            bar = band.bottom - TAP / 2 if side < 0 else band.top + TAP / 2
            for px in xs:
                stub(net, px, py, bar)
        elif (number, side, net) in track_y:
            ty = track_y[(number, side, net)]
            px = xs[len(xs) // 2]
            stub(net, px, py, ty)
            mcon(px, ty)
            spans.setdefault((number, side, net), []).append(px)
    for net, px, py, side, gate, segment, _ in band.pins:
        if not gate:
            continue
        if net == segment:
            bar = band.bottom - TAP / 2 if side < 0 else band.top + TAP / 2
            stub(net, px, py, bar)
        else:
            ty = track_y[(number, side, net)]
            stub(net, px, py, ty)
            mcon(px, ty)
            spans.setdefault((number, side, net), []).append(px)

print("krest_amp: trunks")
top_edge = bands[-1].top + TAP + 1.0
bottom_edge = -1.0
trunk_x = {}
# frame nets first, since each must land inside its own narrow frames
order = sorted(trunk_nets, key=lambda net: (net not in frame_regions,
                                            NEAR_ROW.index(net) if net in NEAR_ROW else len(NEAR_ROW), net))
for net in order:
    xs = [x for (number, side, name), values in spans.items() if name == net for x in values]
    limits = [(left + 0.5, right - 0.5) for number in frame_regions.get(net, [])
              for name, left, right, _ in bands[number].frames if name == net]
    low = max([0.5] + [limit[0] for limit in limits])
    high = min([WIDTH - 0.5] + [limit[1] for limit in limits])
    wanted = min(max(statistics.median(xs) if xs else (low + high) / 2, low), high)
    reach = [ty for (_, _, name), ty in track_y.items() if name == net] or [0.0]
    # keep off other nets' li stubs, so that a trunk does not couple along them
    beneath = [sx for sx, y1, y2, name in stubs if name != net and y1 < max(reach) and y2 > min(reach)]
    for step in range(4000):
        candidate = snap(wanted + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1))
        if low <= candidate <= high and all(abs(candidate - other) >= TRUNK_PITCH for other in trunk_x.values()) \
                and all(abs(candidate - sx) >= 0.45 for sx in beneath):
            trunk_x[net] = candidate
            break
    else:
        raise SystemExit(f"krest_amp: no room for the trunk of {net}")

ends = {}
for (number, side, net), ty in track_y.items():
    if net in trunk_x:
        spans.setdefault((number, side, net), []).append(trunk_x[net])
        drawing.stack(trunk_x[net], ty, "met1", "met2", LANDINGS)
        ends.setdefault(net, []).append(ty)
for (number, side, net), xs in spans.items():
    ty = track_y[(number, side, net)]
    drawing.rect("met1", min(xs) - 0.2, ty - 0.16, max(xs) + 0.2, ty + 0.16)
# frame nets: one bar of each frame, the one nearest the trunk's tracks
for net, regions in frame_regions.items():
    if net not in trunk_x:
        continue
    groups = []
    for number in sorted(regions):
        if groups and groups[-1][-1] == number - 1:
            groups[-1].append(number)
        else:
            groups.append([number])
    middle = statistics.mean(ends.get(net, [statistics.mean(bands[n].bottom for n in regions)]))
    for group in groups:
        candidates = [bar for bar in bars if bar[0] == net and bar[4] in group]
        chosen = min(candidates, key=lambda bar: abs(bar[3] - middle))
        drawing.rect("met1", trunk_x[net] - 0.16, chosen[3] - 0.175, trunk_x[net] + 0.16, chosen[3] + 0.175)
        drawing.stack(trunk_x[net], chosen[3], "met1", "met2", LANDINGS)
        ends.setdefault(net, []).append(chosen[3])
for net, edge in PORTS.items():
    if edge:
        ends[net].append(top_edge if edge > 0 else bottom_edge)

print("krest_amp: capacitors")
# Cd beside amp_out, Cc below it beside the folding nodes
MIM_X = WIDTH + TAP + 3.0
amp_y = statistics.mean(ends["amp_out"])
CD_SIDE, CC_SIDE = 44.7, 70.0
cd_y = amp_y - 4.0
cc_y = cd_y - 2.0 - CC_SIDE
mim(MIM_X, cd_y, CD_SIDE)
mim(MIM_X, cc_y, CC_SIDE)
plates = {"cc": (cc_y, CC_SIDE), "cd": (cd_y, CD_SIDE)}
used = []
for net, (cap, plate) in STRAPS.items():
    low, side = plates[cap]
    strap = min(max(statistics.mean(ends[net]), low + 2.0), low + side - 2.0)
    while any(abs(strap - other) < 1.5 for other in used):
        strap += 1.5
    used.append(strap)
    ends[net].append(strap)
    drawing.stack(trunk_x[net], strap, "met2", "met3", LANDINGS)
    if plate == "bottom":
        drawing.rect("met3", trunk_x[net] - 0.2, strap - 0.2, MIM_X, strap + 0.2)
    else:
        # the top plate is reached in met4, since other met3 keeps 1.34 um from capm
        drawing.rect("met3", trunk_x[net] - 0.2, strap - 0.2, MIM_X - 2.0, strap + 0.2)
        drawing.stack(MIM_X - 2.0, strap, "met3", "met4", LANDINGS)
        drawing.rect("met4", MIM_X - 2.2, strap - 0.3, MIM_X + 0.5, strap + 0.3)

for net, x in trunk_x.items():
    drawing.rect("met2", x - 0.16, min(ends[net]) - 0.16, x + 0.16, max(ends[net]) + 0.16)

print("krest_amp: markers and ports")
for net, edge in PORTS.items():
    y = {1: top_edge, -1: bottom_edge, 0: max(ends[net])}[edge]
    drawing.label("met2", net, trunk_x[net], y)
for net in ("fold_out", "damp"):
    drawing.label("met2", net, trunk_x[net], statistics.mean(ends[net]))
gnd_bar = next(bar for bar in bars if bar[0] == "gnd" and bar[5] < 0)
vin_bar = next(bar for bar in bars if bar[0] == "vin" and bar[5] > 0)
drawing.label("met1", "gnd", (gnd_bar[1] + gnd_bar[2]) / 2, gnd_bar[3])
drawing.label("met1", "vin", (vin_bar[1] + vin_bar[2]) / 2, vin_bar[3])
drawing.label("met3", "vout", MIM_X + 1.0, cc_y - 0.1)
devices = db.Region()
for name in ("nwell", "tap", "diff", "poly"):
    devices += drawing.region(name)
extent = devices.bbox().to_dtype(drawing.layout.dbu).enlarged(HV_MARKER, HV_MARKER)
drawing.rect("hvi", extent.left, extent.bottom, extent.right, extent.top)

# implants, tip implant and npc merged where their gaps are under the spacing rule
for name, gap in (("nsdm", IMPLANT_SPACE), ("psdm", IMPLANT_SPACE), ("hvntm", TIP_IMPLANT_SPACE), ("npc", NPC_SPACE)):
    drawing.fill_gaps(name, gap)

drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/krest_amp.gds")
