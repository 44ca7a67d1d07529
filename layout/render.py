"""Render build/layout/vco.gds to doc/vco_layout.png with KLayout."""

import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, as (layer, datatype): colour, stipple
LAYERS = {
    (64, 20): (0xd8ecd8, 1),   # nwell
    (65, 20): (0x33aa33, 2),   # diffusion
    (65, 44): (0x66bb66, 2),   # tap
    (66, 20): (0xcc3333, 2),   # poly
    (67, 20): (0x9999cc, 2),   # local interconnect
    (68, 20): (0x2244ee, 5),   # metal1
    (69, 20): (0xcc22cc, 5),   # metal2
    (70, 20): (0x11aaaa, 5),   # metal3
    (71, 20): (0xee9911, 5),   # metal4
    (89, 44): (0x333333, 0),   # MIM
}

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/vco.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/vco_layout.png"

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)

# Show only the drawing layers above
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    style = LAYERS.get((props.source_layer, props.source_datatype))
    props.visible = style is not None
    if style:
        props.fill_color = props.frame_color = style[0]
        props.dither_pattern = style[1]
    view.set_layer_properties(layer, props)
    layer.next()

# Frame the top cell with a small margin
view.max_hier()
box = view.cellview(0).cell.dbbox().enlarged(2, 2)
view.zoom_box(box)
width = 1000
view.save_image(png, width, int(width * box.height() / box.width()))
print(f"render: {png} from {gds}")
