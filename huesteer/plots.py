"""Typical-performance plots of the datasheet, drawn from the records of a
signoff run.

Every record is read and every plot drawn before the first file is written,
so a missing or broken record leaves the committed plots as they were.
"""

import argparse
import contextlib
import io
import re
import sys
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import matplotlib
import numpy as np
from matplotlib import pyplot, ticker
from PIL import Image

from huesteer import measure, posts

matplotlib.use("Agg")

SAMPLE_RATE = 200e6
SETTLING_LIMIT = 3.5e-9
WIDTH, HEIGHT, DPI = 6.4, 4.0, 100
MAX_BYTES = 60_000
FLOOR_DB = -140.0
RANGES = {1: "high range", 0: "low range"}
FULL_SCALE = {1: "2 mA", 0: "0.5 mA"}
CONSTRAINTS = Path(__file__).resolve().parent.parent / "flow" / "decoder.sdc"
GROUPS = ("linearity", "settling", "noise", "spectrum", "glitch", "timing")


@dataclass
class Run:
    path: Path
    corner: str
    high_range: int
    sample: int | None
    vdd: float

    @property
    def label(self):
        return "nominal" if self.sample is None else f"sample {self.sample}"


def deck_parameters(run):
    """The .param values that signoff wrote into a run's deck."""
    deck = run / "run.sp"
    parameters = {}
    for line in deck.read_text().splitlines():
        match = re.match(r"\.param\s+(\w+)\s*=\s*(\S+)\s*$", line.strip(), re.IGNORECASE)
        if match:
            try:
                parameters[match[1].lower()] = float(match[2])
            except ValueError:
                raise ValueError(f"{deck}: parameter {match[1]} is not a number: {match[2]!r}") from None
    for name in ("vdd", "high_range"):
        if name not in parameters:
            raise ValueError(f"{deck}: no .param {name}")
    return parameters


def runs(folder, bench, corner):
    """Run folders of a bench at one corner, each at one range and mismatch
    sample. Runs at other conditions (a temperature of their own, say) are
    left out."""
    base = folder / "spec" / bench
    if not base.is_dir():
        raise ValueError(f"{base}: no records of the {bench} bench")
    found = []
    for path in sorted(base.iterdir()):
        match = re.fullmatch(re.escape(corner) + r"_high_range_([0-9.]+)(?:_sample_([0-9]+))?", path.name)
        if not path.is_dir() or not match:
            continue
        parameters = deck_parameters(path)
        high_range = int(round(parameters["high_range"]))
        if high_range not in RANGES or high_range != float(match[1]):
            raise ValueError(f"{path}: deck's high_range {parameters['high_range']:g} does not match the folder")
        sample = int(match[2]) if match[2] else None
        found.append(Run(path, corner, high_range, sample, parameters["vdd"]))
    if not found:
        raise ValueError(f"{base}: no runs at the {corner} corner")
    return found


def in_range(found, high_range):
    return sorted((run for run in found if run.high_range == high_range),
                  key=lambda run: -1 if run.sample is None else run.sample)


def figures(text, where):
    """Every "name = value" line of a post's output, the values of a name in order."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        try:
            if not equals:
                raise ValueError
            values.setdefault(name.strip(), []).append(float(value))
        except ValueError:
            raise ValueError(f"{where}:{number}: not a figure line: {line.strip()!r}") from None
    if not values:
        raise ValueError(f"{where}: no figures")
    return values


def figure(values, name, where):
    if name not in values:
        raise ValueError(f"{where}: no {name}")
    return values[name][0]


def logged(path, name):
    """A figure that a run's post printed into its log."""
    return figure(figures(path.read_text(), path), name, path)


# linearity

@dataclass
class Curve:
    run: Run
    note: str
    inl: np.ndarray
    dnl: np.ndarray


def linearity_curve(run, note=""):
    """INL and DNL of one run, from the 256-code transfer that the linearity
    post composes. The worst |INL| must agree with what the post printed."""
    printed = logged(run.path / "post.log", "inl_lsb")
    result = measure.linearity(posts.transfer(run.path, run.vdd))
    worst = abs(result.inl_worst.value)
    if abs(worst - printed) > 1e-5 * printed + 1e-6:
        raise ValueError(f"{run.path}: worst INL {worst:.6g} LSB from the records, {printed:.6g} in post.log")
    return Curve(run, note, result.inl, result.dnl)


