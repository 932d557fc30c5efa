# Pictures of the drawn blocks for doc/layout.md; run by klayout -zz -r after make layout
import os

import pya

# picture: (block, cell shown, width, height) in pixels
PICTURES = {
    "doc/line_switches.png": ("line_switches", None, 900, 820),
    "doc/comparator_layout.png": ("comparator", None, 1000, 640),
    "doc/array_cell.png": ("array", "bitcell", 900, 420),
    "doc/array_layout.png": ("array", None, 260, 1200),
}
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (14, 0), (6, 0), (19, 0), (29, 0), (49, 0), (50, 0),
         (66, 0), (67, 0), (36, 0), (126, 0)}

for picture, (block, shown, width, height) in PICTURES.items():
    view = pya.LayoutView()
    view.load_layout(f"build/gds/{block}.gds", True)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    if shown:
        layout = view.cellview(0).layout()
        view.cellview(0).cell = layout.cell(shown)
    view.max_hier()

    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(picture, width, height)
    print(f"wrote {picture}")
