# Pictures of the drawn blocks for doc/layout.md; run by klayout -zz -r after make layout
import os

import pya

# picture: (blocks, cell shown, width, height) in pixels; blocks after the first are stacked above it
PICTURES = {
    "doc/line_switches.png": (["line_switches"], None, 900, 820),
    "doc/comparator_layout.png": (["comparator"], None, 1000, 640),
    "doc/array_cell.png": (["array"], "bitcell", 900, 420),
    "doc/array_layout.png": (["array"], None, 200, 900),
    "doc/cap_dac_layout.png": (["cap_dac"], None, 200, 900),
    "doc/compute_line.png": (["array", "cap_dac"], None, 200, 1400),
    "doc/row_driver_layout.png": (["row_driver"], None, 900, 320),
    "doc/write_driver_layout.png": (["write_driver"], None, 700, 780),
    "doc/power_header_layout.png": (["power_header"], None, 300, 1000),
    "doc/column_layout.png": (["column"], None, 360, 1300),
}
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (14, 0), (6, 0), (19, 0), (29, 0), (49, 0), (50, 0),
         (66, 0), (67, 0), (36, 0), (126, 0)}


def load(blocks):
    """The blocks' layouts in one, each stacked on the one before, under a cell named line."""
    layout = pya.Layout()
    options = pya.LoadLayoutOptions()
    options.cell_conflict_resolution = pya.LoadLayoutOptions.CellConflictResolution.RenameCell
    for block in blocks:
        layout.read(f"build/gds/{block}.gds", options)
    if len(blocks) > 1:
        line = layout.create_cell("line")
        y = 0
        for block in blocks:
            cell = layout.cell(block)
            line.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(0, y - cell.bbox().bottom)))
            y += cell.bbox().height()
    return layout


for picture, (blocks, shown, width, height) in PICTURES.items():
    layout = load(blocks)
    view = pya.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.cellview(0).cell = layout.cell(shown or ("line" if len(blocks) > 1 else blocks[0]))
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
