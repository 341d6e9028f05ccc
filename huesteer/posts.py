"""Figures of the huesteer benches, from the records their decks write.

Run as python3 -m huesteer.posts BENCH in the project root after the deck, with
SIGNOFF_DIR naming the deck's run folder (the folder given as a second argument
wins). Every figure is printed as a "name = value" line, and any missing or
broken record exits non-zero.
"""

import math
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from huesteer import measure, stimulus

PERIOD = 5e-9
HOLD = 0.5e-9
RANGE_CHANGE = 50e-6
RECORD_END = 100e-6
LOAD = 50.0

GLITCH_AVERAGE = 1e-9
# pole of the benches' load on each output, 50 ohm and 2 pF
LOAD_TAU = LOAD * 2e-12
MSB_WEIGHT = 16
MSB_CELLS = 15
CELLS = 20

# settling deck: the held codes, each from the falling clock edge that moves
# the switches to it (full-scale steps, msb1 on and off alone, then every line
# toggling), the toggling periods left out of the off level's mean while the
# node finds its level, and how far in codes msb1's step may be from 16
SETTLING_CODES = [0, 255, 0, 16, 0, 255, 0, 255, 0]
TOGGLE_SKIP = 2
MSB_TOLERANCE = 2.0

# power-up deck: supply ramp, start of the compliance window, record end, reference current
POWERUP_RAMP = 100e-9
POWERUP_MARGIN_START = POWERUP_RAMP + 200e-9
POWERUP_END = 25e-6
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


def _falling_edges(time, clock, vdd):
    below = clock < vdd / 2
    indices = np.flatnonzero(below[1:] & ~below[:-1])
    return [measure.crossing(time, clock, vdd / 2, "falling", time[index]) for index in indices]


class Change(NamedTuple):
    """A code change of the settling deck: the falling clock edge that moves
    the switches, the end of the code's window (0.1 ns before the next change,
    or the record's end), the falling edge after it, and both codes."""
    edge: float
    end: float
    following: float
    old: int
    new: int


def settling_changes(time, code, clock, vdd):
    """The code changes of a settling record, in order, checked against SETTLING_CODES."""
    edges = [edge for edge in _falling_edges(time, clock, vdd) if edge - PERIOD >= time[0]]
    if len(edges) < 2:
        raise ValueError("the record holds fewer than two falling clock edges")
    codes = [_held_code(time, code, edge) for edge in edges]
    changes = [k for k in range(1, len(edges)) if codes[k] != codes[k - 1]]
    held = [codes[0]] + [codes[k] for k in changes]
    if held != SETTLING_CODES:
        raise ValueError(f"the record steps through the codes {held}, not {SETTLING_CODES}")
    ends = [edges[k] - 0.1e-9 for k in changes[1:]] + [time[-1]]
    return [Change(edges[k], end, edges[k + 1] if k + 1 < len(edges) else math.nan, codes[k - 1], codes[k])
            for k, end in zip(changes, ends)]


