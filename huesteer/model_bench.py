#!/usr/bin/env python3
"""Model bench: transistor sweeps of the extracted array and switches, the
real-number model's parameters from them, and the model's figures.

Run by signoff once for each corner and mismatch sample, in $SIGNOFF_DIR, with
$SIGNOFF_HEADER and $SIGNOFF_NETLIST holding the corner and the cells (bias,
array from its layout, switch). By hand: set those variables, or give
--folder and --header/--netlist.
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

CELLS = 20
LOAD = 50.0
CAPACITANCE = 2e-12
IREF = 62.5e-6
RANGES = {"high": 1, "low": 0}
# lsb of each range, for the full-scale current
FULL_SCALE = {"high": 32 * IREF, "low": 8 * IREF}
GATE_RESISTANCE = 1e3
# the sine of the spectrum: 1024 samples, 127 periods (24.8 MHz at 200 MS/s)
SINE_SAMPLES = 1024
SINE_BIN = 127
PERIOD = 5e-9
MODEL_SOURCES = [ROOT / "rtl" / "decoder.sv", ROOT / "model" / "analog.sv",
                 ROOT / "model" / "huesteer_model.sv", ROOT / "benches" / "model_tb.sv"]
# 1 % gradients every 15 degrees, both signs included
GRADIENT_ANGLES = range(0, 360, 15)
PERCENT = 1.0


def cell_sources():
    """Source name of each of the 20 cells, in line order."""
    return floorplan.MSB_SOURCES + ["isb1", "isb2", "isb3", "bin1", "bin0"]


def switch_sizes(core=ROOT / "circuits" / "core.spice"):
    """Width and finger count of every cell's switch, as the core instantiates them."""
    sizes = {}
    for line in Path(core).read_text().splitlines():
        found = re.match(r"xswitch(\d+)\s.*\sswitch\s+w=(\S+)\s+ng=(\d+)", line.strip(), re.IGNORECASE)
        if found:
            sizes[int(found.group(1))] = (found.group(2), int(found.group(3)))
    if sorted(sizes) != list(range(CELLS)):
        raise ValueError(f"{core}: switches found for cells {sorted(sizes)}, expected 0 to 19")
    return [sizes[k] for k in range(CELLS)]


def cell_on(code):
    msb, isb = code >> 4, (code >> 2) & 3
    return [msb > k for k in range(15)] + [isb > k for k in range(3)] + [bool(code & 2), bool(code & 1)]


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


# deck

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
        "* code held for the sweeps, stepped 0 to 255 to 0 in the transient",
        "Vcode code 0 dc 255 pwl(0 0 1n 0 1.001n 255)",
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
        "* output rails along the switch row, as in the core",
        "Cwirep railp 0 40f",
        "Cwiren railn 0 40f",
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
        if name == "high" and transient:
            lines += [
                "alter vcode dc = 0",
                "tran 5p 6n",
                f"wrdata step_{name}.txt v(code) i(vmp) i(vmn) v(railp) v(railn) {currents}",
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


def step_timing(time, share, edge):
    """Delay and time constant of a first-order step with the same centre of
    area and the same last exit from a 10 % band as share, a cell's steered
    fraction from 0 to 1 after a gate step at edge. The centre of area keeps
    the net charge of the gate feedthrough, so the model's cell moves the
    same charge as the transistors'."""
    after = time >= edge
    time, share = np.concatenate(([edge], time[after])), np.concatenate(([0.0], share[after]))
    centre = time[-1] - np.trapezoid(share, time)
    outside = np.nonzero(np.abs(share - 1) >= 0.1)[0]
    last = time[outside[-1] + 1] if outside.size and outside[-1] + 1 < time.size else time[-1]
    tau = max((last - centre) / (np.log(10) - 1), 1e-12)
    delay = centre - edge - tau
    if delay < 0:
        delay, tau = 0.0, max(centre - edge, 1e-12)
    return delay, tau


def timing(folder, name, vdd):
    """Delay and settling time constant of every cell after the code step at
    1 ns, and the capacitance on each output rail."""
    time, values = measure.read_record(folder / f"step_{name}.txt")
    if values.shape[1] != 5 + 2 * CELLS:
        raise ValueError(f"step_{name}.txt: {values.shape[1]} vectors, expected 45")
    code, load_p, railp = values[:, 0], values[:, 1], values[:, 3]
    on_p, on_n = values[:, 5::2], values[:, 6::2]
    edge = measure.crossing(time, code, 127.5, "rising", 0.0)
    end = edge + 4.9e-9
    before = (time >= edge - 0.5e-9) & (time < edge)
    after = (time > end - 0.5e-9) & (time <= end)
    window = time <= end
    delays, taus = [], []
    for k in range(CELLS):
        steered = on_p[:, k] - on_n[:, k]
        start, final = steered[before].mean(), steered[after].mean()
        if not final - start > 0:
            raise ValueError(f"cell {k}: its current did not move to IOUTP in the step")
        delay, tau = step_timing(time[window], (steered[window] - start) / (final - start), edge)
        delays.append(delay)
        taus.append(tau)

    # C dv/dt = load current - cell currents, over the step
    inside = (time >= edge) & (time <= end)
    charge = np.trapezoid(load_p[inside] - on_p[inside].sum(axis=1), time[inside])
    swing = railp[inside][-1] - railp[inside][0]
    if abs(swing) < 1e-3:
        raise ValueError("the output rail did not move in the step")
    return np.array(delays), np.array(taus), float(charge / swing)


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
                   cell.leak_p.a, cell.leak_p.g, cell.leak_n.a, cell.leak_n.g, cell.delay, cell.tau]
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


