import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def devices(path, cell):
    """Device lines of one subcircuit, as name: (nodes, sizes)."""
    text = (ROOT / path).read_text()
    found = re.search(rf"^\.subckt\s+{cell}\b.*?$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    assert found, f"{path}: no subcircuit {cell}"
    lines = {}
    for line in found.group(1).splitlines():
        line = line.split(";")[0].split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        sizes = dict(field.split("=") for field in fields if "=" in field)
        lines[fields[0]] = ([field for field in fields[1:] if "=" not in field], sizes)
    return lines


def test_bias_finger_follows_the_unit():
    unit = devices("circuits/unit.spice", "unit")
    finger = devices("circuits/bias.spice", "finger")
    assert finger["XMC"][1] == unit["XMC1"][1]
    assert finger["XMS"][1] == unit["XMS1"][1]
    assert finger["XMC"][0][-2:] == unit["XMC1"][0][-2:]


def test_bias_branch_sources_and_trim_follow_the_unit():
    unit = devices("circuits/unit.spice", "unit")
    bias = devices("circuits/bias.spice", "bias")
    for name in ("XMK1", "XMK2", "XMK3", "XMK4", "XMK5", "XMK6"):
        assert bias[name][1] == unit["XMS1"][1], name
    assert bias["XMTC"][1] == unit["XMC1"][1]
    trim, source = bias["XMTS"][1], unit["XMS1"][1]
    assert trim["w"] == source["w"] and trim["ng"] == source["ng"]


def bench_switches(path):
    """Width and fingers of each Xswitch line of a bench deck, by cell."""
    found = {}
    for line in (ROOT / path).read_text().splitlines():
        match = re.match(r"Xswitch(\d+)\s.*\sswitch\s+w=(\S+)\s+ng=(\d+)", line)
        if match:
            found[int(match.group(1))] = {"w": match.group(2), "ng": match.group(3)}
    return found


def whole(sizes):
    """Whole width in um and finger count of a row device written as m copies of one finger."""
    copies = int(sizes.get("m", 1))
    return float(sizes["w"].rstrip("u")) * copies, int(sizes["ng"]) * copies


def test_switch_row_pairs_are_the_switch_cell():
    row = devices("circuits/switchrow.spice", "switchrow")
    switch = devices("circuits/switch.spice", "switch")
    assert len(row) == 80
    for k in range(20):
        sizes = row[f"XMP{k}"][1]
        assert sizes["ng"] == "1"
        width = float(sizes["w"].rstrip("u"))
        assert row[f"XMP{k}"][0][:3] == ["ioutp", f"gp{k}", f"cell{k}"]
        assert row[f"XMN{k}"][0][:3] == ["ioutn", f"gn{k}", f"cell{k}"]
        assert row[f"XMN{k}"][1] == sizes
        for name, output, gate in ((f"XNP{k}", "ioutn", f"gp{k}"), (f"XNN{k}", "ioutp", f"gn{k}")):
            nodes, neutralizer = row[name]
            assert nodes[:3] == [output, gate, output], name
            assert abs(float(neutralizer["w"].rstrip("u")) - 0.6 * width) < 1e-9, name
            assert neutralizer.get("m") == sizes.get("m") and neutralizer["ng"] == sizes["ng"]
            assert neutralizer["l"] == sizes["l"]
        assert switch["XMP"][1]["l"] == sizes["l"]
    assert "{0.6*w}" in switch["XNP"][1]["w"] and switch["XNP"][0][0] == "outn"


def test_static_benches_hold_the_switch_row_sizes():
    row = devices("circuits/switchrow.spice", "switchrow")
    expected = {}
    for k in range(20):
        width, fingers = whole(row[f"XMP{k}"][1])
        expected[k] = {"w": f"{width:g}u", "ng": str(fingers)}
    for deck in ("benches/linearity.sp", "benches/fullscale.sp"):
        assert bench_switches(deck) == expected, deck


def test_headroom_finger_follows_the_unit():
    unit = devices("circuits/unit.spice", "unit")
    found = {}
    for line in (ROOT / "benches/headroom.sp").read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in ("XMCB", "XMSB"):
            found[fields[0]] = dict(field.split("=") for field in fields if "=" in field)
    assert found["XMCB"] == unit["XMC1"][1]
    assert found["XMSB"] == unit["XMS1"][1]
