"""Floorplan of the huesteer unit array and its response to gradients.

A slot is a (row, column) pair on the 10 by 11 grid of the array, dummy ring
included. Row 0 is the ring row next to the switch row along the bottom edge,
and column 5 is the symmetry axis. The unit pitch is 10.53 um across by
9.36 um up, so slot (r, c) sits at x = 10.53 (c - 5) um, y = 9.36 (r - 4.5) um
from the array centre. The unit in slot (r, c) is the instance xr{r}c{c} of the array
netlist. Quadrant 1 is the top right one, and the others follow it
counterclockwise.
"""

import numpy as np

from huesteer.measure import linearity

# 9 by 8 um scaled by 1.17 to hold the 2.5 by 4 um source fingers, so the slot
# radii keep the ratios that the slot choice below was made for
PITCH_X = 10.53
PITCH_Y = 9.36
ROWS = 10
COLUMNS = 11
AXIS_COLUMN = 5

FINGERS = 4
DRIVING_FINGERS = {"bin1": (1, 2), "bin0": (1,)}

MSB_SOURCES = [f"msb{m}" for m in range(1, 16)]
SOURCES = MSB_SOURCES + ["isb1", "isb2", "isb3", "bin1", "bin0"]

# msb sources in switching order, by their units in quadrants 3 and 4
# Quadrants 1 and 2 hold the point images, so linear gradients cancel inside
# every source. The slots are chosen so that every source's sum of squared
# radii lies within 8 % of the mean, and their order keeps the running bowl
# error of the accumulated sources, axis units included, near zero. This is
# the Q-squared random walk of "A 400-MS/s 12-bit current-steering D/A
# converter", section 2.1.3.
MSB_SLOTS = [
    ((3, 3), (4, 9)),
    ((2, 1), (4, 6)),
    ((2, 3), (1, 7)),
    ((4, 4), (2, 9)),
    ((2, 4), (2, 8)),
    ((2, 2), (2, 6)),
    ((3, 4), (1, 8)),
    ((3, 2), (4, 8)),
    ((4, 2), (1, 6)),
    ((4, 1), (3, 7)),
    ((1, 4), (3, 8)),
    ((1, 3), (2, 7)),
    ((4, 3), (3, 9)),
    ((1, 2), (3, 6)),
    ((3, 1), (4, 7)),
]
MSB_SPARES = ((1, 1), (1, 9))

# axis column
# The isb units sit at the ends of the axis, where the bowl comes closest to
# the mean of the msb field. Near the centre they would raise the bowl INL
# from 0.019 to about 0.05 LSB, mostly between msb codes.
AXIS = {"isb1": (1, 5), "isb2": (8, 5), "isb3": (2, 5), "bin1": (7, 5), "bin0": (6, 5)}
AXIS_SPARES = [(3, 5), (4, 5), (5, 5)]

GRADIENT_ANGLES = range(0, 360, 15)


def slot_name(slot):
    return "xr%dc%d" % slot


def position(slot):
    row, column = slot
    return (column - AXIS_COLUMN) * PITCH_X, (row - (ROWS - 1) / 2) * PITCH_Y


def image(slot):
    row, column = slot
    return ROWS - 1 - row, COLUMNS - 1 - column


def quadrant(slot):
    """Quadrant 1 to 4 of a field slot, None on the axis column or the ring."""
    if slot not in field_slots() or slot[1] == AXIS_COLUMN:
        return None
    x, y = position(slot)
    if y > 0:
        return 1 if x > 0 else 2
    return 4 if x > 0 else 3


def field_slots():
    return [(row, column) for row in range(1, ROWS - 1) for column in range(1, COLUMNS - 1)]


def ring_slots():
    field = set(field_slots())
    return [(row, column) for row in range(ROWS) for column in range(COLUMNS) if (row, column) not in field]


def switching_order():
    """Units of msb1 to msb15 in turn-on order, each as its slots in quadrants 1 to 4."""
    return [(image(q3), image(q4), q3, q4) for q3, q4 in MSB_SLOTS]


def _plan(msb_units, msb_spares):
    plan = {name: list(units) for name, units in zip(MSB_SOURCES, msb_units)}
    plan.update({name: [slot] for name, slot in AXIS.items()})
    plan["spare"] = sorted(list(msb_spares) + AXIS_SPARES)
    plan["dummy"] = ring_slots()
    return plan


def placement():
    spares = [image(MSB_SPARES[0]), image(MSB_SPARES[1]), *MSB_SPARES]
    return _plan(switching_order(), spares)


def row_by_row():
    """Baseline with every msb source on four sequential slots, row after row from the bottom."""
    slots = [slot for slot in field_slots() if slot[1] != AXIS_COLUMN]
    return _plan([slots[4 * m:4 * m + 4] for m in range(15)], slots[60:])


def _coordinates():
    rows, columns = np.meshgrid(np.arange(ROWS), np.arange(COLUMNS), indexing="ij")
    return (columns - AXIS_COLUMN) * PITCH_X, (rows - (ROWS - 1) / 2) * PITCH_Y


def linear_gradient(angle, percent):
    """Relative error per slot, indexed [row, column], rising by percent from one edge
    of the field's slot centres to the other along angle (degrees from +x)."""
    x, y = _coordinates()
    along = x * np.cos(np.radians(angle)) + y * np.sin(np.radians(angle))
    field = tuple(np.array(field_slots()).T)
    span = along[field].max() - along[field].min()
    return percent / 100 * along / span


def quadratic_bowl(percent):
    """Relative error per slot rising as the squared radius to percent at the field's corner slots."""
    x, y = _coordinates()
    corner_x, corner_y = position((1, 1))
    return percent / 100 * (x ** 2 + y ** 2) / (corner_x ** 2 + corner_y ** 2)


def _fingers(name):
    return len(DRIVING_FINGERS.get(name, range(FINGERS)))


def source_currents(plan, errors):
    """Current of every source in LSB, one finger being 1 LSB, under a relative error map."""
    return {name: sum(_fingers(name) * (1 + errors[slot]) for slot in plan[name]) for name in SOURCES}


def code_currents(plan, errors):
    currents = source_currents(plan, errors)
    msb = np.concatenate(([0.0], np.cumsum([currents[name] for name in MSB_SOURCES])))
    isb = np.concatenate(([0.0], np.cumsum([currents[f"isb{i}"] for i in (1, 2, 3)])))
    codes = np.arange(256)
    return (msb[codes >> 4] + isb[(codes >> 2) & 3]
            + currents["bin1"] * ((codes >> 1) & 1) + currents["bin0"] * (codes & 1))


def evaluate(plan, errors):
    """Relative current error of every source and the INL in LSB over the 256 codes."""
    currents = source_currents(plan, errors)
    source_errors = {name: currents[name] / (_fingers(name) * len(plan[name])) - 1 for name in SOURCES}
    return source_errors, linearity(code_currents(plan, errors)).inl


def gradient_inl(plan, percent=1.0):
    """Largest |INL| over the gradient directions, both signs, in LSB."""
    return max(np.abs(evaluate(plan, linear_gradient(angle, percent))[1]).max() for angle in GRADIENT_ANGLES)


def bowl_inl(plan, percent=1.0):
    return np.abs(evaluate(plan, quadratic_bowl(percent))[1]).max()


def bowl_ratio():
    return bowl_inl(placement()) / bowl_inl(row_by_row())
