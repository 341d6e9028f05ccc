"""Draws the unit array of huesteer into build/layout/array.gds.

Run from the project root: python3 layout/array.py [output.gds]
Every length below is in nm, on the kit's 5 nm grid.
"""

import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).absolute().parents[1]
sys.path.insert(0, str(ROOT))

from huesteer import floorplan  # noqa: E402
from huesteer.write_array import unit_fingers  # noqa: E402

OUTPUT = ROOT / "build" / "layout" / "array.gds"

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
PIN = {METAL2: (10, 2), METAL3: (30, 2)}
TEXT = {METAL2: (10, 25), METAL3: (30, 25)}

# kit rules used below
CONTACT = 160
CONTACT_SPACE = 180
ACTIV_OVER_CONTACT = 70
CONTACT_TO_GATE = 110
GATE_END = 180
POLY_SPACE = 180
VIA = 190
VIA_END = 50

# unit, relative to its slot centre
MIDDLE = GATE_END + POLY_SPACE          # from a strip's inner edge to the vbc bar
BAR = CONTACT + 2 * 70                  # vbc bar and vbn bar contact rows

# straps and buses spaced past the minimum, which held the coupling from one source's drain
# to another's at 26 fF or less against 87 fF at minimum pitch
TRACK_PITCH = 1000
BUS_PITCH = 700
WIDE = 800


def nm(text):
    """SPICE length such as 2.5u or 200n in nm."""
    match = re.fullmatch(r"([0-9.]+)([un]?)", text.lower())
    if not match:
        raise ValueError(f"cannot read the length {text}")
    scale = {"u": 1000, "n": 1, "": 1e9}[match.group(2)]
    return round(float(match.group(1)) * scale)


def finger_sizes():
    """(w, cascode l, source l) of the unit's fingers, which must all be alike."""
    ports, fingers = unit_fingers()
    sizes = set()
    for devices in fingers.values():
        cascode, source = sorted(devices, key=lambda line: line.split()[1] != ports[0])
        values = [dict(token.lower().split("=") for token in line.split()[6:] if "=" in token) for line in (cascode, source)]
        if any(value.get("ng", "1") != "1" for value in values):
            raise ValueError("unit fingers must have ng=1")
        sizes.add((nm(values[0]["w"]), nm(values[1]["w"]), nm(values[0]["l"]), nm(values[1]["l"])))
    if len(sizes) != 1:
        raise ValueError(f"unit fingers differ: {sizes}")
    cascode_w, source_w, cascode_l, source_l = sizes.pop()
    if cascode_w != source_w:
        raise ValueError("cascode and source share one diffusion strip, so their widths must be equal")
    return source_w, cascode_l, source_l


