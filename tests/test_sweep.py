import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from huesteer import sweep

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FILES = [CASES / "sweep_values.csv", CASES / "sweep_ratio.csv"]
CORNERS = ["typical", "slow_cold"]


def run(*args):
    return subprocess.run([sys.executable, "-m", "huesteer.sweep", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_limits_are_the_specification():
    found = sweep.limits(ROOT / "signoff" / "huesteer.limits.toml")
    assert (found["dnl"].minimum, found["dnl"].maximum) == (-math.inf, 0.7)
    assert (found["inl"].minimum, found["inl"].maximum) == (-math.inf, 1.0)
    assert (found["range_ratio"].minimum, found["range_ratio"].maximum) == (3.92, 4.08)


# corner, row: mean, sigma, worst, its sample, misses
EXPECTED = {
    ("typical", "dnl"): (0.48333, 0.27538, 0.75, 2, 1),
    ("typical", "inl"): (0.6, 0.2, 0.8, 3, 0),
    # 3.90 misses by 0.02 and 4.11 by 0.03, so the high one is the worst
    ("typical", "range_ratio"): (4.00333, 0.10504, 4.11, 3, 2),
    ("slow_cold", "dnl"): (0.60667, 0.26858, 0.8, 1, 2),
    # 1.0 sits on the limit and meets it
    ("slow_cold", "inl"): (1.03333, 0.15275, 1.2, 1, 1),
    # 3.89 misses by 0.03 and 4.10 by 0.02, so the low one is the worst
    ("slow_cold", "range_ratio"): (3.99667, 0.10504, 3.89, 1, 2),
}


def test_summary_of_a_small_sweep():
    summaries = sweep.summarize(sweep.read_values(FILES), CORNERS, 3, sweep.limits(ROOT / sweep.LIMITS))
    assert [(item.corner, item.row) for item in summaries] == list(EXPECTED)
    for item in summaries:
        mean, sigma, worst, sample, misses = EXPECTED[item.corner, item.row]
        assert item.count == 3
        assert item.mean == pytest.approx(mean, abs=1e-5)
        assert item.sigma == pytest.approx(sigma, abs=1e-5)
        assert (item.worst, item.worst_sample, item.misses) == (pytest.approx(worst), sample, misses)


def test_cli_prints_every_corner_and_row():
    result = run("--samples", 3, "--corners", "typical slow_cold", *FILES)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 7
    fields = lines[3].split()
    assert fields[:3] == ["typical", "range_ratio", "3"]
    assert [float(field) for field in fields[5:8]] == [4.11, 3, 2]
    assert lines[3].endswith("3.92 to 4.08")
    assert lines[1].endswith("at most 0.7")


@pytest.mark.parametrize("arguments, message", [
    (["--samples", 4, "--corners", "typical,slow_cold", *FILES], "3 samples, expected 4, missing \\[4\\]"),
    (["--samples", 3, "--corners", "typical,slow_cold", FILES[0]], "range_ratio at typical: 0 samples"),
    (["--samples", 3, "--corners", "typical,slow_cold,fast_hot", *FILES], "dnl at fast_hot: 0 samples"),
    (["--samples", 3, "--corners", "typical", *FILES], "slow_cold, which is not among"),
    (["--samples", 3, "--corners", "typical", CASES / "sweep_garbled.csv"], ":3: value '' is not a number"),
    (["--samples", 3, "--corners", "typical", CASES / "missing.csv"], "No such file"),
    (["--samples", 3, "--corners", "typical", CASES / "linearity_bow.txt"], "not a values.csv"),
])
def test_incomplete_or_garbled_sweeps_fail(arguments, message):
    result = run(*arguments)
    assert result.returncode != 0 and result.stdout == ""
    assert re.search(message, result.stderr), result.stderr


def test_a_sample_twice_or_without_its_number_fails(tmp_path):
    text = FILES[1].read_text()
    twice = tmp_path / "twice.csv"
    twice.write_text(text + "range_ratio,typical sample 2,4.01,,schematic\n")
    with pytest.raises(ValueError, match="sample 2 twice"):
        sweep.read_values([twice])
    unnumbered = tmp_path / "unnumbered.csv"
    unnumbered.write_text(text.replace("typical sample 2", "typical"))
    with pytest.raises(ValueError, match=":3: no mismatch sample"):
        sweep.read_values([unnumbered])
