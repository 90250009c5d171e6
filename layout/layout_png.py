# Reads build/layout/BLOCK.gds and writes doc/BLOCK_layout.png (klayout -zz -rd block=BLOCK -r this file)
import pya

LAYERS = {  # GDS layer: colour
    (64, 18): 0xc0c0c0, (64, 20): 0x80c080, (65, 20): 0x00a000, (66, 20): 0xd00000,
    (67, 20): 0x4040ff, (68, 20): 0x0080ff, (69, 20): 0xff00ff, (70, 20): 0x00c0c0,
    (71, 20): 0xc08000, (72, 20): 0x8000ff, (89, 44): 0x606060,
}
HEIGHT = 900  # pixels; the width follows the block's aspect

view = pya.LayoutView()
view.load_layout(f"build/layout/{block}.gds", True)
layout = view.active_cellview().layout()
for (number, datatype), colour in LAYERS.items():
    properties = pya.LayerPropertiesNode()
    properties.source = f"{number}/{datatype}"
    properties.fill_color = properties.frame_color = colour
    properties.dither_pattern = 1
    properties.transparent = True
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
box = layout.top_cell().bbox()
view.save_image(f"doc/{block}_layout.png", max(200, round(HEIGHT * box.width() / box.height())), HEIGHT)
