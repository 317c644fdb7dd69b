# Draws slicer_layout.png from the GDS that layout/slicer.tcl writes; run with $PYTHON_EXE after make layout.
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent.parent
GDS = ROOT / "build" / "layout" / "slicer.gds"
PLOT = ROOT / "doc" / "plots" / "slicer_layout.png"

PIXELS_PER_UM = 34
MARGIN_UM = 0.6
CAPTION_UM = 0.9  # letter height
CAPTION_LAYER = (1000, 0)  # not a kit layer

# SG13G2 GDS layer, fill, dither pattern (0 solid, 1 hollow, 2 dotted, 5 and 9 hatched)
LAYERS = [
    ("NWell", (31, 0), "#d8d0c0", 2),
    ("Activ", (1, 0), "#3aa845", 0),
    ("GatPoly", (5, 0), "#d02020", 0),
    ("Cont", (6, 0), "#202020", 0),
    ("Metal1", (8, 0), "#2e5fd0", 5),
    ("Via1", (19, 0), "#102060", 0),
    ("Metal2", (10, 0), "#e08a10", 9),
    ("Via2", (29, 0), "#704008", 0),
    ("Metal3", (30, 0), "#9a40c0", 5),
    ("Via3", (49, 0), "#401850", 0),
    ("Metal4", (50, 0), "#20a0a0", 9),
]


def caption(layout, cell):
    box = cell.dbbox()
    text = f"slicer {box.width():.1f} x {box.height():.1f} um"
    glyphs = db.TextGenerator.default_generator().text(text, layout.dbu, CAPTION_UM)

    # KLayout's stock font is wide, so a caption longer than the cell is shrunk to fit
    width = glyphs.bbox().width() * layout.dbu
    if width > box.width():
        glyphs = db.TextGenerator.default_generator().text(text, layout.dbu, CAPTION_UM * box.width() / width)
    glyphs.move(db.Vector(int(round(box.left / layout.dbu)),
                          int(round((box.bottom - MARGIN_UM - CAPTION_UM) / layout.dbu))))
    cell.shapes(layout.layer(*CAPTION_LAYER)).insert(glyphs)
    return text


def main():
    if not GDS.exists():
        raise SystemExit(f"{GDS.relative_to(ROOT)} is missing; run make layout first")

    view = lay.LayoutView()
    for name, value in (("background-color", "#ffffff"), ("grid-visible", "false"),
                        ("text-visible", "false"), ("child-context-enabled", "false")):
        view.set_config(name, value)

    index = view.load_layout(str(GDS), False)
    layout = view.cellview(index).layout()
    cell = layout.top_cell()
    box = cell.dbbox()
    text = caption(layout, cell)

    view.clear_layers()
    for name, (layer, datatype), colour, pattern in LAYERS:
        properties = lay.LayerProperties()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = int(colour[1:], 16)
        properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = pattern
        properties.width = 1
        view.insert_layer(view.end_layers(), properties)
    properties = lay.LayerProperties()
    properties.source = f"{CAPTION_LAYER[0]}/{CAPTION_LAYER[1]}@{index + 1}"
    properties.fill_color = properties.frame_color = 0x000000
    properties.dither_pattern = 0
    view.insert_layer(view.end_layers(), properties)

    view.max_hier()

    # Frame the cell and the caption below it
    frame = db.DBox(box.left - MARGIN_UM, box.bottom - 2 * MARGIN_UM - CAPTION_UM,
                    box.right + MARGIN_UM, box.top + MARGIN_UM)
    width = int(round(frame.width() * PIXELS_PER_UM))
    height = int(round(frame.height() * PIXELS_PER_UM))
    view.save_image_with_options(str(PLOT), width, height, 1, 1, 0, frame, False)
    print(f"{PLOT.relative_to(ROOT)}: {text}, {width} x {height} px")


if __name__ == "__main__":
    main()
