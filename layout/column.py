# Column top cell: the drawn leaves placed as one strip with its periphery, and straight wires between them
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from shapes import (METAL3, METAL3_PIN, METAL4, METAL4_PIN, METAL5, TOPMETAL1, TOPVIA1, VIA, VIA3, VIA4, PAD)
from line_section import HEIGHT, LINE_INNER, LINE_OUTER, SHIELD_OUTER

OUTPUT = "build/gds/column.gds"
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)

# Lengths in nm, with the strip's axis at x = 0 and the array's bottom edge at y = 0

# Strip, bottom to top
# The DAC continues the array's unit column. CL and REF leave it over its dummy row on TopMetal2,
# since the dummies' TopMetal1 bar closes the column's top. The line switches are mirrored so that
# their CL half lies under CL. Between the DAC and the switches a band of Metal5 buses carries the
# supplies and the control nets across the strip.
ROWS = 16
ARRAY_TOP = ROWS * HEIGHT
DAC_TOP = ARRAY_TOP + 83845
BUS_BAND = 8000
SWITCHES_Y = DAC_TOP + BUS_BAND + 10645
COMPARATOR_Y = SWITCHES_Y + 13945 + 1500 + 19075

# Periphery
# Row drivers abut the array's left edge, one a row. The header stands right of the DAC,
# mirrored, so that its rails face the strip across a 2 um channel.
ROW_DRIVER_X = -SHIELD_OUTER
HEADER_X = SHIELD_OUTER + 2000
HEADER_Y = ARRAY_TOP

# leaf: list of (x, y, mirrored about the y axis)
PLACEMENT = {
    "write_driver": [(0, 0, False)],
    "array": [(0, 0, False)],
    "cap_dac": [(0, ARRAY_TOP, False)],
    "line_switches": [(0, SWITCHES_Y, True)],
    "comparator": [(0, COMPARATOR_Y, False)],
    "row_driver": [(ROW_DRIVER_X, row * HEIGHT, False) for row in range(ROWS)],
    "power_header": [(HEADER_X, HEADER_Y, True)],
}

layout = db.Layout()
layout.dbu = 0.001
options = db.LoadLayoutOptions()
options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
for leaf in PLACEMENT:
    layout.read(f"build/gds/{leaf}.gds", options)
column = layout.create_cell("column")
for leaf, places in PLACEMENT.items():
    for x, y, mirrored in places:
        trans = db.Trans(db.Trans.M90, x, y) if mirrored else db.Trans(x, y)
        column.insert(db.CellInstArray(layout.cell(leaf).cell_index(), trans))


def box(layer, x1, y1, x2, y2):
    column.shapes(layout.layer(*layer)).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(layer, x1, y1, x2, y2, width=2 * PAD):
    """A straight wire, horizontal or vertical, reaching half its width past both ends."""
    half = width // 2
    box(layer, x1 - half, y1 - half, x2 + half, y2 + half)


def label(layer, name, x, y, width=2 * PAD):
    half = width // 2
    box(layer, x - half, y - half, x + half, y + half)
    column.shapes(layout.layer(*layer)).insert(db.Text(name, db.Trans(x, y)))


STACK = [METAL3, VIA3, METAL4, VIA4, METAL5, TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2]
CUTS = {VIA3: VIA, VIA4: VIA, TOPVIA1: 210, TOPVIA2: 450}
PADS = {METAL3: PAD, METAL4: PAD, METAL5: 310, TOPMETAL1: 950, TOPMETAL2: 950}


def stack(x, y, low, high):
    """Vias from layer low up to layer high at one point, each metal padded for its cuts."""
    layers = STACK[STACK.index(low):STACK.index(high) + 1]
    for layer in layers:
        size = CUTS.get(layer) or PADS[layer]
        box(layer, x - size, y - size, x + size, y + size)


