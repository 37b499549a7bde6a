"""Writes doc/np_core_layout.png, a small picture of build/gds/np_core.gds drawn by KLayout with the kit's colours.

    $PYTHON_EXE layout/plot.py    # a Python with the klayout module
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "np_core.gds"
PNG = ROOT / "doc" / "np_core_layout.png"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LAYER_PROPERTIES = PDK_ROOT / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
WIDTH_PX = 900
# drawn layers shown, bottom to top; the rest (implants, markers) only clutter a small picture
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main():
    if not GDS.exists():
        sys.exit(f"{GDS} is missing; run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(GDS))
    if LAYER_PROPERTIES.exists():
        view.load_layer_props(str(LAYER_PROPERTIES))
    layout = view.cellview(0).layout()
    iterator = view.begin_layers()
    while not iterator.at_end():
        properties = iterator.current()
        info = layout.get_info(properties.layer_index()) if properties.layer_index() >= 0 else None
        properties.visible = info is not None and (info.layer, info.datatype) in SHOWN
        iterator.next()
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(1, int(WIDTH_PX * box.height() / box.width()))
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(PNG), WIDTH_PX, height, 0, 0, 0, db.DBox(), False)
    print(f"wrote {PNG.relative_to(ROOT)}, {PNG.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
