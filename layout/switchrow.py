"""Draws the switch row of huesteer into build/layout/switchrow.gds.

Run from the project root once the array is drawn: python3 layout/switchrow.py [output.gds]
The row shares the array's origin and sits under it, and each common node ends in a
Metal3 pin under its source's drain port, so the two join with straight straps.
Every length below is in nm.
"""

import importlib.util
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).absolute().parents[1]
sys.path.insert(0, str(ROOT))

from huesteer import floorplan  # noqa: E402

# layout/array.py by its path, since the standard library owns the name array
_spec = importlib.util.spec_from_file_location("array_layout", ROOT / "layout" / "array.py")
sys.modules["array_layout"] = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(sys.modules["array_layout"])

from array_layout import (ACTIV, ACTIV_OVER_CONTACT, CONT, CONTACT, CONTACT_SPACE, CONTACT_TO_GATE,  # noqa: E402
                          GATE_END, GATPOLY, METAL1, METAL2, METAL3, PSD, VIA, VIA1, VIA2, VIA_END, Sheet, nm)

OUTPUT = ROOT / "build" / "layout" / "switchrow.gds"
SCHEMATIC = ROOT / "circuits" / "switchrow.spice"
ARRAY = ROOT / "build" / "layout" / "array.gds"

VIA3 = (49, 0)
METAL4 = (50, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), METAL4: (50, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}

STRIP_GAP = 300
BAR = 300
LEVEL_GAP = 400
LINE = 360                 # under the 0.39 um above which metal2 needs wider spacing
GATE_LINE = 300
GATE_LINE_SPACE = 400
CENTRE_GAP = 800
PAIR_GAP = 300
DROP = 200
RISER = 300
PORT = 200                 # as wide as the array's drain ports
JOG = 200
JOG_END = VIA // 2 + VIA_END
SHIELD = 200
SHIELD_GAP = 400
TRACK = JOG + SHIELD + 2 * SHIELD_GAP
CLEAR = RISER + SHIELD + 2 * SHIELD_GAP   # room for a shield between two straps, or between two jogs on one track
RAIL = 1500
RAIL_GAP = 600

# the rail that each gate's switch drains into, and the one that its neutralizer sits on
RAILS = {"gp": ("ioutp", "ioutn"), "gn": ("ioutn", "ioutp")}


