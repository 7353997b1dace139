#!/usr/bin/env python3
# run with $PYTHON_EXE, which has the klayout module, after make layout
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[1]
GDS = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "cdac.gds"
OUT = pathlib.Path(__file__).resolve().parent / "cdac_layout.png"
# layer: colour and stipple (0 solid, 1 hollow, 2 and up dotted or hatched)
SHOWN = {(64, 20): (0xc8c8c8, 1), (65, 20): (0x20a020, 0), (66, 20): (0xe02020, 0),
         (68, 20): (0x00a0a0, 0), (69, 20): (0xc040c0, 0), (70, 20): (0x7090ff, 2),
         (89, 44): (0xff9020, 5), (71, 20): (0x108030, 0)}
CAPTION = (255, 0)


def main():
    if not GDS.exists():
        sys.exit(f"{GDS} is missing: run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(GDS), False)
    layout = view.active_cellview().layout()
    top = layout.top_cell()
    size = top.dbbox()
    caption = layout.layer(*CAPTION)
    text = (f"cdac drawn core, {size.width():.1f} x {size.height():.1f} um: "
            "python3 layout/cdac.py; $PYTHON_EXE doc/plot_layout.py")
    top.shapes(caption).insert(db.DText(text, db.DTrans(size.left, size.bottom - 6)))
    for (number, datatype), (colour, stipple) in SHOWN.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@1"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = stipple
        view.insert_layer(view.end_layers(), props)
    props = lay.LayerPropertiesNode()
    props.source = f"{CAPTION[0]}/{CAPTION[1]}@1"
    props.frame_color = 0x000000
    view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "4")
    view.max_hier()
    view.zoom_box(db.DBox(size.left - 2, size.bottom - 10, size.right + 2, size.top + 2))
    width = 1600
    view.save_image_with_options(str(OUT), width, int(width * (size.height() + 12) / (size.width() + 4)),
                                 0, 0, 0, db.DBox(), False)
    print(f"wrote {OUT} ({os.path.getsize(OUT) // 1024} kB)")


if __name__ == "__main__":
    main()
