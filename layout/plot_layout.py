"""Writes a PNG of each drawn block from its GDS, with the kit's layer colours."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = PDK + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def plot(gds, out, width=1200):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(width * box.height() / box.width()) + 40)
    name = os.path.splitext(os.path.basename(gds))[0]
    path = os.path.join(out, f"layout_{name}.png")
    view.save_image_with_options(path, width, height, 0, 0, 0, db.DBox(), False)
    return path


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv[1:])
    for gds in args.gds:
        if not os.path.isfile(gds):
            print(f"error: no {gds}; run make layout first", file=sys.stderr)
            return 1
        print(plot(gds, args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
