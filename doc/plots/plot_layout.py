#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
# drawing layers only: implants, markers and text would hide the wiring
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44)}


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: plot_layout.py CELL")
    cell = sys.argv[1]
    gds = ROOT / "build/layout" / f"{cell}.gds"
    out = ROOT / "doc/plots" / f"layout_{cell}.png"
    if not gds.exists():
        sys.exit(f"no {gds}: run make layout")
    view = lay.LayoutView()
    view.load_layout(str(gds))
    if LYP.exists():
        view.load_layer_props(str(LYP))
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        ly = view.cellview(props.cellview()).layout()
        info = ly.get_info(props.layer_index()) if props.layer_index() >= 0 else None
        props.visible = info is not None and (info.layer, info.datatype) in SHOWN
        it.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    bbox = view.active_cellview().cell.dbbox()
    # longest side 640 pixels keeps the file at a few tens of kB
    scale = 640 / max(bbox.width(), bbox.height(), 1e-3)
    width = max(200, int(bbox.width() * scale))
    height = max(200, int(bbox.height() * scale))
    view.save_image(str(out), width, height)
    print(f"{out}: {out.stat().st_size} bytes")


if __name__ == "__main__":
    main()
