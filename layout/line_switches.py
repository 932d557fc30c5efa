# Line switches of one column, drawn with the kit's PCells; run by klayout -zz -r
import os

import klayout.db as db

OUTPUT = "build/gds/line_switches.gds"

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
NWELL = (31, 0)

# Lengths in nm. Pads are 290 nm square around a 190 nm via, so every via has 50 nm of metal on all sides.
PAD = 145
VIA = 95
PITCH = 600

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("line_switches")


def box(layer, x1, y1, x2, y2, trans=db.Trans()):
    index = layout.layer(*layer)
    top.shapes(index).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).transformed(trans))


def via1_pad(x, y, trans=db.Trans()):
    box(METAL1, x - PAD, y - PAD, x + PAD, y + PAD, trans)
    box(VIA1, x - VIA, y - VIA, x + VIA, y + VIA, trans)
    box(METAL2, x - PAD, y - PAD, x + PAD, y + PAD, trans)


def device(kind, w, l, trans):
    """Place one MOS PCell and its gate and source/drain pins; return the pins in top coordinates.

    In the PCell's own frame the active area spans x 0 to 680 + l and y 0 to w, with the source
    contacts at x 150 and the drain contacts at x 530 + l. The gate pad goes below the active area
    and the source and drain pins sit at its top end, so that gate wiring and channel wiring leave
    on opposite sides.
    """
    pcell = layout.create_cell(kind, "SG13_dev", {"w": f"{w / 1000:g}u", "l": f"{l / 1000:g}u", "ng": 1})
    top.insert(db.CellInstArray(pcell.cell_index(), trans))

    # gate pad
    gate_x = 340 + l // 2
    half = max(l, 300) // 2
    box(GATPOLY, gate_x - half, -530, gate_x + half, -180, trans)
    box(CONT, gate_x - 80, -460, gate_x + 80, -300, trans)
    box(METAL1, gate_x - PAD, -540, gate_x + PAD, -200, trans)
    box(VIA1, gate_x - VIA, -475, gate_x + VIA, -285, trans)
    box(METAL2, gate_x - PAD, -525, gate_x + PAD, -235, trans)

    # source and drain pins
    # The Metal1 pad reaches 40 nm past the strip end to meet the minimum Metal1 area on 0.3 um devices.
    for x in (150, 530 + l):
        box(METAL1, x - PAD, w - 2 * PAD, x + PAD, w + 40, trans)
        box(VIA1, x - VIA, w - PAD - VIA, x + VIA, w - PAD + VIA, trans)
        box(METAL2, x - PAD, w - 2 * PAD, x + PAD, w, trans)

    def pin(x, y):
        point = trans * db.Point(x, y)
        return point.x, point.y

    return {"s": pin(150, w - PAD), "d": pin(530 + l, w - PAD), "g": pin(gate_x, -380)}


def tap(kind, x, y, width, height, trans=db.Trans()):
    """Draw a substrate ("p") or well ("n") tie centred on (x, y); return its pin."""
    x1, y1 = x - width // 2, y - height // 2
    box(ACTIV, x1, y1, x1 + width, y1 + height, trans)
    if kind == "p":
        box(PSD, x1 - 30, y1 - 30, x1 + width + 30, y1 + height + 30, trans)

    columns = (width - 140 + 180) // 340
    rows = (height - 140 + 180) // 340
    cx0 = x - (columns * 340 - 180) // 2
    cy0 = y - (rows * 340 - 180) // 2
    for i in range(columns):
        for j in range(rows):
            box(CONT, cx0 + 340 * i, cy0 + 340 * j, cx0 + 340 * i + 160, cy0 + 340 * j + 160, trans)
    box(METAL1, cx0 - 50, cy0 - 50, cx0 + columns * 340 - 130, cy0 + rows * 340 - 130, trans)
    via1_pad(x, y, trans)

    point = trans * db.Point(x, y)
    return point.x, point.y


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

    n_switch = device("nmos", 4000, 500, placed(-2170))
    p_switch = device("pmos", 4000, 130, placed(-4480))
    line = "cl" if sign > 0 else "ref"
    pins.setdefault(line, []).extend([n_switch["d"], p_switch["d"]])
    pins.setdefault("vmid", []).extend([n_switch["s"], p_switch["s"]])
    pins.setdefault("rst", []).append(n_switch["g"])
    pins.setdefault("rst_rb", []).append(p_switch["g"])
    pins.setdefault("vddc", []).append(tap("n", -5580, 2000, 1000, 780, mirror))
    box(NWELL, -6400, -310, -3360, 4310, mirror)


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
track(4600, pins["cl"], label="cl")
track(4600, pins["ref"], label="ref")
track(5200, pins["vmid"], label="vmid")
track(5800, pins["vddc"], label="vddc")

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
