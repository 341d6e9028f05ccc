"""Renders the drawn array to a small PNG.

klayout -zz -r layout/render.py -rd gds=build/layout/array.gds -rd png=doc/array_layout.png [-rd width=800]
"""

import pya

# layer: fill colour, dither pattern (0 solid, 1 hollow, 5 sparse)
styles = {
    (1, 0): (0x30b030, 0), (14, 0): (0xd0a000, 1), (5, 0): (0xd02020, 0),
    (8, 0): (0x3060ff, 5), (10, 0): (0xb040d0, 5), (30, 0): (0x00a0a0, 0),
}

width = int(globals().get("width", 800))
view = pya.LayoutView()
view.load_layout(gds)
view.clear_layers()
layout = view.cellview(0).layout()
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if (info.layer, info.datatype) not in styles:
        continue
    colour, pattern = styles[(info.layer, info.datatype)]
    node = pya.LayerPropertiesNode()
    node.source = f"{info.layer}/{info.datatype}@1"
    node.fill_color = node.frame_color = colour
    node.dither_pattern = pattern
    view.insert_layer(view.end_layers(), node)

view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = layout.top_cells()[0].dbbox().enlarged(2, 2)
height = round(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
