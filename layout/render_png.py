"""Generate doc/layout.png from the drawn stages in build/gds (run `make layout` first)."""

import os

import klayout.db as db
import klayout.lay as lay

STAGES = ["tia_input", "tia_gain", "tia_output"]
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
HIDDEN = {(63, 0), (51, 0), (52, 0), (26, 0), (7, 21), (1, 20), (14, 0), (111, 0), (40, 0), (44, 0), (28, 0)}


def render(gds_folder, output, width=1200, height=900):
    combined = db.Layout()
    combined.dbu = 0.001
    top = combined.create_cell("stages")
    y = 0.0
    for name in STAGES:
        path = os.path.join(gds_folder, name + ".gds")
        if not os.path.exists(path):
            raise RuntimeError(f"{path} is missing, run make layout")
        source = db.Layout()
        source.read(path)
        stage = combined.create_cell(name)
        stage.copy_tree(source.cell(name))
        box = stage.dbbox()
        top.insert(db.DCellInstArray(stage.cell_index(), db.DTrans(-box.center().x, y - box.top)))
        y -= box.height() + 6.0

    view = lay.LayoutView()
    view.show_layout(combined, True)
    view.load_layer_props(LAYER_PROPERTIES)
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(output, width, height)


render(os.environ.get("LAYOUT_OUT", "build/gds"), os.environ.get("LAYOUT_PNG", "doc/layout.png"))
