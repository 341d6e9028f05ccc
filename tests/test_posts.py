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


def settling_record(folder, tau, delay, dip):
    """Clock falling at 12.5 and 27.5 ns; the output steps by 255 LSB after each
    edge with a delay and a time constant; one common node dips after each edge."""
    time = np.arange(0, 40e-9, 5e-12)
    phase = np.mod(time, 5e-9)
    clock = np.where(phase < 2.5e-9, VDD, 0.0)
    step = 255 * 0.78e-3
    output = np.zeros_like(time)
    common = np.full_like(time, 0.6)
    for edge, start, stop in ((12.5e-9, 0.0, step), (27.5e-9, step, 0.0)):
        after = time >= edge + delay
        output[after] = stop + (start - stop) * np.exp(-(time[after] - edge - delay) / tau)
        window = (time >= edge) & (time < edge + 1e-9)
        common[window] -= dip * np.sin(np.pi * (time[window] - edge) / 1e-9)
    before = time < 12.5e-9 + delay
    output[before] = 0.0
    write(folder / "settling.txt", time, [output, clock, common, np.full_like(time, 0.7)])


def test_settling_from_the_falling_edge_and_the_common_node_dip(tmp_path, capsys):
    tau, delay = 100e-12, 300e-12
    settling_record(tmp_path, tau, delay, 0.02)
    posts.settling(tmp_path, VDD)
    figures = printed(capsys)
    # 0.5 LSB band on a 255 LSB step: delay + tau ln(510)
    expected = (delay + tau * math.log(510)) * 1e9
    assert figures["settle_ns"] == pytest.approx([expected, expected], abs=0.01)
    assert figures["cm_dip_mv"] == [pytest.approx(20.0, abs=0.1)]
    assert figures["cm_lowest_v"] == [pytest.approx(0.58, abs=1e-4)]


def test_settling_that_never_ends_fails(tmp_path):
    settling_record(tmp_path, 5e-9, 0.3e-9, 0.0)
    with pytest.raises(ValueError):
        posts.settling(tmp_path, VDD)


def dac_record(folder, gain_positive=1.0, offset_lsb=0.0):
    codes = stimulus.dac_codes()
    time = np.arange(0, stimulus.sample_ns(len(codes) - 1) * 1e-9 + 1e-9, 0.1e-9)
    positive = np.zeros_like(time)
    negative = np.zeros_like(time)
    for index, code in enumerate(codes):
        start = stimulus.sample_ns(index) * 1e-9 - 4.5e-9
        inside = time >= start
        positive[inside] = gain_positive * code * LSB
        negative[inside] = (255 - code + offset_lsb) * LSB
    write(folder / "dac.txt", time, [positive, negative])


def test_dac_figures_of_an_ideal_circuit(tmp_path, capsys):
    dac_record(tmp_path)
    posts.dac(tmp_path, True)
    figures = printed(capsys)
    assert figures["fullscale_error_pct"] == [pytest.approx(0.0, abs=1e-6)]
    assert figures["diff_fullscale_error_pct"] == [pytest.approx(0.0, abs=1e-6)] * 2
    assert figures["error_lsb"] == [pytest.approx(0.0, abs=1e-6)]


def test_dac_sees_a_gain_error_on_one_output(tmp_path, capsys):
    # IOUTP 4% low: at code 255 everything flows on IOUTP, so the sum and the
    # difference are both 4% low; at code 0 nothing flows there and the
    # difference is exact
    dac_record(tmp_path, gain_positive=0.96)
    posts.dac(tmp_path, True)
    figures = printed(capsys)
    assert figures["fullscale_error_pct"] == [pytest.approx(4.0, abs=1e-4)]
    assert figures["diff_fullscale_error_pct"] == [pytest.approx(4.0, abs=1e-4), pytest.approx(0.0, abs=1e-4)]


def test_dac_record_cut_short_fails(tmp_path):
    dac_record(tmp_path)
    lines = (tmp_path / "dac.txt").read_text().splitlines()
    (tmp_path / "dac.txt").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(ValueError, match="before the last sample"):
        posts.dac(tmp_path, True)
