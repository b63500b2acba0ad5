import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = os.path.join(PDK_ROOT, "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def render(gds, cell, png, width, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    if os.path.exists(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    layout = view.active_cellview().layout()
    top = layout.cell(cell)
    if top is None:
        raise SystemExit(f"layout_png.py: no cell {cell} in {gds}")
    view.active_cellview().cell = top
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    box = top.dbbox()
    print(f"{cell}: {box.width():.1f} x {box.height():.1f} um, written to {png}")


def main(argv):
    parser = argparse.ArgumentParser(description="PNG picture of a drawn cell.")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=500)
    args = parser.parse_args(argv)
    if not os.path.exists(args.gds):
        print(f"layout_png.py: no file {args.gds}", file=sys.stderr)
        return 1
    render(args.gds, args.cell, args.out, args.width, args.height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
