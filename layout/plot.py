import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# Diffusion, poly, metals and the MIM only: implants, wells and labels hide the drawing at this size.
SHOWN = {(65, 20), (65, 44), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), 1600, round(1600 * box.height() / box.width()) + 20)
    print(f"wrote {png}, {Path(png).stat().st_size // 1024} kB")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "gds" / "dtc.gds",
         sys.argv[2] if len(sys.argv) > 2 else ROOT / "doc" / "plots" / "dtc_layout.png")
