import os
import sys

import klayout.db as db
import klayout.lay as lay

# diffusion, tap, nwell, poly, li, m1 to m5, MIM
SHOWN = {(65, 20), (65, 44), (64, 20), (66, 20), (67, 20), (68, 20), (69, 20),
         (70, 20), (71, 20), (72, 20), (89, 44)}
CAPTION = (
    "lna_core as drawn (layout only, not extracted or simulated): build/gds/lna_core.gds",
    "from make layout (layout/lna_core.tcl), plotted by make layout-plot (layout/plot.py)",
)
CAPTION_LAYER = (255, 0)  # exists only in this plot


def main(gds, png, width=1800):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("apply-text-trans", "true")
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view.load_layer_props(lyp)
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    cell = top.dbbox()

    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        index = props.layer_index()
        info = layout.get_info(index) if index >= 0 else None
        props.visible = info is not None and (info.layer, info.datatype) in SHOWN
        node.next()

    # caption under the cell, in the plot's own copy of the layout
    lines = CAPTION + (f"cell {cell.width():.1f} x {cell.height():.1f} um",)
    shapes = top.shapes(layout.layer(*CAPTION_LAYER))
    for row, line in enumerate(lines):
        text = db.DText(line, db.DTrans(db.DVector(cell.left, cell.bottom - 6.0 - 5.0 * row)))
        text.size = 3.5
        shapes.insert(text)
    props = lay.LayerProperties()
    props.source_layer, props.source_datatype = CAPTION_LAYER
    props.frame_color = props.fill_color = 0x000000
    view.insert_layer(view.end_layers(), props)

    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    view.save_image(png, width, int(width * box.height() / box.width()) + 1)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], *(int(a) for a in sys.argv[3:]))
