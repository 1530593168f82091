import os
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "vref_core.gds"
PNG = Path(os.environ.get("PLOT", ROOT / "doc" / "vref_core_layout.png"))
COLOURS = Path(os.environ["KLAYOUT_PATH"]) / "tech" / "sg13g2.lyp"
# device texts and thermal markers of the kit's cells would cover the drawing
HIDDEN = {(63, 0), (51, 0), (52, 0), (40, 0)}

view = pya.LayoutView()
view.load_layout(str(GDS), False)
view.load_layer_props(str(COLOURS))
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in HIDDEN or layer.source_datatype in (2, 25):
        layer.visible = False
view.set_config("text-visible", "false")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(str(PNG), 1200, 800)
