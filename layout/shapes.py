# Layers, pads, MOS PCells with pins, and ties shared by the layout scripts
import klayout.db as db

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
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPMETAL1_PIN = (126, 2)

# Lengths in nm. Pads are 290 nm square around a 190 nm via, so every via has 50 nm of metal on all sides.
PAD = 145
VIA = 95


class Drawing:
    """One top cell of the kit's technology, in nm."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2, trans=db.Trans()):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).transformed(trans))

    def via(self, layer, x, y, trans=db.Trans()):
        """A via of the least size centred on (x, y)."""
        self.box(layer, x - VIA, y - VIA, x + VIA, y + VIA, trans)

    def label(self, layer, name, x1, y1, x2, y2):
        """A pin shape with its net's name at its middle."""
        self.box(layer, x1, y1, x2, y2)
        self.top.shapes(self.layout.layer(*layer)).insert(db.Text(name, db.Trans((x1 + x2) // 2, (y1 + y2) // 2)))

    def via1_pad(self, x, y, trans=db.Trans()):
        self.box(METAL1, x - PAD, y - PAD, x + PAD, y + PAD, trans)
        self.box(VIA1, x - VIA, y - VIA, x + VIA, y + VIA, trans)
        self.box(METAL2, x - PAD, y - PAD, x + PAD, y + PAD, trans)

    def device(self, kind, w, l, trans, riser=False):
        """Place one MOS PCell with its pins; return the pins in top coordinates.

        In the PCell's own frame the active area spans x 0 to 680 + l and y 0 to w, with the source
        contacts at x 150 and the drain contacts at x 530 + l. Source and drain pins sit at the top end
        of the active area. The gate pad sits below it. With a riser, a Metal2 strap takes the gate to
        x 1060 + l, beside the drain, so that all three pins reach one channel; without, the gate pin
        is the pad itself and leaves downwards.
        """
        pcell = self.layout.create_cell(kind, "SG13_dev", {"w": f"{w / 1000:g}u", "l": f"{l / 1000:g}u", "ng": 1})
        self.top.insert(db.CellInstArray(pcell.cell_index(), trans))

        # gate pad
        gate_x = 340 + l // 2
        riser_x = 1060 + l if riser else gate_x
        half = max(l, 300) // 2
        self.box(GATPOLY, gate_x - half, -530, gate_x + half, -180, trans)
        self.box(CONT, gate_x - 80, -460, gate_x + 80, -300, trans)
        self.box(METAL1, gate_x - PAD, -540, gate_x + PAD, -200, trans)
        self.box(VIA1, gate_x - VIA, -475, gate_x + VIA, -285, trans)
        self.box(METAL2, gate_x - PAD, -525, riser_x + PAD, -235, trans)

        # source and drain pins
        # The Metal1 pad reaches 40 nm past the strip end to meet the minimum Metal1 area on 0.3 um devices.
        for x in (150, 530 + l):
            self.box(METAL1, x - PAD, w - 2 * PAD, x + PAD, w + 40, trans)
            self.box(VIA1, x - VIA, w - PAD - VIA, x + VIA, w - PAD + VIA, trans)
            self.box(METAL2, x - PAD, w - 2 * PAD, x + PAD, w, trans)

        def pin(x, y):
            point = trans * db.Point(x, y)
            return point.x, point.y

        return {"s": pin(150, w - PAD), "d": pin(530 + l, w - PAD), "g": pin(riser_x, -380)}

    def track(self, pins, y, ends=(), least=0, share=0):
        """Metal2 stubs from pins to a Metal3 track at y, which spans the pins and the ends.

        A stub that lands within share of an earlier via on the track takes that via through a
        Metal2 bridge, since the two vias would merge. A track shorter than least grows about its
        middle. Returns the stubs' boxes.
        """
        stubs, vias = [], []
        for x, pin_y in pins:
            stub = (x - PAD, min(pin_y, y) - PAD, x + PAD, max(pin_y, y) + PAD)
            self.box(METAL2, *stub)
            stubs.append(stub)
            near = [v for v in vias if abs(v - x) < share]
            if near:
                self.box(METAL2, min(x, near[0]) - PAD, y - PAD, max(x, near[0]) + PAD, y + PAD)
            else:
                self.via(VIA2, x, y)
                vias.append(x)
        xs = [x for x, _ in pins] + list(ends)
        left, right = min(xs) - PAD, max(xs) + PAD
        if right - left < least:
            middle = (left + right) // 10 * 5
            left, right = middle - least // 2, middle + least // 2
        self.box(METAL3, left, y - PAD, right, y + PAD)
        return stubs

    def tap(self, kind, x, y, width, height, trans=db.Trans()):
        """Draw a substrate ("p") or well ("n") tie centred on (x, y); return its pin."""
        x1, y1 = x - width // 2, y - height // 2
        self.box(ACTIV, x1, y1, x1 + width, y1 + height, trans)
        if kind == "p":
            self.box(PSD, x1 - 30, y1 - 30, x1 + width + 30, y1 + height + 30, trans)

        columns = (width - 140 + 180) // 340
        rows = (height - 140 + 180) // 340
        cx0 = x - (columns * 340 - 180) // 2
        cy0 = y - (rows * 340 - 180) // 2
        for i in range(columns):
            for j in range(rows):
                self.box(CONT, cx0 + 340 * i, cy0 + 340 * j, cx0 + 340 * i + 160, cy0 + 340 * j + 160, trans)
        self.box(METAL1, cx0 - 50, cy0 - 50, cx0 + columns * 340 - 130, cy0 + rows * 340 - 130, trans)
        self.via1_pad(x, y, trans)

        point = trans * db.Point(x, y)
        return point.x, point.y
