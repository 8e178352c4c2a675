# ----------------------------------------------------------------------------
# osc_analog_layout.py    the analog macro's layout, blocks named
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT   = Path(__file__).resolve().parents[2]
SOURCE = ROOT / "build" / "gds" / "osc_analog.gds"
TARGET = ROOT / "doc" / "plots" / "osc_analog_layout.png"
NAMES  = {"osc_buffer": "buffer", "osc_core": "core", "osc_tail_dac": "DAC", "osc_cap_bank": "bank",
          "osc_peak_detector": "detector", "osc_comparator": "comparator"}
NOTE   = (200, 0)
BACK   = (201, 0)
WIDTH  = 420
LETTER = 5.0
BAR    = 50.0


def main():
    if not SOURCE.is_file():
        sys.exit(f"osc_analog_layout: {SOURCE} is missing; run make layout first")
    sheet = db.Layout()
    try:
        sheet.read(str(SOURCE))
    except RuntimeError as error:
        sys.exit(f"osc_analog_layout: {SOURCE} is unreadable: {error}")
    page = sheet.cell("osc_analog")
    note, back = sheet.layer(*NOTE), sheet.layer(*BACK)
    outline = page.dbbox()
    writer = db.TextGenerator.default_generator()

    # one box for each block, and one for the kit cells and for the power-down devices
    areas = {}
    for instance in page.each_inst():
        name = instance.cell.name
        group = NAMES.get(name, "kit cells" if name.startswith("sg13g2_") else "power-down")
        areas[group] = areas.get(group, db.DBox()) + instance.dbbox()

    # names on white in each area's middle, the kit cells' under their row
    for group, area in areas.items():
        text = writer.text(group, sheet.dbu, LETTER)
        at = area.center() - text.bbox().to_dtype(sheet.dbu).center()
        if group == "kit cells":
            at = db.DVector(area.left, area.bottom - 3 * LETTER) - text.bbox().to_dtype(sheet.dbu).p1
        text.move(db.Vector(round(at.x / sheet.dbu), round(at.y / sheet.dbu)))
        page.shapes(back).insert(text.bbox().enlarged(round(1.0 / sheet.dbu)))
        page.shapes(note).insert(text)

    # outline and scale bar
    page.shapes(note).insert(db.Region(outline.to_itype(sheet.dbu)) - db.Region(outline.enlarged(-0.6, -0.6).to_itype(sheet.dbu)))
    bar_y = outline.bottom - 2.4 * LETTER
    page.shapes(note).insert(db.DBox(outline.right - BAR, bar_y, outline.right, bar_y + 1.5))
    label = writer.text(f"{BAR:g} um", sheet.dbu, LETTER)
    page.shapes(note).insert(label.moved(db.Vector(round((outline.right - BAR) / sheet.dbu),
                                                   round((bar_y - 1.6 * LETTER) / sheet.dbu))))

    # picture with the kit's layer colours, names over everything
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.set_config("grid-show-ruler", "false")
    view.show_layout(sheet, False)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    for (number, datatype), colour in ((BACK, 0xffffff), (NOTE, 0x000000)):
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    frame = page.dbbox().enlarged(4.0, 4.0)
    view.zoom_box(frame)
    TARGET.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(TARGET), WIDTH, round(WIDTH * frame.height() / frame.width()))
    print(f"wrote {TARGET.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