def settling(folder, vdd):
    """Full-scale steps up and down: settling from each falling clock edge to
    0.5 LSB, the wrong-way peak and the overshoot of the output, the deepest
    dip and highest rise of any switch pair's common node, and the period
    average's delay. The delay of a step is the integral of (final - output)
    from its edge to the end of its window over the step, so an ideal step
    that late leaves the same area. The same delay is read for msb1 turning
    on and off alone. The off level's excursion from its idle mean (the
    period before the step up) is read over both full-scale windows, and its
    shift is the mean over the toggling periods, less the first TOGGLE_SKIP,
    minus the idle mean."""
    time, values = measure.read_record(folder / "settling.txt")
    if values.shape[1] != 4 + CELLS:
        raise ValueError(f"settling.txt needs the output, the clock, the code, the off level and {CELLS} common nodes")
    output, clock, code, off, commons = values[:, 0], values[:, 1], values[:, 2], values[:, 3], values[:, 4:]

    changes = settling_changes(time, code, clock, vdd)
    steps, msb, toggles = changes[:2], changes[2:4], changes[4:]
    befores = [float(_window(time, output, change.edge - 1e-9, change.edge - 0.1e-9).mean()) for change in changes[:4]]
    finals = [float(_window(time, output, change.end - 1e-9, change.end).mean()) for change in changes[:4]]
    gain = (finals[0] - befores[0]) / 255
    lsb = abs(gain)
    if lsb == 0:
        raise ValueError("the output did not move")

    # full-scale steps
    wrong, beyond, delays = [], [], []
    for step, (change, before, final) in enumerate(zip(steps, befores, finals), 1):
        window = time <= change.end
        settle = measure.settling_time(time[window], output[window], change.edge, final, 0.5 * lsb, HOLD)
        print(f"settle_ns = {settle * 1e9:.6g}")
        print(f"settle_{'up' if step == 1 else 'down'}_ns = {settle * 1e9:.6g}")
        inside = _window(time, output, change.edge, change.end)
        direction = np.sign(final - before)
        wrong.append(max(float(((before - inside) * direction).max()), 0.0) / abs(final - before))
        beyond.append(max(float(((inside - final) * direction).max()), 0.0) / abs(final - before))
        delays.append(_integral(time, final - output, change.edge, change.end) / (final - before))

    # msb1 alone
    msb_delays = []
    for change, before, final in zip(msb, befores[2:], finals[2:]):
        moved = (final - before) / gain
        if abs(moved - (change.new - change.old)) > MSB_TOLERANCE:
            raise ValueError(f"code {change.old} to {change.new}: the output moved by {moved:.3g} codes")
        msb_delays.append(_integral(time, final - output, change.edge, change.end) / (final - before))

    # common nodes
    dips, rises, lowest = [], [], []
    for column in commons.T:
        for change in steps:
            settled = float(_window(time, column, change.edge - 1e-9, change.edge - 0.1e-9).mean())
            after = _window(time, column, change.edge, change.edge + PERIOD / 2)
            dips.append(settled - float(after.min()))
            rises.append(float(after.max()) - settled)
            lowest.append(float(after.min()))

    # off level, idle, in the full-scale steps and under toggling
    idle = _integral(time, off, steps[0].edge - PERIOD, steps[0].edge) / PERIOD
    excursion = max(float(np.abs(_window(time, off, change.edge, change.end) - idle).max()) for change in steps)
    for change, after in zip(toggles, toggles[1:]):
        if abs(after.edge - change.following) > 1e-12:
            raise ValueError(f"no toggle at the falling edge of {change.following:g} s")
    counted = toggles[TOGGLE_SKIP:]
    if not counted or math.isnan(counted[-1].following):
        raise ValueError("the record ends before the last toggling period")
    start, stop = counted[0].edge, counted[-1].following
    shift = _integral(time, off, start, stop) / (stop - start) - idle

    print(f"cm_dip_mv = {max(dips) * 1e3:.6g}")
    print(f"cm_rise_mv = {max(rises) * 1e3:.6g}")
    print(f"cm_lowest_v = {min(lowest):.6g}")
    print(f"feedthrough_pct = {max(wrong) * 100:.6g}")
    print(f"edge_up_ns = {steps[0].edge * 1e9:.6g}")
    print(f"edge_down_ns = {steps[1].edge * 1e9:.6g}")
    print(f"lsb_mv = {lsb * 1e3:.6g}")
    print(f"overshoot_pct = {max(beyond) * 100:.6g}")
    print(f"overshoot_up_pct = {beyond[0] * 100:.6g}")
    print(f"overshoot_down_pct = {beyond[1] * 100:.6g}")
    print(f"delay_fullscale_ns = {measure.largest(delays).value * 1e9:.6g}")
    print(f"delay_fullscale_up_ns = {delays[0] * 1e9:.6g}")
    print(f"delay_fullscale_down_ns = {delays[1] * 1e9:.6g}")
    print(f"delay_msb_ns = {measure.largest(msb_delays).value * 1e9:.6g}")
    print(f"delay_msb_up_ns = {msb_delays[0] * 1e9:.6g}")
    print(f"delay_msb_down_ns = {msb_delays[1] * 1e9:.6g}")
    print(f"off_idle_v = {idle:.6g}")
    print(f"off_level_mv = {excursion * 1e3:.6g}")
    print(f"off_shift_mv = {shift * 1e3:.6g}")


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


def _held_code(time, code, instant):
    value = float(np.interp(instant, time, code))
    nearest = round(value)
    if not 0 <= nearest <= 255 or abs(value - nearest) > 0.1:
        raise ValueError(f"the code reads {value:.4g} at {instant:g} s, not a code")
    return nearest