class Sheet:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((min(x0, x1) / 1000, min(y0, y1) / 1000), (max(x0, x1) / 1000, max(y0, y1) / 1000),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def via(self, layer, x, y):
        self.square(layer, x, y, VIA)

    def label(self, layer, text, x0, y0, x1, y1):
        self.rect(layer, x0, y0, x1, y1)
        self.rect(PIN[layer], x0, y0, x1, y1)
        self.cell.add(gdstk.Label(text, ((x0 + x1) / 2000, (y0 + y1) / 2000), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


class Unit:
    """Geometry of the unit: two mirrored strips, each D C n S vss S n C D along x."""

    def __init__(self, width, cascode_l, source_l):
        self.width = width
        if width < 1500:
            raise ValueError("the drain and tie connectors need strips of 1.5 um or more")
        step = [ACTIV_OVER_CONTACT, CONTACT, CONTACT_TO_GATE, cascode_l, CONTACT_TO_GATE, CONTACT, CONTACT_TO_GATE,
                source_l, CONTACT_TO_GATE]
        self.half = sum(step) + CONTACT // 2
        edges = [-self.half]
        for length in step:
            edges.append(edges[-1] + length)
        self.drain_x = -(edges[1] + CONTACT // 2)
        self.cascode = (edges[3], edges[4])
        self.node_x = -(edges[5] + CONTACT // 2)
        self.source = (edges[7], edges[8])
        self.bias_x = -(edges[7] + edges[8]) // 10 * 5
        self.inner = MIDDLE + BAR // 2
        self.outer = self.inner + width
        self.bar = (self.outer + 70, self.outer + 510)
        self.bias_y = self.outer + 360
        self.drain_y = self.inner + width // 2 + 300
        self.tie_y = self.inner + width // 2 - 300
        self.extent = self.bar[1]

    def columns(self):
        return [-self.drain_x, -self.node_x, 0, self.node_x, self.drain_x]

    def draw(self, sheet, pitch_y):
        contacts = (self.width - 2 * ACTIV_OVER_CONTACT + CONTACT_SPACE) // (CONTACT + CONTACT_SPACE)
        spread = contacts * CONTACT + (contacts - 1) * CONTACT_SPACE
        for side in (-1, 1):
            y_in, y_out = side * self.inner, side * self.outer
            bottom = min(y_in, y_out)
            sheet.rect(ACTIV, -self.half, y_in, self.half, y_out)

            # contact columns
            first = bottom + ACTIV_OVER_CONTACT + (self.width - 2 * ACTIV_OVER_CONTACT - spread) // 10 * 5
            for x in self.columns():
                for k in range(contacts):
                    y = first + k * (CONTACT + CONTACT_SPACE)
                    sheet.rect(CONT, x - 80, y, x + 80, y + CONTACT)
                sheet.rect(METAL1, x - 80, y_in, x + 80, y_out)
            for x in (-self.drain_x, self.drain_x):
                for y in (self.drain_y, self.tie_y):
                    sheet.rect(METAL1, x - 105, side * y - 145, x + 105, side * y + 145)
            sheet.rect(METAL1, -105, side * self.tie_y - 145, 105, side * self.tie_y + 145)

            # gates, cascodes to the vbc bar at the centre, sources to a vbn bar outside
            for mirror in (-1, 1):
                x0, x1 = sorted((mirror * self.cascode[0], mirror * self.cascode[1]))
                sheet.rect(GATPOLY, x0, y_out + side * GATE_END, x1, 0)
                x0, x1 = sorted((mirror * self.source[0], mirror * self.source[1]))
                sheet.rect(GATPOLY, x0, y_in - side * GATE_END, x1, side * self.bar[0])
            sheet.rect(GATPOLY, self.source[0] * -1, side * self.bar[0], self.source[0], side * self.bar[1])
            for x in (-self.bias_x, self.bias_x):
                sheet.square(CONT, x, side * self.bias_y, CONTACT)
                sheet.rect(METAL1, x - 180, side * self.bias_y - 150, x + 180, side * self.bias_y + 150)

        sheet.rect(GATPOLY, self.cascode[0], -BAR // 2, -self.cascode[0], BAR // 2)
        for x in (-self.bias_x, self.bias_x):
            sheet.square(CONT, x, 0, CONTACT)
            sheet.rect(METAL1, x - 180, -150, x + 180, 150)

        # vss column on to the substrate ties at the row boundaries
        sheet.rect(METAL1, -80, -pitch_y // 2, 80, pitch_y // 2)


def to_nm(value):
    return round(value * 1000)


def slot_centre(slot):
    x, y = floorplan.position(slot)
    return to_nm(x), to_nm(y)


def track_x(slot):
    x, _ = slot_centre(slot)
    return x + round((slot[0] - (floorplan.ROWS - 1) / 2) * TRACK_PITCH)


def finger_nets(source):
    """Drain of fingers 1 to 4 (strip below left and right, strip above left and right)."""
    driving = floorplan.DRIVING_FINGERS.get(source, range(1, floorplan.FINGERS + 1))
    return {finger: "d" if finger in driving else "vss" for finger in range(1, floorplan.FINGERS + 1)}


def tie_off(sheet, unit, x, y):
    """Every terminal of a spare or dummy on vss, so the extraction drops it as a shorted device."""
    for side in (-1, 1):
        sheet.rect(METAL1, x - unit.drain_x - 80, y + side * unit.drain_y - 145, x + unit.drain_x + 80, y + side * unit.drain_y + 145)
        for bias_x in (-unit.bias_x, unit.bias_x):
            sheet.rect(METAL1, x + bias_x - 80, y + side * unit.bias_y, x + bias_x + 80, y + side * unit.drain_y)
    for bias_x in (-unit.bias_x, unit.bias_x):
        sheet.rect(METAL1, x + bias_x - 80, y - unit.drain_y, x + bias_x + 80, y + unit.drain_y)


def connect(sheet, unit, slot, source):
    """Gates to the row lines, driving drains to the slot's track, idle drains to vss."""
    x, y = slot_centre(slot)
    for bias_x in (-unit.bias_x, unit.bias_x):
        for bias_y in (-unit.bias_y, 0, unit.bias_y):
            sheet.via(VIA1, x + bias_x, y + bias_y)

    nets = finger_nets(source)
    below = {-1: nets[1], 1: nets[2]}
    above = {-1: nets[3], 1: nets[4]}
    track = track_x(slot)
    driving = [x + side * unit.drain_x for side, net in below.items() if net == "d"]
    if not driving:
        raise ValueError(f"{source} drives no finger in the strip below")
    for side, net in above.items():
        if net == "d" and below[side] != "d":
            raise ValueError(f"{source}: a driving finger above needs its partner below")
        if net == "d":
            sheet.rect(METAL1, x + side * unit.drain_x - 80, y - unit.inner, x + side * unit.drain_x + 80, y + unit.inner)

    # drain connector to the track
    drain_y = y - unit.drain_y
    for drain_x in driving:
        sheet.via(VIA1, drain_x, drain_y)
    left, right = min(driving + [track]), max(driving + [track])
    sheet.rect(METAL2, left - VIA // 2 - VIA_END, drain_y - 100, right + VIA // 2 + VIA_END, drain_y + 100)
    sheet.via(VIA2, track, drain_y)

    # idle fingers to the vss column
    for strip, sides in ((-1, below), (1, above)):
        idle = [x + side * unit.drain_x for side, net in sides.items() if net == "vss"]
        if idle:
            tie_y = y + strip * unit.tie_y
            for tie_x in idle + [x]:
                sheet.via(VIA1, tie_x, tie_y)
            left, right = min(idle + [x]), max(idle + [x])
            sheet.rect(METAL2, left - VIA // 2 - VIA_END, tie_y - 100, right + VIA // 2 + VIA_END, tie_y + 100)


def draw(path=OUTPUT):
    pitch_x, pitch_y = to_nm(floorplan.PITCH_X), to_nm(floorplan.PITCH_Y)
    unit = Unit(*finger_sizes())
    needed = 2 * unit.half + 210, 2 * unit.extent + 2 * 330 + 300
    if needed[0] > pitch_x or needed[1] > pitch_y:
        raise ValueError(f"the unit needs {needed[0]} by {needed[1]} nm, more than the pitch")

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    fingers = library.new_cell("unit_fingers")
    unit.draw(Sheet(fingers), pitch_y)
    top = library.new_cell("array")
    sheet = Sheet(top)

    plan = floorplan.placement()
    source_of = {slot: name for name, slots in plan.items() for slot in slots}
    for slot, name in sorted(source_of.items()):
        x, y = slot_centre(slot)
        top.add(gdstk.Reference(fingers, (x / 1000, y / 1000)))
        if name in ("spare", "dummy"):
            tie_off(sheet, unit, x, y)
        else:
            connect(sheet, unit, slot, name)

    rows, columns = range(floorplan.ROWS), range(floorplan.COLUMNS)
    left = slot_centre((0, 0))[0] - unit.half
    right = slot_centre((0, columns[-1]))[0] + unit.half
    bottom = slot_centre((0, 0))[1] - pitch_y // 2
    top_edge = slot_centre((rows[-1], 0))[1] + pitch_y // 2
    vss_x = right + 1000
    vbc_x, vbn_x = left - 1000, left - 2100

    # substrate ties at every row boundary
    for k in range(floorplan.ROWS + 1):
        y = bottom + k * pitch_y
        sheet.rect(ACTIV, left, y - 150, right, y + 150)
        sheet.rect(PSD, left - 30, y - 180, right + 30, y + 180)
        for x in range(left + ACTIV_OVER_CONTACT, right - ACTIV_OVER_CONTACT - CONTACT + 1, CONTACT + 200):
            sheet.rect(CONT, x, y - 80, x + CONTACT, y + 80)
        sheet.rect(METAL1, left, y - 150, vss_x + WIDE // 2, y + 150)
        for dx in (-210, 210):
            sheet.via(VIA1, vss_x + dx, y)

    # bias lines along the field rows
    field_rows = range(1, floorplan.ROWS - 1)
    for row in field_rows:
        y = slot_centre((row, 0))[1]
        for line_y, spine_x in ((y - unit.bias_y, vbn_x), (y, vbc_x), (y + unit.bias_y, vbn_x)):
            sheet.rect(METAL2, spine_x - WIDE // 2, line_y - 150, right, line_y + 150)
            for dx in (-210, 210):
                sheet.via(VIA2, spine_x + dx, line_y)

    # drain straps, every one from its source's bus to the top of the field, so all have one length
    # and every unit of a column has the same metal above it
    sources = floorplan.SOURCES
    bus_y = {name: bottom - 850 - k * BUS_PITCH for k, name in enumerate(sources)}
    edge = bus_y[sources[-1]] - 1000
    strap_top = slot_centre((field_rows[-1], 0))[1] + unit.outer
    gaps = [slot_centre((0, column))[0] + pitch_x // 2 for column in columns[:-1]]
    port_x = {name: gaps[k // 2] + (1000 if k % 2 else -1000) for k, name in enumerate(sources)}
    tracks = {name: [track_x(slot) for slot in plan[name]] for name in sources}
    msb_span = [coordinate for name in floorplan.MSB_SOURCES for coordinate in tracks[name] + [port_x[name]]]
    for name in sources:
        for x in tracks[name]:
            sheet.rect(METAL3, x - 100, bus_y[name] - VIA // 2 - VIA_END, x + 100, strap_top)
            sheet.via(VIA2, x, bus_y[name])
        span = msb_span if name in floorplan.MSB_SOURCES else tracks[name] + [port_x[name]]
        sheet.rect(METAL2, min(span) - VIA // 2 - VIA_END, bus_y[name] - 100, max(span) + VIA // 2 + VIA_END, bus_y[name] + 100)
        sheet.via(VIA2, port_x[name], bus_y[name])
        sheet.rect(METAL3, port_x[name] - 100, edge, port_x[name] + 100, bus_y[name] + VIA // 2 + VIA_END)
        sheet.label(METAL3, name, port_x[name] - 100, edge, port_x[name] + 100, edge + 500)

    # spines and their ports at the bottom edge
    bias_top = slot_centre((field_rows[-1], 0))[1] + unit.bias_y + 150
    for name, x in (("vbn", vbn_x), ("vbc", vbc_x)):
        sheet.rect(METAL3, x - WIDE // 2, edge, x + WIDE // 2, bias_top)
        sheet.label(METAL3, name, x - WIDE // 2, edge, x + WIDE // 2, edge + 500)
    sheet.rect(METAL2, vss_x - WIDE // 2, edge, vss_x + WIDE // 2, top_edge + 150)
    sheet.label(METAL2, "vss", vss_x - WIDE // 2, edge, vss_x + WIDE // 2, edge + 500)

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    return path


if __name__ == "__main__":
    written = draw(sys.argv[1] if len(sys.argv) > 1 else OUTPUT)
    print(f"wrote {written}")
