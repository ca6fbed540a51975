#!/usr/bin/env python3
"""Layout plot: the drawn error amplifier mosilo_ea.

Reads build/layout/mosilo_ea.gds, which `make layout` writes, shows every level with the kit's
KLayout layer colours, and writes doc/layout.png, or the file given with --output. Run it with the
Python that has KLayout's module ($PYTHON_EXE).
"""
import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/mosilo_ea.gds"
LAYERS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
OUTPUT = ROOT / "doc/layout.png"
WIDTH_PX = 1000
MAX_BYTES = 300_000


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--output", type=pathlib.Path, default=OUTPUT, help="the PNG file (default doc/layout.png)")
    output = parser.parse_args().output.resolve()

    # check the inputs
    for path, hint in ((GDS, "run make layout first"), (LAYERS, "set PDK_ROOT to the kit")):
        if not path.is_file():
            sys.exit(f"plot_layout: {path} is missing; {hint}")

    # load the layout and the kit's colours
    print(f"plot_layout: reading {GDS.relative_to(ROOT)}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    top = view.active_cellview().layout().top_cell()
    if top is None or top.name != "mosilo_ea":
        sys.exit(f"plot_layout: {GDS} has no single top cell mosilo_ea")

    # render at the layout's aspect ratio
    box = top.dbbox()
    height_px = round(WIDTH_PX * box.height() / box.width())
    view.zoom_box(box.enlarged(db.DVector(2.0, 2.0)))
    output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(output), WIDTH_PX, height_px)

    # check the result
    size = output.stat().st_size
    if size > MAX_BYTES:
        sys.exit(f"plot_layout: {output} is {size} bytes, over {MAX_BYTES}")
    shown = output.relative_to(ROOT) if output.is_relative_to(ROOT) else output
    print(f"plot_layout: wrote {shown}, {WIDTH_PX} x {height_px} px, "
          f"{box.width():.1f} x {box.height():.1f} um, {size // 1000} kB")


if __name__ == "__main__":
    main()
