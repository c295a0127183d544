"""KLayout's picture of a drawn cell, with the kit's layer colours."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--output", required=True)
    parser.add_argument("--width", type=int, default=1400)
    parser.add_argument("--box", help="x0,y0,x1,y1 in um, default the whole cell")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    cell = view.active_cellview().cell
    bbox = cell.dbbox()
    if args.box:
        import klayout.db as db
        x0, y0, x1, y1 = (float(v) for v in args.box.split(","))
        bbox = db.DBox(x0, y0, x1, y1)
    height = int(args.width * bbox.height() / bbox.width())
    view.zoom_box(bbox)
    view.save_image(args.output, args.width, height)
    print(f"wrote {args.output}, {Path(args.output).stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