def typical_run(found):
    """The nominal run if there is one, otherwise the sample of median |INL|
    (the lower of the two middle ones for an even count)."""
    nominal = [run for run in found if run.sample is None]
    if nominal:
        return nominal[0], ""
    ranked = sorted(found, key=lambda run: logged(run.path / "post.log", "inl_lsb"))
    return ranked[(len(ranked) - 1) // 2], f"median |INL| of {len(ranked)}"


def worst_run(found):
    ranked = sorted(found, key=lambda run: logged(run.path / "post.log", "inl_lsb"))
    return ranked[-1], f"worst |INL| of {len(ranked)}"


def draw_linearity(curves, title):
    plot, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=(WIDTH, HEIGHT), dpi=DPI)
    codes = np.arange(measure.CODES)
    for curve, colour in zip(curves, ("C0", "C3")):
        label = f"{curve.run.corner}, {curve.run.label}" + (f" ({curve.note})" if curve.note else "")
        top.plot(codes, curve.inl, colour, linewidth=1, label=label)
        bottom.plot(codes[1:], curve.dnl, colour, linewidth=1)
    top.set_ylabel("INL (LSB)")
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    bottom.set_xlim(0, measure.CODES - 1)
    for axes in (top, bottom):
        axes.axhline(0, color="0.6", linewidth=0.5)
        axes.grid(True, linewidth=0.3)
        # nominal runs stay within a few thousandths of an LSB, where plain labels overrun the margin
        axes.ticklabel_format(axis="y", style="sci", scilimits=(-2, 3))
    top.legend(fontsize=7, loc="best")
    top.set_title(title, fontsize=9)
    plot.subplots_adjust(left=0.12, right=0.97, bottom=0.12, top=0.93, hspace=0.18)
    return render(plot)


# settling

@dataclass
class Step:
    edge: float
    final: float
    settle: float


def settling_record(run):
    """Differential output and the two full-scale steps of a settling run,
    with the settling times and the LSB that the settling post finds in the
    same record."""
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        posts.settling(run.path, run.vdd)
    where = f"settling post on {run.path}"
    values = figures(printed.getvalue(), where)
    names = ("settle_up_ns", "settle_down_ns", "lsb_mv")
    up, down, lsb = (figure(values, name, where) for name in names)
    time, columns = measure.read_record(run.path / "settling.txt")
    output = columns[:, 0]

    # final values as the post takes them, the last nanosecond before each window ends
    changes = posts.settling_changes(time, columns[:, 2], columns[:, 1], run.vdd)
    steps = []
    for change, settle in zip(changes[:2], (up, down)):
        window = (time >= change.end - 1e-9) & (time <= change.end)
        steps.append(Step(change.edge, float(output[window].mean()), settle * 1e-9))
    return time, output, steps, lsb * 1e-3


def draw_settling(time, output, steps, lsb, title):
    plot, grid = pyplot.subplots(2, 2, sharex=True, figsize=(WIDTH, HEIGHT), dpi=DPI)
    band = 0.5 * lsb * 1e3
    for column, (step, name) in enumerate(zip(steps, ("code 0 to 255", "code 255 to 0"))):
        inside = (time >= step.edge - 1e-9) & (time <= step.edge + 2 * SETTLING_LIMIT)
        since = (time[inside] - step.edge) * 1e9
        millivolts = output[inside] * 1e3
        whole, error = grid[0, column], grid[1, column]
        whole.plot(since, millivolts, "C0", linewidth=1)
        whole.set_title(name, fontsize=8)
        error.plot(since, millivolts - step.final * 1e3, "C0", linewidth=1)
        error.axhline(band, color="C3", linewidth=0.8, linestyle="--", label=f"±0.5 LSB ({band:.2f} mV)")
        error.axhline(-band, color="C3", linewidth=0.8, linestyle="--")
        error.axvline(step.settle * 1e9, color="0.4", linewidth=0.8, linestyle=":",
                      label=f"settled, {step.settle * 1e9:.2f} ns")
        error.set_ylim(-6 * band, 6 * band)
        error.set_xlabel("time from falling CLK edge (ns)", fontsize=8)
        error.legend(fontsize=6, loc="upper right")
        for axes in (whole, error):
            axes.grid(True, linewidth=0.3)
            axes.tick_params(labelsize=7)
    grid[0, 0].set_ylabel("V(IOUTP) - V(IOUTN) (mV)", fontsize=8)
    grid[1, 0].set_ylabel("from final value (mV)", fontsize=8)
    plot.suptitle(title, fontsize=9)
    plot.subplots_adjust(left=0.1, right=0.98, bottom=0.11, top=0.89, hspace=0.12, wspace=0.2)
    return render(plot)


