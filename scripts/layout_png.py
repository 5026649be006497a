#!/usr/bin/env python3
"""PNG pictures of the drawn blocks for the documents, with the kit's layer colours."""

import argparse
import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent


def picture(gds, png, width=800):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    colours = pathlib.Path(pdk) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not colours.is_file():
        raise RuntimeError(f"no layer colours at {colours}")
    if not pathlib.Path(gds).is_file():
        raise RuntimeError(f"no layout file {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(200, round(width * box.height() / box.width()))
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("blocks", nargs="+")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args()
    for block in args.blocks:
        png = pathlib.Path(args.out) / f"layout_{block}.png"
        try:
            picture(pathlib.Path(args.gds) / f"{block}.gds", png)
        except RuntimeError as error:
            print(f"layout picture failed: {error}", file=sys.stderr)
            sys.exit(1)
        print(f"wrote {png}")


if __name__ == "__main__":
    main()
