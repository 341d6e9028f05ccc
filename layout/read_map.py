"""Reads the unit-to-source map back from the drawn array and compares it with the floorplan.

python3 layout/read_map.py [build/layout/array.gds [extracted.spice]]
Given the array's extracted netlist too, each source's driving fingers there are counted against the drawn map.
"""

import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).absolute().parents[1]
sys.path.insert(0, str(ROOT))

from huesteer import floorplan  # noqa: E402


def extract(path):
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != "array":
        raise ValueError(f"{path}: expected one top cell named array, found {[cell.name for cell in tops]}")
    top = tops[0]
    top.flatten(True)

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layer = {name: l2n.make_layer(layout.layer(number, 0), name) for name, number in
             (("activ", 1), ("poly", 5), ("cont", 6), ("psd", 14), ("metal1", 8), ("via1", 19), ("metal2", 10),
              ("via2", 29), ("metal3", 30))}
    texts = [l2n.make_text_layer(layout.layer(number, 25), f"text{number}") for number in (10, 30)]

    nactiv = layer["activ"] - layer["psd"]
    tap = layer["activ"] & layer["psd"]
    gate = nactiv & layer["poly"]
    diffusion = nactiv - gate
    l2n.register(diffusion, "diffusion")
    l2n.register(tap, "tap")
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("nmos"), {"SD": diffusion, "G": gate, "P": layer["poly"]})

    stack = [diffusion, layer["cont"], layer["metal1"], layer["via1"], layer["metal2"], layer["via2"], layer["metal3"]]
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    for name in stack[1:] + [tap, layer["poly"]]:
        l2n.connect(name)
    l2n.connect(layer["poly"], layer["cont"])
    l2n.connect(tap, layer["cont"])
    l2n.connect(layer["metal2"], texts[0])
    l2n.connect(layer["metal3"], texts[1])
    l2n.extract_netlist()
    return l2n


def slot_of(x, y):
    column = round(x / floorplan.PITCH_X + floorplan.AXIS_COLUMN)
    row = round(y / floorplan.PITCH_Y + (floorplan.ROWS - 1) / 2)
    if not (0 <= row < floorplan.ROWS and 0 <= column < floorplan.COLUMNS):
        return None
    centre_x, centre_y = floorplan.position((row, column))
    if abs(x - centre_x) > floorplan.PITCH_X / 2 or abs(y - centre_y) > floorplan.PITCH_Y / 2:
        return None
    return row, column


def drawn_map(l2n):
    """{slot: (source, driving fingers, devices)}, ("vss", 0, devices) for a unit tied off, and devices outside every slot."""
    circuit = l2n.netlist().circuit_by_name("array")
    if circuit is None:
        raise ValueError("no circuit named array in the extracted netlist")
    sources = set(floorplan.SOURCES)
    devices = defaultdict(list)
    stray = []
    for device in circuit.each_device():
        x, y = device.trans.disp.x, device.trans.disp.y
        nets = [device.net_for_terminal(terminal.id()) for terminal in device.device_class().terminal_definitions()]
        names = [net.name if net is not None and net.name else "" for net in nets]
        slot = slot_of(x, y)
        (devices[slot] if slot else stray).append(names)

    drawn = {}
    for slot, terminals in devices.items():
        driven = [set(names) & sources for names in terminals]
        joined = set().union(*driven)
        if not joined and all(set(names) == {"vss"} for names in terminals):
            drawn[slot] = ("vss", 0, len(terminals))
        elif len(joined) == 1:
            drawn[slot] = (joined.pop(), sum(1 for names in driven if names), len(terminals))
        else:
            drawn[slot] = ("+".join(sorted(joined)) or "unconnected", 0, len(terminals))
    return drawn, stray


def expected_map():
    devices = 2 * floorplan.FINGERS
    expected = {}
    for name, slots in floorplan.placement().items():
        for slot in slots:
            if name in ("spare", "dummy"):
                expected[slot] = ("vss", 0, devices)
            else:
                expected[slot] = (name, len(floorplan.DRIVING_FINGERS.get(name, range(floorplan.FINGERS))), devices)
    return expected


def netlist_fingers(path):
    """Devices with a source or drain on each source port, in the .subckt array of an extracted netlist."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside, counts = False, dict.fromkeys(floorplan.SOURCES, 0)
    for line in lines:
        fields = line.split()
        if fields[:2] == [".subckt", "array"]:
            inside = True
        elif inside and fields and fields[0].lower() == ".ends":
            return counts
        elif inside and fields and fields[0][0] in "XxMm" and "sg13_lv_nmos" in fields:
            for name in {fields[1], fields[3]} & counts.keys():
                counts[name] += 1
    raise ValueError(f"{path}: no complete .subckt array")


def main():
    path = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "layout" / "array.gds")
    if not path.is_file():
        print(f"error: no layout at {path}", file=sys.stderr)
        return 1
    try:
        drawn, stray = drawn_map(extract(path))
    except Exception as error:
        print(f"error: cannot read the unit map from {path}: {error}", file=sys.stderr)
        return 1

    differences = 0
    for slot, wanted in sorted(expected_map().items()):
        found = drawn.get(slot, ("nothing", 0, 0))
        if found != wanted:
            differences += 1
            print(f"{floorplan.slot_name(slot)}: drawn {found[0]} on {found[1]} fingers of {found[2]} devices, "
                  f"floorplan {wanted[0]} on {wanted[1]} fingers")
    if stray:
        differences += len(stray)
        print(f"{len(stray)} devices lie outside every slot")

    if len(sys.argv) > 2:
        try:
            extracted = netlist_fingers(sys.argv[2])
        except (OSError, ValueError) as error:
            print(f"error: cannot read the extracted netlist: {error}", file=sys.stderr)
            return 1
        for name in floorplan.SOURCES:
            drawn_fingers = sum(entry[1] for entry in drawn.values() if entry[0] == name)
            if extracted[name] != drawn_fingers:
                differences += 1
                print(f"{name}: {extracted[name]} driving fingers in the extracted netlist, {drawn_fingers} in the drawn map")
    else:
        print("no extracted netlist given, so only the drawn map was compared with the floorplan")
    print(f"units read: {len(drawn)} slots, {sum(entry[2] for entry in drawn.values())} devices")
    print(f"map_differences = {differences}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
