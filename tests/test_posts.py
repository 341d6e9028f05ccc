import math

import numpy as np
import pytest

from huesteer import posts, stimulus

LSB = 62.5e-6 / 8
VDD = 1.2
WEIGHTS = [16] * 15 + [4] * 3 + [2, 1]


def write(path, time, columns):
    with open(path, "w") as stream:
        for k, instant in enumerate(time):
            stream.write(" ".join(f"{instant:.12e} {column[k]:.12e}" for column in columns) + "\n")


def printed(capsys):
    """Every "name = value" line printed so far, the values of a name in order."""
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    return figures


def linearity_records(folder, currents):
    """Sweeps with every cell on IOUTP (code 255) and on IOUTN (code 0), the
    cell currents independent of the output voltage and the off switches dark."""
    shift = np.arange(-0.12, 0.1201, 0.02)
    load = VDD + shift
    total = sum(currents)
    for code in (255, 0):
        on_positive = code == 255
        outp = load - 50 * total if on_positive else load
        outn = load if on_positive else load - 50 * total
        columns = [outp, outn]
        for current in currents:
            on = np.full(shift.size, current)
            off = np.zeros(shift.size)
            columns += [on, off] if on_positive else [off, on]
        write(folder / f"linearity_{code}.txt", shift, columns)


def test_cell_states_follow_the_segmentation():
    assert posts.cell_on(0) == [False] * 20
    assert posts.cell_on(255) == [True] * 20
    # 181 = 1011 01 01: eleven msb cells, one isb cell, 2 lsb off, 1 lsb on
    assert posts.cell_on(181) == [True] * 11 + [False] * 4 + [True, False, False] + [False, True]
    assert all(sum(w for w, on in zip(WEIGHTS, posts.cell_on(code)) if on) == code for code in range(256))


def test_transfer_of_an_ideal_array_is_the_code(tmp_path):
    linearity_records(tmp_path, [w * LSB for w in WEIGHTS])
    difference = posts.transfer(tmp_path, VDD)
    assert difference == pytest.approx((2 * np.arange(256) - 255) * LSB, rel=0, abs=1e-12)


def test_one_heavy_msb_source_bows_the_transfer(tmp_path, capsys):
    # msb1 is 1% heavy (delta = 0.16 LSB of a 255 LSB total), so
    # INL(k) = 255 S(k) / (255 + delta) - k with S(k) = k + delta for k >= 16,
    # so the worst INL is +239 delta / (255 + delta) = 0.14987 at code 16, and
    # the step into code 16 is 1.16 * 255 / 255.16 - 1 = 0.15927 LSB too large
    weights = list(WEIGHTS)
    weights[0] = 16.16
    linearity_records(tmp_path, [w * LSB for w in weights])
    posts.linearity(tmp_path, VDD)
    figures = printed(capsys)
    assert figures["inl_lsb"] == [pytest.approx(0.14987, abs=2e-5)]
    assert figures["inl_code"] == [16]
    assert figures["dnl_lsb"] == [pytest.approx(0.15927, abs=2e-5)]
    assert figures["dnl_code"] == [16]


def test_transfer_refuses_a_record_without_every_switch(tmp_path):
    linearity_records(tmp_path, [w * LSB for w in WEIGHTS])
    lines = (tmp_path / "linearity_0.txt").read_text().splitlines()
    (tmp_path / "linearity_0.txt").write_text("\n".join(" ".join(line.split()[:-2]) for line in lines) + "\n")
    with pytest.raises(ValueError, match="40 switch currents"):
        posts.transfer(tmp_path, VDD)


def test_transfer_needs_both_sweeps(tmp_path):
    linearity_records(tmp_path, [w * LSB for w in WEIGHTS])
    (tmp_path / "linearity_255.txt").unlink()
    with pytest.raises(OSError):
        posts.transfer(tmp_path, VDD)


# settling deck's changes, in periods from the step up: full-scale up and down,
# msb1 on and off, then four toggling periods
CHANGE_PERIODS = [0, 3, 4, 5, 6, 7, 8, 9]
CHANGE_CODES = [255, 0, 16, 0, 255, 0, 255, 0]
# differential output per code, falling as the code rises as in the deck
GAIN = -0.78e-3
OFF_IDLE = 0.95


def triangle(time, centre, half):
    return np.clip(1 - np.abs(time - centre) / half, 0, None)


