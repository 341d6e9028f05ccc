"""Linearity, settling and spectra from huesteer bench records.

Run as python3 -m huesteer.measure, it prints each figure as a "name = value"
line and exits non-zero on any error.
"""

import argparse
import math
import sys
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

CODES = 256
# largest distance of a tone from its bin that a coherent record may show
COHERENCE = 0.01


class Worst(NamedTuple):
    index: int
    value: float


def read_record(path):
    """Read a record written by ngspice's wrdata.

    The file holds whitespace-separated numbers, one line per point and the
    same count on every line. The columns come in pairs, a scale column (x)
    followed by a value column (y), one pair per vector, and every scale
    column of a line must be equal. This is what wrdata writes without
    wr_singlescale and wr_vecnames. Blank lines are skipped. Every other line
    must be complete, so a header, a comment, text, NaN or infinity, a line
    with a different count of numbers, or a last line without its newline (a
    record cut mid-line) raises ValueError, as does a file without data.

    Returns the scale (points,) and the values (points, vectors).
    """
    with open(path) as stream:
        text = stream.read()
    if not text.strip():
        raise ValueError(f"{path}: empty record")
    if not text.endswith("\n"):
        raise ValueError(f"{path}: last line has no newline, the record is truncated")

    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not numeric: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}:{number}: value not finite: {line.strip()!r}")
        if rows and len(row) != len(rows[0]):
            raise ValueError(f"{path}:{number}: {len(row)} columns, expected {len(rows[0])}")
        rows.append(row)

    table = np.array(rows)
    if table.shape[1] % 2:
        raise ValueError(f"{path}: {table.shape[1]} columns, expected scale and value pairs")
    scales = table[:, 0::2]
    if np.any(scales != scales[:, :1]):
        raise ValueError(f"{path}: scale columns differ")
    return scales[:, 0], table[:, 1::2]


