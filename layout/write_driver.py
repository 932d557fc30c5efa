# Write driver of the column, drawn with the kit's PCells; run by klayout -zz -r
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import shapes
from shapes import METAL2, METAL3, METAL3_PIN, METAL4, METAL4_PIN, NWELL, PAD, VIA2, VIA3

OUTPUT = "build/gds/write_driver.gds"

# Placement
# Three rows hang below the array's bottom edge at y = 0: the drivers at the top, then the
# shifters of wdata and wen. Each entry is the active area's left edge, or its right edge for a
# mirrored device, in the row's own frame.
# The shifters repeat the row driver's shifter, moved right by SHIFTER_X. That fills the width:
# the well starts 45 nm inside the left edge, and the last riser ends on the right edge. Devices
# of one gate group share a Metal2 bar between their gate pads, and the device named in
# SHIFTER_RISERS takes the group up to its track.
SHIFTER_X = 8805
SHIFTER = [
    # name, kind, w, l, x
    ("mpi", "pmos", 300, 130, -15510),
    ("mpo2", "pmos", 1200, 130, -13970),
    ("mp1", "pmos", 300, 250, -12950),
    ("mp2", "pmos", 300, 250, -11290),
    ("mpo1", "pmos", 1200, 130, -10150),
    ("mno1", "nmos", 600, 130, -8720),
    ("mno2", "nmos", 600, 130, -7180),
    ("mn2", "nmos", 1200, 130, -5640),
    ("mn1", "nmos", 1200, 130, -4100),
    ("mni", "nmos", 500, 130, -3080),
]
SHIFTER_GROUPS = [("mpo2", "mp1"), ("mp2", "mpo1", "mno1"), ("mn1", "mni")]
SHIFTER_RISERS = {"mpi", "mp1", "mno1", "mno2", "mn2", "mni"}

# Each stacked pair shares its middle diffusion: the outer device sits at x, and the inner one,
# mirrored, ends at x + 1320, so that both drain contacts fall on x + 660. Driver gates leave
# down to their tracks below the row, and channel pins up to theirs above it.
DRIVER = [
    # outer, inner, kind, w, x
    ("mpb2", "mpb1", "pmos", 2000, -6300),
    ("mpc2", "mpc1", "pmos", 2000, -4300),
    ("mnb2", "mnb1", "nmos", 1000, 800),
    ("mnc2", "mnc1", "nmos", 1000, 2800),
]
PAIR = 1320

# Lengths in nm
LEFT = -7060
RIGHT = 7060
ROW = 5040
SHIFTER_N = 650
DRIVER_N = 2400
DRIVER_Y = -5500
DATA_Y = DRIVER_Y - ROW
ENABLE_Y = DATA_Y - ROW
WELL = (LEFT + 45, -225)
TIE_Y = 2500

# Metal3 tracks, in each row's frame
SHIFTER_TRACKS = {"inb": 1305, "in": 1805, "out": 2305, "vss": 2805, "vddr": 3305, "outb": 3805,
                  "n1": 4305, "n2": 4805}
DRIVER_TRACKS = {"datab": 305, "data": 805, "enableb": 1305, "enable": 1805,
                 "vss": 3505, "vddr": 4005, "bl": 4505, "blb": 5005}

# Vertical lines on Metal4
# The column's vddc line passes down through x = -1400, so no Metal4 or Via3 comes within 600 nm
# of its edges.
LINES = {"vss": (-6240, 6240), "bl": -4550, "blb": 1230, "datab": -3300, "data": -2600,
         "enableb": 2300, "enable": 3000, "vddr": 4000}

drawing = shapes.Drawing("write_driver")
layout, top = drawing.layout, drawing.top
box, device, tap, via, label = drawing.box, drawing.device, drawing.tap, drawing.via, drawing.label


def line(x, y1, y2):
    box(METAL4, x - PAD, y1 - PAD, x + PAD, y2 + PAD)
    for y in (y1, y2):
        via(VIA3, x, y)


def shifter(y0, output, complement, input_end):
    pins = {}
    for name, kind, w, l, x in SHIFTER:
        pins[name] = device(kind, w, l, db.Trans(x + SHIFTER_X, y0 + SHIFTER_N), riser=name in SHIFTER_RISERS)

    # gate bars
    for group in SHIFTER_GROUPS:
        xs = [pins[name]["g"][0] for name in group]
        gate_y = pins[group[0]]["g"][1]
        box(METAL2, min(xs) - PAD, gate_y - PAD, max(xs) + PAD, gate_y + PAD)

    # ties, on the stubs of their own nets
    tap("p", pins["mn2"]["s"][0], y0 + TIE_Y, 780, 480)
    tap("n", pins["mpo2"]["s"][0], y0 + TIE_Y, 780, 480)
    box(NWELL, WELL[0], y0, WELL[1], y0 + ROW)

    nets = {
        "inb": [pins["mpi"]["d"], pins["mn2"]["g"], pins["mni"]["d"]],
        "in": [pins["mpi"]["g"], pins["mni"]["g"]],
        "out": [pins["mpo1"]["d"], pins["mno1"]["d"]],
        "vss": [pins[name]["s"] for name in ("mno1", "mno2", "mn2", "mn1", "mni")],
        "vddr": [pins[name]["s"] for name in ("mpi", "mpo2", "mp1", "mp2", "mpo1")],
        "outb": [pins["mpo2"]["d"], pins["mno2"]["d"]],
        "n1": [pins["mp1"]["d"], pins["mno1"]["g"], pins["mn1"]["d"]],
        "n2": [pins["mp1"]["g"], pins["mp2"]["d"], pins["mno2"]["g"], pins["mn2"]["d"]],
    }
    ends = {"in": (input_end,), "out": (LINES[output],), "outb": (LINES[complement],),
            "vss": LINES["vss"], "vddr": (LINES["vddr"],)}
    for net, net_pins in nets.items():
        drawing.track(net_pins, y0 + SHIFTER_TRACKS[net], ends.get(net, ()))
    for x in LINES["vss"]:
        via(VIA3, x, y0 + SHIFTER_TRACKS["vss"])


