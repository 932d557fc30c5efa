# Array of sixteen bitcells on CL and REF, drawn with the kit's PCells; run by klayout -zz -r
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import shapes
from shapes import (GATPOLY, CONT, METAL1, METAL2, METAL3, METAL3_PIN, METAL4, METAL4_PIN, METAL5, NWELL, PAD,
                    TOPMETAL1, TOPMETAL1_PIN, TOPVIA1, VIA, VIA1, VIA2, VIA3, VIA4)
from line_section import (HEIGHT, LINE_INNER, LINE_OUTER, SHIELD_INNER, SHIELD_OUTER, SPINE, TOPVIA, TOPVIA_RISE,
                          UNIT, UNIT_X, UNIT_Y)

OUTPUT = "build/gds/array.gds"
ROWS = 16

# Lengths in nm. The unit pitch, the lines and the shields come from line_section.

# Rows of devices and Metal3 tracks
# NMOS hang up from ROW_N with their pins at the top and their gates below, over the word line.
# PMOS hang down from the vddc track with their pins at the bottom and their gates above. Every
# other net has a track between, ordered so that no stub from below meets one from above.
ROW_N = 650
WL = ROW_N - 380
TRACKS = {"vss": 1305, "plate": 1805, "a": 2305, "q": 2805, "qb": 3305, "vddc": 3805}
PIN_N = ROW_N + 300 - PAD
DRIVE_X = 1600

# Vertical lines on Metal4 and the stacks up to the plates
BL_X = -4550
BLB_X = 1230
VDDC_X = -1400
STACK_X = 2755
STACK_Y = TRACKS["a"]

drawing = shapes.Drawing("array")
layout, array = drawing.layout, drawing.top
cell = layout.create_cell("bitcell")
drawing.top = cell
box, device, tap, via, label = drawing.box, drawing.device, drawing.tap, drawing.via, drawing.label


def narrow_pmos(trans):
    """The pull-up, 0.15/0.35 um, with pins as shapes.device draws them.

    Under 0.3 um the PCell widens the active area to a 0.3 um square at each contact and starts its
    gate 370 nm in, so the pins sit at x 150 and 940 and y 150, and the gate pad is drawn at the
    gate's own width. The gate always takes a riser 530 nm past the drain pin.
    """
    pcell = layout.create_cell("pmos", "SG13_dev", {"w": "0.15u", "l": "0.35u", "ng": 1})
    cell.insert(db.CellInstArray(pcell.cell_index(), trans))

    gate_x, riser_x = 545, 1470
    box(GATPOLY, 370, -530, 720, -105, trans)
    box(CONT, gate_x - 80, -460, gate_x + 80, -300, trans)
    box(METAL1, gate_x - PAD, -540, gate_x + PAD, -200, trans)
    box(VIA1, gate_x - VIA, -475, gate_x + VIA, -285, trans)
    box(METAL2, gate_x - PAD, -525, riser_x + PAD, -235, trans)

    for x in (150, 940):
        box(METAL1, x - PAD, 5, x + PAD, 335, trans)
        box(VIA1, x - VIA, 150 - VIA, x + VIA, 150 + VIA, trans)
        box(METAL2, x - PAD, 5, x + PAD, 295, trans)

    def pin(x, y):
        point = trans * db.Point(x, y)
        return point.x, point.y

    return {"s": pin(150, 150), "d": pin(940, 150), "g": pin(riser_x, -380)}


def mirrored(x_right, y):
    return db.Trans(db.Trans.M90, x_right, y)


def flipped(x_left, y):
    return db.Trans(db.Trans.M0, x_left, y)


# Store and plate drive, NMOS row
ax1 = device("nmos", 300, 130, db.Trans(-4700, ROW_N))
pd1 = device("nmos", 300, 130, mirrored(-2350, ROW_N), riser=True)
ground = tap("p", -1660, PIN_N, 780, 480)
pd2 = device("nmos", 300, 130, db.Trans(-970, ROW_N), riser=True)
ax2 = device("nmos", 300, 130, db.Trans(570, ROW_N))
tn = device("nmos", 300, 130, db.Trans(DRIVE_X, ROW_N), riser=True)
n2 = device("nmos", 300, 130, db.Trans(DRIVE_X + 1540, ROW_N), riser=True)

# PMOS row
# Each pull-up sits with its q or qb pin over the pull-down's, and TP over TN, so that those pins
# share one Metal2 line.
pin_p = TRACKS["vddc"]
pu1 = narrow_pmos(flipped(-3160, pin_p + 150))
pu2 = narrow_pmos(flipped(-1250, pin_p + 150))
tp = device("pmos", 500, 130, flipped(DRIVE_X, pin_p + 500 - PAD), riser=True)
supply = tap("n", -3850, pin_p, 780, 480)
box(NWELL, supply[0] - 700, 3250, DRIVE_X + 810 + 310, 4470)

# Local wiring
box(METAL2, pd1["s"][0] - PAD, PIN_N - PAD, pd2["s"][0] + PAD, PIN_N + PAD)

