# Comparator of one column, drawn with the kit's PCells; run by klayout -zz -r
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import shapes
from shapes import METAL1, METAL2, METAL3, METAL3_PIN, METAL4, NWELL, PAD, VIA, VIA2, VIA3

OUTPUT = "build/gds/comparator.gds"

# Device sizes in nm as in cells/comparator.spice: kind, w, l. Rows below draw each device in
# the number of parts they list, each part w / parts wide.
SIZES = {
    "m1": ("nmos", 20000, 800),
    "s0": ("nmos", 1500, 130),
    "s1": ("pmos", 1200, 130),
    "m12": ("nmos", 1500, 400),
    "m2": ("nmos", 2000, 500),
    "s3": ("nmos", 2000, 130),
    "s2": ("pmos", 1200, 130),
    "m13": ("nmos", 5000, 400),
    "m3": ("pmos", 2000, 500),
    "s4": ("pmos", 4000, 130),
    "m32": ("pmos", 4000, 130),
    "m23": ("pmos", 2000, 500),
    "mi": ("nmos", 1200, 130),
    "mp": ("pmos", 2400, 130),
    "mset": ("nmos", 6000, 130),
    "mreset": ("nmos", 4000, 130),
    "mlpq": ("pmos", 1000, 130),
    "mlnq": ("nmos", 600, 130),
    "mlpb": ("pmos", 2000, 130),
    "mlnb": ("nmos", 600, 130),
    "mnd1": ("nmos", 600, 130),
    "mnd2": ("nmos", 600, 130),
    "mnd3": ("nmos", 1200, 130),
    "mpd1": ("pmos", 2400, 130),
    "mpd2": ("pmos", 2400, 130),
    "mcn": ("nmos", 500, 130),
    "mcp": ("pmos", 1500, 130),
    "mki": ("nmos", 500, 130),
    "mkip": ("pmos", 300, 130),
    "mk1": ("nmos", 2000, 130),
    "mk2": ("nmos", 2000, 130),
    "mkl1": ("pmos", 300, 250),
    "mkl2": ("pmos", 300, 250),
    "mkon": ("nmos", 1800, 130),
    "mkop": ("pmos", 3600, 130),
}
# The dummies match a quarter of the input pair.
SIZES["dummy"] = ("nmos", SIZES["m1"][1] // 4, SIZES["m1"][2])

# Lengths in nm
PITCH = 600
# The long tracks of C0 and C1 lie further apart, where coupling outweighs stub length.
PAIR_PITCH = 800
METAL2_SPACE = 210
# Stubs, tracks and risers are drawn at the minimum width of 0.2 um between their vias, which still
# meets the vias' side enclosure of 5 nm and cuts their capacitance to their neighbours.
WIRE = 100
VIA_CLEAR = 2 * VIA + 220

drawing = shapes.Drawing("comparator")
layout, top = drawing.layout, drawing.top
box, via1_pad, device, tap = drawing.box, drawing.via1_pad, drawing.device, drawing.tap


# Channels
# Short channels of Metal3 tracks: C0 below the input pair for its gates, C1 above it for the tail
# and Vi, and C2 between row A (NMOS, pins up) and row B (PMOS, pins down) for the latch. Each pair
# of p and n nets lies between two grounded tracks, in C0 with a third between them, and the
# stubs of both nets run to the far track of the pair, so both see the same metal. Names starting
# with "shield" are grounded tracks. Tracks are listed from the rows outwards; nets of the outer
# groups reuse the first tracks of C2 beyond the core. The mtail and atail nets have no track, as
# their pins meet on lanes (below).
C0 = ["vss", "inp", "shield_in", "inn", "shield_in2"]
C1 = ["tail", "shield_vi0", "vip", "vin", "vss"]
# The gates of M12 and M13 come down to tracks of their own above C1, clear of the pair's stubs.
C1A = ["vip", "vin", "shield_vi3"]
C2 = [
    ["vss"],
    ["decp", "clkb"],
    ["decn", "clk"],
    # In the core the tracks beside the clock stay empty, and so does the one between clkrb and the
    # clock's second track. A grounded track beside the clock was slower than an empty one.
    ["q"],
    ["clkr", "qb"],
    ["dout", "ck2"],
    ["tail", "pd", "ck1"],
    ["shield_vout", "clkrb/o"],
    ["voutp", "vddl", "vddr/o"],
    ["voutn"],
    ["shield_vaux"],
    ["vauxp"],
    ["vauxn"],
    ["vddr"],
    ["clkrb"],
    [],
    ["clkr/b"],
]
# These nets have pins in both rows of the core. The pins of row B reach a second track near row B,
# for the decisions only a landing beside MP, so that no stub of one row crosses one of the other.
# Metal4 joins the two.
SPLIT = ["clkr", "decp", "decn"]
# The outer groups have their PMOS row low, at ROW_O, over the first OUTER tracks; nets that
# they share with the core on higher tracks have a track of their own there, joined by Metal4.
OUTER = 9
OUTER_SPLIT = ["clkrb", "vddr"]
PAIRS = [("vip", "vin"), ("voutp", "voutn"), ("vauxp", "vauxn"), ("inp", "inn")]
# M12 and M13 take Vi from C1A below row A, with their gates down.
GATES_DOWN = ["m12", "m13"]
PORTS = ["inp", "inn", "clk", "pd", "dout", "vddr", "vddl", "vss"]

# Row A has the top of its active areas at y = 0 and row B the bottom of its active areas at ROW_B.
ROW_B = 700 + PITCH * (len(C2) - 1) + 900
ROW_O = 700 + PITCH * (OUTER - 1) + 900

track_y = {}
for i, nets_on_track in enumerate(C2):
    for name in nets_on_track:
        net, _, side = name.partition("/")
        track_y["c2" + side, net] = 700 + PITCH * i
# S1 and MP meet their risers on short pieces of Metal3 just below row B.
LANDING = ROW_B - 380
track_y["c2", "vip"] = track_y["c2", "vin"] = track_y["c2b", "decp"] = track_y["c2b", "decn"] = LANDING

# Placement
# Each group is placed leftwards from a cursor, inner entry first; a mirrored group is the same
# placement reflected about the axis x = 0. Entries are devices (name, parts, source, drain,
# gate), ties ("tap", kind, net) and gaps ("gap", length).
SWAP = {"inp": "inn", "inn": "inp", "vip": "vin", "vin": "vip", "voutp": "voutn", "voutn": "voutp",
        "vauxp": "vauxn", "vauxn": "vauxp", "decp": "decn", "decn": "decp"}
pins = []


def placed(row, x0, w, mirror):
    if row in ("b", "o"):
        y0 = (ROW_B if row == "b" else ROW_O) + w
        return db.Trans(db.Trans.R180, -x0, y0) if mirror else db.Trans(db.Trans.M0, x0, y0)
    y0 = ROW_P - w if row == "p" else -w
    return db.Trans(db.Trans.M90, -x0, y0) if mirror else db.Trans(x0, y0)


def place(row, entries, cursor, mirror=False, swap=False, outer=False):
    sign = -1 if mirror else 1
    for entry in entries:
        if entry[0] == "gap":
            cursor -= entry[1]
            continue
        if entry[0] == "tap":
            _, kind, net = entry
            width = 780 if kind == "p" else 1000
            x = cursor - 500 - width // 2
            y = -390 if row == "a" else ROW_B + 390 if row == "b" else ROW_O + 390 if row == "o" else ROW_P - 390
            tap(kind, sign * x, y, width, 780)
            channel = "c2o" if outer and net in OUTER_SPLIT else "c1" if row == "p" else "c2"
            pins.append((net, sign * x, y, channel, -1 if row in ("b", "o") else 1))
            cursor = x - width // 2 - 500
            continue
        name, parts, *nets = entry
        kind, w, l = SIZES[name]
        w //= parts
        # Devices with their gates down pack closer, since they have no risers.
        riser = row != "p" and name not in GATES_DOWN
        x0 = cursor - (1420 + l if riser else 1080 + l)
        where = device(kind, w, l, placed(row, x0, w, mirror), riser)
        for terminal, net in zip("sdg", nets):
            net = SWAP.get(net, net) if swap else net
            if row == "p":
                channel, up = ("c0", -1) if terminal == "g" else ("c1", 1)
            elif terminal == "g" and not riser:
                channel, up = "c1a", -1
            elif outer:
                channel, up = "c2o" if net in OUTER_SPLIT else "c2", -1 if row == "o" else 1
            elif row == "b":
                channel, up = "c2b" if net in SPLIT else "c2", -1
            else:
                channel, up = "c2", 1
            pins.append((net, *where[terminal], channel, up))
        cursor = x0
    return cursor


def tallest(entries):
    return max(SIZES[entry[0]][1] // entry[1] for entry in entries if entry[0] not in ("tap", "gap"))


# Core rows
# The latch is drawn for the p side left of the axis and mirrored for the n side. Devices with a
# pin on Vout, Vaux or Vi sit next to the axis, so the tracks of each pair stay short.
# S0, S3 and S4 are split into mirrored halves, M13 is folded in two. The gap keeps the drains of
# M13 clear of the Vout stubs of row B.
core_a = [
    ("m2", 1, "mtail", "voutp", "voutn"),
    ("m12", 1, "mtail", "voutp", "vip"),
    ("gap", 600),
    ("m13", 2, "vss", "vauxp", "vip"),
    ("m13", 2, "vss", "vauxp", "vip"),
    ("mi", 1, "vss", "decp", "voutp"),
    ("s3", 2, "vss", "mtail", "clkr"),
    ("s0", 2, "vss", "tail", "clkr"),
    ("tap", "p", "vss"),
]
core_b = [
    ("m23", 1, "atail", "vauxp", "voutn"),
    ("m32", 1, "vddr", "voutp", "vauxn"),
    ("m3", 1, "atail", "vauxp", "vauxn"),
    ("s2", 1, "vddr", "voutp", "clkr"),
    ("s1", 1, "vddr", "vip", "clkr"),
    ("mp", 1, "vddr", "decp", "voutp"),
    ("s4", 2, "vddr", "atail", "clkrb"),
]

pins.append(("vss", *tap("p", 0, -390, 780, 780), "c2", 1))
pins.append(("vddr", *tap("n", 0, ROW_B + 390, 1000, 780), "c2", -1))
# The start of each row is chosen so that no stub of row A meets one of row B at the same place.
core_a_end = place("a", core_a, -1400)
place("a", core_a, -1400, mirror=True, swap=True)
core_b_end = place("b", core_b, -400)
place("b", core_b, -400, mirror=True, swap=True)

# Outer groups
# The output latch and NOR on VDDL lie left of the core, the clock shifter and clock inverter
# right of it, each with its NMOS in row A and its PMOS above them at ROW_O, and the devices that
# meet the core nearest to it.
outer_a_left = [
    ("mset", 2, "vss", "qb", "decn"),
    ("mset", 2, "vss", "qb", "decn"),
    ("mreset", 2, "vss", "q", "decp"),
    ("mreset", 2, "vss", "q", "decp"),
    ("mlnq", 1, "vss", "q", "qb"),
    ("mlnb", 1, "vss", "qb", "q"),
    ("mnd1", 1, "vss", "dout", "qb"),
    ("mnd3", 1, "vss", "dout", "decp"),
    ("mnd2", 1, "vss", "dout", "pd"),
    ("tap", "p", "vss"),
]
outer_b_left = [
    ("mlpb", 1, "vddl", "qb", "q"),
    ("mlpq", 1, "vddl", "q", "qb"),
    ("mpd2", 1, "dstack", "dout", "qb"),
    ("mpd1", 1, "vddl", "dstack", "pd"),
    ("tap", "n", "vddl"),
]
outer_a_right = [
    ("mkon", 1, "vss", "clkr", "ck1"),
    ("mcn", 1, "vss", "clkrb", "clkr"),
    ("mk1", 1, "vss", "ck1", "clk"),
    ("mk2", 1, "vss", "ck2", "clkb"),
    ("mki", 1, "vss", "clkb", "clk"),
    ("tap", "p", "vss"),
]
outer_b_right = [
    ("mkop", 2, "vddr", "clkr", "ck1"),
    ("mkop", 2, "vddr", "clkr", "ck1"),
    ("mcp", 1, "vddr", "clkrb", "clkr"),
    ("mkl1", 1, "vddr", "ck1", "ck2"),
    ("mkl2", 1, "vddr", "ck2", "ck1"),
    ("mkip", 1, "vddr", "clkb", "clk"),
    ("tap", "n", "vddr"),
]
outer_start = min(core_a_end, core_b_end)
# Each group has its PMOS row over its NMOS row. Devices stacked over each other share their
# drain and gate nets where they can, and the track order keeps the other stubs apart.
outer_a_left_end = place("a", outer_a_left, outer_start, outer=True)
outer_b_left_end = place("o", outer_b_left, outer_start, outer=True)
outer_a_right_end = place("a", outer_a_right, outer_start, mirror=True, outer=True)
outer_b_right_end = place("o", outer_b_right, outer_start, mirror=True, outer=True)

# Input pair
# The pair is split into four quarters a device, in the order B A A B A B B A (A = M1p) with a
# dummy at each end, so its two devices share one centroid on the axis and swap places in the mirror.
pair = [
    ("m1", 4, "tail", "vin", "inn"),
    ("m1", 4, "tail", "vip", "inp"),
    ("m1", 4, "tail", "vip", "inp"),
    ("m1", 4, "tail", "vin", "inn"),
    ("dummy", 1, "vss", "vss", "vss"),
    ("tap", "p", "vss"),
]
# The pair hangs below the deepest device of row A, with C1A and C1 in between.
deepest = tallest(core_a + outer_a_left + outer_a_right)
C1A_TOP = -deepest - 530 - METAL2_SPACE - PAD - PAD
for i, net in enumerate(reversed(C1A)):
    track_y["c1a", net] = C1A_TOP - PITCH * i
ROW_P = C1A_TOP - PITCH * (len(C1A) - 1) - PITCH - 700 - PAIR_PITCH * (len(C1) - 1)
for i, net in enumerate(C1):
    track_y["c1", net] = ROW_P + 700 + PAIR_PITCH * i
for i, net in enumerate(C0):
    track_y["c0", net] = ROW_P - SIZES["m1"][1] // 4 - 1000 - PAIR_PITCH * i
place("p", pair, -200)
place("p", pair, -200, mirror=True, swap=True)

# Wells
# The core well is one box across the axis; the outer wells sit lower, at ROW_O.
box(NWELL, core_b_end - 400, ROW_B - 310, -core_b_end + 400, ROW_B + tallest(core_b) + 310)
box(NWELL, outer_b_left_end + 200, ROW_O - 310, outer_start - 300, ROW_O + tallest(outer_b_left) + 310)
box(NWELL, -outer_b_right_end - 200, ROW_O - 310, -outer_start + 300, ROW_O + tallest(outer_b_right) + 310)

# Lanes
# Pins of one net in one row are joined on Metal1 lanes just outside the row, reached from each
# pin by Metal2, and only the pin nearest the axis goes on to its track. A net whose pins all lie
# in one row needs no track at all. Lanes are handed out in mirrored pairs, so both sides stay alike.
LANE_FIRST = 380
LANE_PITCH = 450
LANES = 4
METAL1_SPACE = 180
lane_pins = {}
for index, (net, x, y, channel, up) in enumerate(pins):
    if channel not in ("c2", "c2o") or net in ("vss", "vddr", "vddl") or x == 0:
        continue
    row = "a" if y <= 0 else "b" if abs(x) < -outer_start else "o"
    lane_pins.setdefault((row, net), []).append(index)
groups = {}
for (row, net), indices in lane_pins.items():
    if net not in SWAP and len([p for p in pins if p[0] == net]) == len(indices):
        groups[row, net, 0] = indices
        continue
    for side in (-1, 1):
        on_side = [i for i in indices if pins[i][1] * side > 0]
        if len(on_side) > 1:
            groups[row, net, side] = on_side


def interval(key):
    xs = [pins[i][1] for i in groups[key]]
    return min(xs) - 2 * PAD - METAL1_SPACE, max(xs) + 2 * PAD + METAL1_SPACE


def apart(a, b):
    return a[1] < b[0] or b[1] < a[0]


# Longest groups first; a group that finds no free lane keeps its stubs.
lane_of = {}
for key in sorted(groups, key=lambda k: interval(k)[0] - interval(k)[1]):
    if key in lane_of:
        continue
    row, net, side = key
    mirror = (row, SWAP.get(net, net), -side)
    pair_keys = [key] + ([mirror] if mirror != key and mirror in groups else [])
    if len(pair_keys) == 2 and not apart(interval(key), interval(mirror)):
        continue
    for lane in range(LANES):
        taken = [interval(k) for k, v in lane_of.items() if v == lane and k[0] == row]
        if all(apart(interval(k), other) for k in pair_keys for other in taken):
            lane_of.update((k, lane) for k in pair_keys)
            break
lane_stubs = []
dropped = set()
for key, lane in lane_of.items():
    row, net, side = key
    offset = LANE_FIRST + LANE_PITCH * lane
    y_lane = offset if row == "a" else {"b": ROW_B, "o": ROW_O}[row] - offset
    indices = groups[key]
    xs = [pins[i][1] for i in indices]
    box(METAL1, min(xs) - PAD, y_lane - WIRE, max(xs) + PAD, y_lane + WIRE)
    kept = None if side == 0 else min(indices, key=lambda i: abs(pins[i][1]))
    # The kept pin runs to the lane as well, since its track may lie nearer the row.
    for i in indices:
        _, x, y, _, _ = pins[i]
        via1_pad(x, y_lane)
        box(METAL2, x - WIRE, y, x + WIRE, y_lane)
        lane_stubs.append((net, x, min(y, y_lane) - PAD, max(y, y_lane) + PAD))
        if i != kept:
            dropped.add(i)
pins = [p for i, p in enumerate(pins) if i not in dropped]

# Spans
nets = {}
for net, x, y, channel, up in pins:
    nets.setdefault((channel, net), []).append((x, y, up))
span = {key: [min(p[0] for p in points), max(p[0] for p in points)] for key, points in nets.items()}

# Risers
# Tail and Vi rise from C1 into C2 on Metal4, which nothing else uses, across row A. The Vi risers
# mirror each other and both cover the tracks of both nets, like the stubs. The split nets rise
# from their track near row A to the one near row B, the outer ones from their own track to the
# core's.
risers = []


def riser(net, channels, start, step):
    """Find the first x from start, in steps, clear of the vias and of the other risers."""
    vias = [p[0] for channel in channels for p in nets.get((channel, net), [])]
    x = start
    while any(abs(x - v) < VIA_CLEAR for v in vias) or any(abs(x - r[1]) < 2 * PAD + 300 for r in risers):
        x += step
    risers.append((net, x, channels))
    for channel in channels:
        low, high = span.get((channel, net), [x, x])
        span[channel, net] = [min(low, x), max(high, x)]
    return x


# The shields of C2 end beside the core and reach vss through a Metal4 tie on each side.
core_reach = max(max(abs(x) for x in span["c2", net]) for pair_nets in PAIRS[1:3] for net in pair_nets) + 1000
ties = [-core_reach, core_reach]
risers.extend(("tie", x, ()) for x in ties)

riser("tail", ("c1", "c2"), 0, 100)
vi_x = riser("vip", ("c1", "c1a", "c2"), span["c2", "vip"][0], 100)
if riser("vin", ("c1", "c1a", "c2"), -vi_x, 100) != -vi_x:
    raise RuntimeError("the Vi risers are not mirrored")
riser("clkr", ("c2", "c2b"), 0, 100)
dec_x = riser("decp", ("c2", "c2b"), span["c2b", "decp"][0], -100)
riser("decn", ("c2", "c2b"), -dec_x, 100)
for net in OUTER_SPLIT:
    riser(net, ("c2o", "c2"), span["c2o", net][0], 100)
risers = [r for r in risers if r[0] != "tie"]

left_end = min(p[1] for p in pins)
right_end = max(p[1] for p in pins)
strap_x = left_end - 1000
span["c2", "vss"] = [strap_x, right_end]
pairs = [(channel, p, n) for p, n in PAIRS for channel in ("c0", "c1", "c1a", "c2", "c2b") if (channel, p) in span]
for channel, p, n in pairs:
    low = min(span[channel, p][0], -span[channel, n][1])
    high = max(span[channel, p][1], -span[channel, n][0])
    span[channel, p], span[channel, n] = [low, high], [-high, -low]
shields = [key for key in track_y if key[0] == "c2" and key[1].startswith("shield")]
grounded = [key for key in track_y if key not in shields and (key[1] == "vss" or key[1].startswith("shield"))]
for channel, net in grounded:
    far = max(high for (c, name), (_, high) in span.items() if c == channel and name not in ("vss", "vddr"))
    span[channel, net] = [strap_x, max(far + 1000, span.get((channel, net), [0, 0])[1])]
# The grounded tracks outside C2 meet a Metal2 strap beyond the left end.
ground_ys = [track_y[key] for key in grounded]
box(METAL2, strap_x - PAD, min(ground_ys) - PAD, strap_x + PAD, max(ground_ys) + PAD)
for y in ground_ys:
    box(VIA2, strap_x - VIA, y - VIA, strap_x + VIA, y + VIA)
for key in shields:
    span[key] = ties
for x in ties:
    box(METAL4, x - WIRE, track_y["c2", "vss"] - PAD, x + WIRE, max(track_y[key] for key in shields) + PAD)
    for y in [track_y["c2", "vss"]] + [track_y[key] for key in shields]:
        box(VIA3, x - VIA, y - VIA, x + VIA, y + VIA)

reach = {}
for channel, p, n in pairs:
    ys = [track_y[channel, p], track_y[channel, n]]
    for net in (p, n):
        reach[channel, net] = (min(ys), max(ys))

for net, x, channels in risers:
    low = min(reach.get((channels[0], net), (track_y[channels[0], net],) * 2))
    high = max(reach.get((channels[-1], net), (track_y[channels[-1], net],) * 2))
    box(METAL4, x - WIRE, low - PAD, x + WIRE, high + PAD)
    for channel in channels:
        y = track_y[channel, net]
        box(VIA3, x - VIA, y - VIA, x + VIA, y + VIA)

# Stubs
stubs = list(lane_stubs)
for (channel, net), points in nets.items():
    y_track = track_y[channel, net]
    low, high = reach.get((channel, net), (y_track, y_track))
    vias = []
    for x, y, up in sorted(points):
        end = high + PAD if up > 0 else low - PAD
        box(METAL2, x - WIRE, y, x + WIRE, end)
        stubs.append((net, x, min(y - PAD, end), max(y + PAD, end)))
        near = [v for v in vias if abs(v - x) < VIA_CLEAR]
        if near:
            box(METAL2, min(x, near[0]) - PAD, y_track - PAD, max(x, near[0]) + PAD, y_track + PAD)
        else:
            box(VIA2, x - VIA, y_track - VIA, x + VIA, y_track + VIA)
            vias.append(x)

# Stubs of two nets that run past each other at one place would short on Metal2. Two stubs of
# one net that close are filled in between, since the gap would break the Metal2 notch rule.
meetings = []
for i, (net1, x1, low1, high1) in enumerate(stubs):
    for net2, x2, low2, high2 in stubs[i + 1:]:
        if abs(x1 - x2) < 2 * PAD + METAL2_SPACE and low1 < high2 + METAL2_SPACE and low2 < high1 + METAL2_SPACE:
            if net1 != net2:
                meetings.append(f"{net1} and {net2} near x = {x1}")
            elif max(low1, low2) < min(high1, high2):
                box(METAL2, x1, max(low1, low2), x2, min(high1, high2))
if meetings:
    raise RuntimeError("Metal2 stubs meet: " + ", ".join(meetings))

# Tracks
for key, (x1, x2) in span.items():
    for other, (o1, o2) in span.items():
        if other != key and track_y[key] == track_y[other] and x1 <= o1 and o1 - x2 < 2 * PAD + METAL2_SPACE + PITCH:
            raise RuntimeError(f"{key[1]} and {other[1]} overlap on one track")
for (channel, net), (x1, x2) in span.items():
    y = track_y[channel, net]
    # Short pieces grow to the minimum Metal3 area of 0.144 um2.
    grow = max(0, 800 - (x2 - x1 + 2 * PAD)) // 2
    box(METAL3, x1 - PAD - grow, y - WIRE, x2 + PAD + grow, y + WIRE)
    if net in PORTS and (channel == "c2" or net in ("inp", "inn")):
        box(METAL3_PIN, x1 - PAD, y - WIRE, x1 + PAD, y + WIRE)
        top.shapes(layout.layer(*METAL3_PIN)).insert(db.Text(net, db.Trans(x1, y)))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
