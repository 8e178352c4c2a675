# ----------------------------------------------------------------------------
# plot_layout.py    the drawn blocks side by side
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT    = Path(__file__).resolve().parents[1]
BLOCKS  = ("osc_core", "osc_tail_dac", "osc_cap_bank", "osc_peak_detector", "osc_comparator",
           "osc_buffer")
TARGET  = ROOT / "doc" / "plots" / "layout.png"
SPACING = 16.0
WIDTH   = 1200
NOTE    = (200, 0)
LETTER  = 3.0
BAR     = 20.0


def main():
    sheet = db.Layout()
    sheet.dbu = 0.001
    page = sheet.create_cell("layout_plot")
    note = sheet.layer(*NOTE)
    writer = db.TextGenerator.default_generator()
    left = 0.0

    # blocks in a row from left to right, bottoms aligned
    for block in BLOCKS:
        path = ROOT / "build" / "gds" / f"{block}.gds"
        if not path.is_file():
            sys.exit(f"plot_layout: {path} is missing; run make layout first")
        source = db.Layout()
        try:
            source.read(str(path))
        except RuntimeError as error:
            sys.exit(f"plot_layout: {path} is unreadable: {error}")
        if len(source.top_cells()) != 1:
            sys.exit(f"plot_layout: {path} has {len(source.top_cells())} top cells, expected one")

        cell = sheet.create_cell(block)
        cell.copy_tree(source.top_cells()[0])
        extent = cell.dbbox()
        page.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(left - extent.left, -extent.bottom)))

        # name under the block
        name = writer.text(block, sheet.dbu, LETTER).moved(db.Vector(round(left / sheet.dbu), round(-2 * LETTER / sheet.dbu)))
        page.shapes(note).insert(name)
        left += extent.width() + SPACING

    # scale bar
    page.shapes(note).insert(db.DBox(0, -4 * LETTER, BAR, -4 * LETTER + 1.0))
    label = writer.text(f"{BAR:g} um", sheet.dbu, LETTER)
    page.shapes(note).insert(label.moved(db.Vector(round((BAR + 2) / sheet.dbu), round(-4.6 * LETTER / sheet.dbu))))

    # picture with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.set_config("grid-show-ruler", "false")
    view.show_layout(sheet, False)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    names = lay.LayerPropertiesNode()
    names.source = f"{NOTE[0]}/{NOTE[1]}@1"
    names.fill_color = 0x000000
    names.frame_color = 0x000000
    names.dither_pattern = 0
    view.insert_layer(view.end_layers(), names)
    view.max_hier()
    frame = page.dbbox().enlarged(4.0, 4.0)
    view.zoom_box(frame)
    TARGET.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(TARGET), WIDTH, round(WIDTH * frame.height() / frame.width()))
    print(f"wrote {TARGET.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
