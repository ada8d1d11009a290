"""Render a drawn block to a PNG with the kit's layer colours (the committed pictures are generated)."""
import sys

import klayout.lay as lay

gds, png, layer_props = sys.argv[1:4]
width, height = (int(value) for value in sys.argv[4:6]) if len(sys.argv) > 4 else (1400, 860)
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layer_props)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.save_image(png, width, height)