class Row(Sheet):
    def pin(self, layer, text, x0, y0, x1, y1):
        self.rect(layer, x0, y0, x1, y1)
        self.rect(PIN[layer], x0, y0, x1, y1)
        self.cell.add(gdstk.Label(text, ((x0 + x1) / 2000, (y0 + y1) / 2000), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def devices():
    """(switch finger w, neutralizer finger w, l, fingers) of every pair, from the schematic, which
    writes each device as m copies of one finger."""
    found = {}
    for line in SCHEMATIC.read_text().splitlines():
        match = re.match(r"X(MP|MN|NP|NN)(\d+)\s", line, re.I)
        if match:
            values = dict(token.lower().split("=") for token in line.split(";")[0].split()[6:])
            fingers = int(values["ng"]) * int(values.get("m", 1))
            found[match.group(1).upper(), int(match.group(2))] = (nm(values["w"]) * fingers // int(values["ng"]),
                                                                  nm(values["l"]), fingers)
    sizes = []
    for k in range(len(floorplan.SOURCES)):
        switch, neutral = found["MP", k], found["NP", k]
        if found["MN", k] != switch or found["NN", k] != neutral:
            raise ValueError(f"pair {k}: its two switches or its two neutralizers differ")
        if switch[1:] != neutral[1:]:
            raise ValueError(f"pair {k}: a neutralizer shares its switch's gates, so l and the fingers must be equal")
        (w, l, ng), width = switch, neutral[0]
        if w % ng or width % ng:
            raise ValueError(f"pair {k}: a width that the fingers do not divide")
        sizes.append((w // ng, width // ng, l, ng))
    return sizes


def array_ports(path=ARRAY):
    """x of every source's drain port, and the y of the array's bottom edge, from the drawn array's pins."""
    library = gdstk.read_gds(str(path))
    top = next(cell for cell in library.top_level() if cell.name == "array")
    pins = [polygon.bounding_box() for polygon in top.polygons if (polygon.layer, polygon.datatype) == PIN[METAL3]]
    ports = {}
    for label in top.labels:
        if (label.layer, label.texttype) == TEXT[METAL3] and label.text in floorplan.SOURCES:
            x, y = label.origin
            (x0, y0), (x1, _) = next(box for box in pins if box[0][0] <= x <= box[1][0] and box[0][1] <= y <= box[1][1])
            ports[label.text] = (round((x0 + x1) * 500), round(y0 * 1000))
    if set(ports) != set(floorplan.SOURCES) or len({y for _, y in ports.values()}) != 1:
        raise ValueError(f"{path}: the drain ports are not all on one edge")
    return [ports[name][0] for name in floorplan.SOURCES], ports[floorplan.SOURCES[0]][1]


class Pair:
    """The gp column left of the gn column, each the mirror of the other. A column holds the switch
    strip over its neutralizer strip, both on the same gate fingers, and a gate bar under them;
    pairs of 12 fingers stack two such levels of six."""

    def __init__(self, switch_w, neutral_w, length, ng):
        self.switch_w, self.neutral_w, self.length = switch_w, neutral_w, length
        self.levels = 2 if ng % 2 == 0 and ng > 2 else 1
        self.fingers = ng // self.levels
        self.pitch = CONTACT + 2 * CONTACT_TO_GATE + length
        self.column = 2 * ACTIV_OVER_CONTACT + CONTACT + self.fingers * self.pitch
        self.width = 2 * (GATE_LINE + GATE_LINE_SPACE + self.column) + CENTRE_GAP
        self.level = GATE_END + switch_w + STRIP_GAP + neutral_w + GATE_END + BAR
        self.height = self.levels * self.level + (self.levels - 1) * LEVEL_GAP

    def draw(self, sheet, index, left, top, rails, bottom):
        """The pair from its left edge and the top of its gates; returns the x and bottom of its common node's riser."""
        centre = left + self.width // 2
        for side, gate in ((-1, "gp"), (1, "gn")):
            x0 = left + GATE_LINE + GATE_LINE_SPACE if side < 0 else centre + CENTRE_GAP // 2
            first = ACTIV_OVER_CONTACT + CONTACT // 2
            regions = [x0 + first + k * self.pitch if side < 0 else x0 + self.column - first - k * self.pitch
                       for k in range(self.fingers + 1)]
            line_x = left + GATE_LINE // 2 if side < 0 else left + self.width - GATE_LINE // 2
            middle, offset = x0 + self.column // 2, max(self.column // 4, (DROP + 210) // 2 + 5)
            drops = list(zip(RAILS[gate], (middle + side * offset, middle - side * offset)))

            for level in range(self.levels):
                strip_top = top - GATE_END - level * (self.level + LEVEL_GAP)
                self.column_level(sheet, x0, regions, strip_top, line_x)

                # metal2 lines: sources, drains, neutralizer
                source_y = strip_top - self.switch_w // 4
                drain_y = strip_top - 3 * self.switch_w // 4
                neutral_y = strip_top - self.switch_w - STRIP_GAP - self.neutral_w // 2
                for y, picked in ((source_y, regions[0::2]), (drain_y, regions[1::2]), (neutral_y, regions)):
                    for x in picked:
                        sheet.rect(METAL1, x - 105, y - 145, x + 105, y + 145)
                        sheet.via(VIA1, x, y)
                    sheet.rect(METAL2, x0, y - LINE // 2, x0 + self.column, y + LINE // 2)
                sheet.rect(METAL2, min(x0, centre), source_y - LINE // 2, max(x0 + self.column, centre), source_y + LINE // 2)
                sheet.via(VIA2, drops[0][1], drain_y)
                sheet.via(VIA2, drops[1][1], neutral_y)
                if side < 0:
                    sheet.via(VIA2, centre, source_y)
                    riser_bottom = source_y - VIA // 2 - VIA_END

            # gate line to its pin at the bottom edge
            sheet.rect(METAL2, line_x - GATE_LINE // 2, bottom, line_x + GATE_LINE // 2, top - self.level + BAR)
            sheet.pin(METAL2, f"{gate}{index}", line_x - GATE_LINE // 2, bottom, line_x + GATE_LINE // 2, bottom + 500)

            # drops from the first level across both rails, each joined to its own
            strip_top = top - GATE_END
            firsts = (strip_top - 3 * self.switch_w // 4, strip_top - self.switch_w - STRIP_GAP - self.neutral_w // 2)
            for (net, x), y in zip(drops, firsts):
                sheet.rect(METAL3, x - DROP // 2, rails["ioutn"][0] - 200, x + DROP // 2, y + VIA // 2 + VIA_END + 50)
                y0, y1 = rails[net]
                for y in range(y0 + 300, y1 - 300 - VIA + 1, VIA + 220):
                    sheet.via(VIA3, x, y + VIA // 2)
        return centre, riser_bottom

    def column_level(self, sheet, x0, regions, strip_top, line_x):
        """Both strips of one level, their contacts, the shared gate fingers and their bar."""
        switch = (strip_top - self.switch_w, strip_top)
        neutral = (switch[0] - STRIP_GAP - self.neutral_w, switch[0] - STRIP_GAP)
        bar = (neutral[0] - GATE_END - BAR, neutral[0] - GATE_END)
        for y0, y1 in (switch, neutral):
            sheet.rect(ACTIV, x0, y0, x0 + self.column, y1)
            contacts = (y1 - y0 - 2 * ACTIV_OVER_CONTACT + CONTACT_SPACE) // (CONTACT + CONTACT_SPACE)
            spread = contacts * CONTACT + (contacts - 1) * CONTACT_SPACE
            first = y0 + (y1 - y0 - spread) // 10 * 5
            for x in regions:
                for k in range(contacts):
                    y = first + k * (CONTACT + CONTACT_SPACE)
                    sheet.rect(CONT, x - 80, y, x + 80, y + CONTACT)
                sheet.rect(METAL1, x - 80, first - 50, x + 80, first + spread + 50)

        edges = sorted(regions)
        for x in edges[:-1]:
            gate = x + CONTACT // 2 + CONTACT_TO_GATE
            sheet.rect(GATPOLY, gate, bar[0], gate + self.length, strip_top + GATE_END)
            sheet.square(CONT, gate + self.length // 2, (bar[0] + bar[1]) // 2, CONTACT)
        low = edges[0] + CONTACT // 2 + CONTACT_TO_GATE
        high = edges[-1] - CONTACT // 2 - CONTACT_TO_GATE
        middle = (low + high) // 2
        low, high = min(low - 50, middle - BAR // 2), max(high + 50, middle + BAR // 2)
        sheet.rect(GATPOLY, low, bar[0], high, bar[1])
        sheet.rect(METAL1, min(low, line_x - 145), bar[0], max(high, line_x + 145), bar[1])
        sheet.via(VIA1, line_x, (bar[0] + bar[1]) // 2)


def tracks(risers, ports):
    """Track of each common node's jog, 0 next to the array. A node whose riser comes within CLEAR of
    another's jog passes under that jog, and one whose port section does comes down over it, so no
    strap crosses another and jogs that share a track leave room for a shield between them."""
    spans = [(min(x, port), max(x, port)) for x, port in zip(risers, ports)]
    count = len(spans)

    def near(x, k):
        return spans[k][0] - CLEAR < x < spans[k][1] + CLEAR

    above = [{j for j in range(count) if j != k and (near(risers[k], j) or near(ports[j], k))} for k in range(count)]
    if any(k in above[j] for k in range(count) for j in above[k]):
        raise ValueError("two common nodes would have to cross")
    levels = {}
    while len(levels) < count:
        ready = [k for k in range(count) if k not in levels and above[k] <= levels.keys()]
        if not ready:
            raise ValueError("the common nodes' straps cannot be nested")
        for k in ready:
            levels[k] = max((levels[j] + 1 for j in above[k]), default=0)
    return [levels[k] for k in range(count)], spans


def draw(path=OUTPUT):
    port_x, edge = array_ports()
    pairs = [Pair(*sizes) for sizes in devices()]

    # pairs side by side, shifted so that the longest way from a pair to its port is least
    lefts = [0]
    for pair in pairs[:-1]:
        lefts.append(lefts[-1] + pair.width + PAIR_GAP)
    ways = [left + pair.width // 2 - x for left, pair, x in zip(lefts, pairs, port_x)]
    shift = -(max(ways) + min(ways)) // 10 * 5
    lefts = [left + shift for left in lefts]
    right = lefts[-1] + pairs[-1].width
    centres = [left + pair.width // 2 for left, pair in zip(lefts, pairs)]

    # jogs on metal2 tracks between vss separators, the first track next to the array
    levels, spans = tracks(centres, port_x)
    separators = [edge - 400 - k * TRACK for k in range(max(levels) + 2)]
    jog_y = [separators[level] - TRACK // 2 for level in levels]
    tie_y = separators[-1]
    top = tie_y - 150 - 30 - 500
    lowest = top - max(pair.height for pair in pairs)
    rail_p = (lowest - 500 - RAIL, lowest - 500)
    rail_n = (rail_p[0] - RAIL_GAP - RAIL, rail_p[0] - RAIL_GAP)
    rails = {"ioutp": rail_p, "ioutn": rail_n}
    bottom = rail_n[0] - 600

    library = gdstk.Library("written by layout/switchrow.py", unit=1e-6, precision=1e-9)
    cell = library.new_cell("switchrow")
    sheet = Row(cell)

    straps, jogs = [], {level: [] for level in levels}
    for k, (pair, left) in enumerate(zip(pairs, lefts)):
        riser_x, riser_bottom = pair.draw(sheet, k, left, top, rails, bottom)

        # common node up to its source's port
        x, y = port_x[k], jog_y[k]
        sheet.rect(METAL3, riser_x - RISER // 2, riser_bottom, riser_x + RISER // 2, y + JOG_END)
        if abs(riser_x - x) < 1000:
            sheet.rect(METAL3, min(riser_x, x) - RISER // 2, y - JOG_END, max(riser_x, x) + RISER // 2, y + JOG_END)
            straps.append((min(riser_x, x) - RISER // 2, max(riser_x, x) + RISER // 2, tie_y, edge, k))
        else:
            sheet.rect(METAL2, spans[k][0] - JOG_END, y - JOG // 2, spans[k][1] + JOG_END, y + JOG // 2)
            sheet.via(VIA2, riser_x, y)
            sheet.via(VIA2, x, y)
            jogs[levels[k]].append(spans[k])
            straps.append((riser_x - RISER // 2, riser_x + RISER // 2, tie_y, y + JOG_END, k))
            straps.append((x - PORT // 2, x + PORT // 2, y - JOG_END, edge, k))
        sheet.rect(METAL3, x - PORT // 2, y - JOG_END, x + PORT // 2, edge)
        sheet.pin(METAL3, f"cell{k}", x - PORT // 2, edge - 500, x + PORT // 2, edge)

    # separators the length of the row, the lowest on the substrate ties, and a stub between jogs
    # that share a track
    room = 2 * SHIELD_GAP + SHIELD
    for y in separators:
        sheet.rect(METAL2, lefts[0], y - SHIELD // 2, right, y + SHIELD // 2)
    for x in range(lefts[0] + 1000, right - 1000 + 1, 2000):
        sheet.via(VIA1, x, tie_y)
    for level, found in jogs.items():
        found.sort()
        for (_, end), (start, _) in zip(found, found[1:]):
            if start - end - 2 * JOG_END < room:
                raise ValueError(f"track {level}: two jogs too close for a shield")
            x = (start + end) // 2
            sheet.rect(METAL2, x - SHIELD // 2, separators[level + 1], x + SHIELD // 2, separators[level])

    # metal3 shield between neighbouring straps of two nodes, band by band between the separators
    for upper, lower in zip(separators, separators[1:]):
        here = sorted(strap for strap in straps if strap[2] < upper and lower < strap[3])
        for a, b in zip(here, here[1:]):
            if a[4] != b[4]:
                if b[0] - a[1] < room:
                    raise ValueError(f"cell{a[4]} and cell{b[4]}: no room for a shield between their straps")
                x = (a[1] + b[0]) // 2
                sheet.rect(METAL3, x - SHIELD // 2, lower - JOG_END, x + SHIELD // 2, upper + JOG_END)
                sheet.via(VIA2, x, lower)

    # substrate ties along the row, over the pairs
    sheet.rect(ACTIV, lefts[0], tie_y - 150, right, tie_y + 150)
    sheet.rect(PSD, lefts[0] - 30, tie_y - 180, right + 30, tie_y + 180)
    for x in range(lefts[0] + ACTIV_OVER_CONTACT, right - ACTIV_OVER_CONTACT - CONTACT + 1, CONTACT + 200):
        sheet.rect(CONT, x, tie_y - 80, x + CONTACT, tie_y + 80)
    sheet.pin(METAL1, "vss", lefts[0], tie_y - 150, right, tie_y + 150)

    # output rails, alike in metal, width, length and neighbours
    for name, (y0, y1) in rails.items():
        sheet.rect(METAL4, lefts[0], y0, right, y1)
        sheet.pin(METAL4, name, right - 1000, y0, right, y1)

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    return path


if __name__ == "__main__":
    written = draw(sys.argv[1] if len(sys.argv) > 1 else OUTPUT)
    print(f"wrote {written}")