def largest(values):
    """First entry of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not values.size:
        raise ValueError("no values to pick from")
    index = int(np.argmax(np.abs(values)))
    return Worst(index, float(values[index]))


def _finite(values, name, length=None, minimum=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise ValueError(f"{name}: expected one dimension, got shape {values.shape}")
    if length is not None and values.size != length:
        raise ValueError(f"{name}: {values.size} points, expected {length}")
    if values.size < minimum:
        raise ValueError(f"{name}: {values.size} points, at least {minimum} needed")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name}: value not finite")
    return values


@dataclass
class Linearity:
    lsb: float
    inl: np.ndarray
    dnl: np.ndarray

    @property
    def inl_worst(self):
        return largest(self.inl)

    @property
    def dnl_worst(self):
        """Worst step, indexed by the code it steps into."""
        index, value = largest(self.dnl)
        return Worst(index + 1, value)


def linearity(currents):
    """INL (256 codes) and DNL (dnl[i] from code i to i + 1) in LSB against the
    endpoint line through codes 0 and 255."""
    currents = _finite(currents, "currents", CODES)
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if lsb == 0:
        raise ValueError("currents at codes 0 and 255 are equal")
    codes = np.arange(CODES)
    inl = (currents - currents[0]) / lsb - codes
    dnl = np.diff(currents) / lsb - 1
    return Linearity(float(lsb), inl, dnl)


def crossing(time, value, level, direction, after):
    """First time at or after `after` that value crosses level, rising or falling."""
    time = _finite(time, "time", minimum=2)
    value = _finite(value, "value", time.size)
    if direction not in ("rising", "falling"):
        raise ValueError(f"direction must be rising or falling, not {direction!r}")
    sign = 1 if direction == "rising" else -1
    above = sign * (value - level) > 0
    for i in range(time.size - 1):
        if not above[i] and above[i + 1]:
            instant = time[i] + (level - value[i]) / (value[i + 1] - value[i]) * (time[i + 1] - time[i])
            if instant >= after:
                return float(instant)
    raise ValueError(f"no {direction} crossing of {level:g} after {after:g}")


def settling_time(time, value, edge, final, band, hold):
    """Time from edge to the last exit of value from final +- band.

    The record must leave the band after the edge, enter it again and stay
    inside for at least hold before it ends."""
    time = _finite(time, "time", minimum=2)
    value = _finite(value, "value", time.size)
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    if not band > 0 or not hold >= 0:
        raise ValueError("band must be positive and hold not negative")
    if not time[0] <= edge < time[-1]:
        raise ValueError(f"edge {edge:g} outside the record {time[0]:g} to {time[-1]:g}")

    start = int(np.searchsorted(time, edge))
    outside = np.abs(value[start:] - final) > band
    if outside.all():
        raise ValueError(f"record never enters the band {final:g} +- {band:g} after the edge")
    if not outside.any():
        raise ValueError("record never leaves the band after the edge, so no step was seen")
    if outside[-1]:
        raise ValueError("record ends outside the band")

    last = start + int(np.flatnonzero(outside)[-1])
    boundary = final + math.copysign(band, value[last] - final)
    fraction = (boundary - value[last]) / (value[last + 1] - value[last])
    settled = time[last] + fraction * (time[last + 1] - time[last])
    if time[-1] - settled < hold:
        raise ValueError(f"record ends {time[-1] - settled:g} after settling, less than the hold of {hold:g}")
    return float(settled - edge)


@dataclass
class Spectrum:
    sfdr_db: float
    fundamental_bin: int
    spur_bin: int


def off_bin(amplitude, fundamental):
    """Distance in bins of a tone from the bin that holds it, estimated from the
    larger of its neighbours (DC excluded). Without a window, a tone at k + d
    leaves d / (1 - d) of its amplitude in bin k + 1."""
    neighbours = [amplitude[index] for index in (fundamental - 1, fundamental + 1)
                  if 1 <= index < amplitude.size]
    ratio = max(neighbours, default=0.0) / amplitude[fundamental]
    return float(ratio / (1 + ratio))


def sfdr(samples, fundamental=None):
    """SFDR in dB of a coherent record, largest spur of any bin but DC and the
    fundamental against the fundamental, no window.

    The record must hold a whole number of tone periods. A tone more than
    COHERENCE bins off its bin raises ValueError, because its leakage would be
    read as spurs."""
    samples = _finite(samples, "samples", minimum=8)
    count = samples.size
    amplitude = np.abs(np.fft.rfft(samples)) * 2 / count
    if count % 2 == 0:
        amplitude[-1] /= 2
    top = (count - 1) // 2
    if fundamental is None:
        fundamental = 1 + int(np.argmax(amplitude[1:top + 1]))
    elif not 1 <= fundamental <= top:
        raise ValueError(f"fundamental bin {fundamental} outside 1 to {top}")
    if amplitude[fundamental] == 0:
        raise ValueError(f"no tone in bin {fundamental}")
    offset = off_bin(amplitude, fundamental)
    if offset > COHERENCE:
        raise ValueError(f"tone about {offset:.3f} bins off bin {fundamental}, the record is not coherent")
    spurs = amplitude.copy()
    spurs[[0, fundamental]] = 0
    spur = int(np.argmax(spurs))
    if spurs[spur] == 0:
        raise ValueError("record has no spur, SFDR is unbounded")
    return Spectrum(float(20 * np.log10(amplitude[fundamental] / spurs[spur])), fundamental, spur)


def endpoint_error(values, codes):
    """Error of every sample in LSB against the line through the code 0 and code 255
    samples (each averaged), and its worst."""
    values = _finite(values, "values", minimum=2)
    codes = _finite(codes, "codes", values.size)
    if np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() > CODES - 1:
        raise ValueError("codes must be whole numbers from 0 to 255")
    if not (codes == 0).any() or not (codes == CODES - 1).any():
        raise ValueError("record needs samples at codes 0 and 255")
    low = values[codes == 0].mean()
    lsb = (values[codes == CODES - 1].mean() - low) / (CODES - 1)
    if lsb == 0:
        raise ValueError("samples at codes 0 and 255 are equal")
    error = (values - low) / lsb - codes
    return error, largest(error)


def _periodic(time, value, period, count):
    """A record and its periods, checked."""
    time = _finite(time, "time", minimum=2)
    value = _finite(value, "value", time.size)
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    if not period > 0 or count < 1:
        raise ValueError("period must be positive and count at least 1")
    return time, value


def period_averages(time, value, start, period, count):
    """Mean of value over each period from start + i period, i = 0 .. count - 1,
    by the trapezoidal rule with the ends interpolated."""
    time, value = _periodic(time, value, period, count)
    edges = start + period * np.arange(count + 1)
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise ValueError(f"periods run from {edges[0]:g} to {edges[-1]:g}, "
                         f"the record from {time[0]:g} to {time[-1]:g}")
    instants = np.union1d(time[(time > edges[0]) & (time < edges[-1])], edges)
    points = np.interp(instants, time, value)
    areas = np.concatenate(([0.0], np.cumsum((points[1:] + points[:-1]) / 2 * np.diff(instants))))
    cumulative = areas[np.searchsorted(instants, edges)]
    return np.diff(cumulative) / period


class DynamicSpur(NamedTuple):
    spur_dbc: float
    spur_bin: int
    fundamental_bin: int
    gain: float
    delay_share: float
    offset: float


# shortest record whose residual spectrum is read
DYNAMIC_SAMPLES = 16


def dynamic_spur(averages, codes, previous):
    """Largest spur of the circuit's own in a coherent record of period averages.

    The averages are fitted by least squares as gain ((1 - share) code +
    share previous code) + offset, where the previous code of the first
    period is previous, so quantization and a pure delay leave no residual.
    The spur is the residual's largest bin other than DC, in dB against the
    tone of the averages."""
    averages = _finite(averages, "averages", minimum=DYNAMIC_SAMPLES)
    codes = _finite(codes, "codes", averages.size)
    if np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() > CODES - 1:
        raise ValueError("codes must be whole numbers from 0 to 255")
    if previous != round(previous) or not 0 <= previous <= CODES - 1:
        raise ValueError(f"previous code {previous} is not a code")
    count = averages.size

    code_amplitude = np.abs(np.fft.rfft(codes))
    top = (count - 1) // 2
    fundamental = 1 + int(np.argmax(code_amplitude[1:top + 1]))
    if code_amplitude[fundamental] == 0:
        raise ValueError("the codes hold no tone")
    offset = off_bin(code_amplitude, fundamental)
    if offset > COHERENCE:
        raise ValueError(f"code tone about {offset:.3f} bins off bin {fundamental}, the record is not coherent")

    before = np.concatenate(([previous], codes[:-1]))
    design = np.column_stack((codes, before, np.ones(count)))
    coefficients, _, rank, _ = np.linalg.lstsq(design, averages, rcond=None)
    if rank < 3:
        raise ValueError("codes and previous codes cannot be told apart, no fit")
    residual = averages - design @ coefficients
    gain = coefficients[0] + coefficients[1]
    if gain == 0:
        raise ValueError("the averages do not follow the codes")

    tone = np.abs(np.fft.rfft(averages))[fundamental]
    spurs = np.abs(np.fft.rfft(residual))
    if count % 2 == 0:
        spurs[-1] /= 2
    spurs[0] = 0
    spur = int(np.argmax(spurs))
    if spurs[spur] == 0:
        raise ValueError("residual is zero, the spur is unbounded")
    return DynamicSpur(float(20 * np.log10(spurs[spur] / tone)), spur, fundamental,
                       float(gain), float(coefficients[1] / gain), float(coefficients[2]))


def sample(time, value, start, period, count):
    """Values at start + i period, i = 0 .. count - 1, interpolated linearly."""
    time, value = _periodic(time, value, period, count)
    instants = start + period * np.arange(count)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise ValueError(f"samples run from {instants[0]:g} to {instants[-1]:g}, "
                         f"the record from {time[0]:g} to {time[-1]:g}")
    return np.interp(instants, time, value)


def _vector(path, number):
    scale, values = read_record(path)
    if number is None:
        if values.shape[1] != 1:
            raise ValueError(f"{path}: {values.shape[1]} vectors, choose one with --vector")
        number = 1
    if not 1 <= number <= values.shape[1]:
        raise ValueError(f"{path}: no vector {number}, it has {values.shape[1]}")
    return scale, values[:, number - 1]


def _samples(args, count):
    scale, value = _vector(args.record, args.vector)
    timing = (args.start, args.period)
    if timing == (None, None):
        return value
    if None in timing:
        raise ValueError("--start and --period go together")
    return sample(scale, value, args.start, args.period, count)


def _print(name, value):
    print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


def _linearity(args):
    scale, current = _vector(args.record, args.vector)
    if scale.size != CODES or np.any(scale != np.arange(CODES)):
        raise ValueError(f"{args.record}: scale must hold the codes 0 to 255 in order")
    result = linearity(current)
    _print("inl_lsb", abs(result.inl_worst.value))
    _print("inl_code", result.inl_worst.index)
    _print("dnl_lsb", abs(result.dnl_worst.value))
    _print("dnl_code", result.dnl_worst.index)


def _settling(args):
    time, value = _vector(args.record, args.vector)
    edges = args.edge
    if edges != sorted(edges):
        raise ValueError("give the edges in time order")
    if args.final is not None and len(args.final) != len(edges):
        raise ValueError("give one --final for every --edge")
    if args.clock is not None:
        _, clock = _vector(args.record, args.clock)
        edges = [crossing(time, clock, args.level, args.clock_direction, edge) for edge in edges]
    ends = edges[1:] + [time[-1]]

    # one window from each step to the next
    times = []
    for step, (edge, end) in enumerate(zip(edges, ends)):
        window = time <= end
        if args.final is not None:
            final = args.final[step]
        else:
            final = float(value[window & (time >= end - args.final_window)].mean())
        times.append(settling_time(time[window], value[window], edge, final, args.band, args.hold))
        if len(edges) > 1:
            _print(f"{args.name}_{step + 1}", times[-1] * 1e9)
    _print(args.name, max(times) * 1e9)


def _spectrum(args):
    if (args.start is None) != (args.samples is None):
        raise ValueError("--samples goes with --start and --period")
    result = sfdr(_samples(args, args.samples), args.fundamental)
    _print("sfdr_db", result.sfdr_db)
    _print("fundamental_bin", result.fundamental_bin)
    _print("spur_bin", result.spur_bin)


def _endpoint(args):
    _, codes = _vector(args.codes, None)
    values = _samples(args, codes.size)
    _, worst = endpoint_error(values, codes)
    _print("error_lsb", abs(worst.value))
    _print("error_sample", worst.index)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m huesteer.measure")
    commands = parser.add_subparsers(dest="command", required=True)

    def command(name, job, description):
        sub = commands.add_parser(name, help=description, description=description)
        sub.add_argument("record")
        sub.add_argument("--vector", type=int, help="vector of the record to use, counted from 1")
        sub.set_defaults(job=job)
        return sub

    command("linearity", _linearity, "INL and DNL of a record with codes 0 to 255 as its scale")

    sub = command("settling", _settling, "settling time from each clock edge to the last exit from the band")
    sub.add_argument("--edge", type=float, action="append", required=True,
                     help="step time in s, repeated for every step; with --clock, the clock crossing after it")
    finals = sub.add_mutually_exclusive_group(required=True)
    finals.add_argument("--final", type=float, action="append", help="final value, one for every --edge")
    finals.add_argument("--final-window", type=float, help="take the final value as the mean over this last part (s) of each step")
    sub.add_argument("--band", type=float, required=True, help="half width of the band, in the record's unit")
    sub.add_argument("--hold", type=float, required=True, help="time (s) the record must stay settled before it ends")
    sub.add_argument("--clock", type=int, help="clock vector of the same record, counted from 1")
    sub.add_argument("--level", type=float, help="clock threshold")
    sub.add_argument("--clock-direction", choices=("rising", "falling"), default="falling")
    sub.add_argument("--name", default="settle_ns")

    for name, job, description in (("spectrum", _spectrum, "SFDR of a coherent record"),
                                   ("endpoint", _endpoint, "largest error against the endpoint line of a sampled record")):
        sub = command(name, job, description)
        if name == "endpoint":
            sub.add_argument("codes", help="record of the code of every sample, as its value column")
        else:
            sub.add_argument("--fundamental", type=int, help="bin of the fundamental, found when not given")
            sub.add_argument("--samples", type=int, help="number of samples taken with --start and --period")
        sub.add_argument("--start", type=float, help="first sampling instant (s); without it every point is a sample")
        sub.add_argument("--period", type=float, help="sampling period (s)")

    args = parser.parse_args(argv)
    if args.command == "settling" and args.clock is not None and args.level is None:
        parser.error("--clock needs --level")
    try:
        args.job(args)
    except (ValueError, OSError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