# CL and REF, one mirrored pair
# Each leaves the DAC through a TopVia2 just short of the dummies' bar, drops onto the switches'
# track, and goes on up on Metal4 to the comparator's input track, whose ends lie 7.1 um either
# side of its axis.
LINE_X = (LINE_INNER + LINE_OUTER) // 2
LINE_WIDTH = LINE_OUTER - LINE_INNER
BRIDGE_Y = ARRAY_TOP + 77400
SWITCH_LINE_Y = SWITCHES_Y + 12600
JOG_Y = SWITCHES_Y + 13945 + 750
COMPARATOR_INPUT_X = 6600
INPUT_Y = {"cl": COMPARATOR_Y - 16530, "ref": COMPARATOR_Y - 18130}
for net, sign in (("cl", 1), ("ref", -1)):
    x = sign * LINE_X
    stack(x, BRIDGE_Y, TOPMETAL1, TOPMETAL2)
    box(TOPMETAL2, x - LINE_WIDTH // 2, BRIDGE_Y - 950, x + LINE_WIDTH // 2, SWITCH_LINE_Y + 950)
    stack(x, SWITCH_LINE_Y, METAL3, TOPMETAL2)
    wire(METAL4, x, SWITCH_LINE_Y, x, JOG_Y)
    wire(METAL4, min(x, sign * COMPARATOR_INPUT_X), JOG_Y, max(x, sign * COMPARATOR_INPUT_X), JOG_Y)
    wire(METAL4, sign * COMPARATOR_INPUT_X, JOG_Y, sign * COMPARATOR_INPUT_X, INPUT_Y[net])
    stack(sign * COMPARATOR_INPUT_X, INPUT_Y[net], METAL3, METAL4)


# Pins of the write driver, read from its own labels
write_driver = layout.cell("write_driver")
WRITE_BOTTOM = write_driver.bbox().bottom
WRITE_PINS = {}
for index in layout.layer_indexes():
    for shape in write_driver.shapes(index).each():
        if shape.is_text():
            WRITE_PINS[shape.text.string] = (shape.text.x, shape.text.y)

# Edges
LEFT = layout.cell("comparator").bbox().left
TOP = COMPARATOR_Y + layout.cell("comparator").bbox().top
BOTTOM = WRITE_BOTTOM - 4000

# Rails below the write driver, one Metal3 track each
VDDC_Y = WRITE_BOTTOM - 1000
SLEEP_Y = WRITE_BOTTOM - 2000
VSS_Y = WRITE_BOTTOM - 3000

# Lines of the periphery on Metal4, in column coordinates
ROW_LINES = {"vddr": ROW_DRIVER_X - 11470, "vss": ROW_DRIVER_X - 3190, "sleep": ROW_DRIVER_X - 1390}
HEADER_LINES = {"vddr": HEADER_X + 500, "vddc": HEADER_X + 8000, "vddl": HEADER_X + 11000, "vss": HEADER_X + 14000}
HEADER_LEGS = {"sleep": HEADER_X + 2000, "pd": HEADER_X + 17000}
HEADER_LINE = 1000
HEADER_LEG = 400
ROW_LINE = 500
SPINE_X = 6240
VDDC_X = -1400
PD_RISE_X = HEADER_X + 23940
PD_TURN_Y = HEADER_Y - 1640

# Buses on Metal5 in the band between the DAC and the switches
BUS_WIDTH = 800
BUSES = {net: DAC_TOP + 1000 + 1200 * index for index, net in enumerate(("vss", "vddr", "vddc", "vmid", "pd", "vddl"))}

# Drops on Metal4 from the switches' and the comparator's Metal3 tracks: net, x, track y
SWITCH_TOP = SWITCHES_Y + 13945
DROPS = [
    ("vss", -30500, COMPARATOR_Y + 700),
    ("vss", 11000, SWITCHES_Y - 2300),
    ("vddr", -11500, COMPARATOR_Y + 8500),
    ("vddc", 5500, SWITCHES_Y + 13800),
    ("vmid", -4200, SWITCHES_Y + 13200),
]
# The switches' vddr track lies on the comparator's vddr drop.
SWITCH_VDDR_Y = SWITCHES_Y - 10500

# Pins on the top edge on Metal4: net, x, the Metal3 track each taps (None for a bus)
TOP_PINS = [
    ("vmid", -29000, None),
    ("pd", -27500, COMPARATOR_Y + 4300),
    ("dout", -24900, COMPARATOR_Y + 3700),
    ("vddl", -21900, COMPARATOR_Y + 5500),
    ("rst", 9500, SWITCHES_Y - 1700),
    ("cclk", 23000, COMPARATOR_Y + 1900),
]

# The DAC's vddr bar reaches the header's vddr line on two of its Metal3 tracks.
DAC_VDDR_TRACKS = [ARRAY_TOP + 16895, ARRAY_TOP + 73655]
DAC_VDDR_END = 6445

# Pins of the write driver's inputs on the bottom edge: net, x of the Metal4 drop
WRITE_INPUTS = [("wdata", -7270), ("wen", -7800)]

# Row and DAC inputs on the left edge, Metal3
ROW_INPUTS = [(f"wl{row}", ROW_DRIVER_X, row * HEIGHT + 270) for row in range(ROWS)]
ROW_INPUTS += [(f"act{row}", ROW_DRIVER_X - 15820, row * HEIGHT + 1805) for row in range(ROWS)]
DAC_INPUTS = [("dac3", 12395), ("dac2", 30185), ("dac1", 44775), ("dac0", 56965), ("dach", 69155)]
ROW_INPUTS += [(net, -SHIELD_OUTER, ARRAY_TOP + y) for net, y in DAC_INPUTS]


def via_stack(x, y, low, high, count=1):
    """A via stack of count cuts side by side in x, centred on (x, y)."""
    for index in range(count):
        stack(x + (2 * index - count + 1) * 250, y, low, high)


# Buses
for net, y in BUSES.items():
    xs = [x for name, x, _ in DROPS if name == net] + [x for name, x, _ in TOP_PINS if name == net]
    xs += [x for name, x in ROW_LINES.items() if name == net] + [x for name, x in HEADER_LINES.items() if name == net]
    if net == "pd":
        xs.append(PD_RISE_X)
    wire(METAL5, min(xs), y, max(xs), y, BUS_WIDTH)

# Drops from the read-out
for net, x, track in DROPS:
    wire(METAL4, x, BUSES[net], x, track)
    stack(x, track, METAL3, METAL4)
    via_stack(x, BUSES[net], METAL4, METAL5)
stack(-11500, SWITCH_VDDR_Y, METAL3, METAL4)

# Top pins
for net, x, track in TOP_PINS:
    low = BUSES[net] if track is None or net in BUSES else track
    wire(METAL4, x, low, x, TOP - PAD)
    if track is not None:
        stack(x, track, METAL3, METAL4)
    if net in BUSES:
        via_stack(x, BUSES[net], METAL4, METAL5)
    label(METAL4_PIN, net, x, TOP - PAD)

# Row-driver lines up to the buses
for net in ("vddr", "vss"):
    x = ROW_LINES[net]
    wire(METAL4, x, ARRAY_TOP, x, BUSES[net], ROW_LINE)
    via_stack(x, BUSES[net], METAL4, METAL5)

# Header lines up to the buses
header_top = HEADER_Y + layout.cell("power_header").bbox().height()
for net, x in HEADER_LINES.items():
    box(METAL4, x - HEADER_LINE // 2, header_top, x + HEADER_LINE // 2, BUSES[net] + BUS_WIDTH // 2)
    via_stack(x, BUSES[net], METAL4, METAL5, count=2)

# DAC vddr onto the header
for y in DAC_VDDR_TRACKS:
    wire(METAL3, DAC_VDDR_END, y, HEADER_LINES["vddr"], y)
    via_stack(HEADER_LINES["vddr"], y, METAL3, METAL4, count=2)

# pd of the header: down its leg, round its corner and up to the bus
x = HEADER_LEGS["pd"]
box(METAL4, x - HEADER_LEG // 2, PD_TURN_Y, x + HEADER_LEG // 2, HEADER_Y)
stack(x, PD_TURN_Y, METAL3, METAL4)
wire(METAL3, x, PD_TURN_Y, PD_RISE_X, PD_TURN_Y)
stack(PD_RISE_X, PD_TURN_Y, METAL3, METAL4)
wire(METAL4, PD_RISE_X, PD_TURN_Y, PD_RISE_X, BUSES["pd"])
via_stack(PD_RISE_X, BUSES["pd"], METAL4, METAL5)

# vddr of the write driver from the header's line
x = HEADER_LINES["vddr"]
_, y = WRITE_PINS["vddr"]
box(METAL4, x - HEADER_LINE // 2, y - PAD, x + HEADER_LINE // 2, HEADER_Y)
wire(METAL3, SHIELD_OUTER, y, x, y)
via_stack(x, y, METAL3, METAL4, count=2)

# sleep from the header's leg to the row drivers' line, under the write driver
x = HEADER_LEGS["sleep"]
box(METAL4, x - HEADER_LEG // 2, SLEEP_Y - PAD, x + HEADER_LEG // 2, HEADER_Y)
stack(x, SLEEP_Y, METAL3, METAL4)
wire(METAL3, ROW_LINES["sleep"], SLEEP_Y, x, SLEEP_Y)
stack(ROW_LINES["sleep"], SLEEP_Y, METAL3, METAL4)
wire(METAL4, ROW_LINES["sleep"], SLEEP_Y, ROW_LINES["sleep"], 0, ROW_LINE)

# vddc: the array's line through the write driver to its pin, and over to the header's line
wire(METAL4, VDDC_X, BOTTOM + PAD, VDDC_X, 0)
stack(VDDC_X, VDDC_Y, METAL3, METAL4)
wire(METAL3, VDDC_X, VDDC_Y, HEADER_LINES["vddc"], VDDC_Y)
x = HEADER_LINES["vddc"]
box(METAL4, x - HEADER_LINE // 2, VDDC_Y - PAD, x + HEADER_LINE // 2, HEADER_Y)
via_stack(x, VDDC_Y, METAL3, METAL4, count=2)
label(METAL4_PIN, "vddc", VDDC_X, BOTTOM + PAD)

# vss: the spines down to their pins, and the row drivers' line onto them
for sign in (-1, 1):
    wire(METAL4, sign * SPINE_X, BOTTOM + PAD, sign * SPINE_X, WRITE_BOTTOM)
    stack(sign * SPINE_X, VSS_Y, METAL3, METAL4)
    label(METAL4_PIN, "vss", sign * SPINE_X, BOTTOM + PAD)
x = ROW_LINES["vss"]
wire(METAL4, x, VSS_Y, x, 0, ROW_LINE)
stack(x, VSS_Y, METAL3, METAL4)
wire(METAL3, x, VSS_Y, SPINE_X, VSS_Y)

# Write data and enable down to their pins
for net, x in WRITE_INPUTS:
    _, y = WRITE_PINS[net]
    wire(METAL3, x, y, -SHIELD_OUTER, y)
    stack(x, y, METAL3, METAL4)
    wire(METAL4, x, BOTTOM + PAD, x, y)
    label(METAL4_PIN, net, x, BOTTOM + PAD)

# Row and DAC inputs out to the left edge
for net, x, y in ROW_INPUTS:
    wire(METAL3, LEFT + PAD, y, x, y)
    label(METAL3_PIN, net, LEFT + PAD, y)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