# Drivers
pins = {}
for outer, inner, kind, w, x in DRIVER:
    pins[outer] = device(kind, w, 130, db.Trans(x, DRIVER_Y + DRIVER_N))
    pins[inner] = device(kind, w, 130, db.Trans(db.Trans.M90, x + PAIR, DRIVER_Y + DRIVER_N))
    # The shared pin has no stub, so it gets 230 nm more Metal2 upwards for the least area (M2.d).
    middle_x, middle_y = pins[outer]["d"]
    box(METAL2, middle_x - PAD, middle_y - PAD, middle_x + PAD, middle_y + PAD + 230)

# driver ties
supply = tap("n", -2000, DRIVER_Y + DRIVER_N + 1000, 780, 480)
ground = tap("p", 5200, DRIVER_Y + DRIVER_N + 500, 780, 480)
box(NWELL, WELL[0], DRIVER_Y, WELL[1], DRIVER_Y + DRIVER_N + 2000 + 310)

# The inner devices are mirrored, so their pin "s" is the one at the outer end of the pair.
nets = {
    "datab": [pins["mpb2"]["g"], pins["mnb2"]["g"]],
    "data": [pins["mpc2"]["g"], pins["mnc2"]["g"]],
    "enableb": [pins["mpb1"]["g"], pins["mpc1"]["g"]],
    "enable": [pins["mnb1"]["g"], pins["mnc1"]["g"]],
    "vss": [pins["mnb2"]["s"], pins["mnc2"]["s"], ground],
    "vddr": [pins["mpb2"]["s"], pins["mpc2"]["s"], supply],
    "bl": [pins["mpb1"]["s"], pins["mnb1"]["s"]],
    "blb": [pins["mpc1"]["s"], pins["mnc1"]["s"]],
}
ends = {"datab": (LINES["datab"],), "data": (LINES["data"],), "enableb": (LINES["enableb"],),
        "enable": (LINES["enable"],), "vss": LINES["vss"], "vddr": (LINES["vddr"], RIGHT - PAD),
        "bl": (LINES["bl"],), "blb": (LINES["blb"],)}
for net, net_pins in nets.items():
    drawing.track(net_pins, DRIVER_Y + DRIVER_TRACKS[net], ends[net])

# Shifters
shifter(DATA_Y, "data", "datab", LEFT + PAD)
shifter(ENABLE_Y, "enable", "enableb", LEFT + PAD)

# Vertical lines
for net in ("data", "datab"):
    line(LINES[net], DATA_Y + SHIFTER_TRACKS["out" if net == "data" else "outb"], DRIVER_Y + DRIVER_TRACKS[net])
for net in ("enable", "enableb"):
    line(LINES[net], ENABLE_Y + SHIFTER_TRACKS["out" if net == "enable" else "outb"], DRIVER_Y + DRIVER_TRACKS[net])
line(LINES["vddr"], ENABLE_Y + SHIFTER_TRACKS["vddr"], DRIVER_Y + DRIVER_TRACKS["vddr"])
via(VIA3, LINES["vddr"], DATA_Y + SHIFTER_TRACKS["vddr"])
for net in ("bl", "blb"):
    x = LINES[net]
    via(VIA3, x, DRIVER_Y + DRIVER_TRACKS[net])
    box(METAL4, x - PAD, DRIVER_Y + DRIVER_TRACKS[net] - PAD, x + PAD, 0)
for x in LINES["vss"]:
    box(METAL4, x - PAD, ENABLE_Y, x + PAD, 0)
    via(VIA3, x, DRIVER_Y + DRIVER_TRACKS["vss"])

# Ports
for net in ("bl", "blb"):
    label(METAL4_PIN, net, LINES[net] - PAD, -2 * PAD, LINES[net] + PAD, 0)
for x in LINES["vss"]:
    label(METAL4_PIN, "vss", x - PAD, -2 * PAD, x + PAD, 0)
vddr_y = DRIVER_Y + DRIVER_TRACKS["vddr"]
label(METAL3_PIN, "vddr", RIGHT - 2 * PAD, vddr_y - PAD, RIGHT, vddr_y + PAD)
for net, y0 in (("wdata", DATA_Y), ("wen", ENABLE_Y)):
    in_y = y0 + SHIFTER_TRACKS["in"]
    label(METAL3_PIN, net, LEFT, in_y - PAD, LEFT + 2 * PAD, in_y + PAD)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