def figures(folder, vdd, units, baseline_units, model, sine=True):
    results = {}
    errors = {"gradient": [], "bowl": [], "baseline": [], "fullscale": [], "inl": []}
    for name in RANGES:
        lines = static_cells(folder, name, vdd)
        if not sine:
            # mismatch runs judge the DC agreement only, so their cells carry no timing
            delays, taus, rail = np.zeros(CELLS), np.full(CELLS, 1e-12), CAPACITANCE
        elif name == "high":
            delays, taus, rail = timing(folder, name, vdd)
            results["cout_pf"] = rail * 1e12
        cells = [Cell(*line, delays[k], taus[k]) for k, line in enumerate(lines)]
        capacitance = rail

        # the model against the transistors, same sample
        nominal = parameter_text(vdd, capacitance, cells, units)
        (folder / f"parameters_{name}.txt").write_text(nominal)
        reference_p, reference_n = transistor_transfer(folder, name)
        model_p, model_n = model.sweep(nominal)
        reference_inl, model_inl = inl(reference_p - reference_n), inl(model_p - model_n)
        errors["inl"].append(worst(model_inl - reference_inl))
        errors["fullscale"] += [abs(model_p[255] / reference_p[255] - 1) * 100,
                                abs(model_n[0] / reference_n[0] - 1) * 100]
        results[f"transistor_inl_{name}_lsb"] = worst(reference_inl)
        results[f"model_inl_{name}_lsb"] = worst(model_inl)
        results[f"ifs_{name}_ma"] = reference_p[255] * 1e3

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

        if sine and name == "high":
            table = model.sine(parameter_text(vdd, capacitance, cells, units), SINE_SAMPLES, SINE_BIN)
            difference = (table[:, 5] - table[:, 6])
            spectrum = measure.sfdr(difference, SINE_BIN)
            results["sfdr_db"] = spectrum.sfdr_db
            results["sfdr_spur_bin"] = spectrum.spur_bin
            np.savetxt(folder / "model_samples.txt", -difference / LOAD, fmt="%.12e")

    results["gradient_inl_lsb"] = max(errors["gradient"])
    results["bowl_ratio"] = max(errors["bowl"])
    results["fullscale_error_pct"] = max(errors["fullscale"])
    results["inl_error_lsb"] = max(errors["inl"])
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 huesteer/model_bench.py")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--layout", default=str(ROOT / "build" / "layout" / "array.gds"))
    parser.add_argument("--seed", default=os.environ.get("SIGNOFF_SEED"),
                        help="mismatch sample; a sampled run leaves out the step and the sine in time")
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
        (folder / "model.sp").write_text(deck(Path(args.header).resolve(), Path(args.netlist).resolve(),
                                              args.vdd, switch_sizes(), transient=nominal))
        result = subprocess.run(["ngspice", "-b", "model.sp"], cwd=folder, capture_output=True, text=True)
        (folder / "ngspice.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted", result.stdout + result.stderr,
                                                re.MULTILINE | re.IGNORECASE):
            raise RuntimeError(f"ngspice failed (exit {result.returncode}), see {folder / 'ngspice.log'}")
        model = Model(folder)
        results = figures(folder, args.vdd, units, baseline, model, sine=nominal)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
