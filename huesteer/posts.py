"""Figures of the huesteer benches, from the records their decks write.

Run as python3 -m huesteer.posts BENCH in the project root after the deck, with
SIGNOFF_DIR naming the deck's run folder (the folder given as a second argument
wins). Every figure is printed as a "name = value" line, and any missing or
broken record exits non-zero.
"""

import os
import sys
from pathlib import Path

import numpy as np

from huesteer import measure, stimulus

PERIOD = 5e-9
HOLD = 0.5e-9
RANGE_CHANGE = 50e-6
RECORD_END = 100e-6


def _folder(argv):
    if len(argv) > 1:
        return Path(argv[1])
    if "SIGNOFF_DIR" not in os.environ:
        raise ValueError("SIGNOFF_DIR is not set and no run folder was given")
    return Path(os.environ["SIGNOFF_DIR"])


def _supply():
    if "SIGNOFF_VDD" not in os.environ:
        raise ValueError("SIGNOFF_VDD is not set")
    return float(os.environ["SIGNOFF_VDD"])


def _window(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise ValueError(f"no points between {start:g} and {stop:g}")
    return value[inside]


def settling(folder, vdd):
    """Full-scale steps up and down: settling from each falling clock edge to
    0.5 LSB, and the deepest dip of any switch pair's common node."""
    time, values = measure.read_record(folder / "settling.txt")
    if values.shape[1] < 3:
        raise ValueError("settling.txt needs the output, the clock and at least one common node")
    output, clock, commons = values[:, 0], values[:, 1], values[:, 2:]

    # steps are launched at 10.5 and 25.5 ns and move at the next falling edge
    edges = [measure.crossing(time, clock, vdd / 2, "falling", launch) for launch in (10.5e-9, 25.5e-9)]
    ends = [edges[1] - 0.1e-9, time[-1]]
    finals = [float(_window(time, output, end - 1e-9, end).mean()) for end in ends]
    before = float(_window(time, output, edges[0] - 1e-9, edges[0] - 0.1e-9).mean())
    lsb = abs(finals[0] - before) / 255
    if lsb == 0:
        raise ValueError("the output did not move")

    for step, (edge, end, final) in enumerate(zip(edges, ends, finals), 1):
        window = time <= end
        settle = measure.settling_time(time[window], output[window], edge, final, 0.5 * lsb, HOLD)
        print(f"settle_ns = {settle * 1e9:.6g}")
        print(f"settle_{'up' if step == 1 else 'down'}_ns = {settle * 1e9:.6g}")

    dips, lowest = [], []
    for column in commons.T:
        for edge in edges:
            settled = float(_window(time, column, edge - 1e-9, edge - 0.1e-9).mean())
            low = float(_window(time, column, edge, edge + PERIOD / 2).min())
            dips.append(settled - low)
            lowest.append(low)
    print(f"cm_dip_mv = {max(dips) * 1e3:.6g}")
    print(f"cm_lowest_v = {min(lowest):.6g}")
    print(f"lsb_mv = {lsb * 1e3:.6g}")


def _density(path, point):
    """Spectral density at a frequency, interpolated on log scales."""
    frequency, values = measure.read_record(path)
    density = values[:, 0]
    if np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise ValueError(f"{path.name} is not a rising, positive spectrum")
    if not frequency[0] <= point <= frequency[-1]:
        raise ValueError(f"{path.name} does not reach {point:g} Hz")
    return float(np.exp(np.interp(np.log(point), np.log(frequency), np.log(density))))


def noise(folder):
    """Differential output current noise in pA/rtHz at mid-scale (noise.txt)
    and at code 255 (noise255.txt), from the densities that .noise wrote in
    A/rtHz."""
    figures = []
    for record, prefix in (("noise.txt", "noise"), ("noise255.txt", "noise255")):
        for suffix, point in (("100k", 1e5), ("1meg", 1e6), ("10meg", 1e7)):
            figures.append((f"{prefix}_{suffix}_pa", _density(folder / record, point) * 1e12))
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def recovery(folder):
    """Time for the full-scale current to come within 0.5 LSB of its final
    value after the supply ramp starts at 0 and after the range change. Each
    final value is the operating point at that window's range and code, so a
    slow tail is measured rather than taken for the final value."""
    time, values = measure.read_record(folder / "recovery.txt")
    current = values[:, 0]
    window, finals = measure.read_record(folder / "recovery_final.txt")
    if not np.array_equal(window, [0, 1]):
        raise ValueError("recovery_final.txt needs the final values of windows 0 and 1")
    # ngspice writes its first point a hundredth of a step after 0, early in the 100 ns ramp
    if time[0] > 10e-9 or time[-1] < RECORD_END * (1 - 1e-9):
        raise ValueError(f"recovery.txt runs from {time[0]:g} to {time[-1]:g} s, not 0 to {RECORD_END:g} s")

    figures = []
    for name, edge, end, final in (("power_up", 0.0, RANGE_CHANGE, finals[0, 0]),
                                   ("range_change", RANGE_CHANGE, time[-1], finals[1, 0])):
        if final <= 0:
            raise ValueError(f"no full-scale current in the operating point of the {name} window")
        lsb = final / 255
        first = max(int(np.searchsorted(time, edge, side="right")) - 1, 0)
        inside = (np.arange(time.size) >= first) & (time <= end)
        start = max(edge, time[first])
        settle = measure.settling_time(time[inside], current[inside], start, final, 0.5 * lsb, 0.5e-6) + start - edge
        figures += [("recovery_us", settle * 1e6), (f"recovery_{name}_us", settle * 1e6),
                    (f"recovery_{name}_end_lsb", (current[inside][-1] - final) / lsb)]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def _high_range():
    if "SIGNOFF_HIGH_RANGE" not in os.environ:
        raise ValueError("SIGNOFF_HIGH_RANGE is not set")
    return float(os.environ["SIGNOFF_HIGH_RANGE"]) > 0.5


def dac(folder, high_range):
    """Whole-circuit figures from the held codes and the sine, each code sampled
    just before the falling edge that ends its period."""
    codes = np.array(stimulus.dac_codes())
    time, values = measure.read_record(folder / "dac.txt")
    if values.shape[1] != 2:
        raise ValueError("dac.txt needs IOUTP and IOUTN")
    instants = np.array([stimulus.sample_ns(index) for index in range(codes.size)]) * 1e-9
    if instants[-1] > time[-1]:
        raise ValueError(f"dac.txt ends at {time[-1]:g} s, before the last sample at {instants[-1]:g} s")
    positive, negative = (np.interp(instants, time, values[:, k]) for k in range(2))

    lsb = 62.5e-6 / (8 if high_range else 32)
    held_full = stimulus.HELD - 1
    held_zero = 2 * stimulus.HELD - 1
    total = positive[held_full] + negative[held_full]
    print(f"fullscale_error_pct = {abs(total - 255 * lsb) / (255 * lsb) * 100:.6g}")
    for index, sign in ((held_full, 1), (held_zero, -1)):
        difference = positive[index] - negative[index]
        print(f"diff_fullscale_error_pct = {abs(difference - sign * 255 * lsb) / (255 * lsb) * 100:.6g}")
    _, worst = measure.endpoint_error(positive - negative, codes)
    print(f"error_lsb = {abs(worst.value):.6g}")
    print(f"error_code = {int(codes[worst.index])}")


def cell_on(code):
    """State of the 20 cells at a code: 15 MSB, 3 ISB, the 2 LSB and the 1 LSB cell."""
    msb, isb = code >> 4, (code >> 2) & 3
    return [msb > k for k in range(15)] + [isb > k for k in range(3)] + [bool(code & 2), bool(code & 1)]


def transfer(folder, vdd, load=50.0):
    """Differential current at every code, composed from the per-cell currents
    that the deck measured against the output voltage with every cell on IOUTP
    (code 255) and with every cell on IOUTN (code 0). A cell's current depends
    on the code only through the voltage of the output it drives, so at each code
    both output voltages are solved with the loads, and each cell's currents are
    read at them."""
    sweeps = {}
    for code in (255, 0):
        shift, values = measure.read_record(folder / f"linearity_{code}.txt")
        if values.shape[1] != 42:
            raise ValueError(f"linearity_{code}.txt needs both outputs and 40 switch currents")
        if np.any(np.diff(shift) <= 0):
            raise ValueError(f"linearity_{code}.txt is not a rising sweep")
        sweeps[code] = (values[:, 0], values[:, 1], values[:, 2::2], values[:, 3::2])
    # each switch current is read against the voltage of its own output in that sweep
    outp_on, outn_off, on_pcell, off_ncell = sweeps[255]
    outp_off, outn_on, off_pcell, on_ncell = sweeps[0]

    def reader(grid, table):
        """Cell currents at an output voltage, interpolated in the sweep."""
        order = np.argsort(grid)
        grid, table = grid[order], table[order]

        def current(voltage):
            if not grid[0] <= voltage <= grid[-1]:
                raise ValueError(f"output voltage {voltage:.4g} V outside the swept range")
            return np.array([np.interp(voltage, grid, column) for column in table.T])
        return current

    on_p, off_p = reader(outp_on, on_pcell), reader(outp_off, off_pcell)
    on_n, off_n = reader(outn_on, on_ncell), reader(outn_off, off_ncell)

    difference = []
    for code in range(256):
        state = np.array(cell_on(code))
        outp = outn = vdd
        for _ in range(20):
            positive = np.where(state, on_p(outp), off_p(outp)).sum()
            negative = np.where(state, off_n(outn), on_n(outn)).sum()
            outp, outn = vdd - load * positive, vdd - load * negative
        difference.append(positive - negative)
    return np.array(difference)


def linearity(folder, vdd):
    result = measure.linearity(transfer(folder, vdd))
    print(f"inl_lsb = {abs(result.inl_worst.value):.6g}")
    print(f"inl_code = {result.inl_worst.index}")
    print(f"dnl_lsb = {abs(result.dnl_worst.value):.6g}")
    print(f"dnl_code = {result.dnl_worst.index}")
    # the differential output moves by two cell LSB a code
    print(f"diff_lsb_ua = {result.lsb * 1e6:.6g}")
    print(f"lsb_ua = {result.lsb / 2 * 1e6:.6g}")


BENCHES = {
    "linearity": lambda folder: linearity(folder, _supply()),
    "dac": lambda folder: dac(folder, _high_range()),
    "recovery": recovery,
    "settling": lambda folder: settling(folder, _supply()),
    "noise": noise,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES:
        print(f"usage: python3 -m huesteer.posts {{{','.join(BENCHES)}}} [folder]", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]](_folder(argv))
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
