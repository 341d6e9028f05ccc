"""Renders a drawn block to a small PNG with its pin names and a scale bar.

klayout -zz -r layout/render.py -rd gds=build/layout/array.gds -rd png=doc/array_layout.png [-rd width=800]

The pin names are the top cell's own text labels. Each one is written outside
the nearest edge of the cell with a leader to its label, and the names along
an edge are spread apart where the labels sit closer than the text allows.
"""

import math
from pathlib import Path

import pya

# layer: fill colour, dither pattern (0 solid, 1 hollow, 5 sparse)
styles = {
    (1, 0): (0x30b030, 0), (14, 0): (0xd0a000, 1), (5, 0): (0xd02020, 0),
    (8, 0): (0x3060ff, 5), (10, 0): (0xb040d0, 5), (30, 0): (0x00a0a0, 0),
    (50, 0): (0xe07000, 5), (67, 0): (0x806040, 1), (36, 0): (0xffb0b0, 1), (126, 0): (0x808080, 1),
}
# names, leaders and the scale bar, on a layer that the kit does not use
NOTES = (10000, 0)

TEXT_PIXELS = 11
LEADER_PIXELS = 1.2
MARGIN_PIXELS = 12

width = int(globals().get("width", 800))
if "gds" not in globals() or "png" not in globals():
    raise SystemExit("render.py needs -rd gds=FILE -rd png=FILE")

layout = pya.Layout()
layout.read(gds)
tops = layout.top_cells()
if len(tops) != 1:
    raise SystemExit(f"{gds}: {len(tops)} top cells, expected one")
top = tops[0]
box = top.dbbox()
if box.empty():
    raise SystemExit(f"{gds}: the top cell is empty")

# the notes take about a fifth of the width, so the scale is fixed from the cell plus that
micron = width / (box.width() * 1.25)
text_height = TEXT_PIXELS / micron
pitch = 1.4 * text_height
gap = 2 * text_height
notes = layout.layer(*NOTES)
generator = pya.TextGenerator.default_generator()


def write(string, anchor, rotation, align):
    """Text polygons, turned by rotation (0 or 90 degrees), with the point of
    their bounding box named by align ((0..1, 0..1) from the lower left)
    placed at anchor."""
    glyphs = generator.text(string, layout.dbu, text_height / (generator.height() * generator.dbu()))
    glyphs.transform(pya.ICplxTrans(1, rotation, False, 0, 0))
    frame = glyphs.bbox()
    x = frame.left + align[0] * frame.width()
    y = frame.bottom + align[1] * frame.height()
    glyphs.move(round(anchor.x / layout.dbu - x), round(anchor.y / layout.dbu - y))
    top.shapes(notes).insert(glyphs)
    return glyphs.bbox().to_dtype(layout.dbu)


def leader(points):
    top.shapes(notes).insert(pya.DPath(points, LEADER_PIXELS / micron))


def spread(wanted):
    """Slots along an edge, each at least pitch from the next and as near its
    wanted place as that allows: clusters of crowded names centre on the mean
    of their wanted places."""
    clusters = []
    for place in wanted:
        clusters.append([place])
        while len(clusters) > 1:
            last, before = clusters[-1], clusters[-2]
            start_last = sum(last) / len(last) - (len(last) - 1) * pitch / 2
            end_before = sum(before) / len(before) + (len(before) - 1) * pitch / 2
            if start_last - end_before >= pitch:
                break
            clusters[-2:] = [before + last]
    slots = []
    for cluster in clusters:
        start = sum(cluster) / len(cluster) - (len(cluster) - 1) * pitch / 2
        slots += [start + k * pitch for k in range(len(cluster))]
    return slots


# pins, by the edge they are nearest
pins = {"left": [], "right": [], "bottom": [], "top": []}
for index in layout.layer_indexes():
    for shape in top.shapes(index).each(pya.Shapes.STexts):
        text = shape.dtext
        point = pya.DPoint(text.x, text.y)
        distances = {"left": point.x - box.left, "right": box.right - point.x,
                     "bottom": point.y - box.bottom, "top": box.top - point.y}
        pins[min(distances, key=distances.get)].append((text.string, point))
if not any(pins.values()):
    raise SystemExit(f"{gds}: the top cell has no text labels to name its pins")

# names outside each edge
drawn = pya.DBox(box)
for side, found in pins.items():
    along_x = side in ("bottom", "top")
    found.sort(key=lambda pin: pin[1].x if along_x else pin[1].y)
    slots = spread([pin[1].x if along_x else pin[1].y for pin in found])
    outward = {"left": pya.DVector(-1, 0), "right": pya.DVector(1, 0),
               "bottom": pya.DVector(0, -1), "top": pya.DVector(0, 1)}[side]
    for (name, point), slot in zip(found, slots):
        edge = pya.DPoint(point.x, box.bottom if side == "bottom" else box.top) if along_x else \
            pya.DPoint(box.left if side == "left" else box.right, point.y)
        elbow = edge + outward * (gap / 2)
        end = pya.DPoint(slot, elbow.y) if along_x else pya.DPoint(elbow.x, slot)
        end = end + outward * (gap / 2)
        leader([point, edge, elbow, end])
        tip = end + outward * (text_height / 4)
        rotation = 90 if along_x else 0
        align = {"left": (1, 0.5), "right": (0, 0.5), "bottom": (0.5, 1), "top": (0.5, 0)}[side]
        drawn += write(name, tip, rotation, align)

# scale bar and the source, under everything else
exponent = math.floor(math.log10(box.width() / 5))
length = max(step * 10 ** exponent for step in (1, 2, 5) if step * 10 ** exponent <= box.width() / 4)
bar_top = drawn.bottom - text_height
bar = pya.DBox(drawn.left, bar_top - text_height / 3, drawn.left + length, bar_top)
top.shapes(notes).insert(bar)
label = f"{length:g} um"
drawn += bar
drawn += write(label, pya.DPoint(bar.right + text_height / 2, bar.center().y), 0, (0, 0.5))
source = f"{top.name}, {Path(gds).name}, drawn by layout/render.py"
drawn += write(source, pya.DPoint(drawn.right, bar.center().y), 0, (1, 0.5))

view = pya.LayoutView()
view.show_layout(layout, False)
view.clear_layers()
for index in layout.layer_indexes():
    info = layout.get_info(index)
    key = (info.layer, info.datatype)
    if key == NOTES:
        colour, pattern = 0x000000, 0
    elif key in styles:
        colour, pattern = styles[key]
    else:
        continue
    node = pya.LayerPropertiesNode()
    node.source = f"{info.layer}/{info.datatype}@1"
    node.fill_color = node.frame_color = colour
    node.dither_pattern = pattern
    view.insert_layer(view.end_layers(), node)

view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
frame = drawn.enlarged(MARGIN_PIXELS / micron, MARGIN_PIXELS / micron)
height = round(width * frame.height() / frame.width())
view.resize(width, height)
view.zoom_box(frame)
view.save_image(png, width, height)
