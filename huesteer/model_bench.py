#!/usr/bin/env python3
"""Model bench: transistor sweeps of the extracted array and switches, the
latch-driven core in time, the real-number model's parameters from them, and
the model's figures.

Run by signoff once for each corner and mismatch sample, in $SIGNOFF_DIR, with
$SIGNOFF_HEADER and $SIGNOFF_NETLIST holding the corner and the cells (bias,
array from its layout, switch, latch, clock). By hand: set those variables, or
give --folder and --header/--netlist.
"""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from huesteer import floorplan, measure  # noqa: E402
from huesteer.posts import cell_on  # noqa: E402

CELLS = 20
LOAD = 50.0
CAPACITANCE = 2e-12
IREF = 62.5e-6
RANGES = {"high": 1, "low": 0}
# full-scale current of each range, 256 I_LSB
FULL_SCALE = {"high": 32 * IREF, "low": 8 * IREF}
GATE_RESISTANCE = 1e3
CORE = ROOT / "circuits" / "core.spice"
SWITCH_ROW = ROOT / "circuits" / "switchrow.spice"
# cells fitted together, one delay, time constant and feedthrough charge per
# ampere for each group
GROUPS = {"msb": range(0, 15), "isb": range(15, 18), "bin": range(18, 20)}
# latch-driven core in time: each group's own steps up and down, then the
# sequence the model is judged on (full-scale steps, the major carries and
# the steps out of and into mid-scale that a sine at fs / 8 takes, where the
# model was furthest from the transistors); the first code is the operating
# point's. Each period costs about 13 s of CPU in each range
# (design note Model timing from the latch-driven core, CPU time).
CALIBRATION = [0, 240, 252, 255, 252, 240, 0]
CHECK = [255, 0, 127, 128, 127, 63, 64, 128, 218, 128, 37, 128]
SEQUENCE = CALIBRATION + CHECK
LINE_LAUNCH = 0.5e-9
# largest time step of the core sequence; the 20 ps print step as the limit took a third more CPU
CORE_STEP = 100e-12
# timing fits: each step's first 2 ns on a 2 ps grid, settled levels from a
# period's last 0.5 ns
FIT_WINDOW = 2e-9
FIT_STEP = 2e-12
FIT_SETTLED = 0.5e-9
FIT_ITERATIONS = 60
# the sine of the spectrum: 1024 samples, 127 periods (24.8 MHz at 200 MS/s)
SINE_SAMPLES = 1024
SINE_BIN = 127
PERIOD = 5e-9
# the model's testbench closes each period 1 ps ahead of the falling edge
MODEL_LEAD = 1e-12
MODEL_SOURCES = [ROOT / "rtl" / "decoder.sv", ROOT / "model" / "analog.sv",
                 ROOT / "model" / "huesteer_model.sv", ROOT / "benches" / "model_tb.sv"]
# 1 % gradients every 15 degrees, both signs included
GRADIENT_ANGLES = range(0, 360, 15)
PERCENT = 1.0


def cell_sources():
    """Source name of each of the 20 cells, in line order."""
    return floorplan.MSB_SOURCES + ["isb1", "isb2", "isb3", "bin1", "bin0"]


def switch_sizes(row=SWITCH_ROW):
    """Whole width and finger count of every cell's switch, as the switch row draws them.

    The row writes each switch as m copies of one drawn finger (ng=1)."""
    sizes = {}
    for line in Path(row).read_text().splitlines():
        found = re.match(r"xmp(\d+)\s.*\ssg13_lv_nmos\s+w=([\d.]+)u\s+l=\S+\s+ng=(\d+)(?:\s+m=(\d+))?",
                         line.strip(), re.IGNORECASE)
        if found:
            copies = int(found.group(4) or 1)
            fingers = int(found.group(3)) * copies
            sizes[int(found.group(1))] = (f"{float(found.group(2)) * copies:g}u", fingers)
    if sorted(sizes) != list(range(CELLS)):
        raise ValueError(f"{row}: switches found for cells {sorted(sizes)}, expected 0 to 19")
    return [sizes[k] for k in range(CELLS)]


def _integer_state(cell, n):
    """ngspice expression, 1 when the cell is on at the integer code n."""
    if cell < 15:
        return f"(floor(({n}) / 16) > {cell + 0.5})"
    if cell < 18:
        return f"(floor(({n}) / 4) - 4 * floor(({n}) / 16) > {cell - 15 + 0.5})"
    bit = 2 if cell == 18 else 1
    return f"(floor(({n}) / {bit}) - 2 * floor(({n}) / {2 * bit}) > 0.5)"