# noise

def noise_density(path):
    """Differential output current noise of a .noise record, in A/rtHz."""
    frequency, values = measure.read_record(path)
    if values.shape[1] != 1:
        raise ValueError(f"{path}: {values.shape[1]} vectors, expected the current density alone")
    density = values[:, 0]
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise ValueError(f"{path}: not a rising, positive spectrum")
    return frequency, density


def draw_noise(curves, title):
    plot, axes = pyplot.subplots(figsize=(WIDTH, HEIGHT), dpi=DPI)
    for (label, frequency, density), style in zip(curves, ("C0-", "C0--", "C2-", "C2--")):
        axes.loglog(frequency, density * 1e12, style, linewidth=1, label=label)
    axes.xaxis.set_major_formatter(ticker.EngFormatter(sep=""))
    axes.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output current noise (pA/√Hz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    axes.set_title(title, fontsize=9)
    plot.subplots_adjust(left=0.11, right=0.97, bottom=0.12, top=0.93)
    return render(plot)


# spectrum

def read_samples(path):
    """Output samples of the model, one number a line, one sample per clock.
    A line with more or fewer than one number, a value that is not finite or a
    last line without its newline raises ValueError."""
    text = Path(path).read_text()
    if not text.strip():
        raise ValueError(f"{path}: empty record")
    if not text.endswith("\n"):
        raise ValueError(f"{path}: last line has no newline, the record is truncated")
    samples = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        try:
            if len(fields) != 1:
                raise ValueError
            samples.append(float(fields[0]))
        except ValueError:
            raise ValueError(f"{path}:{number}: expected one sample, got {line.strip()!r}") from None
        if not np.isfinite(samples[-1]):
            raise ValueError(f"{path}:{number}: sample not finite")
    return np.array(samples)


def spectrum(samples):
    """Bin frequencies, amplitudes in dB against the tone, and the tone and
    spur that measure.sfdr finds."""
    result = measure.sfdr(samples)
    amplitude = np.abs(np.fft.rfft(samples)) * 2 / samples.size
    if samples.size % 2 == 0:
        amplitude[-1] /= 2
    with np.errstate(divide="ignore"):
        decibels = 20 * np.log10(amplitude / amplitude[result.fundamental_bin])
    frequency = np.arange(amplitude.size) * SAMPLE_RATE / samples.size
    return frequency, decibels, result


def draw_spectrum(frequency, decibels, result, title):
    # a coherent record leaves bins empty down to rounding, so the axis stops at the floor
    floor = max(FLOOR_DB, np.floor(decibels[np.isfinite(decibels)].min() / 10) * 10)
    shown = np.maximum(decibels, floor)
    megahertz = frequency / 1e6
    plot, axes = pyplot.subplots(figsize=(WIDTH, HEIGHT), dpi=DPI)
    axes.plot(megahertz, shown, "C0", linewidth=0.6)
    tone, spur = result.fundamental_bin, result.spur_bin
    axes.plot(megahertz[tone], shown[tone], "C2o", markersize=4, label=f"tone, {megahertz[tone]:.4g} MHz")
    axes.plot(megahertz[spur], shown[spur], "C3v", markersize=5,
              label=f"largest spur, {megahertz[spur]:.4g} MHz, SFDR {result.sfdr_db:.1f} dB")
    axes.set_xlim(0, SAMPLE_RATE / 2e6)
    axes.set_ylim(floor, 10)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("amplitude (dBc)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title(title, fontsize=9)
    plot.subplots_adjust(left=0.11, right=0.97, bottom=0.12, top=0.93)
    return render(plot)


# glitch

@dataclass
class Glitch:
    time: np.ndarray
    output: np.ndarray
    edge: float
    instant: float
    before: float
    after: float
    area: float
    lsb: float


def glitch_record(run, old=127, new=128):
    """Differential output of a glitch run around the change from code old
    to code new, the ideal step that the glitch post measures it against
    (from the held level before the falling edge to the one before the next,
    at the instant the turning MSB cell's gate lines cross) and the net area
    between the two. The area must agree with what the post prints."""
    time, columns = measure.read_record(run.path / "glitch.txt")
    output, clock, code = columns[:, 0], columns[:, 1], columns[:, 2]
    gates = columns[:, 3:3 + posts.CELLS] - columns[:, 3 + posts.CELLS:]
    edges = [edge for edge in posts._falling_edges(time, clock, run.vdd) if edge - posts.GLITCH_AVERAGE >= time[0]]
    codes = [posts._held_code(time, code, edge) for edge in edges]
    found = [k for k in range(1, len(edges) - 1) if (codes[k - 1], codes[k]) == (old, new)]
    if not found:
        raise ValueError(f"{run.path / 'glitch.txt'}: no change from code {old} to {new}")
    edge, end = edges[found[0]], edges[found[0] + 1]

    msbs = [k for k, (was, now) in enumerate(zip(posts.cell_on(old), posts.cell_on(new)))
            if k < posts.MSB_CELLS and was != now]
    if len(msbs) != 1:
        raise ValueError(f"code {old} to {new} turns {len(msbs)} MSB cells, not one")
    turned_on = posts.cell_on(new)[msbs[0]]
    instant = measure.crossing(time, gates[:, msbs[0]], 0.0, "rising" if turned_on else "falling", edge)
    before = posts._mean_before(time, output, edge)
    after = posts._mean_before(time, output, end)
    area = posts._integral(time, output, edge, end) - before * (instant - edge) - after * (end - instant)

    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        posts.glitch(run.path, run.vdd)
    where = f"glitch post on {run.path}"
    values = figures(printed.getvalue(), where)
    name = f"glitch_{'up' if new > old else 'down'}{new}_pvs"
    reported, lsb = figure(values, name, where), figure(values, "diff_lsb_mv", where)
    if abs(area * 1e12 - reported) > 1e-4 * abs(reported) + 1e-6:
        raise ValueError(f"{run.path}: {name} {area * 1e12:.6g} pV s from the record, {reported:.6g} from the post")
    return Glitch(time, output, edge, instant, before, after, area, lsb * 1e-3)


def draw_glitch(glitch, old, new, title):
    plot, (whole, error) = pyplot.subplots(2, 1, sharex=True, figsize=(WIDTH, HEIGHT), dpi=DPI)
    inside = (glitch.time >= glitch.edge - 0.5e-9) & (glitch.time <= glitch.edge + 3e-9)
    since = (glitch.time[inside] - glitch.edge) * 1e9
    output = glitch.output[inside] * 1e3
    ideal = np.where(glitch.time[inside] < glitch.instant, glitch.before, glitch.after) * 1e3
    whole.plot(since, output, "C0", linewidth=1, label="V(IOUTP) - V(IOUTN)")
    whole.plot(since, ideal, "C3--", linewidth=0.8, label=f"ideal step of one code ({glitch.lsb * 1e3:.3f} mV)")
    error.plot(since, output - ideal, "C0", linewidth=1,
               label=f"net area to the next edge {glitch.area * 1e12:.3f} pV s")
    for axes in (whole, error):
        axes.axvline((glitch.instant - glitch.edge) * 1e9, color="0.4", linewidth=0.8, linestyle=":")
        axes.grid(True, linewidth=0.3)
        axes.tick_params(labelsize=7)
        axes.legend(fontsize=7, loc="upper right")
    whole.set_ylabel("output (mV)", fontsize=8)
    error.set_ylabel("output - ideal step (mV)", fontsize=8)
    error.set_xlabel(f"time from the falling CLK edge that takes code {new} (ns); "
                     f"dotted: the MSB cell's gate lines cross", fontsize=8)
    whole.set_title(title, fontsize=9)
    plot.subplots_adjust(left=0.12, right=0.97, bottom=0.12, top=0.93, hspace=0.12)
    return render(plot)


# timing diagram

def constraints(path=CONSTRAINTS):
    """The numbers that the decoder's SDC sets with "set name value", in ns."""
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"\s*set\s+(\w+)\s+([-+0-9.eE]+)\s*", line)
        if match:
            values[match[1]] = float(match[2])
    for name in ("clk_period", "code_early", "code_late", "latch_setup", "clock_buffer"):
        if name not in values:
            raise ValueError(f"{path}: no set {name}")
    return values


def bus(axes, row, windows, slope=0.12, height=0.3):
    """A bus drawn as valid windows (start, end, label), hatched where it changes between them."""
    def outline(start, end):
        return ([start, start + slope, end - slope, end, end - slope, start + slope],
                [row, row + height, row + height, row, row - height, row - height])

    for (start, end, label), following in zip(windows, windows[1:] + [None]):
        x, y = outline(start, end)
        axes.fill(x, y, facecolor="white", edgecolor="C0", linewidth=1)
        axes.text((start + end) / 2, row, label, ha="center", va="center", fontsize=7)
        if following and following[0] > end:
            x, y = outline(end, following[0])
            axes.fill(x, y, facecolor="0.85", edgecolor="C0", linewidth=0.6, hatch="////")


def span(axes, start, end, row, text):
    axes.annotate("", (start, row), (end, row), arrowprops=dict(arrowstyle="<->", linewidth=0.7, shrinkA=0, shrinkB=0))
    axes.text((start + end) / 2, row + 0.08, text, ha="center", va="bottom", fontsize=6.5)


def draw_timing(limits, title):
    period, half = limits["clk_period"], limits["clk_period"] / 2
    early, late = limits["code_early"], limits["code_late"]
    setup, buffer = limits["latch_setup"], limits["clock_buffer"]
    falls = [0.0, period, 2 * period]
    rises = [-half, half, period + half, 2 * period + half]
    start, stop = -0.2 * period, 2 * period + 0.45 * period
    rows = {"CLK": 4, "D[7:0], RST_N": 3, "decoder lines": 2, "latch gates": 1, "IOUTP - IOUTN": 0}
    plot, axes = pyplot.subplots(figsize=(WIDTH, HEIGHT), dpi=DPI)

    # clock, high while the latches hold
    time = np.linspace(start, stop, 2000)
    clock = np.interp(np.mod(time, period), [0, 0.05, half, half + 0.05, period], [1, 0, 0, 1, 1])
    axes.plot(time, rows["CLK"] - 0.3 + 0.6 * clock, "C0", linewidth=1)

    # D launched after each falling edge, the lines after each rising edge, the gates at each falling edge
    bus(axes, rows["D[7:0], RST_N"], [(start, early, "k"), (late, period + early, "k+1"),
                                       (period + late, 2 * period + early, "k+2"), (2 * period + late, stop, "k+3")])
    bus(axes, rows["decoder lines"], [(start, half + buffer, "k"), (period - setup, period + half + buffer, "k+1"),
                                      (2 * period - setup, stop, "k+2")])
    move = 0.15
    bus(axes, rows["latch gates"], [(start, 0, "k-1"), (move, period, "k"), (period + move, 2 * period, "k+1"),
                                    (2 * period + move, stop, "k+2")], slope=0.05)

    # output, each step settling from its falling edge
    targets = [0.2, -0.25, 0.1, -0.15]
    output = np.full(time.size, targets[0])
    for fall, (old, new) in zip(falls, zip(targets, targets[1:])):
        moving = time >= fall + move
        output[moving] = new + (old - new) * np.exp(-(time[moving] - fall - move) / 0.3)
    axes.plot(time, rows["IOUTP - IOUTN"] + output, "C0", linewidth=1)

    for instant in falls + rises:
        if start < instant < stop:
            axes.axvline(instant, color="0.6", linewidth=0.5, linestyle=":")
    span(axes, late, half, rows["D[7:0], RST_N"] + 0.35, f"setup {half - late:.1f} ns")
    span(axes, half, period + early, rows["D[7:0], RST_N"] + 0.35, f"hold {half + early:.1f} ns")
    span(axes, period - setup, period, rows["decoder lines"] + 0.35, "")
    axes.text(period - setup - 0.1, rows["decoder lines"] + 0.35,
              f"settled {setup:.1f} ns before the falling edge", ha="right", va="center", fontsize=6.5)
    span(axes, half, period, rows["IOUTP - IOUTN"] + 0.42, "code k+1 taken, output moves 0.5 period later")

    axes.set_yticks(list(rows.values()), list(rows.keys()), fontsize=8)
    axes.set_ylim(-0.6, 4.7)
    axes.set_xlim(start, stop)
    axes.set_xlabel("time from a falling CLK edge (ns)", fontsize=8)
    axes.tick_params(axis="x", labelsize=7)
    for side in ("top", "right", "left"):
        axes.spines[side].set_visible(False)
    axes.tick_params(axis="y", length=0)
    axes.set_title(title, fontsize=9)
    plot.subplots_adjust(left=0.19, right=0.98, bottom=0.12, top=0.93)
    return render(plot)


# plots of a run

def render(plot):
    """PNG of a figure, reduced to a palette of 128 colours. Antialiased lines
    in full colour take about 100 kB at this size."""
    plot.canvas.draw()
    drawn = Image.frombuffer("RGBA", plot.canvas.get_width_height(), plot.canvas.buffer_rgba()).convert("RGB")
    title = plot.axes[0].get_title() or plot.get_suptitle()
    pyplot.close(plot)
    palette = drawn.quantize(colors=128, method=Image.Quantize.FASTOCTREE)
    reduced = io.BytesIO()
    palette.save(reduced, format="png", optimize=True)
    if reduced.tell() > MAX_BYTES:
        raise ValueError(f"plot '{title}' takes {reduced.tell() / 1e3:.1f} kB, over {MAX_BYTES / 1e3:.0f} kB")
    return reduced.getvalue()


def plot_linearity(folder, corner, worst_corner):
    typical = runs(folder, "linearity", corner)
    worst = runs(folder, "linearity", worst_corner) if worst_corner else None
    plots = {}
    for high_range, name in RANGES.items():
        found = in_range(typical, high_range)
        if not found:
            raise ValueError(f"{folder}: no linearity run in the {name} at the {corner} corner")
        picks = [typical_run(found)]
        if worst:
            found = in_range(worst, high_range)
            if not found:
                raise ValueError(f"{folder}: no linearity run in the {name} at the {worst_corner} corner")
            picks.append(worst_run(found))
        curves = [linearity_curve(*pick) for pick in picks]
        print(f"linearity, {name}:")
        for curve in curves:
            note = f" ({curve.note})" if curve.note else ""
            print(f"  {curve.run.corner}, {curve.run.label}{note}: "
                  f"{curve.run.path / 'linearity_255.txt'}, {curve.run.path / 'linearity_0.txt'}")
        corners = " and ".join(dict.fromkeys(curve.run.corner for curve in curves))
        title = f"{folder}, {corners}: INL and DNL, {name} ({FULL_SCALE[high_range]})"
        plots[f"datasheet_inl_dnl_{name.split()[0]}.png"] = partial(draw_linearity, curves, title)
    return plots


def plot_settling(folder, corner):
    found = runs(folder, "settling", corner)
    plots = {}
    for high_range, name in RANGES.items():
        ranged = in_range(found, high_range)
        if not ranged:
            raise ValueError(f"{folder}: no settling run in the {name} at the {corner} corner")
        run = ranged[0]
        time, output, steps, lsb = settling_record(run)
        print(f"settling, {name}, {run.label}:")
        print(f"  {run.path / 'settling.txt'}")
        title = f"{folder}, {corner}: full-scale steps, {name} ({FULL_SCALE[high_range]}), 50 ohm and 2 pF"
        plots[f"datasheet_settling_{name.split()[0]}.png"] = partial(draw_settling, time, output, steps, lsb, title)
    return plots


def plot_noise(folder, corner):
    found = runs(folder, "noise", corner)
    curves = []
    print("noise:")
    for high_range, name in RANGES.items():
        ranged = in_range(found, high_range)
        if not ranged:
            print(f"  {name}: not drawn, no noise run at the {corner} corner")
            continue
        run = ranged[0]
        for code, record in ((128, "noise.txt"), (255, "noise255.txt")):
            frequency, density = noise_density(run.path / record)
            curves.append((f"{name}, code {code}", frequency, density))
            print(f"  {name}, code {code}, {run.label}: {run.path / record}")
    if not curves:
        raise ValueError(f"{folder}: no noise run in either range at the {corner} corner")
    title = f"{folder}, {corner}: differential output current noise, loads noiseless"
    return {"datasheet_noise.png": partial(draw_noise, curves, title)}


def plot_spectrum(record, corner):
    samples = read_samples(record)
    frequency, decibels, result = spectrum(samples)
    print("spectrum:")
    print(f"  {record} (tone bin {result.fundamental_bin}, spur bin {result.spur_bin}, SFDR {result.sfdr_db:.2f} dB)")
    # a record of a signoff run lies in RUN/spec/model/CORNER/, and the title names RUN
    run = record.parents[3] if len(record.parents) > 3 and record.parents[1].name == "model" else record.parent
    title = f"{run}, {corner}: model output, {samples.size} samples at 200 MS/s"
    return {"datasheet_spectrum.png": partial(draw_spectrum, frequency, decibels, result, title)}


def plot_glitch(folder, corner, old=127, new=128):
    found = in_range(runs(folder, "glitch", corner), 1)
    if not found:
        raise ValueError(f"{folder}: no glitch run in the high range at the {corner} corner")
    run = found[0]
    glitch = glitch_record(run, old, new)
    print(f"glitch, high range, {run.label}:")
    print(f"  {run.path / 'glitch.txt'} (code {old} to {new}, {glitch.area * 1e12:.4g} pV s)")
    title = f"{folder}, {corner}: code {old} to {new}, high range, 50 ohm and 2 pF"
    return {"datasheet_glitch.png": partial(draw_glitch, glitch, old, new, title)}


def plot_timing(path=CONSTRAINTS):
    limits = constraints(path)
    print("timing:")
    print(f"  {path}")
    title = f"timing from {path.parent.name}/{path.name}, drawn rather than simulated"
    return {"datasheet_timing.png": partial(draw_timing, limits, title)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m huesteer.plots", description=__doc__.split("\n\n")[0])
    parser.add_argument("run", nargs="?", default="build/signoff/huesteer", type=Path,
                        help="folder of a signoff run (default build/signoff/huesteer)")
    parser.add_argument("out", nargs="?", default="doc", type=Path, help="folder for the PNG files (default doc)")
    parser.add_argument("--corner", default="typical", help="corner of the typical curves (default typical)")
    parser.add_argument("--worst-corner", default="slow_cold",
                        help="corner whose worst mismatch sample is the second linearity curve, "
                             "or none (default slow_cold)")
    parser.add_argument("--spectrum", type=Path, help="model output samples, one a line (model_samples.txt)")
    parser.add_argument("--only", default=",".join(GROUPS),
                        help=f"plots to draw, any of {','.join(GROUPS)} (default all)")
    args = parser.parse_args(argv)
    worst_corner = None if args.worst_corner == "none" else args.worst_corner
    groups = [group.strip() for group in args.only.split(",") if group.strip()]

    try:
        unknown = [group for group in groups if group not in GROUPS]
        if unknown or not groups:
            raise ValueError(f"--only takes {', '.join(GROUPS)}, not {args.only!r}")
        if set(groups) & {"linearity", "settling", "noise", "glitch"} and not args.run.is_dir():
            raise ValueError(f"{args.run}: no such run folder")
        if not args.out.is_dir():
            raise ValueError(f"{args.out}: no such output folder")
        plots = {}
        if "linearity" in groups:
            plots.update(plot_linearity(args.run, args.corner, worst_corner))
        if "settling" in groups:
            plots.update(plot_settling(args.run, args.corner))
        if "noise" in groups:
            plots.update(plot_noise(args.run, args.corner))
        if "spectrum" in groups and args.spectrum:
            plots.update(plot_spectrum(args.spectrum, args.corner))
        elif "spectrum" in groups:
            print("spectrum: not drawn, no model record given (--spectrum)")
        if "glitch" in groups:
            plots.update(plot_glitch(args.run, args.corner))
        if "timing" in groups:
            plots.update(plot_timing())
        images = {name: draw() for name, draw in plots.items()}
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, image in images.items():
        (args.out / name).write_bytes(image)
        print(f"wrote {args.out / name} ({len(image) / 1e3:.1f} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
