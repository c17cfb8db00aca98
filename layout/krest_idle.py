# Regulator macro layout

# Run as: $PYTHON_EXE layout/krest_idle.py build/gds/krest_idle.gds
#
# Places the five drawn leaves from build/gds and joins them with straps and
# wires written out below. The divider stands at the left, turned half round so
# that its fb and vout ends face the amplifier's inputs. The bias sits under the
# amplifier, next to the pins it feeds, the buffer above it, turned over so that
# its amp_out end faces the amplifier, and the pass to the right of the
# amplifier's vout plate. Supply and ground run as met4 trunks in the channel
# between the divider and the amplifier. Signals cross the leaves only where
# the leaves leave a column free, and otherwise run in the channels.
import os
import sys

import klayout.db as db

import kit

SOURCE = os.path.join(os.path.dirname(os.path.abspath(sys.argv[1])))
LANDINGS = {"via1": (0.32, 0.32), "via2": (0.37, 0.4), "via3": (0.5, 0.4), "via4": (1.18, 1.6)}
WIRE = {"met1": 0.32, "met2": 0.37, "met3": 0.4, "met4": 0.6, "met5": 1.6}

# floorplan, um
CHANNEL = 17.0           # divider to amplifier, room for two trunks and two risers
GROUND_TRUNK = (59.0, 62.0)
SUPPLY_TRUNK = (63.5, 66.5)
SOURCE_RISER = 68.5      # buffer_source from the bias to the buffer, outside amp_sink's turn
SINK_RISER = 70.5        # amp_sink from the bias to the amplifier's top edge
BIAS_DROP = 6.0          # bias above the macro's bottom edge
AMP_LIFT = 80.0          # amplifier's bottom edge above the macro's
ABOVE_AMP = 10.0         # amplifier's top to the buffer's bottom, for the crossings
PASS_GAP = 12.0          # amplifier to pass, for the vout bridge and the gate riser
PASS_LIFT = 80.0         # pass vout plate level with the middle of the amplifier's vout plate
EDGE = 2.0               # pass to the macro's right edge

drawing = kit.Drawing("krest_idle")
layout = drawing.layout


# leaves
def load(name):
    """Copy a leaf's GDS into the macro as a cell, with its port labels."""
    source = db.Layout()
    source.read(os.path.join(SOURCE, name + ".gds"))
    leaf = source.top_cell()
    cell = layout.create_cell(name)
    cell.copy_tree(leaf)
    labels = {}
    for index in source.layer_indexes():
        info = source.get_info(index)
        if info.datatype != 5:
            continue
        for shape in leaf.shapes(index).each():
            if shape.is_text():
                labels[shape.text.string] = (shape.text.x * source.dbu, shape.text.y * source.dbu)
    return cell, leaf.dbbox(), labels


class Leaf:
    """A leaf placed in the macro by a turn, a flip about x, and an offset."""

    def __init__(self, name, angle=0, flip=False):
        self.name = name
        self.cell, self.box, self.labels = load(name)
        self.angle, self.flip = angle, flip
        self.shift = db.DVector(0, 0)

    def transform(self):
        return db.DCplxTrans(1.0, self.angle, self.flip, self.shift)

    def bounds(self):
        return self.box.transformed(self.transform())

    def place(self, left, bottom):
        """Put the leaf's turned bounding box at left, bottom."""
        self.shift = db.DVector(0, 0)
        turned = self.bounds()
        self.shift = db.DVector(left - turned.left, bottom - turned.bottom)

    def pin(self, net):
        x, y = self.labels[net]
        point = self.transform() * db.DPoint(x, y)
        return point.x, point.y

    def local(self, x, y):
        point = self.transform() * db.DPoint(x, y)
        return point.x, point.y

    def insert(self):
        drawing.top.insert(db.DCellInstArray(self.cell.cell_index(), self.transform()))


def wire(layer, *points, width=None):
    drawing.wire(layer, width or WIRE[layer], *points)


def stack(x, y, low, high):
    drawing.stack(x, y, low, high, LANDINGS)


divider = Leaf("krest_divider", angle=180)
bias = Leaf("krest_bias")
amp = Leaf("krest_amp")
buffer = Leaf("krest_buffer", flip=True)
pass_device = Leaf("krest_pass")

# placement
print("krest_idle: placing the leaves")
divider.place(0.0, 0.0)
amp_left = divider.bounds().right + CHANNEL
amp.place(amp_left, AMP_LIFT)
# bias under the amplifier, right of its bias pins
bias.place(amp.pin("vcasn")[0] + 14.0, BIAS_DROP)
# buffer over the amplifier, its amp_out pin straight above the amplifier's
buffer.place(0.0, amp.bounds().top + ABOVE_AMP)
buffer.shift += db.DVector(amp.pin("amp_out")[0] - buffer.pin("amp_out")[0], 0)
# pass right of the amplifier, its vout half level with the amplifier's vout plate
pass_device.place(amp.bounds().right + PASS_GAP, amp.bounds().bottom + PASS_LIFT)
for leaf in (divider, bias, amp, buffer, pass_device):
    leaf.insert()
    box = leaf.bounds()
    print(f"krest_idle: {leaf.name} at {box.left:.2f}, {box.bottom:.2f}, {box.width():.2f} x {box.height():.2f} um")

