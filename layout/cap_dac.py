# DAC of the column on CL and REF, drawn with the kit's PCells; run by klayout -zz -r
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import shapes
from shapes import (METAL2, METAL3, METAL3_PIN, METAL4, METAL4_PIN, METAL5, NWELL, PAD, TOPMETAL1, TOPMETAL1_PIN,
                    TOPVIA1, VIA, VIA2, VIA3, VIA4)
from line_section import (HEIGHT, LINE_INNER, LINE_OUTER, SHIELD_INNER, SHIELD_OUTER, SPINE, TOPMETAL_SPACE, TOPVIA,
                          TOPVIA_RISE, UNIT, UNIT_X, UNIT_Y)

OUTPUT = "build/gds/cap_dac.gds"

# Lengths in nm. The unit pitch, the lines and the shields come from line_section, as in the
# array, so that the DAC continues its column.
PLATE_Y = HEIGHT // 2
SHIELD_VIA_Y = 2305

# Unit rows from the edge that abuts the array's top
# Bit 3 takes both ends and bits 2 and 1 split about the middle, so their centroids meet at the
# middle of the unit rows, with bit 0 and the half unit either side of it. No dummy faces the
# array, since CL and REF must run on over that row, and the array's last cell is the neighbour there.
ORDER = ["3", "3", "3", "3", "2", "2", "1", "0", "h", "1", "2", "2", "3", "3", "3", "3", "dummy"]
# The half unit is 1.765 um long rather than 1.8: the kit's perimeter term does not halve, and at
# 1.8 um it held 0.509 of an extracted unit, which took 0.2 mV off the 1.2 V mode's margin.
HALF = 1765

# The half unit's row is shorter by what the half unit lacks, so that every plate faces its
# neighbours across the same 0.24 um. In a full row the wider gaps let CL reach the edges of the
# plates beside it.
ROW_Y = [0]
for bit in ORDER:
    ROW_Y.append(ROW_Y[-1] + HEIGHT - (UNIT - HALF if bit == "h" else 0))
TOP = ROW_Y[-1]

# Metal4 lines to the plates, by bit on CL's side and mirrored for REF
# Only bit 3's line lies under CL. The others run under the plate outside the line or near the
# axis, so that CL sees no plate line but through the gaps between plates.
PLATE_LINES = {"3": 3545, "2": 4045, "1": 4545, "0": 765, "h": 265}
VDDR_X = 5650
DUMMY_VIA_X = 4600

# Driver slices
# Each bit has one slice. NMOS hang down from their pins at PIN_N, PMOS rise from their pins at
# PIN_P, and every pin reaches the Metal3 channel between them through one Metal2 stub. Each NMOS
# stands under its PMOS, and the track order puts the NMOS net below the PMOS net wherever two
# pins of different nets lie within a stub pitch.
TRACKS = ["vss", "in", "inb", "n1", "n2", "s1", "s2", "out", "plate", "ref_plate", "vddr"]
TRACK_PITCH = 500
SLOT = 1600  # eight slots fit the 14.12 um column with the ties
SLOT_X = -6700
TAP_X = 6300
GATE_REACH = 540
SLICE_SPACE = 600
# The band of slices spans 7 to 77 um of the 83.8 um of unit rows.
BAND_Y = 7000
STUB_PITCH = 2 * PAD + 210
VIA2_REACH = 2 * VIA + 220
# Short tracks grow to 0.6 um for the Metal3 area (M3.d).
TRACK_LEAST = 600

# Plate driver NMOS and PMOS widths by bit, as in cells/cap_dac.spice
DRIVERS = {"3": (4000, 8000), "2": (2400, 4800), "1": (1200, 2400), "0": (700, 1400), "h": (700, 1400)}
SLICES = ["3", "2", "1", "0", "h"]
PORTS = {"3": "dac3", "2": "dac2", "1": "dac1", "0": "dac0", "h": "dach"}

drawing = shapes.Drawing("cap_dac")
layout, top = drawing.layout, drawing.top
box, device, tap, via, label = drawing.box, drawing.device, drawing.tap, drawing.via, drawing.label