def settling_record(folder, tau=100e-12, delays=(300e-12, 300e-12), msb_delays=(300e-12, 300e-12), dip=0.02,
                    kick=0.0, rise=0.0, overshoots=(0.0, 0.0), offs=(0.0, 0.0), toggled=0.0, first=2,
                    codes=CHANGE_CODES):
    """Clock falling at 2.5 ns in every 5 ns period and the deck's code
    changes from the falling edge of period first on, each launched 2 ns
    ahead. The output follows every change after its delay with the time
    constant tau, a full-scale step first moving the wrong way by kick of the
    step and later beyond its final value by its overshoot. One common node
    dips at each full-scale edge and then rises by rise. The off level leaves
    its idle value by offs after the full-scale edges, by 50 mV after msb1's
    edges, by 10 mV for the first two toggling periods and by toggled after
    them, with a ripple of no mean in every toggling period."""
    edges = [(first + period) * 5e-9 + 2.5e-9 for period in CHANGE_PERIODS]
    time = np.arange(0, edges[-1] + 5.2e-9, 5e-12)
    clock = VDD * np.clip((2.5e-9 - np.mod(time, 5e-9)) / 40e-12 + 0.5, 0, 1)
    code = np.zeros_like(time)
    output = np.zeros_like(time)
    common = np.full_like(time, 0.6)
    off = np.full_like(time, OFF_IDLE)
    old = 0
    for index, (edge, new) in enumerate(zip(edges, codes)):
        code[time >= edge - 2e-9] = new
        step = (new - old) * GAIN
        delay = delays[index] if index < 2 else msb_delays[index - 2] if index < 4 else delays[index % 2]
        after = time >= edge + delay
        output[after] += step * (1 - np.exp(-(time[after] - edge - delay) / tau))
        if index < 2:
            output -= kick * step * triangle(time, edge + 150e-12, 100e-12)
            output += overshoots[index] * step * triangle(time, edge + 2e-9, 100e-12)
            window = (time >= edge) & (time < edge + 1e-9)
            common[window] -= dip * np.sin(np.pi * (time[window] - edge) / 1e-9)
            common += rise * triangle(time, edge + 1.5e-9, 0.2e-9)
            off += offs[index] * triangle(time, edge + 0.5e-9, 0.3e-9)
        elif index < 4:
            off += 0.05 * triangle(time, edge + 0.5e-9, 0.3e-9)
        else:
            inside = (time >= edge) & (time < edge + 5e-9)
            level = 0.01 if index < 6 else toggled
            off[inside] += level + 0.003 * np.sin(2 * np.pi * (time[inside] - edge) / 5e-9)
        old = new
    commons = [common] + [np.full_like(time, 0.7)] * (posts.CELLS - 1)
    write(folder / "settling.txt", time, [output, clock, code, off] + commons)


def test_settling_from_the_falling_edge_and_the_common_node_dip(tmp_path, capsys):
    settling_record(tmp_path)
    posts.settling(tmp_path, VDD)
    figures = printed(capsys)
    # 0.5 LSB band on a 255 LSB step: delay + tau ln(510)
    expected = (300e-12 + 100e-12 * math.log(510)) * 1e9
    assert figures["settle_ns"] == pytest.approx([expected, expected], abs=0.01)
    assert figures["cm_dip_mv"] == [pytest.approx(20.0, abs=0.1)]
    assert figures["cm_lowest_v"] == [pytest.approx(0.58, abs=1e-4)]
    assert figures["cm_rise_mv"] == [pytest.approx(0.0, abs=1e-6)]
    assert figures["feedthrough_pct"] == [pytest.approx(0.0, abs=1e-6)]
    assert figures["overshoot_pct"] == [pytest.approx(0.0, abs=1e-6)]
    assert figures["lsb_mv"] == [pytest.approx(0.78, rel=1e-6)]
    # a delayed single pole leaves the area of an ideal step delay + tau late
    assert figures["delay_fullscale_ns"] == [pytest.approx(0.4, abs=1e-3)]
    assert figures["delay_msb_ns"] == [pytest.approx(0.4, abs=1e-3)]
    assert figures["off_idle_v"] == [pytest.approx(OFF_IDLE, abs=1e-9)]
    assert figures["off_level_mv"] == [pytest.approx(0.0, abs=1e-6)]
    assert figures["off_shift_mv"] == [pytest.approx(0.0, abs=0.01)]


def test_settling_reads_the_wrong_way_peak_and_the_common_node_rise(tmp_path, capsys):
    settling_record(tmp_path, kick=0.3, rise=0.05)
    posts.settling(tmp_path, VDD)
    figures = printed(capsys)
    assert figures["feedthrough_pct"] == [pytest.approx(30.0, abs=0.01)]
    assert figures["cm_rise_mv"] == [pytest.approx(50.0, abs=0.01)]
    assert figures["cm_dip_mv"] == [pytest.approx(20.0, abs=0.1)]
    # the wrong-way triangle, 0.3 of the step over 100 ps, is late by 30 ps
    assert figures["delay_fullscale_ns"] == [pytest.approx(0.43, abs=1e-3)]
    assert figures["overshoot_pct"] == [pytest.approx(0.0, abs=1e-6)]


@pytest.mark.parametrize("overshoots", [(0.03, 0.07), (0.07, 0.03)])
def test_settling_overshoot_is_the_larger_of_both_steps(tmp_path, capsys, overshoots):
    settling_record(tmp_path, overshoots=overshoots)
    posts.settling(tmp_path, VDD)
    figures = printed(capsys)
    assert figures["overshoot_pct"] == [pytest.approx(7.0, abs=0.01)]
    assert figures["overshoot_up_pct"] == [pytest.approx(overshoots[0] * 100, abs=0.01)]
    assert figures["overshoot_down_pct"] == [pytest.approx(overshoots[1] * 100, abs=0.01)]
    assert figures["feedthrough_pct"] == [pytest.approx(0.0, abs=1e-6)]
    # area beyond the final value makes the step look early
    assert figures["delay_fullscale_up_ns"] == [pytest.approx(0.4 - overshoots[0] * 0.1, abs=1e-3)]


