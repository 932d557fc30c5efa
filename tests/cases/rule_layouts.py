# Small layouts with known answers for layout/rules.py
import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
NWELL = (31, 0)
TOPMETAL2 = (134, 0)


def um(value):
    return round(value * 1000)


class Sketch:
    def __init__(self, top="top"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top) if top else None

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))

    def tie(self, x, y):
        self.box(ACTIV, x, y, x + 0.78, y + 0.78)
        self.box(PSD, x - 0.03, y - 0.03, x + 0.81, y + 0.81)
        self.box(CONT, x + 0.31, y + 0.31, x + 0.47, y + 0.47)
        self.box(METAL1, x + 0.26, y + 0.26, x + 0.52, y + 0.52)

    def nplus(self, x, y, width=1.0, height=1.0):
        self.box(ACTIV, x, y, x + width, y + height)

    def write(self, path):
        self.layout.write(str(path))
        return path


def good(path):
    """An N+ area 5 um from a tie, two wide Metal1 lines 0.25 um apart and a narrow pair at 0.18 um."""
    sketch = Sketch()
    sketch.tie(0, 0)
    sketch.nplus(5, 0)
    sketch.box(METAL1, 0, 5, 0.5, 8)
    sketch.box(METAL1, 0.75, 5, 1.25, 8)
    sketch.box(METAL1, 3, 5, 3.2, 8)
    sketch.box(METAL1, 3.38, 5, 3.58, 8)
    return sketch.write(path)


def far_nplus(path, distance):
    """An N+ area whose far edge lies the given distance from the only tie."""
    sketch = Sketch()
    sketch.tie(0, 0)
    sketch.nplus(0.78 + distance - 1.0, 0)
    return sketch.write(path)


def nplus_in_well(path):
    """An N+ well tie 25 um from the substrate tie, inside an N-well."""
    sketch = Sketch()
    sketch.tie(0, 0)
    sketch.nplus(25, 0)
    sketch.box(NWELL, 24.5, -0.5, 26.5, 1.5)
    return sketch.write(path)


def untied(path):
    """An N+ area beside P+ that has no contact, so no tie at all."""
    sketch = Sketch()
    sketch.box(ACTIV, 0, 0, 0.78, 0.78)
    sketch.box(PSD, -0.03, -0.03, 0.81, 0.81)
    sketch.nplus(3, 0)
    return sketch.write(path)


def metal_pair(path, layer, width, space, run, wide_first=True, other_width=0.2):
    """A wide line and a narrower one side by side over the given run."""
    sketch = Sketch()
    widths = (width, other_width) if wide_first else (other_width, width)
    sketch.box(layer, 0, 0, widths[0], run)
    sketch.box(layer, widths[0] + space, 0, widths[0] + space + widths[1], run)
    return sketch.write(path)


def no_top(path):
    sketch = Sketch(top=None)
    return sketch.write(path)


def two_tops(path):
    sketch = Sketch()
    sketch.layout.create_cell("other")
    sketch.tie(0, 0)
    return sketch.write(path)