# Units and plates
def unit(x, y, height):
    size = {"w": f"{UNIT / 1000:g}u", "l": f"{height / 1000:g}u"}
    capacitor = layout.create_cell("cmim", "SG13_dev", size)
    top.insert(db.CellInstArray(capacitor.cell_index(), db.Trans(x, y)))


plate_vias = {bit: [] for bit in PLATE_LINES}
for y0, bit in zip(ROW_Y, ORDER):
    height = HALF if bit == "h" else UNIT
    unit(UNIT_X, y0 + UNIT_Y, height)
    unit(-UNIT_X - UNIT, y0 + UNIT_Y, height)
    if bit != "dummy":
        y = y0 + UNIT_Y + height // 10 * 5
        for sign in (1, -1):
            via(VIA4, sign * PLATE_LINES[bit], y)
        plate_vias[bit].append(y)

# Shields and their drops to the vss spines, row by row as in the array
for sign in (1, -1):
    box(TOPMETAL1, sign * SHIELD_INNER, 0, sign * SHIELD_OUTER, TOP)
    box(METAL4, sign * SPINE - PAD, 0, sign * SPINE + PAD, TOP)
    for y0 in ROW_Y[:-1]:
        x, y = sign * SPINE, y0 + SHIELD_VIA_Y
        via(VIA4, x, y)
        box(METAL5, x - TOPVIA - 100, y - PAD, x + TOPVIA + 100, y + TOPVIA_RISE + TOPVIA + 100)
        box(TOPVIA1, x - TOPVIA, y + TOPVIA_RISE - TOPVIA, x + TOPVIA, y + TOPVIA_RISE + TOPVIA)

# CL and REF, ending one TopMetal1 space short of the dummies' bar
dummy_y0 = ROW_Y[-2]
bar_bottom = dummy_y0 + UNIT_Y + 540
line_top = bar_bottom - TOPMETAL_SPACE
for sign in (1, -1):
    box(TOPMETAL1, sign * LINE_INNER, 0, sign * LINE_OUTER, line_top)

# Dummies
# One bar of TopMetal1 joins both dummies' top plates to the two shields, and each bottom plate
# takes vss from its spine on Metal4.
box(TOPMETAL1, -SHIELD_OUTER, bar_bottom, SHIELD_OUTER, dummy_y0 + UNIT_Y + UNIT - 540)
for sign in (1, -1):
    y = dummy_y0 + PLATE_Y
    via(VIA4, sign * DUMMY_VIA_X, y)
    box(METAL4, sign * DUMMY_VIA_X, y - PAD, sign * SPINE, y + PAD)
    box(METAL4, sign * (DUMMY_VIA_X - PAD), y - PAD, sign * (DUMMY_VIA_X + PAD), y + PAD)


# Driver slices
def pmos_row(x, pin_y, w, l):
    return device("pmos", w, l, db.Trans(db.Trans.M0, x, pin_y + w - PAD), riser=True)


def nmos_row(x, pin_y, w, l):
    return device("nmos", w, l, db.Trans(x, pin_y + PAD - w), riser=True)


def check_stubs(lower, upper, track_y):
    for net_n, (x_n, _) in lower:
        for net_p, (x_p, _) in upper:
            if net_n != net_p and abs(x_n - x_p) < STUB_PITCH and track_y[net_n] >= track_y[net_p]:
                raise RuntimeError(f"stubs of {net_n} and {net_p} meet at x {x_n}")