@pytest.mark.parametrize("delays, msb_delays", [((300e-12, 500e-12), (200e-12, 600e-12)),
                                                ((500e-12, 300e-12), (600e-12, 200e-12))])
def test_settling_delays_of_both_steps(tmp_path, capsys, delays, msb_delays):
    settling_record(tmp_path, delays=delays, msb_delays=msb_delays)
    posts.settling(tmp_path, VDD)
    figures = printed(capsys)
    assert figures["delay_fullscale_ns"] == [pytest.approx(0.6, abs=1e-3)]
    assert figures["delay_fullscale_up_ns"] == [pytest.approx(delays[0] * 1e9 + 0.1, abs=1e-3)]
    assert figures["delay_fullscale_down_ns"] == [pytest.approx(delays[1] * 1e9 + 0.1, abs=1e-3)]
    assert figures["delay_msb_ns"] == [pytest.approx(0.7, abs=1e-3)]
    assert figures["delay_msb_up_ns"] == [pytest.approx(msb_delays[0] * 1e9 + 0.1, abs=1e-3)]
    assert figures["delay_msb_down_ns"] == [pytest.approx(msb_delays[1] * 1e9 + 0.1, abs=1e-3)]
    settles = [(delay + 100e-12 * math.log(510)) * 1e9 for delay in delays]
    assert figures["settle_up_ns"] == [pytest.approx(settles[0], abs=0.01)]
    assert figures["settle_down_ns"] == [pytest.approx(settles[1], abs=0.01)]


@pytest.mark.parametrize("offs, toggled", [((-0.012, 0.007), 0.004), ((0.007, -0.012), -0.004)])
def test_settling_off_level_in_the_steps_and_under_toggling(tmp_path, capsys, offs, toggled):
    settling_record(tmp_path, offs=offs, toggled=toggled)
    posts.settling(tmp_path, VDD)
    figures = printed(capsys)
    # msb1's larger excursion lies outside the full-scale windows, and the
    # first toggling periods are left out of the shift
    assert figures["off_level_mv"] == [pytest.approx(12.0, abs=1e-3)]
    assert figures["off_shift_mv"] == [pytest.approx(toggled * 1e3, abs=0.01)]
    assert figures["off_idle_v"] == [pytest.approx(OFF_IDLE, abs=1e-9)]


def test_settling_finds_its_steps_in_the_record(tmp_path, capsys):
    # the same changes one period later
    settling_record(tmp_path, kick=0.1, first=3)
    posts.settling(tmp_path, VDD)
    figures = printed(capsys)
    assert figures["edge_up_ns"] == [pytest.approx(17.5, abs=5e-3)]
    assert figures["edge_down_ns"] == [pytest.approx(32.5, abs=5e-3)]
    expected = (300e-12 + 100e-12 * math.log(510)) * 1e9
    assert figures["settle_ns"] == pytest.approx([expected, expected], abs=0.01)
    assert figures["feedthrough_pct"] == [pytest.approx(10.0, abs=0.01)]
    assert figures["delay_msb_ns"] == [pytest.approx(0.4, abs=1e-3)]


def test_settling_that_never_ends_fails(tmp_path):
    settling_record(tmp_path, tau=5e-9)
    with pytest.raises(ValueError):
        posts.settling(tmp_path, VDD)