right_edge = pass_device.bounds().right + EDGE
top_edge = max(divider.bounds().top, buffer.bounds().top)
amp_box, pass_box, buffer_box = amp.bounds(), pass_device.bounds(), buffer.bounds()

# ---------------------------------------------------------------- supply and ground
print("krest_idle: trunks")
ground_x = sum(GROUND_TRUNK) / 2
supply_x = sum(SUPPLY_TRUNK) / 2
drawing.rect("met4", GROUND_TRUNK[0], 0.0, GROUND_TRUNK[1], top_edge)
drawing.rect("met4", SUPPLY_TRUNK[0], BIAS_DROP, SUPPLY_TRUNK[1], buffer_box.top)


def to_trunk(net, x, y, layer="met1"):
    """A met1 or met2 run from a leaf's port at x, y left to its trunk, and a stack up to met4."""
    trunk = ground_x if net == "gnd" else supply_x
    wire(layer, (x, y), (trunk, y))
    stack(trunk, y, layer, "met4")


# amplifier's ground and supply bars leave its left edge in met1
to_trunk("gnd", amp_box.left + 1.0, amp.pin("gnd")[1])
to_trunk("vin", amp_box.left + 1.0, amp.pin("vin")[1])
# bias ground along its bottom edge, supply at its top left corner
to_trunk("gnd", bias.pin("gnd")[0], bias.pin("gnd")[1])
to_trunk("vin", bias.pin("vin")[0], bias.pin("vin")[1])
# buffer supply on met2 at its left edge, ground on the met1 of its top edge once turned over
to_trunk("vin", buffer.pin("vin")[0] + 1.0, buffer.pin("vin")[1], layer="met2")
to_trunk("gnd", *buffer.local(0.0, buffer.labels["gnd"][1]))
# divider ground on the met1 of its ring, at its top once turned round
divider_ground = divider.pin("gnd")
to_trunk("gnd", divider_ground[0], divider_ground[1])

# pass: supply strap in met5 from the trunk onto the pass's vin plate
pass_supply = pass_device.pin("vin")
strap_y = pass_supply[1]
stack(supply_x, strap_y, "met4", "met5")
wire("met5", (supply_x, strap_y), (pass_supply[0], strap_y), width=3.0)
stack(pass_supply[0], strap_y, "met4", "met5")

# ---------------------------------------------------------------- output
print("krest_idle: output")
# vout bridge: the amplifier's met3 vout plate, through via3 in the gap, onto the pass's met4 vout plate
pass_output = pass_device.pin("vout")
bridge_low, bridge_high = pass_output[1] - 18.0, pass_output[1] + 18.0
bridge_left, bridge_right = amp_box.right - 1.0, pass_box.left - 1.5
drawing.rect("met3", bridge_left, bridge_low, bridge_right, bridge_high)
drawing.cuts("via3", kit.VIA3, kit.VIA3_PITCH, amp_box.right + 1.0, bridge_low + 0.3, bridge_right - 0.3, bridge_high - 0.3)
drawing.rect("met4", amp_box.right + 0.7, bridge_low, pass_output[0], bridge_high)
# the divider's vout end, in met3 along the bottom edge and up the gap to the bridge
divider_output = divider.pin("vout")
sense_x = (amp_box.right + bridge_right) / 2 + 2.0
stack(divider_output[0] - 1.0, divider_output[1], "met2", "met3")
wire("met3", (divider_output[0] - 1.0, divider_output[1]), (sense_x, divider_output[1]), (sense_x, bridge_low + 1.0))

# pins on the right edge, on the pass's plates
drawing.rect("met4", pass_output[0], bridge_low, right_edge, bridge_high)
drawing.label("met4", "vout", right_edge - 1.0, pass_output[1])
drawing.rect("met4", pass_supply[0], pass_supply[1] - 18.0, right_edge, pass_supply[1] + 18.0)
drawing.label("met4", "vin", right_edge - 1.0, pass_supply[1])
drawing.label("met4", "gnd", ground_x, 1.0)

# ---------------------------------------------------------------- amplifier inputs and bias
print("krest_idle: inputs and bias")
amp_bottom = amp_box.bottom + 0.3
# fb from the divider in met3 along the bottom, up to the amplifier in met2
divider_feedback = divider.pin("fb")
feedback_x = amp.pin("fb")[0]
stack(divider_feedback[0] - 1.0, divider_feedback[1], "met2", "met3")
wire("met3", (divider_feedback[0] - 1.0, divider_feedback[1]), (feedback_x, divider_feedback[1]))
stack(feedback_x, divider_feedback[1], "met2", "met3")
wire("met2", (feedback_x, divider_feedback[1]), (feedback_x, amp_bottom))
# vref from the bottom edge
reference_x = amp.pin("vref")[0]
wire("met2", (reference_x, 0.2), (reference_x, amp_bottom))
drawing.label("met2", "vref", reference_x, 0.5)
# bias outputs leave its left edge in met1 and rise in met2 to the amplifier's bottom pins
for net in ("amp_source", "vcasn"):
    x, y = bias.pin(net)
    target = amp.pin(net)[0]
    wire("met1", (x + 1.0, y), (target, y))
    stack(target, y, "met1", "met2")
    wire("met2", (target, y), (target, amp_bottom))
