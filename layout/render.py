import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (75, 20), (68, 5), (69, 5), (70, 5)}

gds = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sisgap_core.gds")
png = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/sisgap_core_layout.png")
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1000
window = db.DBox(*map(float, sys.argv[4].split(","))) if len(sys.argv) > 4 else None

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "4" if window is None else "1")
view.load_layout(str(gds), True)
view.load_layer_props(str(PROPERTIES))

# implants, contacts and markers only hide the devices; the thick-oxide marker is drawn as an outline
for layer in view.each_layer():
    source = layer.source_layer, layer.source_datatype
    layer.visible = source in SHOWN
    if source == (75, 20):
        layer.dither_pattern, layer.frame_color, layer.fill_color = 1, 0x808080, 0x808080
view.max_hier()
box = window or view.active_cellview().cell.dbbox()
view.zoom_box(box)
height = max(200, round(width * box.height() / box.width()))
view.save_image(str(png), width, height)
print(f"wrote {png}: {width} x {height}, {png.stat().st_size // 1024} kB")
