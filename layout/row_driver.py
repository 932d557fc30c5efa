# Row driver of one row, drawn with the kit's PCells; run by klayout -zz -r
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import shapes
from shapes import METAL2, METAL3, METAL3_PIN, METAL4, METAL4_PIN, NWELL, PAD, VIA2, VIA3

OUTPUT = "build/gds/row_driver.gds"

# Placement
# One row hangs up from ROW_N with channel pins at the top and gate pads below, as the array's
# NMOS row does. Each entry is the active area's left edge, or its right edge for a mirrored device.
# Devices of one gate group share a Metal2 bar between their gate pads, and the device named in
# RISERS takes the group up to its track.
ROW_N = 650
PLACEMENT = [
    # name, kind, w, l, x, mirrored
    ("mpi", "pmos", 1200, 130, -15510, False),
    ("mp1", "pmos", 600, 250, -12950, False),
    ("mp2", "pmos", 600, 250, -11290, False),
    ("mpo1", "pmos", 1200, 130, -10150, False),
    ("mno1", "nmos", 1200, 130, -8720, False),
    ("mn2", "nmos", 1200, 130, -5640, False),
    ("mn1", "nmos", 1200, 130, -4100, False),
    ("mni", "nmos", 500, 130, -3080, False),
    ("mca", "nmos", 300, 130, -200, True),
]
GATE_GROUPS = [("mp2", "mpo1", "mno1"), ("mn1", "mni")]
RISERS = {"mpi", "mp1", "mno1", "mn2", "mni", "mca"}

# Lengths in nm
LEFT = -15820
HEIGHT = 5040
WELL_RIGHT = -9030

# Metal3 tracks
# The column's word line crosses the cell on Metal3 at y = 270, so nothing on Metal3 or its vias
# lies below 625. The top track keeps one Metal3 space from the next row's word line.
TRACKS = {"inb": 1305, "act": 1805, "a": 2305, "vss": 2805, "vddr": 3305, "n1": 4305, "n2": 4805}
SLEEP_Y = 805
TIE_Y = 2500
SUPPLY_TIE_X = -13820

# Vertical lines on Metal4, each 0.5 um wide
LINES = {"vddr": -11470, "vss": -3190, "sleep": -1390}
LINE_HALF = 250

drawing = shapes.Drawing("row_driver")
layout, top = drawing.layout, drawing.top
box, device, tap, via, label = drawing.box, drawing.device, drawing.tap, drawing.via, drawing.label

# Devices
pins = {}
for name, kind, w, l, x, mirrored in PLACEMENT:
    trans = db.Trans(db.Trans.M90, x, ROW_N) if mirrored else db.Trans(x, ROW_N)
    pins[name] = device(kind, w, l, trans, riser=name in RISERS)

# Gate bars
for group in GATE_GROUPS:
    xs = [pins[name]["g"][0] for name in group]
    gate_y = pins[group[0]]["g"][1]
    box(METAL2, min(xs) - PAD, gate_y - PAD, max(xs) + PAD, gate_y + PAD)

# Ties, above the row on a stub of their own net
ground = tap("p", pins["mn2"]["s"][0], TIE_Y, 780, 480)
supply = tap("n", SUPPLY_TIE_X, TIE_Y, 780, 480)
# The well spans the full height, so that stepped rows continue it across their edges.
box(NWELL, LEFT, 0, WELL_RIGHT, HEIGHT)

# Tracks
# The clamp is mirrored, so its pin "s" is the one at the row line's end of the cell.
nets = {
    "inb": [pins["mpi"]["d"], pins["mn2"]["g"], pins["mni"]["d"]],
    "a": [pins["mpo1"]["d"], pins["mno1"]["d"], pins["mca"]["s"]],
    "vss": [pins[name]["s"] for name in ("mno1", "mn2", "mn1", "mni")] + [pins["mca"]["d"]],
    "vddr": [pins[name]["s"] for name in ("mpi", "mp1", "mp2", "mpo1")] + [supply],
    "act": [pins["mpi"]["g"], pins["mni"]["g"]],
    "n1": [pins["mp1"]["d"], pins["mno1"]["g"], pins["mn1"]["d"]],
    "n2": [pins["mp1"]["g"], pins["mp2"]["d"], pins["mn2"]["d"]],
}
spans = {"a": (-PAD,), "act": (LEFT + PAD,)}
for net, net_pins in nets.items():
    drawing.track(net_pins, TRACKS[net], spans.get(net, ()))

# Sleep clamp gate, one stub up to the sleep line
clamp_x, clamp_y = pins["mca"]["g"]
box(METAL2, clamp_x - PAD, clamp_y - PAD, clamp_x + PAD, SLEEP_Y + PAD)
via(VIA2, clamp_x, SLEEP_Y)
box(METAL3, clamp_x - PAD, SLEEP_Y - PAD, clamp_x + 455, SLEEP_Y + PAD)
via(VIA3, LINES["sleep"], SLEEP_Y)

# Vertical lines
for net, x in LINES.items():
    box(METAL4, x - LINE_HALF, 0, x + LINE_HALF, HEIGHT)
    label(METAL4_PIN, net, x - LINE_HALF, 0, x + LINE_HALF, 2 * PAD)
for net in ("vddr", "vss"):
    via(VIA3, LINES[net], TRACKS[net])

# Ports on Metal3
label(METAL3_PIN, "act", LEFT, TRACKS["act"] - PAD, LEFT + 2 * PAD, TRACKS["act"] + PAD)
label(METAL3_PIN, "a", -2 * PAD, TRACKS["a"] - PAD, 0, TRACKS["a"] + PAD)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
