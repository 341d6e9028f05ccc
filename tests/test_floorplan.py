from collections import Counter

import numpy as np
import pytest

from huesteer import floorplan, write_array
from huesteer.floorplan import image, position, quadrant


def squared_radius(slot):
    x, y = position(slot)
    return x * x + y * y


def test_every_slot_used_once():
    plan = floorplan.placement()
    slots = [slot for units in plan.values() for slot in units]
    assert len(slots) == len(set(slots)) == floorplan.ROWS * floorplan.COLUMNS
    counts = {name: len(units) for name, units in plan.items()}
    assert counts == {**{name: 4 for name in floorplan.MSB_SOURCES},
                      "isb1": 1, "isb2": 1, "isb3": 1, "bin1": 1, "bin0": 1, "spare": 7, "dummy": 38}
    axis = [(row, floorplan.AXIS_COLUMN) for row in range(1, 9)]
    on_axis = [name for name, units in plan.items() for slot in units if slot in axis]
    assert Counter(on_axis) == {"isb1": 1, "isb2": 1, "isb3": 1, "bin1": 1, "bin0": 1, "spare": 3}
    assert set(plan["dummy"]) == set(floorplan.ring_slots())


def test_quadrants_hold_every_source_and_one_spare():
    plan = floorplan.placement()
    for number in (1, 2, 3, 4):
        names = [name for name, units in plan.items() for slot in units if quadrant(slot) == number]
        assert sorted(names) == sorted(floorplan.MSB_SOURCES + ["spare"])


def test_point_symmetry():
    for units in floorplan.switching_order():
        q1, q2, q3, q4 = units
        assert [quadrant(slot) for slot in units] == [1, 2, 3, 4]
        assert q1 == image(q3) and q2 == image(q4)
        assert np.allclose(np.sum([position(slot) for slot in units], axis=0), 0)
    spares = [slot for slot in floorplan.placement()["spare"] if quadrant(slot)]
    assert sorted(spares) == sorted(image(slot) for slot in spares)


def test_axis_symmetry_about_the_midline():
    # isb1 and isb2 are mirror images, so a vertical gradient cancels in their sum
    axis = floorplan.AXIS
    assert axis["isb1"] == image(axis["isb2"])


def test_squared_radii_nearly_equal():
    # row-by-row order spreads the same sums by -32 % to +52 %
    sums = np.array([sum(squared_radius(slot) for slot in units) for units in floorplan.switching_order()])
    assert np.abs(sums / sums.mean() - 1).max() < 0.08


def test_linear_gradient_cancels_in_every_msb_source():
    plan = floorplan.placement()
    for angle in floorplan.GRADIENT_ANGLES:
        errors, _ = floorplan.evaluate(plan, floorplan.linear_gradient(angle, 1.0))
        assert max(abs(errors[name]) for name in floorplan.MSB_SOURCES) < 1e-12


def test_error_maps_scale():
    field = tuple(np.array(floorplan.field_slots()).T)
    for angle in (0, 45, 90, 135):
        gradient = floorplan.linear_gradient(angle, 1.0)[field]
        assert gradient.max() - gradient.min() == pytest.approx(0.01, rel=1e-12)
    assert floorplan.linear_gradient(0, 1.0)[4, 9] == pytest.approx(0.005)
    assert floorplan.linear_gradient(180, 1.0)[4, 9] == pytest.approx(-0.005)
    bowl = floorplan.quadratic_bowl(1.0)
    assert bowl[1, 1] == bowl[8, 9] == pytest.approx(0.01)
    # slot (5, 6) is one pitch right of and half a pitch above the centre, 97 of 2080 in 9 by 8 pitch units
    assert bowl[5, 6] == pytest.approx(0.01 * 97 / 2080)


