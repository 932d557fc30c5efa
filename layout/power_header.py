# Power header of the column with its shifter and VDDR decoupling, drawn with the kit's PCells; run by klayout -zz -r
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import shapes
from shapes import (METAL2, METAL3, METAL4, METAL4_PIN, METAL5, NWELL, PAD, TOPMETAL1, TOPVIA1, VIA2, VIA3, VIA4)

OUTPUT = "build/gds/power_header.gds"

# Placement
# NMOS hang down from their pins below the channel, PMOS rise from theirs above it, each NMOS
# under its PMOS in the same slot. Rows hold source, drain and gate nets with w and l in nm, as in
# cells/power_header.spice. Slot 1 stays empty, since the inverter's well on vddl must keep
# 1.8 um from the vddc well (NW.b1).
HEADER_FINGERS = 5  # five 6 um fingers make xmhead's 30 um
NMOS_ROW = [
    ("mnb", 0, "vss", "pdb", "pd", 500, 130),
    ("mn1", 2, "vss", "n1", "pd", 1200, 130),
    ("mn2", 3, "vss", "n2", "pdb", 1200, 130),
    ("mns", 4, "vss", "sleep", "n1", 600, 130),
]
PMOS_ROW = [
    ("mpb", 0, "vddl", "pdb", "pd", 300, 130),
    ("mp1", 2, "vddc", "n1", "n2", 300, 250),
    ("mp2", 3, "vddc", "n2", "n1", 300, 250),
    ("mps", 4, "vddc", "sleep", "n1", 1200, 130),
]
PMOS_ROW += [(f"mhead{finger}", 5 + finger, "vddc", "vddr", "sleep", 6000, 350) for finger in range(HEADER_FINGERS)]

# Lengths in nm. The block spans x from -WIDTH to 0, facing the column strip at x = 0, and y from
# 0 at the top row driver to HEIGHT.
SLOT = 1800
SLOT_X = -19000
TIE_X = -20200
VDDC_TIE_X = -800
PIN_N = 2800
TRACKS = ["vss", "pd", "pdb", "sleep", "vddl", "n1", "n2", "vddr", "vddc"]
TRACK_PITCH = 500
TRACK_Y = {net: PIN_N + 600 + TRACK_PITCH * i for i, net in enumerate(TRACKS)}
PIN_P = TRACK_Y[TRACKS[-1]] + 600
STUB_SPACE = 210
VIA2_REACH = 2 * 95 + 220
TRACK_LEAST = 800

# Vertical lines on Metal4 as (net, x of the middle, width), whole height or down to the bottom edge
LINES = [("vddr", -500, 1000), ("vss", -14000, 1000), ("vddl", -11000, 1000), ("vddc", -8000, 1000)]
LEGS = [("pd", -17000, 400), ("sleep", -2000, 400)]
# A second vddr line under the TopVia1 drops from the top plates, unlabelled
DROP_X = -21400

# Decoupling, four 18 x 18 um MIM units stacked. The PCell draws Metal5 0.6 um around the MIM, and
# the plates stand 0.6 um apart, the wide-metal space for plates over 10 um. The units' TopMetal1
# ends 1.78 um short of the right edge.
CAP = 18000
CAP_X = -19600
CAP_PITCH = CAP + 1200 + 600
CAP_Y = [900 + CAP_PITCH * k for k in range(4)]
HEIGHT = CAP_Y[-1] + CAP + 900
STRAP_LEFT = -22300
STRAP_RIGHT = CAP_X + 600
WIDTH = -STRAP_LEFT

drawing = shapes.Drawing("power_header")
layout, top = drawing.layout, drawing.top
box, device, tap, via, label = drawing.box, drawing.device, drawing.tap, drawing.via, drawing.label

# Devices
pins = {net: [] for net in TRACKS}
stubs = []
for name, slot, source, drain, gate, w, l in NMOS_ROW:
    placed = device("nmos", w, l, db.Trans(SLOT_X + SLOT * slot, PIN_N + PAD - w), riser=True)
    for net, key in ((source, "s"), (drain, "d"), (gate, "g")):
        pins[net].append(placed[key])
