import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from huesteer import measure

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CODES = np.arange(256)


def run(*args):
    result = subprocess.run([sys.executable, "-m", "huesteer.measure", *map(str, args)],
                            cwd=ROOT, capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, {name: float(value) for name, value in figures.items()}, result.stderr


def write_record(path, scale, *vectors):
    lines = []
    for i, x in enumerate(scale):
        lines.append("".join(f" {x:.8e} {vector[i]:.8e}" for vector in vectors) + " \n")
    path.write_text("".join(lines))
    return path


# static linearity

def bowed(bow, offset=4e-6, step=2.5e-6):
    # a bow of `bow` LSB peak at mid-code on an ideal line
    return offset + step * (CODES + 4 * bow * CODES * (255 - CODES) / 255 ** 2)


def test_bow_inl_and_dnl():
    # INL(k) = 4 b k (255 - k) / 255^2 exactly, because the bow is zero at both
    # ends and leaves the endpoint line alone. Its largest value, at k = 127 (and
    # 128), is b * 127 * 128 * 4 / 65025 = b * 65024 / 65025. DNL into code k is
    # INL(k) - INL(k - 1) = 4 b (256 - 2 k) / 65025, which is +4 b 254 / 65025 into
    # code 1, zero into code 128 and -4 b 254 / 65025 into code 255.
    b = 1.5
    result = measure.linearity(bowed(b))
    assert result.lsb == pytest.approx(2.5e-6, rel=1e-12)
    assert result.inl.shape == (256,) and result.dnl.shape == (255,)
    assert np.allclose(result.inl, 4 * b * CODES * (255 - CODES) / 65025, atol=1e-9)
    assert result.inl_worst == (127, pytest.approx(b * 65024 / 65025, abs=1e-9))
    assert result.inl[64] == pytest.approx(6 * 64 * 191 / 65025, abs=1e-9)
    assert result.dnl[0] == pytest.approx(6 * 254 / 65025, abs=1e-9)
    assert result.dnl[127] == pytest.approx(0, abs=1e-9)
    assert result.dnl[254] == pytest.approx(-6 * 254 / 65025, abs=1e-9)
    assert abs(result.dnl_worst.value) == pytest.approx(6 * 254 / 65025, abs=1e-9)


def test_negative_bow_and_falling_line():
    b = -0.7
    result = measure.linearity(bowed(b))
    assert result.inl_worst == (127, pytest.approx(b * 65024 / 65025, abs=1e-9))

    # the line may fall with code (the other output), INL keeps its sign
    result = measure.linearity(-bowed(b))
    assert result.lsb == pytest.approx(-2.5e-6, rel=1e-12)
    assert result.inl_worst == (127, pytest.approx(b * 65024 / 65025, abs=1e-9))


def shouldered(defects):
    currents = 1e-6 * (2 + 3 * CODES.astype(float))
    for code, lsb in defects.items():
        currents[code] += 3e-6 * lsb
    return currents


# each defect is a shoulder, d at code j and d / 2 at j + 1, so INL peaks at d
# on code j and DNL at d into code j, the other steps being -d / 2
@pytest.mark.parametrize("defects, worst", [
    ({40: -0.6, 41: -0.3, 200: 0.4, 201: 0.2}, (40, -0.6)),
    ({40: 0.4, 41: 0.2, 200: -0.6, 201: -0.3}, (200, -0.6)),
    ({40: 0.6, 41: 0.3, 200: -0.4, 201: -0.2}, (40, 0.6)),
    ({40: -0.4, 41: -0.2, 200: 0.6, 201: 0.3}, (200, 0.6)),
])
def test_worst_picks_in_both_orders(defects, worst):
    result = measure.linearity(shouldered(defects))
    code, value = worst
    assert result.inl_worst == (code, pytest.approx(value, abs=1e-9))
    assert result.dnl_worst == (code, pytest.approx(value, abs=1e-9))


@pytest.mark.parametrize("values, worst", [
    ([0.2, -0.9, 0.5, 0.85], (1, -0.9)),
    ([0.85, 0.5, -0.9, 0.2], (2, -0.9)),
    ([-0.4, 0.1, 0.7], (2, 0.7)),
    ([0.7, 0.1, -0.4], (0, 0.7)),
])
def test_largest(values, worst):
    assert measure.largest(values) == worst


def test_linearity_needs_every_code():
    with pytest.raises(ValueError, match="255 points"):
        measure.linearity(bowed(0.5)[:255])
    currents = bowed(0.5)
    currents[100] = np.nan
    with pytest.raises(ValueError, match="finite"):
        measure.linearity(currents)


# settling

EDGE = 1e-9
DELAY = 0.4e-9
TAU = 0.15e-9
LSB = 0.390625e-3
BAND = 0.5 * LSB
# the 255 LSB step enters the 0.5 LSB band for good at DELAY + TAU ln(510)
SETTLE = DELAY + TAU * math.log(255 / 0.5)


def step_record(initial, final, end=6e-9, tau=TAU):
    time = np.arange(0, end, 1e-12)
    moving = time > EDGE + DELAY
    value = np.where(moving, final + (initial - final) * np.exp(-(time - EDGE - DELAY) / tau), initial)
    return time, value


def test_exponential_step_up_and_down():
    assert SETTLE == pytest.approx(1.33516e-9, abs=1e-14)
    for initial, final in ((0.0, 255 * LSB), (255 * LSB, 0.0)):
        time, value = step_record(initial, final)
        assert measure.settling_time(time, value, EDGE, final, BAND, 1e-9) == pytest.approx(SETTLE, abs=1e-12)


def test_settling_counts_from_the_edge():
    time, value = step_record(0.0, 255 * LSB)
    early = measure.settling_time(time, value, EDGE - 0.2e-9, 255 * LSB, BAND, 1e-9)
    assert early == pytest.approx(SETTLE + 0.2e-9, abs=1e-12)


def test_swapped_clock_edge():
    # the output moves after the falling edge at 1 ns, and the rising edge at
    # 3.5 ns finds it settled already
    time, value = step_record(0.0, 255 * LSB)
    clock = np.interp(time, [0, 0.95e-9, 1.05e-9, 3.45e-9, 3.55e-9, 6e-9], [1.2, 1.2, 0, 0, 1.2, 1.2])
    falling = measure.crossing(time, clock, 0.6, "falling", 0)
    rising = measure.crossing(time, clock, 0.6, "rising", 0)
    assert falling == pytest.approx(1e-9, abs=1e-15)
    assert rising == pytest.approx(3.5e-9, abs=1e-15)
    assert measure.settling_time(time, value, falling, 255 * LSB, BAND, 1e-9) == pytest.approx(SETTLE, abs=1e-12)
    with pytest.raises(ValueError, match="no step"):
        measure.settling_time(time, value, rising, 255 * LSB, BAND, 1e-9)


def test_last_exit_counts():
    # a 1 LSB triangle from 3.0 to 3.2 ns is outside the band from 3.05 to 3.15 ns
    time, value = step_record(0.0, 255 * LSB)
    value = value + LSB * np.interp(time, [3.0e-9, 3.1e-9, 3.2e-9], [0, 1, 0], left=0, right=0)
    result = measure.settling_time(time, value, EDGE, 255 * LSB, BAND, 1e-9)
    assert result == pytest.approx(3.15e-9 - EDGE, abs=1e-12)


def test_settling_failures():
    time, value = step_record(0.0, 255 * LSB, tau=10e-9)
    with pytest.raises(ValueError, match="never enters"):
        measure.settling_time(time, value, EDGE, 255 * LSB, BAND, 0)

    # settled at 2.335 ns, so a record ending at 2.5 ns holds 0.165 ns
    time, value = step_record(0.0, 255 * LSB, end=2.5e-9)
    assert measure.settling_time(time, value, EDGE, 255 * LSB, BAND, 0.15e-9) == pytest.approx(SETTLE, abs=1e-12)
    with pytest.raises(ValueError, match="hold"):
        measure.settling_time(time, value, EDGE, 255 * LSB, BAND, 0.2e-9)

    # cut at the top of a late 1 LSB triangle
    time, value = step_record(0.0, 255 * LSB, end=3.1e-9)
    value = value + LSB * np.interp(time, [3.0e-9, 3.1e-9], [0, 1], left=0, right=0)
    with pytest.raises(ValueError, match="ends outside"):
        measure.settling_time(time, value, EDGE, 255 * LSB, BAND, 0)


# spectrum

def tone(count=256, fundamental=31, spurs=(), offset=0.5):
    n = np.arange(count)
    samples = offset + np.sin(2 * np.pi * fundamental * n / count + 0.3)
    for spur, dbc in spurs:
        samples += 10 ** (dbc / 20) * np.cos(2 * np.pi * spur * n / count)
    return samples


@pytest.mark.parametrize("spurs, expected", [
    (((93, -61.5), (117, -67.0)), (61.5, 93)),
    (((93, -67.0), (117, -61.5)), (61.5, 117)),
    (((128, -58.0), (62, -70.0)), (58.0, 128)),
])
def test_sfdr(spurs, expected):
    result = measure.sfdr(tone(spurs=spurs))
    assert result.fundamental_bin == 31
    assert result.sfdr_db == pytest.approx(expected[0], abs=0.01)
    assert result.spur_bin == expected[1]


def test_sfdr_given_fundamental():
    result = measure.sfdr(tone(count=64, fundamental=7, spurs=((21, -55.0),)), fundamental=7)
    assert (result.fundamental_bin, result.spur_bin) == (7, 21)
    assert result.sfdr_db == pytest.approx(55.0, abs=0.01)
    with pytest.raises(ValueError):
        measure.sfdr(tone(count=64, fundamental=7), fundamental=32)
    with pytest.raises(ValueError):
        measure.sfdr(tone(count=4, fundamental=1))


def test_sfdr_refuses_tone_off_its_bin():
    # 127.3 bins reads 7.4 dB without the check, and 127.05 bins with a real
    # -60 dBc third harmonic reads 25.6 dB
    n = np.arange(1024)
    for position in (127.3, 127.05, 126.98):
        samples = np.sin(2 * np.pi * position * n / 1024) + 1e-3 * np.sin(2 * np.pi * 3 * position * n / 1024)
        with pytest.raises(ValueError, match="not coherent"):
            measure.sfdr(samples)
        with pytest.raises(ValueError, match="not coherent"):
            measure.sfdr(samples, fundamental=127)


def test_sfdr_coherent_tone_with_harmonic_next_to_quantization():
    n = np.arange(1024)
    samples = np.round(127.5 + 127.5 * np.sin(2 * np.pi * 127 * n / 1024) + 0.1275 * np.sin(2 * np.pi * 381 * n / 1024))
    result = measure.sfdr(samples)
    assert (result.fundamental_bin, result.spur_bin) == (127, 381)
    assert result.sfdr_db == pytest.approx(60.0, abs=1.0)
    assert measure.off_bin(np.abs(np.fft.rfft(samples)), 127) < measure.COHERENCE


# endpoint error of a sampled sine

def sine_codes():
    phase = 2 * np.pi * 7 * np.arange(64) / 64
    return np.concatenate(([0, 0, 255, 255], np.round(127.5 + 127.5 * np.sin(phase))))


@pytest.mark.parametrize("errors, worst", [
    ({10: 0.3, 40: -0.45}, (40, -0.45)),
    ({10: -0.45, 40: 0.3}, (10, -0.45)),
    ({10: 0.45, 40: -0.3}, (10, 0.45)),
    ({10: -0.3, 40: 0.45}, (40, 0.45)),
])
def test_endpoint_error(errors, worst):
    codes = sine_codes()
    # the code 0 samples differ by +-0.1 LSB, and their mean is the line's end
    error = np.zeros(codes.size)
    error[0], error[1] = 0.1, -0.1
    for sample, lsb in errors.items():
        error[sample] = lsb
    values = 1.2 - 0.02 * (codes + error) * 1e-3 * 50
    result, pick = measure.endpoint_error(values, codes)
    assert pick == (worst[0], pytest.approx(worst[1], abs=1e-9))
    assert result[0] == pytest.approx(0.1, abs=1e-9)


def test_endpoint_needs_both_ends():
    codes = sine_codes()[2:]
    codes[codes == 0] = 1
    with pytest.raises(ValueError, match="codes 0 and 255"):
        measure.endpoint_error(codes * 1e-3, codes)



# dynamic spur of period averages

def dynamic_codes(count=64, cycles=7):
    codes = np.round(127.5 + 127.5 * np.sin(2 * np.pi * cycles * np.arange(count) / count))
    return codes, float(codes[-1])


def harmonics(codes, planted, lsb=2e-6):
    phase = 2 * np.pi * 7 * np.arange(codes.size) / codes.size
    averages = 3e-4 + lsb * codes
    for order, dbc in planted:
        averages = averages + 127.5 * lsb * 10 ** (dbc / 20) * np.cos(order * phase + 0.4)
    return averages


def test_dynamic_spur_reads_a_planted_second_harmonic():
    codes, previous = dynamic_codes()
    result = measure.dynamic_spur(harmonics(codes, [(2, -45.0)]), codes, previous)
    assert result.spur_dbc == pytest.approx(-45.0, abs=0.5)
    assert (result.fundamental_bin, result.spur_bin) == (7, 14)
    assert result.gain == pytest.approx(2e-6, rel=1e-3)


@pytest.mark.parametrize("planted, worst", [
    (((2, -52.0), (3, -48.0)), (-48.0, 21)),
    (((2, -48.0), (3, -52.0)), (-48.0, 14)),
])
def test_dynamic_spur_picks_the_larger_harmonic(planted, worst):
    codes, previous = dynamic_codes()
    result = measure.dynamic_spur(harmonics(codes, planted), codes, previous)
    assert result.spur_dbc == pytest.approx(worst[0], abs=0.5)
    assert result.spur_bin == worst[1]


def test_dynamic_spur_of_a_delayed_code_sequence():
    # the codes as a waveform of 10 ps ramps centred 0.5 ns after each period
    # starts: every average is 0.9 of its code and 0.1 of the one before
    codes, previous = dynamic_codes()
    period, lsb = 5e-9, 2e-6
    levels = np.concatenate(([previous], codes))
    instants, values = [0.0], [levels[0]]
    for k in range(1, levels.size):
        instants += [k * period + 0.495e-9, k * period + 0.505e-9]
        values += [levels[k - 1], levels[k]]
    instants.append((levels.size + 1) * period)
    values.append(levels[-1])
    time = np.union1d(np.arange(0, instants[-1], 0.1e-9), instants)
    record = lsb * np.interp(time, instants, values)

    averages = measure.period_averages(time, record, period, period, codes.size)
    assert np.allclose(averages / lsb, 0.9 * codes + 0.1 * np.concatenate(([previous], codes[:-1])), atol=1e-9)
    result = measure.dynamic_spur(averages, codes, previous)
    assert result.spur_dbc < -100
    assert result.delay_share == pytest.approx(0.1, abs=1e-9)


def test_dynamic_spur_refuses_short_or_incoherent_records():
    codes, previous = dynamic_codes(count=8, cycles=1)
    with pytest.raises(ValueError, match="at least"):
        measure.dynamic_spur(codes * 1e-6, codes, previous)

    # 7.5 cycles in 64 samples
    n = np.arange(64)
    codes = np.round(127.5 + 127.5 * np.sin(2 * np.pi * 7.5 * n / 64))
    with pytest.raises(ValueError, match="not coherent"):
        measure.dynamic_spur(codes * 1e-6, codes, codes[-1])


@pytest.mark.parametrize("damage, message", [
    (lambda averages, codes: (averages[:-1], codes), "expected"),
    (lambda averages, codes: (np.where(np.arange(64) == 9, np.nan, averages), codes), "not finite"),
    (lambda averages, codes: (averages, codes + 0.5), "whole numbers"),
    (lambda averages, codes: (averages, np.full(64, 128.0)), "no tone"),
])
def test_dynamic_spur_refuses_broken_inputs(damage, message):
    codes, previous = dynamic_codes()
    averages, codes = damage(harmonics(codes, [(3, -60.0)]), codes)
    with pytest.raises(ValueError, match=message):
        measure.dynamic_spur(averages, codes, previous)


def test_period_averages_need_the_whole_record():
    time = np.linspace(0, 20e-9, 201)
    assert measure.period_averages(time, time, 0, 5e-9, 4) == pytest.approx([2.5e-9, 7.5e-9, 12.5e-9, 17.5e-9])
    with pytest.raises(ValueError, match="record"):
        measure.period_averages(time, time, 1e-9, 5e-9, 4)


# records

def test_read_record():
    scale, values = measure.read_record(CASES / "linearity_bow.txt")
    assert np.array_equal(scale, CODES) and values.shape == (256, 1)


@pytest.mark.parametrize("name, message", [
    ("linearity_truncated.txt", "truncated"),
    ("linearity_garbled.txt", ":77: not numeric"),
    ("empty.txt", "empty"),
])
def test_bad_records(name, message):
    with pytest.raises(ValueError, match=message):
        measure.read_record(CASES / name)
    code, figures, error = run("linearity", CASES / name)
    assert code != 0 and not figures and message.split()[-1] in error


@pytest.mark.parametrize("text, message", [
    (" 0.0 1.0\n 1.0 nan\n", "not finite"),
    (" 0.0 1.0\n 1.0\n", "columns"),
    ("code current\n 0.0 1.0\n", "not numeric"),
    (" 0.0 1.0 0.0 2.0\n 1.0 1.0 2.0 2.0\n", "scale"),
    (" 0.0 1.0 2.0\n", "pairs"),
    ("\n \n", "empty"),
])
def test_malformed_records(tmp_path, text, message):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        measure.read_record(path)


def test_cli_linearity():
    # linearity_bow.txt is a differential staircase of 15.625 uA per code with a
    # 0.8 LSB bow and +0.3 LSB more on code 200, written as wrdata writes it.
    # INL at 200 is 3.2 * 200 * 55 / 65025 + 0.3 = 0.841330, above the bow's
    # 0.799988 at 127. DNL into 201 is -3.2 * 146 / 65025 - 0.3 = -0.307185,
    # and into 200 it is +0.292914.
    code, figures, _ = run("linearity", CASES / "linearity_bow.txt")
    assert code == 0
    assert figures["inl_lsb"] == pytest.approx(0.841330, abs=1e-5)
    assert figures["inl_code"] == 200
    assert figures["dnl_lsb"] == pytest.approx(0.307185, abs=1e-5)
    assert figures["dnl_code"] == 201


def test_cli_linearity_short_record(tmp_path):
    lines = (CASES / "linearity_bow.txt").read_text().splitlines(keepends=True)
    path = tmp_path / "short.txt"
    path.write_text("".join(lines[:200]))
    code, figures, error = run("linearity", path)
    assert code != 0 and not figures and "codes 0 to 255" in error


def test_cli_settling(tmp_path):
    # up at 1 ns, down at 4 ns, each 255 LSB with the same exponential
    time, up = step_record(0.0, 255 * LSB, end=7e-9)
    down = np.where(time > 4e-9 + DELAY, 255 * LSB * np.exp(-(time - 4e-9 - DELAY) / TAU), up)
    path = write_record(tmp_path / "settling.txt", time, down)
    code, figures, error = run("settling", path, "--edge", 1e-9, "--edge", 4e-9, "--final", 255 * LSB,
                               "--final", 0, "--band", BAND, "--hold", 1e-9)
    assert code == 0, error
    assert figures["settle_ns_1"] == pytest.approx(SETTLE * 1e9, abs=2e-3)
    assert figures["settle_ns_2"] == pytest.approx(SETTLE * 1e9, abs=2e-3)
    assert figures["settle_ns"] == max(figures["settle_ns_1"], figures["settle_ns_2"])

    code, figures, _ = run("settling", path, "--edge", 4e-9, "--final-window", 0.5e-9, "--band", BAND, "--hold", 4e-9)
    assert code != 0 and not figures


def test_cli_spectrum_and_endpoint(tmp_path):
    samples = tone(count=64, fundamental=7, spurs=((21, -59.0),))
    path = write_record(tmp_path / "tone.txt", np.arange(64), samples)
    code, figures, error = run("spectrum", path)
    assert code == 0, error
    assert figures["sfdr_db"] == pytest.approx(59.0, abs=0.01)
    assert (figures["fundamental_bin"], figures["spur_bin"]) == (7, 21)

    # a transient record sampled at the end of each 5 ns period
    codes = sine_codes()
    levels = 1e-3 * (codes + np.where(np.arange(codes.size) == 30, -0.35, 0))
    time = np.arange(0, 5e-9 * (codes.size + 1), 0.5e-9)
    value = np.interp(time, 5e-9 * (np.arange(codes.size) + 1), levels)
    record = write_record(tmp_path / "output.txt", time, value)
    code_file = write_record(tmp_path / "codes.txt", np.arange(codes.size), codes)
    code, figures, error = run("endpoint", record, code_file, "--start", 5e-9, "--period", 5e-9)
    assert code == 0, error
    assert figures["error_lsb"] == pytest.approx(0.35, abs=1e-6)
    assert figures["error_sample"] == 30

    # one period short, the last sample falls after the record
    code, figures, error = run("endpoint", record, code_file, "--start", 10e-9, "--period", 5e-9)
    assert code != 0 and not figures