def test_inl_of_known_source_errors():
    plan = floorplan.placement()
    errors = np.zeros((floorplan.ROWS, floorplan.COLUMNS))
    for slot in plan["msb1"]:
        errors[slot] = 0.01
    # msb1 carries 16.16 LSB, so the line has 255.16 / 255 per code and code 16 sits
    # 16.16 * 255 / 255.16 - 16 = 0.149867 LSB above it
    source_errors, inl = floorplan.evaluate(plan, errors)
    assert source_errors["msb1"] == pytest.approx(0.01)
    assert inl[16] == pytest.approx(16.16 * 255 / 255.16 - 16, abs=1e-9)
    assert inl[15] == pytest.approx(15 * 255 / 255.16 - 15, abs=1e-9)
    assert inl[0] == pytest.approx(0, abs=1e-12) and inl[255] == pytest.approx(0, abs=1e-12)

    # bin1 is two fingers, so +10 % is 2.2 LSB and code 2 sits 0.198276 LSB high
    errors[:] = 0
    errors[plan["bin1"][0]] = 0.1
    _, inl = floorplan.evaluate(plan, errors)
    assert inl[2] == pytest.approx(2.2 * 255 / 255.2 - 2, abs=1e-9)
    assert inl[1] == pytest.approx(255 / 255.2 - 1, abs=1e-9)

    # isb2 is on at codes 8 to 15 of every msb step and off at code 16
    errors[:] = 0
    errors[plan["isb2"][0]] = 0.1
    _, inl = floorplan.evaluate(plan, errors)
    scale = 255 / 255.4
    assert inl[7] == pytest.approx(7 * scale - 7, abs=1e-9)
    assert inl[8] == pytest.approx(8.4 * scale - 8, abs=1e-9)
    assert inl[15] == pytest.approx(15.4 * scale - 15, abs=1e-9)
    assert inl[16] == pytest.approx(16 * scale - 16, abs=1e-9)
    assert inl[27] - inl[23] == pytest.approx(4.4 * scale - 4, abs=1e-9)


def test_row_by_row_baseline():
    plan = floorplan.row_by_row()
    assert plan["msb1"] == [(1, 1), (1, 2), (1, 3), (1, 4)]
    assert plan["msb2"] == [(1, 6), (1, 7), (1, 8), (1, 9)]
    assert plan["msb15"] == [(8, 1), (8, 2), (8, 3), (8, 4)]
    assert [slot for slot in plan["spare"] if slot[1] != floorplan.AXIS_COLUMN] == [(8, 6), (8, 7), (8, 8), (8, 9)]
    assert floorplan.placement()["msb1"] != plan["msb1"]


def test_gradient_inl_below_limit():
    assert floorplan.gradient_inl(floorplan.placement()) < 0.05


def test_bowl_ratio_below_limit():
    assert floorplan.bowl_ratio() <= 0.6


def test_committed_array_is_current():
    committed = (write_array.ROOT / "circuits" / "array.spice").read_text()
    assert committed == write_array.netlist(), "run python3 -m huesteer.write_array"


def test_array_netlist():
    text = write_array.netlist()
    lines = text.splitlines()
    assert lines[0] == "* huesteer unit array"
    assert "generated by huesteer/write_array.py" in lines[1]
    assert not any(token.lower().startswith("m=") for token in text.split())
    instances = [line.split() for line in lines if line.startswith("x") and line.split()[-1] == "unit"]
    names = [fields[0] for fields in instances]
    assert len(names) == len(set(names)) == 60 + 3
    drawn_only = {kind: next(line for line in lines if line.startswith(f"* {kind} slots")).split(":")[1].split()
                  for kind in ("spare", "dummy")}

    plan = floorplan.placement()
    drains = {fields[0]: fields[1] for fields in instances}
    for name, units in plan.items():
        for slot in units:
            if name in ("bin1", "bin0"):
                continue
            if name in ("spare", "dummy"):
                assert floorplan.slot_name(slot) in drawn_only[name] and floorplan.slot_name(slot) not in drains
            else:
                assert drains[floorplan.slot_name(slot)] == name

    # flat binary fingers, two and one of four on their lines
    cascodes = [line.split() for line in lines if line.startswith("x") and "_mc" in line.split()[0]]
    assert Counter(fields[1] for fields in cascodes) == {"bin1": 2, "bin0": 1, "vss": 5}
    internal = [fields[3] for fields in cascodes]
    assert len(internal) == len(set(internal)) == 8
