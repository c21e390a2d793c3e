import math
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
SHOWN = {"64/20", "65/20", "65/44", "66/20", "66/13", "67/20", "68/20", "69/20", "70/20"}

cell = sys.argv[1] if len(sys.argv) > 1 else "lgw_core"
view = lay.LayoutView()
view.load_layout(str(ROOT / f"build/gds/{cell}.gds"), True)
view.load_layer_props(str(PROPERTIES))
view.max_hier()

# only the drawing layers, so that implants and markers don't hide the devices
for layer in view.each_layer():
    layer.visible = f"{layer.source_layer}/{layer.source_datatype}" in SHOWN

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
output = ROOT / f"doc/{cell}.png"
view.save_image(str(output), 900, math.ceil(900 * box.height() / box.width()))
print(f"{output.relative_to(ROOT)} {output.stat().st_size // 1024} kB")