def glitch(folder, vdd):
    """Glitch impulse of every transition in which exactly one MSB cell turns
    and the code moves by 16 or less (the major carries, and 0 to 16 and 16
    to 32, where nothing turns off), and the skew of the switching cells.

    v(t) is the differential output v(outp) - v(outn). The record's code
    vector is read at each falling clock edge t_e, and every edge that changes
    it opens a window that runs to the next falling edge. v0 is the mean of v
    over the last 1 ns before t_e and v1 the mean over the last 1 ns of the
    window. A cell switches at the instant its gate lines gp and gn cross. The
    ideal step jumps from v0 to v1 at t_s, the switching instant of the
    turning MSB cell. The glitch impulse is the net area of v minus the ideal
    step from t_e to the end of the window, in pV s. glitch_pvs is the largest
    magnitude over the major carries (a change of one code), glitch_peak_mv
    the largest |v - ideal| in any window, and skew_ps the largest spread of
    switching instants among the cells that turn at one edge, over every code
    change.

    A carry of 16 codes moves the output by 16 steps, and the load's own pole
    alone leaves 16 steps times its time constant under the ideal step, which
    is no glitch of the DAC. For these carries the ideal step is passed
    through the load's pole (50 ohm and 2 pF), and carry_pvs is the largest
    magnitude of their net areas against it.

    The code step of the differential output is the slope of a straight line
    through the held levels against their codes. Each measured transition must
    move the output by its code change within 0.75 of a step (wider than the
    DNL limit), and every cell the code turns must cross its gate lines
    inside the window, or the record is refused.
    """
    time, values = measure.read_record(folder / "glitch.txt")
    if values.shape[1] != 3 + 2 * CELLS:
        raise ValueError(f"glitch.txt needs the output, the clock, the code and {2 * CELLS} gate lines")
    if np.any(np.diff(time) <= 0):
        raise ValueError("glitch.txt: time is not strictly increasing")
    output, clock, code = values[:, 0], values[:, 1], values[:, 2]
    gates = values[:, 3:3 + CELLS] - values[:, 3 + CELLS:]

    # codes in effect after each falling edge
    edges = [edge for edge in _falling_edges(time, clock, vdd) if edge - GLITCH_AVERAGE >= time[0]]
    if len(edges) < 3:
        raise ValueError("glitch.txt holds fewer than three falling clock edges")
    codes = [_held_code(time, code, edge) for edge in edges]
    if codes[-1] != codes[-2] or _held_code(time, code, time[-1]) != codes[-1]:
        raise ValueError("the record ends before the window of its last code change closes")
    changes = [(edges[k], edges[k + 1], codes[k - 1], codes[k])
               for k in range(1, len(edges) - 1) if codes[k] != codes[k - 1]]

    # code step from the held levels
    held = [(codes[k - 1], _mean_before(time, output, edges[k])) for k in range(1, len(edges))]
    held_codes, held_levels = np.array(held).T
    if np.ptp(held_codes) == 0:
        raise ValueError("the code never changes")
    code_step = -float(np.polyfit(held_codes, held_levels, 1)[0])
    if not code_step > 0:
        raise ValueError("the output does not fall as the code rises")
    lsb = code_step / 2

    areas, carries, peaks, spreads = [], [], [], []
    for edge, end, old, new in changes:
        before_on, after_on = cell_on(old), cell_on(new)
        turning = [k for k in range(CELLS) if before_on[k] != after_on[k]]
        instants = {}
        for k in turning:
            start, final = _mean_before(time, gates[:, k], edge), _mean_before(time, gates[:, k], end)
            if not (start > 0) == before_on[k] or not (final > 0) == after_on[k]:
                raise ValueError(f"code {old} to {new}: cell {k} did not turn")
            instants[k] = measure.crossing(time, gates[:, k], 0.0, "rising" if after_on[k] else "falling", edge)
            if instants[k] >= end:
                raise ValueError(f"code {old} to {new}: cell {k} turned after the window")
        spreads.append(max(instants.values()) - min(instants.values()))

        msbs = [k for k in turning if k < MSB_CELLS]
        if abs(new - old) > MSB_WEIGHT or len(msbs) != 1:
            continue
        name = f"{'up' if new > old else 'down'}{new}"
        before, after = _mean_before(time, output, edge), _mean_before(time, output, end)
        moved = (before - after) / code_step
        if abs(moved - (new - old)) > 0.75:
            raise ValueError(f"{name}: the output moved by {moved:.3g} codes, not {new - old}")

        instant = instants[msbs[0]]
        area = _integral(time, output, edge, end) - before * (instant - edge) - after * (end - instant)
        inside = (time >= edge) & (time <= end)
        ideal = np.where(time[inside] < instant, before, after)
        if abs(new - old) == 1:
            areas.append((name, area))
        else:
            area -= (before - after) * LOAD_TAU * (1 - np.exp(-(end - instant) / LOAD_TAU))
            carries.append((name, area))
        peaks.append(float(np.abs(output[inside] - ideal).max()))
    if not areas or not carries:
        raise ValueError("the record needs a major carry and a carry of 16 codes in which one MSB cell turns")

    worst = measure.largest([area for _, area in areas])
    print(f"glitch_pvs = {abs(worst.value) * 1e12:.6g}")
    for name, area in areas:
        print(f"glitch_{name}_pvs = {area * 1e12:.6g}")
    worst = measure.largest([area for _, area in carries])
    print(f"carry_pvs = {abs(worst.value) * 1e12:.6g}")
    for name, area in carries:
        print(f"carry_{name}_pvs = {area * 1e12:.6g}")
    print(f"glitch_peak_mv = {max(peaks) * 1e3:.6g}")
    print(f"skew_ps = {max(spreads) * 1e12:.6g}")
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
    """Power-up with 100 ns ramps and IREF from a PMOS mirror, code 255 held
    with CLK low. powerup.txt holds the differential current and VDD minus the
    IREF pin, powerup_final.txt both at the operating point.

    powerup_us runs from the start of the ramp to the last exit of the
    full-scale current from 0.5 LSB of its operating-point value, the LSB
    being that value over 255. iref_margin_v is the lowest VDD minus IREF pin
    from 200 ns after the ramp to the end of the record."""
    time, values = measure.read_record(folder / "powerup.txt")
    if values.shape[1] != 2:
        raise ValueError("powerup.txt needs the differential current and the IREF margin")
    point, finals = measure.read_record(folder / "powerup_final.txt")
    if finals.shape != (1, 2):
        raise ValueError("powerup_final.txt needs one operating point with both figures")
    # ngspice writes its first point a hundredth of a step after 0, early in the ramp
    if time[0] > 10e-9 or time[-1] < POWERUP_END * (1 - 1e-9):
        raise ValueError(f"powerup.txt runs from {time[0]:g} to {time[-1]:g} s, not 0 to {POWERUP_END:g} s")

    current, margin = values[:, 0], values[:, 1]
    final = finals[0, 0]
    ideal = (32 if high_range else 8) * POWERUP_IREF * 255 / 256
    if not 0.75 * ideal < final < 1.25 * ideal:
        raise ValueError(f"final current {final:g} A is not the full scale of the range, {ideal:g} A")
    lsb = final / 255
    settle = measure.settling_time(time, current, time[0], final, 0.5 * lsb, 0.5e-6) + time[0]
    window = _window(time, margin, POWERUP_MARGIN_START, time[-1])
    print(f"powerup_us = {settle * 1e6:.6g}")
    print(f"powerup_end_lsb = {(current[-1] - final) / lsb:.6g}")
    print(f"iref_margin_v = {float(np.min(window)):.6g}")
    print(f"iref_final_margin_v = {finals[0, 1]:.6g}")


