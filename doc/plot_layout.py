# ----------------------------------------------------------------------------
# plot_layout.py    the drawn blocks and the analog macro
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
BACK    = (201, 0)
LETTER  = 3.0
BAR     = 20.0

MACRO        = ROOT / "build" / "gds" / "osc_analog.gds"
MACRO_TARGET = ROOT / "doc" / "plots" / "osc_analog_layout.png"
MACRO_NAMES  = {"osc_buffer": "buffer", "osc_core": "core", "osc_tail_dac": "DAC",
                "osc_cap_bank": "bank", "osc_peak_detector": "detector",
                "osc_comparator": "comparator"}
MACRO_WIDTH  = 420
MACRO_LETTER = 5.0
MACRO_BAR    = 50.0


def read_gds(path, layout):
    if not path.is_file():
        sys.exit(f"plot_layout: {path} is missing; run make layout first")
    try:
        layout.read(str(path))
    except RuntimeError as error:
        sys.exit(f"plot_layout: {path} is unreadable: {error}")
    if len(layout.top_cells()) != 1:
        sys.exit(f"plot_layout: {path} has {len(layout.top_cells())} top cells, expected one")
    return layout.top_cells()[0]


def save(sheet, page, target, width, overlays):
    """Picture with the kit's layer colours, the overlay layers drawn last."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.set_config("grid-show-ruler", "false")
    view.show_layout(sheet, False)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    for (number, datatype), colour in overlays:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    frame = page.dbbox().enlarged(4.0, 4.0)
    view.zoom_box(frame)
    target.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(target), width, round(width * frame.height() / frame.width()))
    print(f"wrote {target.relative_to(ROOT)}")


def blocks():
    sheet = db.Layout()
    sheet.dbu = 0.001
    page = sheet.create_cell("layout_plot")
    note = sheet.layer(*NOTE)
    writer = db.TextGenerator.default_generator()
    left = 0.0

    # blocks in a row from left to right, bottoms aligned
    for block in BLOCKS:
        source = db.Layout()
        top = read_gds(ROOT / "build" / "gds" / f"{block}.gds", source)
        cell = sheet.create_cell(block)
        cell.copy_tree(top)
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
    save(sheet, page, TARGET, WIDTH, [(NOTE, 0x000000)])


def macro():
    sheet = db.Layout()
    page = read_gds(MACRO, sheet)
    note, back = sheet.layer(*NOTE), sheet.layer(*BACK)
    outline = page.dbbox()
    writer = db.TextGenerator.default_generator()

    # one area for each block, one for the kit cells and one for the power-down devices
    areas = {}
    for instance in page.each_inst():
        name = instance.cell.name
        group = MACRO_NAMES.get(name, "kit cells" if name.startswith("sg13g2_") else "power-down")
        areas[group] = areas.get(group, db.DBox()) + instance.dbbox()

    # names on white in each area's middle, the kit cells' under their row
    for group, area in areas.items():
        text = writer.text(group, sheet.dbu, MACRO_LETTER)
        at = area.center() - text.bbox().to_dtype(sheet.dbu).center()
        if group == "kit cells":
            at = db.DVector(area.left, area.bottom - 3 * MACRO_LETTER) - text.bbox().to_dtype(sheet.dbu).p1
        text.move(db.Vector(round(at.x / sheet.dbu), round(at.y / sheet.dbu)))
        page.shapes(back).insert(text.bbox().enlarged(round(1.0 / sheet.dbu)))
        page.shapes(note).insert(text)

    # outline and scale bar
    page.shapes(note).insert(db.Region(outline.to_itype(sheet.dbu))
                             - db.Region(outline.enlarged(-0.6, -0.6).to_itype(sheet.dbu)))
    bar_y = outline.bottom - 2.4 * MACRO_LETTER
    page.shapes(note).insert(db.DBox(outline.right - MACRO_BAR, bar_y, outline.right, bar_y + 1.5))
    label = writer.text(f"{MACRO_BAR:g} um", sheet.dbu, MACRO_LETTER)
    page.shapes(note).insert(label.moved(db.Vector(round((outline.right - MACRO_BAR) / sheet.dbu),
                                                   round((bar_y - 1.6 * MACRO_LETTER) / sheet.dbu))))
    save(sheet, page, MACRO_TARGET, MACRO_WIDTH, [(BACK, 0xffffff), (NOTE, 0x000000)])


def main():
    blocks()
    macro()


if __name__ == "__main__":
    main()