def test_settling_without_a_step_back_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    settling_record(tmp_path, codes=[255, 255, 16, 0, 255, 0, 255, 0])
    with pytest.raises(ValueError, match="steps through the codes"):
        posts.settling(tmp_path, VDD)
    assert posts.main(["settling", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_settling_refuses_an_msb_step_of_another_weight(tmp_path):
    settling_record(tmp_path, codes=[255, 0, 16, 0, 255, 0, 255, 0])
    text = (tmp_path / "settling.txt").read_text()
    settling_record(tmp_path, codes=[255, 0, 4, 0, 255, 0, 255, 0])
    # the code column claims msb1 while the output moved by 4 codes
    lines = [line.split() for line in (tmp_path / "settling.txt").read_text().splitlines()]
    claimed = [line.split() for line in text.splitlines()]
    for line, right in zip(lines, claimed):
        line[5] = right[5]
    (tmp_path / "settling.txt").write_text("\n".join(" ".join(line) for line in lines) + "\n")
    with pytest.raises(ValueError, match="moved by 4 codes"):
        posts.settling(tmp_path, VDD)


def test_settling_without_the_off_level_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    settling_record(tmp_path)
    lines = [line.split() for line in (tmp_path / "settling.txt").read_text().splitlines()]
    (tmp_path / "settling.txt").write_text("\n".join(" ".join(line[:6] + line[8:]) for line in lines) + "\n")
    with pytest.raises(ValueError, match="the off level"):
        posts.settling(tmp_path, VDD)
    assert posts.main(["settling", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_settling_record_cut_in_the_toggling_fails(tmp_path):
    settling_record(tmp_path)
    lines = (tmp_path / "settling.txt").read_text().splitlines()
    (tmp_path / "settling.txt").write_text("\n".join(lines[:-300]) + "\n")
    with pytest.raises(ValueError, match="before the last toggling period"):
        posts.settling(tmp_path, VDD)


def dac_record(folder, gain_positive=1.0, offset_lsb=0.0, third_dbc=None):
    # each code ramps in from 0.3 to 0.4 ns after the falling edge that starts its period
    # on a grid of whole tenths of a nanosecond, so that every step is the same ramp
    codes = stimulus.dac_codes()
    points = np.arange(round(stimulus.sample_ns(len(codes) - 1) * 10) + 10)
    time = points * 0.1e-9
    positive = np.zeros_like(time)
    negative = np.zeros_like(time)
    for index, code in enumerate(codes):
        level = float(code)
        if third_dbc is not None:
            phase = 2 * np.pi * stimulus.SINE_CYCLES * (index - stimulus.LEAD_IN) / stimulus.SINE_SAMPLES
            level += 127.5 * 10 ** (third_dbc / 20) * math.cos(3 * phase)
        inside = points >= round((stimulus.sample_ns(index) - 4.5) * 10)
        positive[inside] = gain_positive * level * LSB
        negative[inside] = (255 - level + offset_lsb) * LSB
    write(folder / "dac.txt", time, [positive, negative])


def test_dac_figures_of_an_ideal_circuit(tmp_path, capsys):
    dac_record(tmp_path)
    posts.dac(tmp_path, True)
    figures = printed(capsys)
    assert figures["fullscale_error_pct"] == [pytest.approx(0.0, abs=1e-6)]
    assert figures["diff_fullscale_error_pct"] == [pytest.approx(0.0, abs=1e-6)] * 2
    assert figures["error_lsb"] == [pytest.approx(0.0, abs=1e-6)]
    # a pure delay is no spur
    assert figures["dynamic_spur_dbc"][0] < -100
    assert figures["dynamic_delay_share"] == [pytest.approx(0.07, abs=1e-3)]


def test_dac_sees_a_gain_error_on_one_output(tmp_path, capsys):
    # IOUTP 4% low: at code 255 everything flows on IOUTP, so the sum and the
    # difference are both 4% low; at code 0 nothing flows there and the
    # difference is exact
    dac_record(tmp_path, gain_positive=0.96)
    posts.dac(tmp_path, True)
    figures = printed(capsys)
    assert figures["fullscale_error_pct"] == [pytest.approx(4.0, abs=1e-4)]
    assert figures["diff_fullscale_error_pct"] == [pytest.approx(4.0, abs=1e-4), pytest.approx(0.0, abs=1e-4)]


def test_dac_reads_a_third_harmonic_of_the_period_averages(tmp_path, capsys):
    # The ramp 0.3 to 0.4 ns into each period leaves 0.07 of every level in
    # the next period's average, which shapes the harmonic and the tone alike.
    dac_record(tmp_path, third_dbc=-62.0)
    posts.dac(tmp_path, False)
    figures = printed(capsys)

    def shaping(bin_):
        return abs(0.93 + 0.07 * np.exp(-2j * np.pi * bin_ / stimulus.SINE_SAMPLES))
    expected = -62.0 + 20 * math.log10(shaping(21) / shaping(7))
    assert figures["dynamic_spur_dbc"] == [pytest.approx(expected, abs=0.1)]
    assert figures["dynamic_spur_bin"] == [21]


def test_dac_record_cut_short_fails(tmp_path):
    dac_record(tmp_path)
    lines = (tmp_path / "dac.txt").read_text().splitlines()
    (tmp_path / "dac.txt").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(ValueError, match="before the last sample"):
        posts.dac(tmp_path, True)


def test_dac_without_a_whole_record_fails(tmp_path):
    with pytest.raises(OSError):
        posts.dac(tmp_path, True)
    dac_record(tmp_path)
    lines = (tmp_path / "dac.txt").read_text().splitlines()
    lines[700] = lines[700].replace("e", "x", 1)
    (tmp_path / "dac.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="not numeric"):
        posts.dac(tmp_path, True)


@pytest.mark.parametrize("reference, cell_ua", [(62.5e-6 / 8, 7.8125), (62.5e-6 / 32, 1.953125)])
def test_linearity_prints_the_cell_and_the_differential_lsb(tmp_path, capsys, reference, cell_ua):
    linearity_records(tmp_path, [w * reference for w in WEIGHTS])
    posts.linearity(tmp_path, VDD)
    figures = printed(capsys)
    assert figures["lsb_ua"] == [pytest.approx(cell_ua, rel=1e-5)]
    assert figures["diff_lsb_ua"] == [pytest.approx(2 * cell_ua, rel=1e-5)]


def spectra(folder, mid, full, points=20):
    """Power-law densities in A/rtHz from 1 kHz to 100 MHz, as .noise writes them,
    each given as (pA/rtHz at 100 kHz, slope)."""
    frequency = 10 ** np.linspace(3, 8, 5 * points + 1)
    for name, (level, slope) in (("noise.txt", mid), ("noise255.txt", full)):
        write(folder / name, frequency, [level * 1e-12 * (frequency / 1e5) ** slope])


def test_noise_at_both_codes_and_three_frequencies(tmp_path, capsys):
    # a power law is a straight line on log scales, so the densities between the
    # points (7 a decade) are exact: 20 f^-0.25 and 200 f^-0.5 from 100 kHz
    spectra(tmp_path, (20.0, -0.25), (200.0, -0.5), points=7)
    posts.noise(tmp_path)
    figures = printed(capsys)
    expected = {
        "noise_100k_pa": 20.0, "noise_1meg_pa": 20.0 * 10 ** -0.25, "noise_10meg_pa": 20.0 * 10 ** -0.5,
        "noise255_100k_pa": 200.0, "noise255_1meg_pa": 200.0 * 10 ** -0.5, "noise255_10meg_pa": 20.0,
    }
    assert set(figures) == set(expected)
    for name, value in expected.items():
        assert figures[name] == [pytest.approx(value, rel=1e-5)], name


def test_noise_records_are_not_swapped(tmp_path, capsys):
    spectra(tmp_path, (200.0, -0.5), (20.0, -0.25))
    posts.noise(tmp_path)
    figures = printed(capsys)
    assert figures["noise_100k_pa"] == [pytest.approx(200.0, rel=1e-5)]
    assert figures["noise255_10meg_pa"] == [pytest.approx(20.0 * 10 ** -0.5, rel=1e-5)]


@pytest.mark.parametrize("damage", ["missing", "short", "negative", "garbled"])
def test_noise_without_a_full_scale_spectrum_fails(tmp_path, capsys, damage):
    spectra(tmp_path, (20.0, -0.25), (200.0, -0.5))
    path = tmp_path / "noise255.txt"
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "short":
        # ends at 1 MHz, before the 10 MHz point
        path.write_text("\n".join(lines[:61]) + "\n")
    elif damage == "negative":
        frequency, density = lines[40].split()
        lines[40] = f"{frequency} -{density}"
        path.write_text("\n".join(lines) + "\n")
    else:
        lines[40] = lines[40].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    assert posts.main(["noise", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


HIGH = 255 * 62.5e-6 / 8
LOW = 255 * 62.5e-6 / 32


def recovery_record(folder, windows, finals=(HIGH, LOW), end=100e-6):
    """Full-scale current from 0 at power-up to HIGH, then to LOW at 50 us, on
    50 ns steps. Each window's shape is a list of (amplitude in A, time
    constant) terms that decay towards its final value."""
    time = np.round(np.arange(round(end / 50e-9) + 1) * 50e-9, 15)
    # ngspice writes its first point one small step after 0
    time[0] = 0.5e-9
    current = np.zeros_like(time)
    for (edge, target), terms in zip(((0.0, HIGH), (posts.RANGE_CHANGE, LOW)), windows):
        after = time > edge if edge else time >= edge
        current[after] = target + sum(amplitude * np.exp(-(time[after] - edge) / tau) for amplitude, tau in terms)
    write(folder / "recovery.txt", time, [current])
    write(folder / "recovery_final.txt", [0, 1], [list(finals)])


def clean(start, target, tau=2.2e-6):
    return [(start - target, tau)]


def test_recovery_of_a_clean_pole(tmp_path, capsys):
    # 0.5 LSB of a 255 LSB step after tau ln(510), and of a 765 LSB step
    # (high to low range) after tau ln(1530)
    recovery_record(tmp_path, [clean(0.0, HIGH), clean(HIGH, LOW)])
    posts.recovery(tmp_path)
    figures = printed(capsys)
    assert figures["recovery_power_up_us"] == [pytest.approx(2.2 * math.log(510), abs=0.01)]
    assert figures["recovery_range_change_us"] == [pytest.approx(2.2 * math.log(1530), abs=0.01)]
    assert figures["recovery_us"] == [pytest.approx(13.72, abs=0.01), pytest.approx(16.13, abs=0.01)]
    assert max(figures["recovery_us"]) < 20
    assert figures["recovery_power_up_end_lsb"] == [pytest.approx(0.0, abs=1e-4)]


@pytest.mark.parametrize("slow, sign", [(0, 1), (1, 1), (0, -1), (1, -1)])
def test_recovery_of_a_slow_tail(tmp_path, capsys, slow, sign):
    # a 4 LSB tail with a 20 us time constant under a 0.5 us pole is within
    # 0.5 LSB after 20 us ln 8 = 41.6 us, and still 4 exp(-2.5) = 0.33 LSB out
    # when its 50 us window ends
    windows = [clean(0.0, HIGH, 0.5e-6), clean(HIGH, LOW, 0.5e-6)]
    lsb = (HIGH, LOW)[slow] / 255
    windows[slow] = windows[slow] + [(sign * 4 * lsb, 20e-6)]
    recovery_record(tmp_path, windows)
    posts.recovery(tmp_path)
    figures = printed(capsys)
    name = ("recovery_power_up", "recovery_range_change")[slow]
    other = ("recovery_power_up", "recovery_range_change")[1 - slow]
    assert figures[f"{name}_us"] == [pytest.approx(20 * math.log(8), abs=0.01)]
    assert figures[f"{other}_us"][0] < 4
    assert max(figures["recovery_us"]) > 20
    assert figures[f"{name}_end_lsb"] == [pytest.approx(sign * 4 * math.exp(-2.5), abs=1e-3)]


@pytest.mark.parametrize("damage, error", [
    ("swapped finals", ValueError),
    ("one final", ValueError),
    ("no finals", OSError),
    ("short record", ValueError),
    ("late start", ValueError),
    ("garbled record", ValueError),
])
def test_recovery_without_its_inputs_fails(tmp_path, capsys, damage, error):
    recovery_record(tmp_path, [clean(0.0, HIGH), clean(HIGH, LOW)])
    if damage == "swapped finals":
        recovery_record(tmp_path, [clean(0.0, HIGH), clean(HIGH, LOW)], finals=(LOW, HIGH))
    elif damage == "one final":
        write(tmp_path / "recovery_final.txt", [0], [[HIGH]])
    elif damage == "no finals":
        (tmp_path / "recovery_final.txt").unlink()
    elif damage == "short record":
        # a 60 us record ends inside the band, but short of its second window
        recovery_record(tmp_path, [clean(0.0, HIGH), clean(HIGH, LOW)], end=60e-6)
    elif damage == "late start":
        lines = (tmp_path / "recovery.txt").read_text().splitlines()
        (tmp_path / "recovery.txt").write_text("\n".join(lines[20:]) + "\n")
    else:
        lines = (tmp_path / "recovery.txt").read_text().splitlines()
        lines[1500] = lines[1500].split()[0]
        (tmp_path / "recovery.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(error):
        posts.recovery(tmp_path)
    assert posts.main(["recovery", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


GLITCH_LSB = 50 * LSB
GLITCH_CODES = (127, 128, 127, 63, 64, 63, 0, 16, 32)
GLITCH_NAMES = ("up128", "down127", "up64", "down63", "up16", "up32")


def glitch_record(folder, areas=None, delay=0.3e-9, tau=0.0, end=47.6e-9, moved=None, late=None, lead=0):
    """Clock as in the deck, falling from 2.5 to 2.55 ns in every period, and
    the code vector changing 2 ns ahead of the edge that takes it over. The
    codes start after lead periods of code 127. Each code change takes effect
    delay after the falling edge's midpoint as a 20 ps ramp of the output and
    of every turning cell's gate lines, centred on that instant, or through a
    pole tau when given. late delays one cell's gate lines (cell, seconds). A
    triangle of the given area (pV s), 0.4 ns wide, follows each measured
    transition's ramp by 0.1 ns."""
    areas = areas or {}
    codes = (127,) * lead + GLITCH_CODES
    time = np.arange(0, end + lead * 5e-9, 2e-12)
    phase = np.mod(time, 5e-9)
    clock = VDD * np.interp(phase, [0, 50e-12, 2.5e-9, 2.55e-9, 5e-9], [0, 1, 1, 0, 0])
    code = np.full_like(time, float(codes[0]))
    output = np.full_like(time, GLITCH_LSB * (255 - 2 * codes[0]))
    gates = np.array([np.full_like(time, VDD if on else -VDD) for on in posts.cell_on(codes[0])])

    edges = {}
    for index in range(1, len(codes)):
        edge = 2.5e-9 + 5e-9 * index
        new, old = codes[index], codes[index - 1]
        if moved is not None and (old, new) == (63, 64):
            new = 63 + moved
        if new == old:
            continue
        code += (new - old) * (time >= edge - 2e-9)
        instant = edge + 0.025e-9 + delay
        ramp = np.clip((time - instant + 10e-12) / 20e-12, 0, 1)
        if tau:
            ramp = np.where(time >= instant, 1 - np.exp(-(time - instant) / tau), 0)
        output -= 2 * GLITCH_LSB * (new - old) * ramp
        for cell, (was, now) in enumerate(zip(posts.cell_on(old), posts.cell_on(new))):
            shift = late[1] if late and late[0] == cell else 0.0
            gates[cell] += 2 * VDD * (int(now) - int(was)) * np.clip((time - instant - shift + 10e-12) / 20e-12, 0, 1)
        edges[f"{'up' if new > old else 'down'}{new}"] = edge + 0.025e-9

    for name, area in areas.items():
        apex = edges[name] + delay + 0.3e-9
        height = 2 * area * 1e-12 / 0.4e-9
        output += height * np.clip(1 - np.abs(time - apex) / 0.2e-9, 0, None)
    # gate lines swing between 0 and VDD, gp rising as its cell turns on
    write(folder / "glitch.txt", time, [output, clock, code] + list((VDD + gates) / 2) + list((VDD - gates) / 2))


# a carry of 16 codes is judged against the ideal step through the load's pole,
# so a bare 20 ps ramp of such a step reads the pole's area with its sign turned
MAJOR_NAMES = GLITCH_NAMES[:4]
CARRY_NAMES = GLITCH_NAMES[4:]
LOAD_LAG = 2 * GLITCH_LSB * posts.LOAD_TAU * 1e12


def test_glitch_of_a_clean_step_is_zero(tmp_path, capsys):
    glitch_record(tmp_path)
    posts.glitch(tmp_path, VDD)
    figures = printed(capsys)
    for name in ("glitch_pvs",) + tuple(f"glitch_{name}_pvs" for name in MAJOR_NAMES):
        assert figures[name] == [pytest.approx(0.0, abs=1e-4)], name
    for name in CARRY_NAMES:
        assert figures[f"carry_{name}_pvs"] == [pytest.approx(-16 * LOAD_LAG, rel=1e-3)], name
    assert figures["carry_pvs"] == [pytest.approx(16 * LOAD_LAG, rel=1e-3)]
    # the 20 ps ramp of a 16-code step is 8 code steps off the ideal step at its ends
    assert figures["glitch_peak_mv"] == [pytest.approx(16 * GLITCH_LSB * 1e3, rel=0.1)]
    assert figures["skew_ps"] == [pytest.approx(0.0, abs=0.01)]
    assert figures["lsb_mv"] == [pytest.approx(GLITCH_LSB * 1e3, rel=1e-6)]
    assert figures["diff_lsb_mv"] == [pytest.approx(2 * GLITCH_LSB * 1e3, rel=1e-6)]


@pytest.mark.parametrize("areas, worst", [
    ({"up128": 0.3, "down127": -0.9, "up64": 0.2, "down63": 0.1}, 0.9),
    ({"up128": 0.1, "down127": 0.2, "up64": -0.3, "down63": 0.6, "up16": 0.5}, 0.6),
    ({"up128": -0.8, "down127": 0.4, "up64": 0.5, "down63": -0.45, "up32": -0.95}, 0.8),
])
def test_glitch_areas_keep_their_sign_and_the_worst_is_picked(tmp_path, capsys, areas, worst):
    glitch_record(tmp_path, areas)
    posts.glitch(tmp_path, VDD)
    figures = printed(capsys)
    assert figures["glitch_pvs"] == [pytest.approx(worst, abs=1e-3)]
    for name in MAJOR_NAMES:
        assert figures[f"glitch_{name}_pvs"] == [pytest.approx(areas.get(name, 0.0), abs=1e-3)], name
    carries = [areas.get(name, 0.0) - 16 * LOAD_LAG for name in CARRY_NAMES]
    for name, area in zip(CARRY_NAMES, carries):
        assert figures[f"carry_{name}_pvs"] == [pytest.approx(area, abs=1e-3)], name
    assert figures["carry_pvs"] == [pytest.approx(max(abs(area) for area in carries), abs=1e-3)]


def test_glitch_of_the_load_pole(tmp_path, capsys):
    # the output trails the ideal step by tau, so each major carry reads
    # (v0 - v1) tau, positive going up in code because v(outp) - v(outn)
    # falls, and a 16-code carry through the load's own pole reads nothing
    glitch_record(tmp_path, tau=posts.LOAD_TAU)
    posts.glitch(tmp_path, VDD)
    figures = printed(capsys)
    for name, codes in (("up128", 1), ("down127", -1), ("up64", 1), ("down63", -1)):
        assert figures[f"glitch_{name}_pvs"] == [pytest.approx(codes * LOAD_LAG, rel=0.01)], name
    assert figures["glitch_pvs"] == [pytest.approx(LOAD_LAG, rel=0.01)]
    for name in CARRY_NAMES:
        assert figures[f"carry_{name}_pvs"] == [pytest.approx(0.0, abs=0.01 * LOAD_LAG)], name


def test_glitch_skew_of_a_late_cell(tmp_path, capsys):
    # msb8 (cell 7) 30 ps behind the cells that turn off at 127 to 128
    glitch_record(tmp_path, late=(7, 30e-12))
    posts.glitch(tmp_path, VDD)
    figures = printed(capsys)
    assert figures["skew_ps"] == [pytest.approx(30.0, abs=0.5)]


def test_glitch_reads_its_codes_and_edges_from_the_record(tmp_path, capsys):
    # the same codes two periods later land in the same windows
    glitch_record(tmp_path, {"up128": 0.3, "up16": -0.4}, lead=2)
    posts.glitch(tmp_path, VDD)
    figures = printed(capsys)
    assert figures["glitch_up128_pvs"] == [pytest.approx(0.3, abs=1e-3)]
    assert figures["carry_up16_pvs"] == [pytest.approx(-0.4 - 16 * LOAD_LAG, abs=1e-3)]
    assert figures["glitch_pvs"] == [pytest.approx(0.3, abs=1e-3)]


@pytest.mark.parametrize("damage", ["missing", "short", "garbled", "column", "swapped", "stuck", "double", "code"])
def test_glitch_without_a_whole_record_fails(tmp_path, capsys, monkeypatch, damage):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    glitch_record(tmp_path, {"up128": 0.3})
    path = tmp_path / "glitch.txt"
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "short":
        # ends before the falling edge that closes the last window
        glitch_record(tmp_path, end=46e-9)
    elif damage == "garbled":
        lines[20000] = lines[20000].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    elif damage == "column":
        path.write_text("\n".join(" ".join(line.split()[:-2]) for line in lines) + "\n")
    elif damage == "swapped":
        # msb4's gate lines where msb8's belong, so the 127 to 128 switch never turns
        fields = [line.split() for line in lines]
        order = list(range(len(fields[0])))
        for gate in (3, 3 + 20):
            first, second = 2 * (3 + gate), 2 * (7 + gate)
            order[first:first + 2], order[second:second + 2] = order[second:second + 2], order[first:first + 2]
        path.write_text("\n".join(" ".join(f[k] for k in order) for f in fields) + "\n")
    elif damage == "stuck":
        # 63 to 64 never reaches the output
        glitch_record(tmp_path, moved=0)
    elif damage == "double":
        glitch_record(tmp_path, moved=2)
    else:
        # a code vector between codes
        fields = [line.split() for line in lines]
        path.write_text("\n".join(" ".join(f[:5] + [f"{float(f[5]) + 0.5:.12e}"] + f[6:]) for f in fields) + "\n")
    assert posts.main(["glitch", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


# unit spread

def test_unitmatch_spread(tmp_path, capsys):
    currents = 31.25e-6 * (1 + 0.01 * np.array([1, -1] * 8))
    with open(tmp_path / "unitmatch.txt", "w") as stream:
        stream.write(" ".join(f"0.55 {current:.12e}" for current in currents) + "\n")
    posts.unitmatch(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["unit_ua"]) == pytest.approx(31.25, rel=1e-6)
    # sixteen deviations of 1 % with 15 degrees of freedom
    assert float(figures["unit_spread_pct"]) == pytest.approx(np.sqrt(16 / 15), rel=1e-5)

    with open(tmp_path / "unitmatch.txt", "w") as stream:
        stream.write(" ".join(f"0.55 {current:.12e}" for current in currents[:15]) + "\n")
    with pytest.raises(ValueError, match="16 positive"):
        posts.unitmatch(tmp_path)


def powerup_record(folder, tau, high_range=True, margin=(0.1, 0.4), end=25e-6, final=None):
    """Full-scale current rising from 0 with a single pole tau from the start of
    the ramp, and VDD minus the IREF pin stepping from margin[0] to margin[1]
    at 200 ns."""
    full = (32 if high_range else 8) * 62.5e-6 * 255 / 256
    time = np.linspace(1e-10, end, 25001)
    current = full * (1 - np.exp(-time / tau))
    pin = np.where(time < 200e-9, margin[0], margin[1])
    write(folder / "powerup.txt", time, [current, pin])
    write(folder / "powerup_final.txt", [0], [[full if final is None else final], [margin[1]]])
    return full


@pytest.mark.parametrize("high_range", [True, False])
def test_powerup_of_a_single_pole(tmp_path, capsys, high_range):
    # 255 LSB from zero, within 0.5 LSB after tau ln(510)
    powerup_record(tmp_path, 0.5e-6, high_range)
    posts.powerup(tmp_path, high_range)
    figures = printed(capsys)
    assert figures["powerup_us"] == [pytest.approx(0.5 * math.log(510), abs=0.002)]
    assert figures["powerup_end_lsb"] == [pytest.approx(0.0, abs=1e-6)]
    assert figures["iref_margin_v"] == [pytest.approx(0.4)]
    assert figures["iref_final_margin_v"] == [pytest.approx(0.4)]


def test_powerup_compliance_from_300_ns(tmp_path, capsys):
    # the pin comes down only at 400 ns, inside the window that opens at 300 ns
    time = np.linspace(1e-10, 25e-6, 25001)
    full = 32 * 62.5e-6 * 255 / 256
    current = full * (1 - np.exp(-time / 0.5e-6))
    pin = np.where(time < 400e-9, 0.1, 0.4)
    write(tmp_path / "powerup.txt", time, [current, pin])
    write(tmp_path / "powerup_final.txt", [0], [[full], [0.4]])
    posts.powerup(tmp_path, True)
    assert printed(capsys)["iref_margin_v"] == [pytest.approx(0.1)]


def test_powerup_that_never_recovers_fails(tmp_path, capsys):
    # a tail of 10 us leaves the record 20 LSB short at 25 us
    powerup_record(tmp_path, 10e-6)
    assert posts.main(["powerup", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("damage", ["short record", "garbled record", "one column", "no final",
                                    "wrong range", "missing"])
def test_powerup_without_its_inputs_fails(tmp_path, damage):
    powerup_record(tmp_path, 0.5e-6)
    path = tmp_path / "powerup.txt"
    if damage == "short record":
        powerup_record(tmp_path, 0.5e-6, end=20e-6)
    elif damage == "garbled record":
        lines = path.read_text().splitlines()
        lines[5000] = lines[5000].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    elif damage == "one column":
        path.write_text("\n".join(" ".join(line.split()[:2]) for line in path.read_text().splitlines()) + "\n")
    elif damage == "no final":
        (tmp_path / "powerup_final.txt").unlink()
    elif damage == "wrong range":
        # the low range's full scale in a high-range run
        powerup_record(tmp_path, 0.5e-6, final=8 * 62.5e-6 * 255 / 256)
    else:
        path.unlink()
    with pytest.raises(OSError if damage in ("missing", "no final") else ValueError):
        posts.powerup(tmp_path, True)
