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
LOAD = 50.0

# transitions of the glitch deck: name, launch after a rising edge, switch
# column of the record, code step
GLITCH_STEPS = (
    ("up128", 5.5e-9, 0, 1),
    ("down127", 10.5e-9, 0, -1),
    ("up64", 20.5e-9, 1, 1),
    ("down63", 25.5e-9, 1, -1),
)
GLITCH_AVERAGE = 1e-9
MSB_WEIGHT = 16

# power-up deck: first falling edge of CLK, record after it, reference current
POWERUP_EDGE = 10e-6
POWERUP_TAIL = 15e-9
POWERUP_IREF = 62.5e-6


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


def _integral(time, value, start, stop):
    """Trapezoidal integral of a record from start to stop, interpolated at both ends."""
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"record from {time[0]:g} to {time[-1]:g} s does not cover {start:g} to {stop:g} s")
    inside = (time > start) & (time < stop)
    instants = np.concatenate(([start], time[inside], [stop]))
    points = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum((points[1:] + points[:-1]) / 2 * np.diff(instants)))


def _mean_before(time, value, instant):
    return _integral(time, value, instant - GLITCH_AVERAGE, instant) / GLITCH_AVERAGE


def glitch(folder, vdd):
    """Glitch impulse of the major carries 127 to 128 and back and 63 to 64
    and back.

    v(t) is the differential output v(outp) - v(outn). A transition's switches
    move at the falling clock edge t_e, and its window runs to the next
    falling edge, where the next code takes over. v0 is the mean of v over the
    last 1 ns before t_e and v1 the mean over the last 1 ns of the window. The
    ideal step jumps from v0 to v1 at t_s, the instant at which the drain
    current of the MSB switch that the transition turns (msb8 at 127 and 128,
    msb4 at 63 and 64, the XMP device) crosses the midpoint of its own change.
    The glitch impulse is the net area of v minus the ideal step from t_e to
    the end of the window, in pV s. glitch_pvs is the largest magnitude of the
    four, glitch_peak_mv the largest |v - ideal| in any window.

    The code step of the differential output is taken from the 64-code step
    between the held codes 127 and 63. Every transition must move the output
    by one such step, within 0.75 of a step (wider than the DNL limit), and
    its switch by 16 LSB within half of that, or the record is refused.
    """
    time, values = measure.read_record(folder / "glitch.txt")
    if values.shape[1] != 4:
        raise ValueError("glitch.txt needs the output, the clock and two switch currents")
    if np.any(np.diff(time) <= 0):
        raise ValueError("glitch.txt: time is not strictly increasing")
    output, clock, switches = values[:, 0], values[:, 1], values[:, 2:]

    windows = []
    for name, launch, column, step in GLITCH_STEPS:
        edge = measure.crossing(time, clock, vdd / 2, "falling", launch)
        end = measure.crossing(time, clock, vdd / 2, "falling", edge + PERIOD / 2)
        windows.append((name, edge, end, switches[:, column], step))

    # code 127 ends the down127 window, code 63 starts the up64 one
    held_127 = _mean_before(time, output, windows[1][2])
    held_63 = _mean_before(time, output, windows[2][1])
    code_step = (held_63 - held_127) / 64
    if not code_step > 0:
        raise ValueError("the output did not fall from code 63 to code 127")
    lsb = code_step / 2

    areas, peaks = [], []
    for name, edge, end, current, step in windows:
        before, after = _mean_before(time, output, edge), _mean_before(time, output, end)
        moved = (before - after) * step / code_step
        if not 0.25 <= moved <= 1.75:
            raise ValueError(f"{name}: the output moved by {moved:.3g} codes, not one")
        start, final = _mean_before(time, current, edge), _mean_before(time, current, end)
        turned = (final - start) * step / (MSB_WEIGHT * lsb / LOAD)
        if not 0.5 <= turned <= 1.5:
            raise ValueError(f"{name}: the msb switch moved by {turned:.3g} of its 16 LSB")
        instant = measure.crossing(time, current, (start + final) / 2, "rising" if step > 0 else "falling", edge)
        if instant >= end:
            raise ValueError(f"{name}: the msb switch turned after the window")

        area = _integral(time, output, edge, end) - before * (instant - edge) - after * (end - instant)
        inside = (time >= edge) & (time <= end)
        ideal = np.where(time[inside] < instant, before, after)
        areas.append((name, area))
        peaks.append(float(np.abs(output[inside] - ideal).max()))

    worst = measure.largest([area for _, area in areas])
    print(f"glitch_pvs = {abs(worst.value) * 1e12:.6g}")
    for name, area in areas:
        print(f"glitch_{name}_pvs = {area * 1e12:.6g}")
    print(f"glitch_peak_mv = {max(peaks) * 1e3:.6g}")
    print(f"lsb_mv = {lsb * 1e3:.6g}")
    print(f"diff_lsb_mv = {code_step * 1e3:.6g}")


def unitmatch(folder):
    """Spread of the 16 schematic units of one mismatch sample, each against their mean."""
    _, values = measure.read_record(folder / "unitmatch.txt")
    currents = values[0]
    if currents.size != 16 or not np.all(currents > 0):
        raise ValueError("unitmatch.txt needs 16 positive unit currents")
    print(f"unit_ua = {currents.mean() * 1e6:.6g}")
    print(f"unit_spread_pct = {100 * currents.std(ddof=1) / currents.mean():.6g}")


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


def powerup(folder, high_range):
    """Power-up with CLK held high and reset low (powerup.txt): the
    differential current that the holding latches give before the first
    falling edge of CLK, and the time from that edge to the last exit from
    +-0.5 LSB of the code-128 value that reset sets, or 0 where the latches
    powered up holding that value and the edge moves nothing. The LSB is the
    ideal one, I_FS / 256 with I_FS = 32 or 8 IREF."""
    time, values = measure.read_record(folder / "powerup.txt")
    current = values[:, 0]
    lsb = (32 if high_range else 8) * POWERUP_IREF / 256
    if time[-1] < POWERUP_EDGE + POWERUP_TAIL:
        raise ValueError(f"powerup.txt ends at {time[-1]:g} s, before {POWERUP_EDGE + POWERUP_TAIL:g} s")
    held = float(np.mean(_window(time, current, POWERUP_EDGE - 100e-9, POWERUP_EDGE)))
    final = float(np.mean(_window(time, current, time[-1] - 5e-9, time[-1])))
    after = time >= POWERUP_EDGE
    if np.all(np.abs(current[after] - final) <= 0.5 * lsb) and abs(held - final) <= 0.5 * lsb:
        # the latches powered up holding code 128 already, and the edge moves nothing
        settle = 0.0
    else:
        settle = measure.settling_time(time, current, POWERUP_EDGE, final, 0.5 * lsb, 5e-9)
    print(f"powerup_held_lsb = {held / lsb:.6g}")
    print(f"powerup_final_lsb = {final / lsb:.6g}")
    print(f"powerup_settle_ns = {settle * 1e9:.6g}")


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
    "glitch": lambda folder: glitch(folder, _supply()),
    "unitmatch": unitmatch,
    "noise": noise,
    "powerup": lambda folder: powerup(folder, _high_range()),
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