def _high_range():
    if "SIGNOFF_HIGH_RANGE" not in os.environ:
        raise ValueError("SIGNOFF_HIGH_RANGE is not set")
    return float(os.environ["SIGNOFF_HIGH_RANGE"]) > 0.5


def dac(folder, high_range):
    """Whole-circuit figures of the coherent sine that follows the lead-in.

    The static figures take each code just before the falling edge that ends
    its period; the sine's single samples at codes 255 and 0 are the full
    scale. The dynamic spur takes each code's average over its whole period,
    from the falling edge that moves the switches to the next."""
    codes = np.array(stimulus.dac_codes())
    time, values = measure.read_record(folder / "dac.txt")
    if values.shape[1] != 2:
        raise ValueError("dac.txt needs IOUTP and IOUTN")
    instants = np.array([stimulus.sample_ns(index) for index in range(codes.size)]) * 1e-9
    if instants[-1] > time[-1]:
        raise ValueError(f"dac.txt ends at {time[-1]:g} s, before the last sample at {instants[-1]:g} s")
    if np.any(np.diff(time) <= 0):
        raise ValueError("dac.txt: time is not strictly increasing")
    positive, negative = (np.interp(instants, time, values[:, k]) for k in range(2))

    # the record is the sine after its lead-in
    record = slice(stimulus.LEAD_IN, codes.size)
    sine, positive, negative = codes[record], positive[record], negative[record]
    full, zero = (np.flatnonzero(sine == code) for code in (255, 0))
    if full.size != 1 or zero.size != 1:
        raise ValueError("the sine must hold exactly one sample at code 255 and one at code 0")

    lsb = 62.5e-6 / (8 if high_range else 32)
    total = positive[full[0]] + negative[full[0]]
    print(f"fullscale_error_pct = {abs(total - 255 * lsb) / (255 * lsb) * 100:.6g}")
    for index, sign in ((full[0], 1), (zero[0], -1)):
        difference = positive[index] - negative[index]
        print(f"diff_fullscale_error_pct = {abs(difference - sign * 255 * lsb) / (255 * lsb) * 100:.6g}")
    _, worst = measure.endpoint_error(positive - negative, sine)
    print(f"error_lsb = {abs(worst.value):.6g}")
    print(f"error_code = {int(sine[worst.index])}")

    start = stimulus.period_ns(stimulus.LEAD_IN) * 1e-9
    averages = measure.period_averages(time, values[:, 0] - values[:, 1], start, stimulus.PERIOD_NS * 1e-9, sine.size)
    spur = measure.dynamic_spur(averages, sine, codes[stimulus.LEAD_IN - 1])
    print(f"dynamic_spur_dbc = {spur.spur_dbc:.6g}")
    print(f"dynamic_spur_bin = {spur.spur_bin}")
    print(f"dynamic_delay_share = {spur.delay_share:.6g}")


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