# amp_sink rises in the channel and enters the amplifier's top edge
x, y = bias.pin("amp_sink")
crossing_low = amp_box.top + 3.0
wire("met1", (x + 1.0, y), (SINK_RISER, y))
stack(SINK_RISER, y, "met1", "met3")
sink_x = amp.pin("amp_sink")[0]
wire("met3", (SINK_RISER, y), (SINK_RISER, crossing_low), (sink_x, crossing_low))
stack(sink_x, crossing_low, "met2", "met3")
wire("met2", (sink_x, crossing_low), (sink_x, amp_box.top - 0.3))
# buffer_source rises in the channel to the buffer's left edge
x, y = bias.pin("buffer_source")
target_x, target_y = buffer.pin("buffer_source")
wire("met1", (x + 1.0, y), (SOURCE_RISER, y))
stack(SOURCE_RISER, y, "met1", "met3")
wire("met3", (SOURCE_RISER, y), (SOURCE_RISER, target_y))
stack(SOURCE_RISER, target_y, "met2", "met3")
wire("met2", (SOURCE_RISER, target_y), (target_x + 1.0, target_y))

# ---------------------------------------------------------------- buffer and pass
print("krest_idle: buffer, gate, sense and holder lines")
# amp_out straight up from the amplifier's line into the buffer's pin
out_x, out_y = amp.pin("amp_out")
wire("met2", (out_x, out_y), (out_x, buffer.pin("amp_out")[1]))
# gate: buffer's right edge in met3, down the gap, into the pass's met3 gate mesh at its left edge
gate_x, gate_y = buffer.pin("gate")
riser_x = bridge_right - 2.0
gate_entry = pass_box.bottom + 0.75 * pass_box.height()
wire("met3", (gate_x, gate_y), (riser_x, gate_y), (riser_x, gate_entry), (pass_box.left + 3.0, gate_entry))
# sense lines leave the pass's top edge in met3 and cross to the left in met4
sense_amp_x = pass_device.pin("sense_amp")[0]
sense_buffer_x = pass_device.pin("sense_buffer")[0]
crossing_high = buffer_box.top + 4.0
sense_amp_y = crossing_low + 2.0
wire("met3", (sense_amp_x, pass_box.top - 0.3), (sense_amp_x, sense_amp_y))
stack(sense_amp_x, sense_amp_y, "met3", "met4")
target_x = amp.pin("sense_amp")[0]
wire("met4", (sense_amp_x, sense_amp_y), (target_x, sense_amp_y))
stack(target_x, sense_amp_y, "met2", "met4")
wire("met2", (target_x, sense_amp_y), (target_x, amp_box.top - 0.3))
wire("met3", (sense_buffer_x, pass_box.top - 0.3), (sense_buffer_x, crossing_high))
stack(sense_buffer_x, crossing_high, "met3", "met4")
target_x, target_y = buffer.pin("sense_buffer")
turn_x = buffer_box.left - 3.0
wire("met4", (sense_buffer_x, crossing_high), (turn_x, crossing_high))
stack(turn_x, crossing_high, "met3", "met4")
wire("met3", (turn_x, crossing_high), (turn_x, target_y))
stack(turn_x, target_y, "met2", "met3")
wire("met2", (turn_x, target_y), (target_x + 1.0, target_y))
# vout to the buffer's drain holder: up the gap from the bridge in met4, along the amplifier's top edge
# under the sense_amp crossing, and up through the buffer in met3 to its pin
holder_x, holder_y = buffer.pin("vout")
vout_riser = amp_box.right + 3.0
vout_crossing = sense_amp_y - 1.5
wire("met4", (vout_riser, bridge_high - 1.0), (vout_riser, vout_crossing), (holder_x, vout_crossing))
stack(holder_x, vout_crossing, "met3", "met4")
wire("met3", (holder_x, vout_crossing), (holder_x, holder_y))
stack(holder_x, holder_y, "met2", "met3")
# vout to the amplifier's drain holder, down from the same crossing to its top edge
reference_x = amp.pin("vout_sense")[0]
print(f"krest_idle: vout_sense at {reference_x:.2f}, holder {holder_x:.2f}, riser {vout_riser:.2f}, "
      f"amp_sink {sink_x:.2f}, sense_amp {amp.pin('sense_amp')[0]:.2f}, sink riser {SINK_RISER:.2f}")
stack(reference_x, vout_crossing, "met2", "met4")
wire("met2", (reference_x, vout_crossing), (reference_x, amp_box.top - 0.3))

drawing.write(sys.argv[1])