def _state_expression(cell):
    """The cell's state at the code on node code, exact at whole codes and
    blended linearly between them. Without the blend every flip in the sweep
    is a step of the full gate swing, and ngspice needed about 120 Newton
    iterations and gmin stepping for each code."""
    below = "floor(v(code) + 1e-6)"
    share = f"max(0, v(code) - {below})"
    low, high = _integer_state(cell, below), _integer_state(cell, f"{below} + 1")
    return f"({low} + {share} * ({high} - {low}))"


# decks

def core_lines(core=CORE):
    """The core's element lines at the top level, with a zero-volt sense
    source between each cell's drain net and its common node on the switch row."""
    text = Path(core).read_text()
    found = re.search(r"^\.subckt\s+core\b.*?$(.*?)^\.ends", text, re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not found:
        raise ValueError(f"{core}: no subcircuit core")
    nets = {"ioutp": "railp", "ioutn": "railn", "vss": "0"}
    lines, senses = [], []
    for line in found.group(1).splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            raise ValueError(f"{core}: continued lines are not read")
        fields = line.split()
        nodes = [nets.get(field.lower(), field) for field in fields[1:]]
        if fields[-1].lower() == "switchrow":
            for cell in range(CELLS):
                where = [k for k, node in enumerate(nodes) if node.lower() == f"cell{cell}"]
                if len(where) != 1:
                    raise ValueError(f"{core}: {fields[0]} has cell{cell} on {len(where)} ports")
                nodes[where[0]] = f"tail{cell}"
                senses.append(f"Vsense{cell} tail{cell} cell{cell} 0")
        lines.append(" ".join([fields[0]] + nodes))
    if len(senses) != CELLS:
        raise ValueError(f"{core}: {len(senses)} sense sources, expected {CELLS} from one switch row")
    return lines + senses


def sequence_stop(codes):
    """End of the last code's period, the falling clock edge after it."""
    return len(codes) * PERIOD + PERIOD / 2 + 0.1e-9


def without_shorted_devices(text):
    """The netlist less each MOS device whose drain, gate, source and bulk are
    one net, as LVS drops them: such a device carries no current and moves no
    charge. The drawn array's dummy ring is 360 of them, about a sixth of the
    core sequence's CPU. Returns the text and the number dropped."""
    kept, dropped, skipping = [], 0, False
    for line in text.splitlines():
        if skipping and line.startswith("+"):
            continue
        tokens = line.split()
        skipping = (len(tokens) >= 6 and tokens[0][0] in "XxMm"
                    and re.fullmatch(r"sg13_(lv|hv)_[np]mos", tokens[5], re.IGNORECASE) is not None
                    and len({node.lower() for node in tokens[1:5]}) == 1)
        if skipping:
            dropped += 1
        else:
            kept.append(line)
    return "\n".join(kept) + "\n", dropped


def with_parallel_devices_merged(text):
    """The netlist with each set of MOS devices in one subcircuit whose
    lines are the same but for the name (nets, model and every parameter)
    written once with m= their number. The drawn switch row extracts every
    finger as a device of its own, 764 where 220 differ, and a device is
    evaluated at every iteration, so this cuts the core sequence's CPU by a
    fifth. The copies share one mismatch draw, so only nominal runs may use
    it. A device with m= of its own or with continued lines is kept as it is.
    Returns the text and the number of devices merged away."""
    lines = text.splitlines()
    kept, first, subckt = [], {}, None
    for index, line in enumerate(lines):
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            subckt = tokens[1].lower()
        following = lines[index + 1] if index + 1 < len(lines) else ""
        if (len(tokens) >= 6 and tokens[0][0] in "XxMm"
                and re.fullmatch(r"sg13_(lv|hv)_[np]mos", tokens[5], re.IGNORECASE) is not None
                and not following.startswith("+")
                and not any(token.lower().startswith("m=") for token in tokens[6:])):
            key = (subckt, tuple(token.lower() for token in tokens[1:]))
            if key in first:
                first[key][1] += 1
                continue
            first[key] = [len(kept), 1]
        kept.append(line)
    for position, count in first.values():
        if count > 1:
            kept[position] += f" m={count}"
    return "\n".join(kept) + "\n", len(lines) - len(kept)


def dynamic_deck(header, netlist, vdd, codes=SEQUENCE):
    """The latch-driven core, lines from kit buffers on vddd as in the
    settling bench, each code launched after a rising clock edge."""
    lines = [
        "huesteer model bench, latch-driven core",
        f".include {header}",
        f".include {netlist}",
        f".include {CORE}",
        "",
        "* KLU for the core sequence alone, since it moved the sweeps' INL (design",
        "* note Matrix solver of the whole core); here the period averages kept",
        "* their values to 1e-5 LSB",
        ".option klu",
        "",
        "* supplies, reference and range",
        f"Vdd vdd 0 {vdd}",
        "Vddd vddd 0 {vddd}",
        f"Iref vdd iref {IREF}",
        "Rref vdd iref 100meg",
        f"Vrange ranges 0 {vdd}",
        "Rrange ranges range 1k",
        "",
        "* clock, falling at 2.5 ns in every 5 ns period",
        f"Vclk clks 0 pulse(0 {vdd} 0 50p 50p 2.45n {PERIOD * 1e9:g}n)",
        "Rclk clks clk 50",
        "",
        "* cell lines",
    ]
    for k in range(CELLS):
        points = [(0.0, cell_on(codes[0])[k])]
        for index in range(1, len(codes)):
            before, after = cell_on(codes[index - 1])[k], cell_on(codes[index])[k]
            if before != after:
                start = (index * PERIOD + LINE_LAUNCH) * 1e9
                points += [(start, before), (start + 0.05, after)]
        text = " ".join(f"{time:g}n {'{vddd}' if level else '0'}" for time, level in points)
        lines += [f"Vline{k} source{k} 0 pwl({text})",
                  f"Rline{k} source{k} drive{k} 50",
                  f"Xbuffer{k} line{k} drive{k} vddd 0 sg13g2_buf_1"]
    lines += ["", "* core, from circuits/core.spice", *core_lines(), "",
              "* loads",
              f"Rlp vdd lp {LOAD:g}",
              f"Rln vdd ln {LOAD:g}",
              "Vmp lp railp 0",
              "Vmn ln railn 0",
              f"Clp railp 0 {CAPACITANCE:g}",
              f"Cln railn 0 {CAPACITANCE:g}",
              ".end", ""]
    return "\n".join(lines)


def dynamic_vectors():
    gates = " ".join(f"v(gp{k}) v(gn{k})" for k in range(CELLS))
    senses = " ".join(f"i(vsense{k})" for k in range(CELLS))
    return f"v(clk) i(vmp) i(vmn) {gates} {senses}"


def deck(header, netlist, vdd, sizes, transient=True):
    cells = " ".join(f"cell{k}" for k in range(CELLS))
    currents = " ".join(f"i(vp{k}) i(vn{k})" for k in range(CELLS))
    lines = [
        "huesteer model bench, extracted array and switches with gates from the bench",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supplies, reference and range",
        f"Vdd vdd 0 {vdd}",
        f"Iref vdd iref {IREF}",
        "Rref vdd iref 100meg",
        f"Vrange ranges 0 {vdd}",
        "Rrange ranges range 1k",
        "Xbias iref range vbn vbc vdd 0 bias",
        f"Xarray {cells} vbn vbc 0 array",
        "",
        "* code held for the sweeps",
        "Vcode code 0 dc 255",
        "",
        "* switches, gates from the code through the bench's source impedance",
    ]
    for k, (width, fingers) in enumerate(sizes):
        state = _state_expression(k)
        lines += [
            f"Bgp{k} sgp{k} 0 v = {vdd} * {state}",
            f"Bgn{k} sgn{k} 0 v = {vdd} * (1 - {state})",
            f"Rgp{k} sgp{k} gp{k} {GATE_RESISTANCE:g}",
            f"Rgn{k} sgn{k} gn{k} {GATE_RESISTANCE:g}",
            f"Xswitch{k} dp{k} dn{k} gp{k} gn{k} cell{k} 0 switch w={width} ng={fingers}",
            f"Vp{k} railp dp{k} 0",
            f"Vn{k} railn dn{k} 0",
        ]
    lines += [
        "",
        "* loads, shorted for the current sweeps",
        f"Vload load 0 {vdd}",
        f"Rlp load lp {LOAD:g} noisy=0",
        f"Rln load ln {LOAD:g} noisy=0",
        "Vmp lp railp 0",
        "Vmn ln railn 0",
        f"Clp railp 0 {CAPACITANCE:g}",
        f"Cln railn 0 {CAPACITANCE:g}",
        "",
        ".control",
        "set num_threads=1",
    ]
    top = vdd + 0.005
    bottom = vdd - 0.13
    for name, level in RANGES.items():
        lines += [
            f"alter vrange dc = {vdd * level}",
            "alter rlp = 1e-3",
            "alter rln = 1e-3",
        ]
        for code in (255, 0):
            lines += [
                f"alter vcode dc = {code}",
                f"dc vload {bottom:.4f} {top:.4f} 0.005",
                f"wrdata iv_{name}_{code}.txt v(railp) v(railn) {currents}",
            ]
        lines += [
            f"alter rlp = {LOAD:g}",
            f"alter rln = {LOAD:g}",
            f"alter vload dc = {vdd}",
            "dc vcode 0 255 0.5",
            f"wrdata reference_{name}.txt i(vmp) i(vmn) v(railp) v(railn)",
        ]
    if transient:
        lines += ["source dynamic.sp", f"save {dynamic_vectors()}"]
        for name, level in RANGES.items():
            lines += [
                f"alter vrange dc = {vdd * level}",
                f"tran 20p {sequence_stop(SEQUENCE) * 1e9:.4g}n 0 {CORE_STEP * 1e12:g}p",
                f"wrdata core_{name}.txt {dynamic_vectors()}",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# parameters from the sweeps

@dataclass
class Line:
    """i = a + g (v - vdd)"""
    a: float
    g: float


@dataclass
class Cell:
    on_p: Line
    on_n: Line
    leak_p: Line
    leak_n: Line
    delay: float
    tau: float
    charge: float = 0.0


def fit_line(voltage, current, vdd, lowest):
    """Straight line through the sweep points from lowest to vdd."""
    inside = (voltage >= lowest - 1e-9) & (voltage <= vdd + 1e-9)
    if inside.sum() < 3:
        raise ValueError(f"fewer than 3 sweep points between {lowest:.4g} and {vdd:.4g} V")
    slope, offset = np.polyfit(voltage[inside] - vdd, current[inside], 1)
    return Line(float(offset), float(slope))


def read_sweep(path):
    _, values = measure.read_record(path)
    if values.shape[1] != 2 + 2 * CELLS:
        raise ValueError(f"{path}: {values.shape[1]} vectors, expected both rails and 40 switch currents")
    return values[:, 0], values[:, 1], values[:, 2::2], values[:, 3::2]


def static_cells(folder, name, vdd):
    """Per cell: the current on the output it is steered to, and the leakage into the other."""
    lowest = vdd - 1.1 * LOAD * FULL_SCALE[name]
    railp_on, railn_off, on_p, leak_n = read_sweep(folder / f"iv_{name}_255.txt")
    railp_off, railn_on, leak_p, on_n = read_sweep(folder / f"iv_{name}_0.txt")
    lines = []
    for k in range(CELLS):
        lines.append((fit_line(railp_on, on_p[:, k], vdd, lowest), fit_line(railn_on, on_n[:, k], vdd, lowest),
                      fit_line(railp_off, leak_p[:, k], vdd, lowest), fit_line(railn_off, leak_n[:, k], vdd, lowest)))
    return lines


# timing from the latch-driven core

@dataclass
class Timing:
    """A group's step: delay after the falling clock edge, time constant, and
    the feedthrough charge per ampere of steered current (in seconds)."""
    delay: float
    tau: float
    charge: float


@dataclass
class CoreRecord:
    time: np.ndarray
    edges: np.ndarray
    difference: np.ndarray
    gates: np.ndarray
    senses: np.ndarray

    def mean(self, start, stop, values=None):
        values = self.difference if values is None else values
        return measure.period_averages(self.time, values, start, stop - start, 1)[0]

    def averages(self):
        """Period averages of the differential output, one for each code,
        over the same windows as the model's testbench."""
        return measure.period_averages(self.time, self.difference, self.edges[0] - MODEL_LEAD, PERIOD,
                                       self.edges.size - 1)


def read_core(path, vdd, codes=SEQUENCE):
    """The core's record, with the falling clock edge that steers each code."""
    time, values = measure.read_record(path)
    if values.shape[1] != 3 + 3 * CELLS:
        raise ValueError(f"{path}: {values.shape[1]} vectors, expected clock, two loads, 40 gates and 20 senses")
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time is not strictly increasing")
    clock = values[:, 0]
    first = measure.crossing(time, clock, vdd / 2, "falling", 0.0)
    edges = first + PERIOD * np.arange(len(codes) + 1)
    if edges[-1] > time[-1]:
        raise ValueError(f"{path}: the record ends at {time[-1]:.4g} s, before the last code's period")
    for index in (1, len(codes) - 1):
        found = measure.crossing(time, clock, vdd / 2, "falling", edges[index] - PERIOD / 4)
        if abs(found - edges[index]) > 5e-12:
            raise ValueError(f"{path}: clock edge {index} at {found:.6g} s, expected {edges[index]:.6g} s")
    # v(railp) - v(railn) from the load currents
    difference = LOAD * (values[:, 2] - values[:, 1])
    return CoreRecord(time, edges, difference, values[:, 3:3 + 2 * CELLS], values[:, 3 + 2 * CELLS:])


def step_response(time, rc, delay, tau, charge):
    """Differential output of a unit step of steered current after delay with
    time constant tau, through the load pole rc, with the feedthrough charge
    (per ampere of the step) released with the same time constant, as the
    model computes it."""
    if abs(rc - tau) < 1e-3 * rc:
        tau = rc * (1 - 1e-3)
    x = np.maximum(time - delay, 0.0)
    slow, fast = np.exp(-x / rc), np.exp(-x / tau)
    moved = 1 - (rc * slow - tau * fast) / (rc - tau)
    released = (slow - fast) / (rc - tau)
    return np.where(time > delay, moved + charge * released, 0.0)


def least_squares(residual, start, lower, upper, iterations=FIT_ITERATIONS):
    """Levenberg-Marquardt within bounds, Jacobian by forward differences."""
    x = np.array(start, dtype=float)
    lower, upper = np.asarray(lower, dtype=float), np.asarray(upper, dtype=float)
    r = residual(x)
    cost = r @ r
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((r.size, x.size))
        for i in range(x.size):
            h = 1e-6 * max(abs(x[i]), 1.0)
            shifted = x.copy()
            shifted[i] += h
            jacobian[:, i] = (residual(shifted) - r) / h
        normal, gradient = jacobian.T @ jacobian, jacobian.T @ r
        while damping < 1e12:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            trial = np.clip(x + step, lower, upper)
            trial_r = residual(trial)
            if trial_r @ trial_r < cost:
                break
            damping *= 10
        else:
            break
        gain = cost - trial_r @ trial_r
        x, r, cost, damping = trial, trial_r, trial_r @ trial_r, max(damping / 10, 1e-9)
        if gain < 1e-10 * cost:
            break
    return x


def gate_delays(record, codes=CALIBRATION):
    """Each cell's mean instant after the clock edge at which its gate lines
    cross, over the calibration steps that move it."""
    instants = [[] for _ in range(CELLS)]
    for index in range(1, len(codes)):
        edge = record.edges[index]
        before, after = cell_on(codes[index - 1]), cell_on(codes[index])
        for k in range(CELLS):
            if before[k] == after[k]:
                continue
            lines = record.gates[:, 2 * k] - record.gates[:, 2 * k + 1]
            found = measure.crossing(record.time, lines, 0.0, "rising" if after[k] else "falling", edge)
            if found > edge + PERIOD / 2:
                raise ValueError(f"cell {k}: its gate lines cross {found - edge:.4g} s after the clock edge")
            instants[k].append(found - edge)
    if any(not found for found in instants):
        raise ValueError("the calibration codes leave a cell unmoved")
    return np.array([np.mean(found) for found in instants])


def check_senses(record, currents):
    """Each cell's current through its sense source at the end of the record
    against its sweep, which catches a core copied onto the wrong nets."""
    stop = record.edges[-1]
    for k in range(CELLS):
        found = record.mean(stop - FIT_SETTLED, stop, record.senses[:, k])
        if abs(found / currents[k] - 1) > 0.1:
            raise ValueError(f"cell {k}: {found:.4g} A through its sense source, {currents[k]:.4g} A in the sweep")


def group_shares(before, after, currents):
    """Each group's share of the current that a step from code before to code
    after moves, all cells of a calibration step moving the same way."""
    moved = np.array(cell_on(after), dtype=float) - np.array(cell_on(before), dtype=float)
    if np.any(moved > 0) and np.any(moved < 0):
        raise ValueError(f"calibration step {before} to {after} turns cells both on and off")
    parts = np.array([moved[list(cells)] @ currents[list(cells)] for cells in GROUPS.values()])
    if not np.any(parts):
        raise ValueError(f"calibration step {before} to {after} moves no cell")
    return parts / parts.sum()


def fit_core(record, currents, codes=CALIBRATION):
    """Load pole and each group's timing from the calibration steps, each
    step fitted in shape and, exactly where the fit allows, in area, which is
    what a period average sees. A step that moves several groups is their sum,
    shared by current. Cells take their group's delay shifted by their own
    gate crossing."""
    check_senses(record, currents)
    grid = np.arange(0.0, FIT_WINDOW, FIT_STEP)
    steps = []
    for index in range(1, len(codes)):
        edge, following = record.edges[index], record.edges[index + 1]
        before = record.mean(edge - FIT_SETTLED, edge)
        after = record.mean(following - FIT_SETTLED, following)
        if abs(after - before) < 1e-6:
            raise ValueError(f"calibration step {codes[index - 1]} to {codes[index]}: the output did not move")
        area = record.mean(edge, following) * PERIOD - after * PERIOD
        shape = np.interp(edge + grid, record.time, record.difference) - before
        steps.append((group_shares(codes[index - 1], codes[index], currents), after - before, area, shape))

    crossings = gate_delays(record, codes)
    names = list(GROUPS)
    start = [100.0]
    for name in names:
        start += [float(np.mean(crossings[list(GROUPS[name])])) * 1e12, 30.0, 0.0]

    def residual(x):
        parts = []
        rc = x[0] * 1e-12
        for shares, change, area, shape in steps:
            moved, short = np.zeros_like(grid), 0.0
            for group, share in enumerate(shares):
                if share == 0:
                    continue
                delay, tau, charge = x[1 + 3 * group:4 + 3 * group] * 1e-12
                moved += share * step_response(grid, rc, delay, tau, charge)
                short += share * (charge - delay - tau - rc)
            parts.append(shape - change * moved)
            parts.append([(change * short - area) / FIT_STEP])
        return np.concatenate(parts)

    lower = [10.0] + [0.0, 1.0, -2000.0] * len(names)
    upper = [1000.0] + [3000.0, 1000.0, 2000.0] * len(names)
    found = least_squares(residual, start, lower, upper) * 1e-12
    timings = {name: Timing(*found[1 + 3 * g:4 + 3 * g]) for g, name in enumerate(names)}

    delays, taus, charges = np.zeros(CELLS), np.zeros(CELLS), np.zeros(CELLS)
    for name, cells in GROUPS.items():
        cells = list(cells)
        weights = currents[cells] / currents[cells].sum()
        shift = crossings[cells] - weights @ crossings[cells]
        delays[cells] = np.maximum(timings[name].delay + shift, 0.0)
        taus[cells] = timings[name].tau
        charges[cells] = timings[name].charge * currents[cells]
    return found[0], timings, crossings, delays, taus, charges


def transistor_transfer(folder, name):
    """Pin currents at the whole codes of the reference sweep, which also holds half codes."""
    codes, values = measure.read_record(folder / f"reference_{name}.txt")
    whole = np.abs(codes - np.round(codes)) < 1e-6
    if whole.sum() != 256 or np.any(np.round(codes[whole]) != np.arange(256)):
        raise ValueError(f"reference_{name}.txt: the sweep must hold the codes 0 to 255 in order")
    return values[whole, 0], values[whole, 1]


# units from the drawn layout

def drawn_units(gds):
    """(cell, share, slot) of every unit that drives a cell, read from the layout."""
    sys.path.insert(0, str(ROOT / "layout"))
    import read_map
    drawn, stray = read_map.drawn_map(read_map.extract(gds))
    if stray:
        raise ValueError(f"{gds}: {len(stray)} devices outside every slot")
    return units_of(drawn)


def units_of(drawn):
    index = {name: k for k, name in enumerate(cell_sources())}
    units = []
    for slot, (source, fingers, _) in sorted(drawn.items()):
        if source == "vss":
            continue
        if source not in index or fingers < 1:
            raise ValueError(f"slot {slot}: drives {source} on {fingers} fingers")
        units.append([index[source], fingers, slot])
    totals = np.zeros(CELLS)
    for cell, fingers, _ in units:
        totals[cell] += fingers
    if np.any(totals == 0):
        missing = [cell_sources()[k] for k in range(CELLS) if totals[k] == 0]
        raise ValueError(f"no unit drives {', '.join(missing)}")
    return [(cell, fingers / totals[cell], slot) for cell, fingers, slot in units]


def plan_units(plan):
    """Units of a floorplan plan, as drawn_units gives them."""
    drawn = {}
    for name, slots in plan.items():
        for slot in slots:
            fingers = len(floorplan.DRIVING_FINGERS.get(name, range(floorplan.FINGERS)))
            drawn[slot] = (name, fingers, 2 * floorplan.FINGERS) if name not in ("spare", "dummy") else ("vss", 0, 0)
    return units_of(drawn)


# model runs

def parameter_text(vdd, capacitance, cells, units, errors=None):
    rows = [f"{vdd:.9g} {LOAD:.9g} {capacitance:.9g}"]
    for cell in cells:
        numbers = [cell.on_p.a, cell.on_p.g, cell.on_n.a, cell.on_n.g,
                   cell.leak_p.a, cell.leak_p.g, cell.leak_n.a, cell.leak_n.g,
                   cell.delay, cell.tau, cell.charge]
        rows.append(" ".join(f"{number:.12e}" for number in numbers))
    rows.append(str(len(units)))
    for cell, share, slot in units:
        error = 0.0 if errors is None else float(errors[slot])
        rows.append(f"{cell} {share:.12e} {error:.12e}")
    return "\n".join(rows) + "\n"


class Model:
    def __init__(self, folder):
        self.folder = folder
        self.image = folder / "model_tb.vvp"
        self.runs = 0
        run(["iverilog", "-g2012", "-s", "model_tb", "-o", str(self.image), *map(str, MODEL_SOURCES)],
            folder / "iverilog.log")

    def _run(self, text, arguments):
        self.runs += 1
        parameters = self.folder / f"model_{self.runs}.par"
        record = self.folder / f"model_{self.runs}.txt"
        parameters.write_text(text)
        log = run(["vvp", "-n", str(self.image), f"+parameters={parameters}", f"+record={record}", *arguments],
                  self.folder / f"model_{self.runs}.log")
        if "model_tb samples" not in log:
            raise RuntimeError(f"model run {self.runs} did not finish")
        table = np.loadtxt(record, ndmin=2)
        # a run that was read leaves no files; a failed one keeps them
        for path in (parameters, record, self.folder / f"model_{self.runs}.log"):
            path.unlink()
        return table, record

    def sweep(self, text):
        """Pin currents at every code, settled (the model's DC analysis)."""
        table, _ = self._run(text, ["+sweep", "+dc"])
        if table.shape != (256, 7) or np.any(table[:, 0] != np.arange(256)):
            raise ValueError("model sweep: expected codes 0 to 255 in order")
        if not np.all(np.isfinite(table)):
            raise ValueError("model sweep: unknown output current")
        return table[:, 1], table[:, 2]

    def codes(self, text, codes):
        """Period averages of the differential load voltage over a code sequence."""
        path = self.folder / "codes.txt"
        path.write_text(" ".join(str(code) for code in codes) + "\n")
        table, _ = self._run(text, [f"+codes={path}"])
        if table.shape != (len(codes), 7) or np.any(table[:, 0] != codes) or not np.all(np.isfinite(table)):
            raise ValueError("model sequence: record incomplete, out of order or unknown")
        path.unlink()
        return table[:, 5] - table[:, 6]

    def sine(self, text, samples, tone):
        """Period averages of the differential load voltage over a sine, in time."""
        table, _ = self._run(text, [f"+samples={samples}", f"+bin={tone}"])
        if table.shape != (samples, 7) or not np.all(np.isfinite(table)):
            raise ValueError("model sine: record incomplete or unknown")
        return table


def run(command, log_path):
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise RuntimeError(f"{command[0]} could not be started: {error}") from None
    Path(log_path).write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} exited with {result.returncode}, see {log_path}")
    return result.stdout


def inl(difference):
    return measure.linearity(difference).inl


def worst(values):
    return float(np.max(np.abs(values)))


def dynamic_error(model, transistors, lsb, judged=slice(len(CALIBRATION), None)):
    """Largest difference of the period-averaged differential outputs over
    the judged codes, in LSB."""
    model, transistors = np.asarray(model, dtype=float), np.asarray(transistors, dtype=float)
    if model.shape != transistors.shape or not np.all(np.isfinite(model - transistors)):
        raise ValueError("model and transistor sequences differ in length or hold unknown values")
    if not lsb > 0:
        raise ValueError("the LSB must be positive")
    return worst((model - transistors)[judged]) / lsb


def ideal_codes(samples, tone):
    """The sine's codes, as the model's testbench rounds them."""
    n = np.arange(samples)
    return np.floor(127.5 + 127.5 * np.sin(2 * np.pi * tone * n / samples) + 0.5)


def figures(folder, vdd, units, baseline_units, model, nominal=True):
    results = {}
    errors = {"gradient": [], "bowl": [], "baseline": [], "fullscale": [], "inl": [], "dynamic": []}
    for name in RANGES:
        lines = static_cells(folder, name, vdd)
        currents = np.array([(on_p.a + on_n.a) / 2 for on_p, on_n, _, _ in lines])
        reference_p, reference_n = transistor_transfer(folder, name)
        if nominal:
            record = read_core(folder / f"core_{name}.txt", vdd)
            rc, timings, crossings, delays, taus, charges = fit_core(record, currents)
            capacitance = rc / LOAD
            results[f"cout_{name}_pf"] = capacitance * 1e12
            for group, timing in timings.items():
                cells = list(GROUPS[group])
                results[f"gate_{group}_{name}_ps"] = float(np.mean(crossings[cells])) * 1e12
                results[f"delay_{group}_{name}_ps"] = timing.delay * 1e12
                results[f"tau_{group}_{name}_ps"] = timing.tau * 1e12
                results[f"charge_{group}_{name}_fc"] = float(np.mean(charges[cells])) * 1e15
        else:
            # mismatch runs judge the DC agreement only, so their cells carry no timing
            delays, taus, charges, capacitance = np.zeros(CELLS), np.full(CELLS, 1e-12), np.zeros(CELLS), CAPACITANCE
        cells = [Cell(*line, delays[k], taus[k], charges[k]) for k, line in enumerate(lines)]

        # the model against the transistors, same sample
        parameters = parameter_text(vdd, capacitance, cells, units)
        (folder / f"parameters_{name}.txt").write_text(parameters)
        model_p, model_n = model.sweep(parameters)
        reference_inl, model_inl = inl(reference_p - reference_n), inl(model_p - model_n)
        errors["inl"].append(worst(model_inl - reference_inl))
        errors["fullscale"] += [abs(model_p[255] / reference_p[255] - 1) * 100,
                                abs(model_n[0] / reference_n[0] - 1) * 100]
        results[f"transistor_inl_{name}_lsb"] = worst(reference_inl)
        results[f"model_inl_{name}_lsb"] = worst(model_inl)
        results[f"ifs_{name}_ma"] = reference_p[255] * 1e3

        # the short sequence, model against the latch-driven core
        if nominal:
            lsb = LOAD * abs((reference_p[255] - reference_n[255]) - (reference_p[0] - reference_n[0])) / 255
            dynamic = dynamic_error(model.codes(parameters, SEQUENCE), record.averages(), lsb)
            results[f"model_dynamic_{name}_lsb"] = dynamic
            errors["dynamic"].append(dynamic)

        # gradients and bowls move the units of the layout
        for angle in GRADIENT_ANGLES:
            errors_map = floorplan.linear_gradient(angle, PERCENT)
            p, n = model.sweep(parameter_text(vdd, capacitance, cells, units, errors_map))
            errors["gradient"].append(worst(inl(p - n) - model_inl))
        bowl = floorplan.quadratic_bowl(PERCENT)
        p, n = model.sweep(parameter_text(vdd, capacitance, cells, units, bowl))
        drawn_bowl = worst(inl(p - n) - model_inl)
        p, n = model.sweep(parameter_text(vdd, capacitance, cells, baseline_units, bowl))
        baseline_bowl = worst(inl(p - n) - model_inl)
        errors["bowl"].append(drawn_bowl / baseline_bowl)
        results[f"bowl_inl_{name}_lsb"] = drawn_bowl
        results[f"baseline_bowl_inl_{name}_lsb"] = baseline_bowl

        if nominal and name == "high":
            table = model.sine(parameters, SINE_SAMPLES, SINE_BIN)
            difference = (table[:, 5] - table[:, 6])
            spectrum = measure.sfdr(difference, SINE_BIN)
            results["sfdr_db"] = spectrum.sfdr_db
            results["ideal_sfdr_db"] = measure.sfdr(ideal_codes(SINE_SAMPLES, SINE_BIN), SINE_BIN).sfdr_db
            results["sfdr_spur_bin"] = spectrum.spur_bin
            np.savetxt(folder / "model_samples.txt", -difference / LOAD, fmt="%.12e")

    results["gradient_inl_lsb"] = max(errors["gradient"])
    results["bowl_ratio"] = max(errors["bowl"])
    results["fullscale_error_pct"] = max(errors["fullscale"])
    results["inl_error_lsb"] = max(errors["inl"])
    if errors["dynamic"]:
        results["model_dynamic_lsb"] = max(errors["dynamic"])
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 huesteer/model_bench.py")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--layout", default=str(ROOT / "build" / "layout" / "array.gds"))
    parser.add_argument("--seed", default=os.environ.get("SIGNOFF_SEED"),
                        help="mismatch sample, empty on nominal runs; a sampled run leaves out the core "
                             "sequence, the timing fit and the sine")
    args = parser.parse_args(argv)
    for name in ("folder", "header", "netlist", "vdd"):
        if getattr(args, name) in (None, ""):
            parser.error(f"--{name} (or its SIGNOFF_ variable) is needed")
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        units = drawn_units(args.layout)
        baseline = plan_units(floorplan.row_by_row())
        nominal = args.seed in (None, "")
        header, netlist = Path(args.header).resolve(), Path(args.netlist).resolve()
        (folder / "model.sp").write_text(deck(header, netlist, args.vdd, switch_sizes(), transient=nominal))
        if nominal:
            cells, _ = without_shorted_devices(netlist.read_text())
            cells, _ = with_parallel_devices_merged(cells)
            (folder / "dynamic_cells.spice").write_text(cells)
            (folder / "dynamic.sp").write_text(dynamic_deck(header, folder / "dynamic_cells.spice", args.vdd))
        result = subprocess.run(["ngspice", "-b", "model.sp"], cwd=folder, capture_output=True, text=True)
        (folder / "ngspice.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted", result.stdout + result.stderr,
                                                re.MULTILINE | re.IGNORECASE):
            raise RuntimeError(f"ngspice failed (exit {result.returncode}), see {folder / 'ngspice.log'}")
        model = Model(folder)
        results = figures(folder, args.vdd, units, baseline, model, nominal)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
