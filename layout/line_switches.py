# Line switches of one column, drawn with the kit's PCells; run by klayout -zz -r
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import shapes
from shapes import METAL2, METAL3, METAL3_PIN, NWELL, PAD, VIA, VIA2

OUTPUT = "build/gds/line_switches.gds"

# Lengths in nm
PITCH = 600
# Switch widths, as in cells/line_switches.spice
N_SWITCH = 4000
P_SWITCH = 12000
# The line channel runs 0.6 um above the taller switch.
LINE_TRACK = max(N_SWITCH, P_SWITCH) + 600

drawing = shapes.Drawing("line_switches")
layout, top = drawing.layout, drawing.top
box, via1_pad, device, tap = drawing.box, drawing.via1_pad, drawing.device, drawing.tap


def track(track_y, pins, label=None, extend=()):
    """Metal3 track over its pins, each joined by a Metal2 stub and a Via2.

    A stub that comes within a via space of another one on the track shares that stub's Via2
    through a short Metal2 bridge, since two close vias would violate the via spacing.
    """
    xs = [x for x, _ in pins] + list(extend)
    vias = list(extend)
    for x, y in pins:
        box(METAL2, x - PAD, y, x + PAD, track_y + (PAD if track_y > y else -PAD))
        near = [v for v in vias if abs(v - x) < 2 * VIA + 220]
        if near:
            box(METAL2, min(x, near[0]) - PAD, track_y - PAD, max(x, near[0]) + PAD, track_y + PAD)
        else:
            box(VIA2, x - VIA, track_y - VIA, x + VIA, track_y + VIA)
            vias.append(x)
    box(METAL3, min(xs) - PAD, track_y - PAD, max(xs) + PAD, track_y + PAD)
    if label:
        x = min(xs)
        box(METAL3_PIN, x - PAD, track_y - PAD, x + PAD, track_y + PAD)
        top.shapes(layout.layer(*METAL3_PIN)).insert(db.Text(label, db.Trans(x, track_y)))


# Switch row
# The CL half is drawn left of x = 0 and mirrored for REF, so both lines see the same devices,
# wiring and neighbours. The NMOS switches sit next to the axis around one shared substrate tie,
# the PMOS halves outside them in their own VDDC wells, each with its tie at the outer edge.
pins = {}


def switch_half(sign):
    mirror = db.Trans(db.Trans.M90, 0, 0) if sign < 0 else db.Trans()

    def placed(x0):
        return db.Trans(db.Trans.M90, -x0, 0) if sign < 0 else db.Trans(x0, 0)

    n_switch = device("nmos", N_SWITCH, 500, placed(-2170))
    p_switch = device("pmos", P_SWITCH, 130, placed(-4480))
    line = "cl" if sign > 0 else "ref"
    pins.setdefault(line, []).extend([n_switch["d"], p_switch["d"]])
    pins.setdefault("vmid", []).extend([n_switch["s"], p_switch["s"]])
    pins.setdefault("rst", []).append(n_switch["g"])
    pins.setdefault("rst_rb", []).append(p_switch["g"])
    pins.setdefault("vddc", []).append(tap("n", -5580, 2000, 1000, 780, mirror))
    box(NWELL, -6400, -310, -3360, P_SWITCH + 310, mirror)


switch_half(+1)
switch_half(-1)
pins.setdefault("vss", []).append(tap("p", 0, 2000, 780, 780))

# Shifter row
# Devices hang from y = -5100 with gate pads up and channel pins down. Every device has a 2 um slot,
# whose free right part carries the risers from the lower channel to the gate channel.
ROW = -5100
SLOT = 2000


def flipped(x0):
    return db.Trans(db.Trans.M0, x0, ROW)


shifter = {}
for index, (name, kind, w, l) in enumerate([
        ("mni", "nmos", 500, 130), ("mn1", "nmos", 1200, 130), ("mn2", "nmos", 1200, 130),
        ("mno1", "nmos", 600, 130), ("mno2", "nmos", 600, 130)]):
    shifter[name] = device(kind, w, l, flipped(-10600 + SLOT * index))
for index, (name, kind, w, l) in enumerate([
        ("mpi", "pmos", 300, 130), ("mp1", "pmos", 300, 250), ("mp2", "pmos", 300, 250),
        ("mpo1", "pmos", 1200, 130), ("mpo2", "pmos", 1200, 130)]):
    shifter[name] = device(kind, w, l, flipped(1000 + SLOT * index))

shifter_ground = tap("p", -12210, ROW - 600, 780, 780)
shifter_supply = tap("n", 11500, ROW - 600, 1000, 780)
box(NWELL, 690, ROW - 1510, 12240, ROW + 310)

# Gate channel
# Track order keeps every riser clear of the switch row's stubs: only nets with a pin in the
# switch row run above the shifter's own gate nets.
gate_tracks = {name: -1100 - PITCH * i for i, name in enumerate(["rst_rb", "rst", "vss", "inb", "n1", "n2"])}

# Channel below the shifter
lower_tracks = {name: ROW - 1800 - PITCH * i
                for i, name in enumerate(["vss", "inb", "n1", "n2", "rst_r", "rst_rb", "vddr"])}

# Risers from the lower channel to the gate channel, in free parts of the shifter slots
risers = {"vss": shifter_ground[0], "inb": -9100, "n1": -7100, "n2": -5100, "rst_rb": -800}
for net, x in risers.items():
    low, high = lower_tracks[net], gate_tracks[net]
    box(METAL2, x - PAD, low - PAD, x + PAD, high + PAD)
    for track_y in (low, high):
        box(VIA2, x - VIA, track_y - VIA, x + VIA, track_y + VIA)

lower = {
    "vss": [shifter[name]["s"] for name in ("mni", "mn1", "mn2", "mno1", "mno2")],
    "vddr": [shifter[name]["s"] for name in ("mpi", "mp1", "mp2", "mpo1", "mpo2")] + [shifter_supply],
    "inb": [shifter["mni"]["d"], shifter["mpi"]["d"]],
    "n1": [shifter["mn1"]["d"], shifter["mp1"]["d"]],
    "n2": [shifter["mn2"]["d"], shifter["mp2"]["d"]],
    "rst_r": [shifter["mno1"]["d"], shifter["mpo1"]["d"]],
    "rst_rb": [shifter["mno2"]["d"], shifter["mpo2"]["d"]],
}
gate = {
    "rst_rb": pins["rst_rb"],
    "rst": pins["rst"] + [shifter[name]["g"] for name in ("mni", "mpi", "mn1")],
    "vss": pins["vss"],
    "inb": [shifter["mn2"]["g"]],
    "n1": [shifter[name]["g"] for name in ("mp2", "mno1", "mpo1")],
    "n2": [shifter[name]["g"] for name in ("mp1", "mno2", "mpo2")],
}

for net, track_y in lower_tracks.items():
    track(track_y, lower[net], label="vddr" if net == "vddr" else None, extend=[risers[net]] if net in risers else [])
for net, track_y in gate_tracks.items():
    track(track_y, gate[net], label=net if net in ("rst", "vss") else None, extend=[risers[net]] if net in risers else [])

# Line channel above the switches
# CL and REF share the first track, split at the axis, so the two lines run mirrored.
track(LINE_TRACK, pins["cl"], label="cl")
track(LINE_TRACK, pins["ref"], label="ref")
track(LINE_TRACK + PITCH, pins["vmid"], label="vmid")
track(LINE_TRACK + 2 * PITCH, pins["vddc"], label="vddc")

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
