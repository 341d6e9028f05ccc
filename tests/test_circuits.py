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
