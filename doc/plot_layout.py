# ============================================================================
# plot_layout.py   layout plot of the drawn core from its GDS
# ============================================================================
"""Writes doc/figures/layout.png from build/layout/*.gds (make layout-plot)."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ["jabot_stage2", "jabot_sense"]
SPACING_UM = 10.0
WIDTH_PX = 900
TEXT_UM = 4.0
SCALE_UM = 20.0


def main(gds_dir, png):
    layout = db.Layout()
    top = None
    x = 0.0
    for name in CELLS:
        path = os.path.join(gds_dir, name + ".gds")
        if not os.path.isfile(path):
            sys.exit(f"plot_layout.py: no GDS {path}")
        part = db.Layout()
        part.read(path)
        cell = part.cell(name)
        if cell is None:
            sys.exit(f"plot_layout.py: {path} has no cell {name}")
        if top is None:
            layout.dbu = part.dbu
            top = layout.create_cell("jabot_core")
        copy = layout.create_cell(name)
        copy.copy_tree(cell)
        box = copy.dbbox()
        shift = db.DCplxTrans(1.0, 0, False, x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(copy.cell_index(), shift))
        x += box.width() + SPACING_UM

    # names of the two cells and a scale bar, drawn as Metal1 shapes below the cells
    label_layer = layout.layer(8, 0)
    generator = db.TextGenerator.default_generator()

    def text(words, left, bottom):
        shapes = generator.text(words, layout.dbu)
        height = shapes.bbox().height() * layout.dbu
        shapes = generator.text(words, layout.dbu, TEXT_UM / height)
        box = shapes.bbox()
        move = db.Trans(int(round(left / layout.dbu)) - box.left,
                        int(round(bottom / layout.dbu)) - box.bottom)
        top.shapes(label_layer).insert(shapes.transformed(move))

    x = 0.0
    for name in CELLS:
        box = layout.cell(name).dbbox()
        text(name, x, -2.0 * TEXT_UM)
        x += box.width() + SPACING_UM
    bar_bottom = -4.5 * TEXT_UM
    top.shapes(label_layer).insert(db.DBox(0.0, bar_bottom, SCALE_UM, bar_bottom + 1.0))
    text(f"{SCALE_UM:g} um", SCALE_UM + 3.0, bar_bottom - 0.5 * TEXT_UM + 0.5)

    layout_file = os.path.join(gds_dir, "jabot_core_plot.gds")
    layout.write(layout_file)

    view = lay.LayoutView()
    view.load_layout(layout_file, True)
    tech = os.path.join(os.environ["PDK_ROOT"],
                        "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(tech)
    view.add_missing_layers()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()
    bbox = top.dbbox()
    height = int(WIDTH_PX * bbox.height() / bbox.width()) + 40
    view.save_image(png, WIDTH_PX, height)
    os.remove(layout_file)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