# Pins that no stub leaves get 230 nm more Metal2, towards free space, for the least area (M2.d).
STRETCH = 230
for x, y in (ax1["g"], ax2["g"]):
    box(METAL2, x - PAD - STRETCH // 2, y - PAD, x + PAD + STRETCH // 2, y + PAD)
for x, y in (ax1["s"], ax2["d"]):
    box(METAL2, x - PAD, y - PAD, x + PAD, y + PAD + STRETCH)
for x, y in (pu1["d"], pu2["s"]):
    box(METAL2, x - PAD, y - PAD - STRETCH, x + PAD, y + PAD)
box(METAL2, supply[0] - 300, supply[1] - PAD, supply[0] + 300, supply[1] + PAD)

# Tracks
nets = {
    "vss": [ground, n2["d"]],
    "plate": [tn["d"], tp["d"], n2["s"]],
    "a": [tn["s"], tp["s"]],
    "q": [ax1["d"], pd1["d"], pu1["s"], pd2["g"], pu2["g"], tn["g"]],
    "qb": [pd1["g"], pu1["g"], pd2["d"], pu2["d"], ax2["s"], tp["g"], n2["g"]],
    "vddc": [pu1["d"], pu2["s"], supply],
}
spans = {"vss": (-SPINE, SPINE), "a": (-SHIELD_OUTER + PAD,), "plate": (STACK_X,), "vddc": (VDDC_X,)}
for net, pins in nets.items():
    drawing.track(pins, TRACKS[net], spans.get(net, ()))

# Word line, from the left edge to the access gates
for device_pins in (ax1, ax2):
    via(VIA2, *device_pins["g"])
box(METAL3, -SHIELD_OUTER, WL - PAD, ax2["g"][0] + PAD, WL + PAD)

# Vertical lines
for x in (BL_X, BLB_X, VDDC_X, -SPINE, SPINE):
    box(METAL4, x - PAD, 0, x + PAD, HEIGHT)
for x, _ in (ax1["s"], ax2["d"]):
    via(VIA2, x, PIN_N)
    box(METAL3, x - PAD - STRETCH // 2, PIN_N - PAD, x + PAD + STRETCH // 2, PIN_N + PAD)
    via(VIA3, x, PIN_N)
via(VIA3, VDDC_X, TRACKS["vddc"])
for x in (-SPINE, SPINE):
    via(VIA3, x, TRACKS["vss"])

# Units and plates
# REF's unit mirrors CL's about the axis. Its plate takes vss from the vss track, as CL's plate
# takes the plate net from its own track, through a Metal4 piece up to one Via4 at the same height.
capacitor = layout.create_cell("cmim", "SG13_dev", {"w": f"{UNIT / 1000:g}u", "l": f"{UNIT / 1000:g}u"})
for x in (UNIT_X, -UNIT_X - UNIT):
    cell.insert(db.CellInstArray(capacitor.cell_index(), db.Trans(x, UNIT_Y)))
for x, net in ((STACK_X, "plate"), (-STACK_X, "vss")):
    via(VIA3, x, TRACKS[net])
    box(METAL4, x - PAD, TRACKS[net] - PAD, x + PAD, STACK_Y + PAD)
    via(VIA4, x, STACK_Y)

# CL, REF and the shields
for sign in (1, -1):
    box(TOPMETAL1, sign * LINE_INNER, 0, sign * LINE_OUTER, HEIGHT)
    box(TOPMETAL1, sign * SHIELD_INNER, 0, sign * SHIELD_OUTER, HEIGHT)
    # The shield reaches the vss spine below through a Metal5 pad, 100 nm around its TopVia1 (TV1.c).
    x, top_y = sign * SPINE, STACK_Y + TOPVIA_RISE
    via(VIA4, x, STACK_Y)
    box(METAL5, x - TOPVIA - 100, STACK_Y - PAD, x + TOPVIA + 100, top_y + TOPVIA + 100)
    box(TOPVIA1, x - TOPVIA, top_y - TOPVIA, x + TOPVIA, top_y + TOPVIA)

# Column
drawing.top = array
for row in range(ROWS):
    array.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, row * HEIGHT)))


for row in range(ROWS):
    y0 = row * HEIGHT
    label(METAL3_PIN, f"wl{row}", -SHIELD_OUTER, y0 + WL - PAD, -SHIELD_OUTER + 2 * PAD, y0 + WL + PAD)
    label(METAL3_PIN, f"a{row}", -SHIELD_OUTER, y0 + TRACKS["a"] - PAD, -SHIELD_OUTER + 2 * PAD, y0 + TRACKS["a"] + PAD)
for name, x in (("bl", BL_X), ("blb", BLB_X), ("vddc", VDDC_X), ("vss", -SPINE)):
    label(METAL4_PIN, name, x - PAD, 0, x + PAD, 2 * PAD)
label(TOPMETAL1_PIN, "cl", LINE_INNER, 0, LINE_OUTER, 1000)
label(TOPMETAL1_PIN, "ref", -LINE_OUTER, 0, -LINE_INNER, 1000)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
