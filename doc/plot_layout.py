# ----------------------------------------------------------------------------
# plot_layout.py    the three drawn blocks side by side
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
SPACING = 10.0
WIDTH   = 900


def main():
    sheet = db.Layout()
    sheet.dbu = 0.001
    page = sheet.create_cell("layout_plot")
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
        left += extent.width() + SPACING

    # picture with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.show_layout(sheet, False)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    frame = page.dbbox().enlarged(4.0, 4.0)
    view.zoom_box(frame)
    TARGET.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(TARGET), WIDTH, round(WIDTH * frame.height() / frame.width()))
    print(f"wrote {TARGET.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
