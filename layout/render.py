# Generates doc/gruref_core.png from build/gds/gruref_core.gds (make layout-png).
import os
import sys
from pathlib import Path

import pya

ROOT = Path(os.environ.get("GRUREF_ROOT", os.getcwd())).resolve()
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
SOURCE = ROOT / "build/gds/gruref_core.gds"
TARGET = ROOT / "doc/gruref_core.png"

if not SOURCE.exists():
    print(f"render: {SOURCE} is missing, run make layout first", file=sys.stderr)
    sys.stderr.flush()
    os._exit(1)

view = pya.LayoutView()
view.load_layout(str(SOURCE), True)
view.load_layer_props(str(PDK / "libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# implants and markers hide the devices at this scale
hidden = {(7, 0), (14, 0), (111, 0), (28, 0), (44, 0), (52, 0), (51, 0), (63, 0), (26, 0), (1, 20), (7, 21)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if (props.source_layer, props.source_datatype) in hidden:
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()

view.zoom_fit()
TARGET.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(TARGET), 900, 960)
print(f"wrote {TARGET}")
