# ============================================================================
# layout_plot.py   Small PNG of the drawn core for the datasheet
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout_plot.py")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=420)
    args = parser.parse_args(argv)

    properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not properties.exists():
        raise OSError(f"{properties}: no layer properties")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)


if __name__ == "__main__":
    try:
        main()
    except OSError as error:
        sys.exit(f"layout_plot: {error}")