def driver_slice(bit, base):
    n_width, p_width = DRIVERS[bit]
    # Shifter (cells/dac_shifter.spice), plate driver and REF's copy, each NMOS under its PMOS, as
    # source, drain and gate nets with w and l. The shifter's cross-coupled loads stand alone in
    # their slots, above no NMOS, and reach their series PMOS through the s1 and s2 tracks.
    pairs = [
        (("vss", "inb", "in", 1000, 130), ("vddr", "inb", "in", 2000, 130)),
        (("vss", "n1", "in", 2000, 130), ("vddr", "s1", "in", 2000, 130)),
        (("vss", "n2", "inb", 2000, 130), ("vddr", "s2", "inb", 2000, 130)),
        (("vss", "out", "n1", 2400, 130), ("vddr", "out", "n1", 2400, 130)),
        (None, ("s1", "n1", "n2", 2000, 130)),
        (None, ("s2", "n2", "n1", 2000, 130)),
        (("vss", "plate", "out", n_width, 130), ("vddr", "plate", "out", p_width, 130)),
        (("vss", "ref_plate", "vss", n_width, 130), ("vddr", "ref_plate", "vss", p_width, 130)),
    ]
    n_reach = max(n[3] for n, _ in pairs if n)
    p_reach = max(p[3] for _, p in pairs)
    pin_n = base + n_reach + GATE_REACH - PAD
    track_y = {net: pin_n + TRACK_PITCH * (i + 1) for i, net in enumerate(TRACKS)}
    pin_p = pin_n + TRACK_PITCH * (len(TRACKS) + 1)

    lower, upper = [], []
    for slot, (n, p) in enumerate(pairs):
        x = SLOT_X + SLOT * slot
        if n:
            n_pins = nmos_row(x, pin_n, n[3], n[4])
            lower += [(n[0], n_pins["s"]), (n[1], n_pins["d"]), (n[2], n_pins["g"])]
        p_pins = pmos_row(x, pin_p, p[3], p[4])
        upper += [(p[0], p_pins["s"]), (p[1], p_pins["d"]), (p[2], p_pins["g"])]
    check_stubs(lower, upper, track_y)

    # Ties and well
    lower.append(("vss", tap("p", TAP_X, pin_n, 780, 480)))
    upper.append(("vddr", tap("n", TAP_X, pin_p, 780, 480)))
    well_top = pin_p - PAD + p_reach + 310
    box(NWELL, SLOT_X - 310, pin_p - 600, TAP_X + 700, well_top)

    # Channel
    extend = {
        "vss": [-SPINE, SPINE],
        "in": [-SHIELD_OUTER + PAD],
        "plate": [PLATE_LINES[bit]],
        "ref_plate": [-PLATE_LINES[bit]],
        "vddr": [VDDR_X],
    }
    for net, y in track_y.items():
        pins = [pin for name, pin in lower + upper if name == net]
        drawing.track(pins, y, extend.get(net, []), TRACK_LEAST, VIA2_REACH)
        for x in extend.get(net, []):
            if net != "in":
                via(VIA3, x, y)
    x = -SHIELD_OUTER
    label(METAL3_PIN, PORTS[bit], x, track_y["in"] - PAD, x + 2 * PAD, track_y["in"] + PAD)

    top_y = pin_p - PAD + p_reach + GATE_REACH
    return track_y, top_y


slice_tracks = {}
base = BAND_Y
for bit in SLICES:
    slice_tracks[bit], top_y = driver_slice(bit, base)
    base = top_y + SLICE_SPACE

# Plate lines, each from its slice to its farthest unit
for bit, x in PLATE_LINES.items():
    for sign, net in ((1, "plate"), (-1, "ref_plate")):
        ys = plate_vias[bit] + [slice_tracks[bit][net]]
        box(METAL4, sign * x - PAD, min(ys) - PAD, sign * x + PAD, max(ys) + PAD)

# Supply line
vddr_ys = [tracks["vddr"] for tracks in slice_tracks.values()]
box(METAL4, VDDR_X - PAD, min(vddr_ys) - PAD, VDDR_X + PAD, max(vddr_ys) + PAD)

# Ports
label(METAL4_PIN, "vddr", VDDR_X - PAD, min(vddr_ys) - PAD, VDDR_X + PAD, min(vddr_ys) + PAD)
label(METAL4_PIN, "vss", -SPINE - PAD, 0, -SPINE + PAD, 2 * PAD)
label(TOPMETAL1_PIN, "cl", LINE_INNER, 0, LINE_OUTER, 1000)
label(TOPMETAL1_PIN, "ref", -LINE_OUTER, 0, -LINE_INNER, 1000)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
