"""Draws the bias generator of huesteer into build/layout/bias.gds.

Run from the project root: python3 layout/bias.py [output.gds]
Every length below is in nm, on the kit's 5 nm grid. Device sizes and nets come
from circuits/bias.spice, the reference fingers from the unit of layout/array.py.
"""

import importlib.util
import sys
from pathlib import Path

import gdstk

HERE = Path(__file__).absolute().parent
_spec = importlib.util.spec_from_file_location("array_layout", HERE / "array.py")
array_layout = importlib.util.module_from_spec(_spec)
sys.modules["array_layout"] = array_layout
_spec.loader.exec_module(array_layout)

from array_layout import (ACTIV, CONT, CONTACT, CONTACT_TO_GATE, ACTIV_OVER_CONTACT, GATE_END, GATPOLY,  # noqa: E402
                          METAL1, METAL2, METAL3, PSD, VIA, VIA1, VIA2, WIDE, Sheet, Unit, finger_sizes, floorplan,
                          nm, tie_off)

ROOT = HERE.parent
OUTPUT = ROOT / "build" / "layout" / "bias.gds"
SCHEMATIC = ROOT / "circuits" / "bias.spice"

NWELL = (31, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
MIM = (36, 0)
VMIM = (129, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

# reference fingers by drain, top row first
# The always-in eight (iref and vbnr) and the low-range 24 (low and lowr) have their
# centroids on the block's centre. Three fingers cannot be centred on an even grid, so
# lowr takes three of the central four places and sits 1.3 um off centre, low 0.2 um.
FINGERS = """
low  low  low  iref iref low  low  low
low  iref low  low  lowr low  iref low
low  iref low  lowr lowr low  iref low
low  low  low  vbnr iref low  low  low
"""
DRAIN_TRACK = {"iref": -1500, "vbnr": -500, "low": 500, "lowr": 1500}

# vertical Metal3 spines at the left edge, one a net; the pins are their lower ends
SPINE_X = {"vdd": 1000, "vbn": 2600, "vbc": 3600, "vss": 4800}
SPINE_X.update({net: 6000 + 700 * k for k, net in enumerate(
    ["iref", "range", "rangeb", "low", "lowr", "vbnr", "vbcr", "pg", "pgl"])})
PINS = ["iref", "range", "vbn", "vbc", "vdd", "vss"]
ROW_X = 12600

TRACK_PITCH = 600
GAP = 1000
HEAD = 350                   # gate contact above the Activ
PAD = 145                    # half of a 290 nm Metal1 pad over Via1
MIM_VIA, MIM_VIA_PITCH, MIM_VIA_EDGE = 420, 1260, 440


def schematic():
    """{instance: (nets, model, {parameter: nm})} of the bias subcircuit."""
    devices, inside = {}, False
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split(";")[0].split()
        if words[:2] == [".subckt", "bias"]:
            inside = True
        elif inside and words and words[0] == ".ends":
            return devices
        elif inside and words and words[0][0] in "xX":
            values = {key: value for key, value in (word.split("=") for word in words if "=" in word)}
            nets = [word for word in words[1:] if "=" not in word]
            devices[words[0]] = (nets[:-1], nets[-1], {key: nm(value) if key in "wl" else int(value)
                                                       for key, value in values.items()})
    raise ValueError(f"{SCHEMATIC}: no .subckt bias")


class Layout:
    def __init__(self, cell):
        self.sheet = Sheet(cell)
        self.devices = schematic()
        self.spans = {net: [PAD, PAD] for net in PINS}

    def rect(self, layer, x0, y0, x1, y1):
        self.sheet.rect(layer, x0, y0, x1, y1)

    def cut(self, layer, x, y, size=VIA):
        self.sheet.square(layer, x, y, size)

    # devices
    def column(self, x, y, height):
        contacts = (height - 2 * ACTIV_OVER_CONTACT + 180) // (CONTACT + 180)
        first = y + (height - contacts * CONTACT - (contacts - 1) * 180) // 10 * 5
        for k in range(contacts):
            self.rect(CONT, x - 80, first + k * 340, x + 80, first + k * 340 + CONTACT)
        self.rect(METAL1, x - 80, y, x + 80, y + height)

    def strip(self, x, y, names):
        """Devices that share one Activ strip, each turned so that it shares its neighbour's diffusion."""
        chain, gates = [], []
        for index, name in enumerate(names):
            nets, model, size = self.devices[name]
            width = size["w"] // size["ng"]
            if gates and width != gates[-1][2]:
                raise ValueError(f"{name} is not as wide as its neighbour in the strip")
            ends = [nets[2], nets[0]] * (size["ng"] // 2 + 1)
            ends = ends[:size["ng"] + 1]
            if index == 1 and chain[-1] not in ends and chain[0] in ends:
                chain.reverse()
            if chain and chain[-1] != ends[0]:
                ends.reverse()
            if chain and chain[-1] != ends[0]:
                raise ValueError(f"{name} shares no diffusion with its neighbour in the strip")
            chain += ends[1:] if chain else ends
            gates += [(size["l"], nets[1], width)] * size["ng"]
        pmos = model.endswith("pmos")
        width = gates[0][2]
        left = x + (180 if pmos else 0)
        columns = [left + ACTIV_OVER_CONTACT + CONTACT // 2]
        for length, _, _ in gates:
            columns.append(columns[-1] + CONTACT + 2 * CONTACT_TO_GATE + length)
        right = columns[-1] + CONTACT // 2 + ACTIV_OVER_CONTACT
        top = y + width
        self.rect(ACTIV, left, y, right, top)
        if pmos:
            self.rect(PSD, x, y - 300, right + 180, top + 300)
            self.wells.append((left, y, right, top))
        for net, column in zip(chain, columns):
            self.column(column, y, width)
            if net in self.row_nets:
                self.terminals.append((net, column, y, METAL1))

        # gates joined above the strip, one contact a group of neighbours on one net
        group = []
        for k, (length, net, _) in enumerate(gates):
            x0 = columns[k] + CONTACT // 2 + CONTACT_TO_GATE
            self.rect(GATPOLY, x0, y - GATE_END, x0 + length, top + 200)
            group.append((x0, x0 + length))
            if k + 1 == len(gates) or gates[k + 1][1] != net:
                middle = (group[0][0] + group[-1][1]) // 2
                x0, x1 = min(group[0][0], middle - 150), max(group[-1][1], middle + 150)
                self.rect(GATPOLY, x0, top + 200, x1, top + 500)
                self.cut(CONT, middle, top + HEAD, CONTACT)
                self.sheet.square(METAL1, middle, top + HEAD, 320)
                self.cut(VIA1, middle, top + HEAD)
                self.sheet.square(METAL2, middle, top + HEAD, 400)
                self.cut(VIA2, middle, top + HEAD)
                self.terminals.append((net, middle, top + HEAD + PAD, METAL3))
                group = []
        return (right + 180 if pmos else right), top + 550

    def tap(self, x, y, net):
        """Substrate tie on vss, or NWell tie on vdd."""
        self.rect(ACTIV, x, y, x + 500, y + 1000)
        if net == "vss":
            self.rect(PSD, x - 30, y - 30, x + 530, y + 1030)
        else:
            self.wells.append((x, y, x + 500, y + 1000))
        self.column(x + 250, y, 1000)
        self.terminals.append((net, x + 250, y, METAL1))
        return x + 500, y + 1000

    def resistor(self, x, y, name):
        """Straight rppd along x, footprint from (x, y), laid as the kit's cell turned a quarter."""
        (first, second, _), _, size = self.devices[name]
        width, length = size["w"], size["l"]
        x0, y0 = x + 610, y + 180
        self.rect(POLYRES, x0, y0, x0 + length, y0 + width)
        self.rect(SALBLOCK, x0, y0 - 200, x0 + length, y0 + width + 200)
        self.rect(PSD, x0 - 610, y0 - 180, x0 + length + 610, y0 + width + 180)
        self.rect(EXTBLOCK, x0 - 610, y0 - 180, x0 + length + 610, y0 + width + 180)
        self.rect(EXTBLOCK, x0, y0 - 200, x0 + length, y0 + width + 200)
        for net, end, outward in ((first, x0, -1), (second, x0 + length, 1)):
            self.rect(GATPOLY, end, y0, end + outward * 430, y0 + width)
            self.rect(CONT, end + outward * 200, y0 + 70, end + outward * 360, y0 + width - 70)
            self.rect(METAL1, end + outward * 130, y0 + 20, end + outward * 430, y0 + width - 20)
            self.terminals.append((net, end + outward * 280, y0 + 20, METAL1))
        return x0 + length + 610, y0 + width + 200

    # wiring
    def track(self, net, y, right, half=100):
        """Metal2 from the net's spine to right."""
        spine = SPINE_X[net]
        self.rect(METAL2, spine - 145, y - half, right + 145, y + half)
        self.cut(VIA2, spine, y)
        self.reach(net, y)

    def reach(self, net, y):
        low, high = self.spans.setdefault(net, [y, y])
        self.spans[net] = [min(low, y), max(high, y)]

    def row(self, x, y, parts):
        """Parts left to right from x over a channel of Metal2 tracks from y up; returns the row's top."""
        nets = []
        for kind, *values in parts:
            if kind == "strip":
                for name in values:
                    nets += self.devices[name][0][:3]
            elif kind == "resistor":
                nets += self.devices[values[0]][0][:2]
            elif kind == "tap":
                nets.append(values[0])
        self.row_nets = [net for net in dict.fromkeys(nets) if net in SPINE_X]
        track_y = {net: y + 300 + k * TRACK_PITCH for k, net in enumerate(self.row_nets)}
        base = y + 300 + len(self.row_nets) * TRACK_PITCH + 300
        self.terminals, self.wells, top = [], [], base
        for kind, *values in parts:
            if kind == "gap":
                x += values[0]
                continue
            draw = {"strip": lambda: self.strip(x, base, values), "tap": lambda: self.tap(x, base, values[0]),
                    "resistor": lambda: self.resistor(x, base, values[0])}[kind]
            x, high = draw()
            x += GAP
            top = max(top, high)
        if self.wells:
            self.rect(NWELL, min(w[0] for w in self.wells) - 400, base - 400,
                      max(w[2] for w in self.wells) + 400, max(w[3] for w in self.wells) + 400)

        # straps down to the channel, Metal1 from diffusions and Metal3 from gate heads
        for net, column, start, layer in self.terminals:
            ty = track_y[net]
            if layer == METAL1:
                self.rect(METAL1, column - 80, ty, column + 80, start)
                self.sheet.square(METAL1, column, ty, 2 * PAD)
                self.cut(VIA1, column, ty)
            else:
                self.rect(METAL3, column - 100, ty - PAD, column + 100, start)
                self.cut(VIA2, column, ty)
        for net in self.row_nets:
            self.track(net, track_y[net], max(column for name, column, _, _ in self.terminals if name == net))
        return top + 500

    def reference(self, library, y):
        """The 32 reference fingers in four by two units, in a ring of dummy units; y is the channel's bottom."""
        unit = Unit(*finger_sizes())
        pitch_x, pitch_y = round(floorplan.PITCH_X * 1000), round(floorplan.PITCH_Y * 1000)
        fingers = library.new_cell("bias_fingers")
        unit.draw(Sheet(fingers), pitch_y)
        grid = [line.split() for line in FINGERS.strip().splitlines()][::-1]
        bus_y = {net: y + 300 + k * 700 for k, net in enumerate(DRAIN_TRACK)}
        bottom = y + 300 + len(DRAIN_TRACK) * 700 + 500
        left, right = ROW_X, ROW_X + 6 * pitch_x

        def centre(column, row):
            return ROW_X + pitch_x // 2 + column * pitch_x, bottom + pitch_y // 2 + row * pitch_y

        tracks = {}
        for column in range(6):
            for row in range(4):
                x, y_unit = centre(column, row)
                self.sheet.cell.add(gdstk.Reference(fingers, (x / 1000, y_unit / 1000)))
                if not (1 <= column <= 4 and 1 <= row <= 2):
                    tie_off(self.sheet, unit, x, y_unit)
                    continue
                for bias_x in (-unit.bias_x, unit.bias_x):
                    for bias_y in (-unit.bias_y, 0, unit.bias_y):
                        self.cut(VIA1, x + bias_x, y_unit + bias_y)

                # left fingers leave at the drain pad, right ones at the tie pad, so their stubs never cross
                for side in (-1, 1):
                    for strip in (-1, 1):
                        net = grid[2 * (row - 1) + (strip + 1) // 2][2 * (column - 1) + (side + 1) // 2]
                        pad_x = x + side * unit.drain_x
                        pad_y = y_unit + strip * (unit.drain_y if side < 0 else unit.tie_y)
                        track_x = x + DRAIN_TRACK[net]
                        self.cut(VIA1, pad_x, pad_y)
                        self.rect(METAL2, min(pad_x, track_x) - 145, pad_y - 100, max(pad_x, track_x) + 145, pad_y + 100)
                        self.cut(VIA2, track_x, pad_y)
                        tracks[track_x, net] = max(tracks.get((track_x, net), pad_y), pad_y)
        for (track_x, net), high in tracks.items():
            self.rect(METAL3, track_x - 100, bus_y[net] - PAD, track_x + 100, high + PAD)
            self.cut(VIA2, track_x, bus_y[net])
        for net, bus in bus_y.items():
            self.track(net, bus, max(track_x for track_x, name in tracks if name == net))

        # gate lines of the two field rows
        for row in (1, 2):
            _, y_unit = centre(0, row)
            for offset, net in ((-unit.bias_y, "vbnr"), (0, "vbcr"), (unit.bias_y, "vbnr")):
                self.track(net, y_unit + offset, centre(4, row)[0] + unit.bias_x, half=150)

        # substrate ties at every row boundary, on to the vss spine
        for k in range(5):
            y_tie = bottom + k * pitch_y
            self.rect(ACTIV, left, y_tie - 150, right, y_tie + 150)
            self.rect(PSD, left - 30, y_tie - 180, right + 30, y_tie + 180)
            for x in range(left + ACTIV_OVER_CONTACT, right - ACTIV_OVER_CONTACT - CONTACT + 1, CONTACT + 200):
                self.rect(CONT, x, y_tie - 80, x + CONTACT, y_tie + 80)
            self.rect(METAL1, SPINE_X["vss"] - 200, y_tie - 150, right, y_tie + 150)
            self.cut(VIA1, SPINE_X["vss"], y_tie)
            self.sheet.square(METAL2, SPINE_X["vss"], y_tie, 400)
            self.track("vss", y_tie, SPINE_X["vss"])
        return bottom + 4 * pitch_y + 180

    def capacitor(self, name, x, y):
        """cap_cmim with its MIM's lower left corner at (x, y), top plate on TopMetal1 grown past the MIM."""
        _, _, size = self.devices[name]
        width, length = size["w"], size["l"]
        self.rect(MIM, x, y, x + width, y + length)
        self.rect(METAL5, x - 600, y - 600, x + width + 600, y + length + 600)
        self.rect(TOPMETAL1, x - 40, y - 40, x + width + 40, y + length + 40)
        columns = (width - 2 * MIM_VIA_EDGE - MIM_VIA) // MIM_VIA_PITCH + 1
        rows = (length - 2 * MIM_VIA_EDGE - MIM_VIA) // MIM_VIA_PITCH + 1
        for i in range(columns):
            for j in range(rows):
                vx, vy = x + MIM_VIA_EDGE + i * MIM_VIA_PITCH, y + MIM_VIA_EDGE + j * MIM_VIA_PITCH
                self.rect(VMIM, vx, vy, vx + MIM_VIA, vy + MIM_VIA)

    def stack(self, x, y, lower, upper):
        """Pads and vias at (x, y) from the metal lower up to upper, both from Metal3 to TopMetal1."""
        levels = [(METAL3, 480, VIA3, VIA), (METAL4, 480, VIA4, VIA), (METAL5, 700, TOPVIA1, 420), (TOPMETAL1, 1640, None, 0)]
        names = [level[0] for level in levels]
        for metal, pad, via, size in levels[names.index(lower):names.index(upper) + 1]:
            self.sheet.square(metal, x, y, pad)
            if metal != upper:
                self.cut(via, x, y, size)

    def spines(self):
        for net, (low, high) in self.spans.items():
            half = WIDE // 2 if net in ("vdd", "vss") else 150
            x = SPINE_X[net]
            self.rect(METAL3, x - half, low - PAD, x + half, max(high, low + 300) + PAD)
            if net in PINS:
                self.sheet.label(METAL3, net, x - half, 0, x + half, 500)


def draw(path=OUTPUT):
    library = gdstk.Library("drawn by layout/bias.py", unit=1e-6, precision=1e-9)
    top = library.new_cell("bias")
    layout = Layout(top)

    # rows from the bottom: resistors, the slow devices, the switches and mirror, then the reference
    y = 600
    y = layout.row(ROW_X, y, [("resistor", "XRL"), ("resistor", "XRN")])
    y = layout.row(ROW_X, y, [("resistor", "XRC"), ("tap", "vss"), ("strip", "XMTC", "XMTS"), ("tap", "vss"),
                              ("strip", "XMK1", "XMK2", "XMK3", "XMK4"), ("tap", "vss"), ("strip", "XMK5", "XMK6"),
                              ("strip", "XMB"), ("tap", "vss")])
    y = layout.row(ROW_X, y, [("tap", "vss"), ("strip", "XMSW"), ("strip", "XMSR"), ("strip", "XMKS"), ("tap", "vss"),
                              ("strip", "XMLD"), ("strip", "XMLR"), ("strip", "XMKD"), ("strip", "XMRN"), ("tap", "vss"),
                              ("gap", 500), ("strip", "XMRP"), ("strip", "XMPD", "XMPO"), ("tap", "vdd")])
    y = layout.reference(library, y)

    # filter capacitors over the devices
    # vdd and vbn reach XCN straight up from their spines, vbc and vss run on Metal4 to XCC
    mim_y = max(6000, y - 58600)
    left_x, right_x = 600, 600 + 58000 + 2200
    layout.capacitor("XCN", left_x, mim_y)
    layout.capacitor("XCC", right_x, mim_y)
    plate = mim_y - 600
    feed_x, drop_x = right_x + 1400, right_x + 3900
    layout.rect(METAL5, SPINE_X["vdd"] - 300, 4200, SPINE_X["vdd"] + 300, plate)
    for net, y in (("vdd", 4500), ("vbn", 4500), ("vbc", 3000), ("vss", 1500)):
        layout.reach(net, y)
    layout.stack(SPINE_X["vdd"], 4500, METAL3, METAL5)
    layout.rect(TOPMETAL1, SPINE_X["vbn"] - 820, 4500, SPINE_X["vbn"] + 820, mim_y)
    layout.stack(SPINE_X["vbn"], 4500, METAL3, TOPMETAL1)
    layout.stack(SPINE_X["vbc"], 3000, METAL3, METAL4)
    layout.rect(METAL4, SPINE_X["vbc"], 2800, feed_x, 3200)
    layout.stack(feed_x, 3000, METAL4, TOPMETAL1)
    layout.rect(TOPMETAL1, feed_x - 820, 3000, feed_x + 820, mim_y)
    layout.stack(SPINE_X["vss"], 1500, METAL3, METAL4)
    layout.rect(METAL4, SPINE_X["vss"], 1300, drop_x, 1700)
    layout.stack(drop_x, 1500, METAL4, METAL5)
    layout.rect(METAL5, drop_x - 300, 1200, drop_x + 300, plate)
    layout.spines()

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    return path


if __name__ == "__main__":
    written = draw(sys.argv[1] if len(sys.argv) > 1 else OUTPUT)
    print(f"wrote {written}")
