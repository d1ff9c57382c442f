import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[1]
GDS = ROOT / "build/layout/hostrim_core.gds"
PNG = ROOT / "doc/hostrim_core.png"

# Of the metals only the met4 trunks of XA and XB are shown, so that the devices, the DAC array
# and its dummies stay readable.
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (125, 44), (67, 20), (71, 20)}


def main():
    view = lay.LayoutView()
    view.load_layout(str(GDS))
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    layout = view.cellview(0).layout()
    for entry in view.each_layer():
        info = layout.get_info(entry.layer_index()) if entry.layer_index() >= 0 else None
        entry.visible = bool(info) and (info.layer, info.datatype) in SHOWN
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = layout.top_cell().dbbox()
    view.zoom_box(box.enlarged(1, 1))
    height = 900
    width = round(height * box.width() / box.height())
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PNG), width, height)
    if PNG.stat().st_size > 150_000:
        sys.exit(f"{PNG} is {PNG.stat().st_size} bytes, over 150 kB")


if __name__ == "__main__":
    main()