for name, slot, source, drain, gate, w, l in PMOS_ROW:
    placed = device("pmos", w, l, db.Trans(db.Trans.M0, SLOT_X + SLOT * slot, PIN_P + w - PAD), riser=True)
    for net, key in ((source, "s"), (drain, "d"), (gate, "g")):
        pins[net].append(placed[key])

# Ties and wells
# The vddl well holds the inverter's PMOS, 0.31 um around its active, with its tie at the left
# end. The vddc well holds the rest, with its tie at the right end.
pins["vss"].append(tap("p", TIE_X, PIN_N - 250, 780, 780))
pins["vddl"].append(tap("n", TIE_X, PIN_P + 250, 1000, 780))
pins["vddc"].append(tap("n", VDDC_TIE_X, PIN_P + 250, 780, 780))
well_top = PIN_P - PAD + max(w for *_, w, l in PMOS_ROW) + 400
box(NWELL, TIE_X - 900, PIN_P - 500, SLOT_X + 810 + 310, PIN_P + 900)
box(NWELL, SLOT_X + 2 * SLOT - 310, PIN_P - 500, VDDC_TIE_X + 700, well_top)

# Channel
crossings = {net: [x for net_line, x, _ in LINES + LEGS if net_line == net] for net in TRACKS}
crossings["vddr"].append(DROP_X)
for net, y in TRACK_Y.items():
    ends = [x + side for x in crossings[net] for side in (-205, 205)]
    stubs += [(net, stub) for stub in drawing.track(pins[net], y, ends, TRACK_LEAST, VIA2_REACH)]

# Stubs of different nets must keep the Metal2 space.
for i, (net_a, a) in enumerate(stubs):
    for net_b, b in stubs[i + 1:]:
        apart_x = max(a[0], b[0]) - min(a[2], b[2])
        apart_y = max(a[1], b[1]) - min(a[3], b[3])
        if net_a != net_b and apart_x < STUB_SPACE and apart_y < STUB_SPACE:
            raise RuntimeError(f"stubs of {net_a} and {net_b} meet near x {a[0]}, y {a[1]}")

# Vertical lines and legs
for net, x, width in LINES:
    box(METAL4, x - width // 2, 0, x + width // 2, HEIGHT)
    for side in (-205, 205):
        via(VIA3, x + side, TRACK_Y[net])
    label(METAL4_PIN, net, x - width // 2, 0, x + width // 2, 1000)
for net, x, width in LEGS:
    box(METAL4, x - width // 2, 0, x + width // 2, TRACK_Y[net] + PAD)
    via(VIA3, x, TRACK_Y[net])
    label(METAL4_PIN, net, x - width // 2, 0, x + width // 2, 1000)
box(METAL4, DROP_X - 500, 0, DROP_X + 500, HEIGHT)
for side in (-205, 205):
    via(VIA3, DROP_X + side, TRACK_Y["vddr"])

# Decoupling units
# Bottom plates take vss from its line through Via4. The top plates meet on a TopMetal1 strap
# left of the units, which drops to the second vddr line through a Metal5 pad 0.7 um clear of the
# plates beside every unit, TopVia1 above and Via4 below.
capacitor = layout.create_cell("cmim", "SG13_dev", {"w": f"{CAP / 1000:g}u", "l": f"{CAP / 1000:g}u"})
vss_x = next(x for net, x, _ in LINES if net == "vss")
for y0 in CAP_Y:
    top.insert(db.CellInstArray(capacitor.cell_index(), db.Trans(CAP_X, y0)))
    for dx in (-205, 205):
        for dy in (3000, 9000, 15000):
            via(VIA4, vss_x + dx, y0 + dy)
    middle = y0 + CAP // 2
    box(METAL5, DROP_X - 500, middle - 700, DROP_X + 500, middle + 700)
    box(TOPVIA1, DROP_X - 210, middle + 50, DROP_X + 210, middle + 470)
    via(VIA4, DROP_X, middle - 400)
box(TOPMETAL1, STRAP_LEFT, CAP_Y[0] + 180, STRAP_RIGHT, CAP_Y[-1] + CAP - 180)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
