import io
import math

import numpy as np
import pytest
from PIL import Image

from test_posts import GAIN, GLITCH_LSB, linearity_records, settling_record
from test_posts import glitch_record as glitch_records

from huesteer import plots, posts

LSB = 62.5e-6 / 8
VDD = 1.2
WEIGHTS = [16] * 15 + [4] * 3 + [2, 1]


def write(path, scale, columns):
    with open(path, "w") as stream:
        for k, point in enumerate(scale):
            stream.write(" ".join(f"{point:.12e} {column[k]:.12e}" for column in columns) + "\n")


def make_run(folder, bench, name, high_range, post=""):
    run = folder / "spec" / bench / name
    run.mkdir(parents=True)
    (run / "run.sp").write_text(f"* run at tt, 1.2 V, 25 C\n.option seed=1\n.temp 25\n"
                                f".param vdd={VDD}\n.param vddd={VDD}\n.param high_range={high_range}\n")
    (run / "post.log").write_text(post)
    return run


def noise_records(run, high=20e-12):
    frequency = np.logspace(3, 8, 101)
    write(run / "noise.txt", frequency, [high * (1 + 1e5 / frequency)])
    write(run / "noise255.txt", frequency, [10 * high * (1 + 1e5 / frequency)])


def size(image):
    return Image.open(io.BytesIO(image)).size


def test_runs_keep_the_corner_and_its_own_conditions(tmp_path):
    for name, high_range in (("typical_high_range_1_sample_2", 1), ("typical_high_range_1_sample_10", 1),
                             ("typical_high_range_0.0", 0), ("typical_high_range_1_temp_85", 1),
                             ("tt_wcs_high_range_1", 1), ("slow_cold_high_range_1", 1)):
        make_run(tmp_path, "linearity", name, high_range)
    found = plots.runs(tmp_path, "linearity", "typical")
    assert sorted((run.high_range, run.sample) for run in found) == [(0, None), (1, 2), (1, 10)]
    assert [run.sample for run in plots.in_range(found, 1)] == [2, 10]
    assert all(run.vdd == VDD for run in found)
    assert [run.path.name for run in plots.runs(tmp_path, "linearity", "tt_wcs")] == ["tt_wcs_high_range_1"]


def test_runs_refuse_a_deck_of_another_range(tmp_path):
    make_run(tmp_path, "noise", "typical_high_range_1", 0)
    with pytest.raises(ValueError, match="does not match the folder"):
        plots.runs(tmp_path, "noise", "typical")


def test_typical_is_the_median_sample_and_worst_the_largest(tmp_path):
    for sample, inl in enumerate((0.3, 0.1, 0.5, 0.2), 1):
        make_run(tmp_path, "linearity", f"typical_high_range_1_sample_{sample}", 1, f"inl_lsb = {inl}\n")
    found = plots.runs(tmp_path, "linearity", "typical")
    typical, note = plots.typical_run(found)
    # 0.1, 0.2, 0.3, 0.5: the lower of the middle two is sample 4
    assert (typical.sample, note) == (4, "median |INL| of 4")
    assert plots.worst_run(found)[0].sample == 3
    make_run(tmp_path, "linearity", "typical_high_range_1", 1, "inl_lsb = 0.01\n")
    assert plots.typical_run(plots.runs(tmp_path, "linearity", "typical"))[0].sample is None


def test_linearity_curve_of_one_heavy_msb_source(tmp_path, monkeypatch):
    # msb1 is 1% heavy, so the worst INL is +239 * 0.16 / 255.16 = 0.14987 LSB at
    # code 16 and the step into code 16 is 1.16 * 255 / 255.16 - 1 = 0.15927 LSB;
    # the transfer stands in for posts.transfer, whose own tests compose it from records
    weights = list(WEIGHTS)
    weights[0] = 16.16
    run = make_run(tmp_path, "linearity", "typical_high_range_1", 1, "inl_lsb = 0.149867\n")
    calls = []

    def transfer(folder, vdd):
        calls.append((folder, vdd))
        positive = np.array([sum(w for w, on in zip(weights, posts.cell_on(code)) if on) for code in range(256)])
        return (2 * positive - sum(weights)) * LSB

    monkeypatch.setattr(posts, "transfer", transfer)
    curve = plots.linearity_curve(plots.runs(tmp_path, "linearity", "typical")[0])
    assert calls == [(run, VDD)]
    assert curve.inl.size == 256 and curve.dnl.size == 255
    assert int(np.argmax(curve.inl)) == 16
    assert curve.inl[16] == pytest.approx(0.14987, abs=2e-5)
    assert curve.dnl[15] == pytest.approx(0.15927, abs=2e-5)
    assert curve.inl[0] == pytest.approx(0, abs=1e-9) and curve.inl[255] == pytest.approx(0, abs=1e-9)


def test_linearity_curve_refuses_records_that_disagree_with_the_post(tmp_path, monkeypatch):
    monkeypatch.setattr(posts, "transfer", lambda folder, vdd: (2 * np.arange(256) - 255) * LSB)
    make_run(tmp_path, "linearity", "typical_high_range_1", 1, "inl_lsb = 0.2\n")
    with pytest.raises(ValueError, match="0.2 in post.log"):
        plots.linearity_curve(plots.runs(tmp_path, "linearity", "typical")[0])


def test_linearity_curve_refuses_a_truncated_record(tmp_path):
    run = make_run(tmp_path, "linearity", "typical_high_range_1", 1, "inl_lsb = 0\n")
    linearity_records(run, [w * LSB for w in WEIGHTS])
    text = (run / "linearity_0.txt").read_text()
    (run / "linearity_0.txt").write_text(text[:len(text) // 2])
    with pytest.raises(ValueError, match="truncated"):
        plots.linearity_curve(plots.runs(tmp_path, "linearity", "typical")[0])


def test_settling_record_of_one_time_constant(tmp_path):
    run = make_run(tmp_path, "settling", "typical_high_range_1", 1)
    settling_record(run, tau=0.15e-9)
    time, output, steps, lsb = plots.settling_record(plots.runs(tmp_path, "settling", "typical")[0])
    assert lsb == pytest.approx(-GAIN, rel=1e-4)
    # the error falls from 510 half-LSB to one in tau ln 510 after the 0.3 ns delay
    for step, edge, final in zip(steps, (12.5e-9, 27.5e-9), (255 * GAIN, 0.0)):
        assert step.edge == pytest.approx(edge, abs=2e-12)
        assert step.final == pytest.approx(final, abs=1e-9)
        assert step.settle == pytest.approx(0.3e-9 + 0.15e-9 * math.log(510), rel=0.01)


def test_settling_record_refuses_a_record_without_its_clock(tmp_path):
    run = make_run(tmp_path, "settling", "typical_high_range_1", 1)
    write(run / "settling.txt", np.arange(3) * 1e-9, [np.zeros(3)])
    with pytest.raises(ValueError, match="clock"):
        plots.settling_record(plots.runs(tmp_path, "settling", "typical")[0])


def test_noise_density_reads_the_record(tmp_path):
    noise_records(tmp_path)
    frequency, density = plots.noise_density(tmp_path / "noise.txt")
    assert frequency[0] == pytest.approx(1e3) and frequency[-1] == pytest.approx(1e8)
    assert density[40] == pytest.approx(40e-12, rel=1e-9)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text[:-5], "truncated"),
    (lambda text: "\n".join(reversed(text.splitlines())) + "\n", "rising"),
    (lambda text: text.replace(text.split()[1], "-" + text.split()[1], 1), "positive"),
    (lambda text: "", "empty"),
])
def test_noise_density_refuses_a_broken_record(tmp_path, damage, message):
    noise_records(tmp_path)
    path = tmp_path / "noise.txt"
    path.write_text(damage(path.read_text()))
    with pytest.raises(ValueError, match=message):
        plots.noise_density(path)


def test_spectrum_finds_the_tone_and_a_spur_60_db_down(tmp_path):
    count = np.arange(256)
    current = 1e-3 * np.sin(2 * np.pi * 31 * count / 256) + 1e-6 * np.sin(2 * np.pi * 93 * count / 256)
    path = tmp_path / "model_samples.txt"
    path.write_text("".join(f"{value:.12e}\n" for value in current))
    samples = plots.read_samples(path)
    frequency, decibels, result = plots.spectrum(samples)
    assert (result.fundamental_bin, result.spur_bin) == (31, 93)
    assert frequency[31] == pytest.approx(31 * 200e6 / 256)
    assert decibels[31] == pytest.approx(0)
    assert decibels[93] == pytest.approx(-60, abs=1e-6)
    assert result.sfdr_db == pytest.approx(60, abs=1e-6)


@pytest.mark.parametrize("text, message", [
    ("1e-3\n2e-3\n3e-", "truncated"),
    ("1e-3\n2e-3 1e-3\n", "expected one sample"),
    ("1e-3\nnan\n", "not finite"),
    ("1e-3\nA\n", "expected one sample"),
    ("\n", "empty"),
])
def test_read_samples_refuses_a_broken_record(tmp_path, text, message):
    path = tmp_path / "model_samples.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        plots.read_samples(path)


def test_glitch_record_of_a_major_carry(tmp_path):
    run = make_run(tmp_path, "glitch", "typical_high_range_1.0", 1)
    glitch_records(run, {"up128": 0.3, "down127": -0.2})
    glitch = plots.glitch_record(plots.runs(tmp_path, "glitch", "typical")[0])
    # code 128 is taken at the falling edge of 7.5 ns, and the cells turn 0.3 ns later
    assert glitch.edge == pytest.approx(7.525e-9, abs=2e-12)
    assert glitch.instant == pytest.approx(7.825e-9, abs=2e-12)
    assert glitch.before - glitch.after == pytest.approx(2 * GLITCH_LSB, rel=1e-6)
    assert glitch.lsb == pytest.approx(2 * GLITCH_LSB, rel=1e-6)
    assert glitch.area == pytest.approx(0.3e-12, abs=1e-15)
    down = plots.glitch_record(plots.runs(tmp_path, "glitch", "typical")[0], 128, 127)
    assert down.area == pytest.approx(-0.2e-12, abs=1e-15)


def test_glitch_record_refuses_a_missing_change(tmp_path):
    glitch_records(make_run(tmp_path, "glitch", "typical_high_range_1.0", 1))
    with pytest.raises(ValueError, match="no change from code 127 to 129"):
        plots.glitch_record(plots.runs(tmp_path, "glitch", "typical")[0], 127, 129)


def test_glitch_record_refuses_records_that_disagree_with_the_post(tmp_path, monkeypatch):
    glitch_records(make_run(tmp_path, "glitch", "typical_high_range_1.0", 1), {"up128": 0.3})
    monkeypatch.setattr(posts, "glitch", lambda folder, vdd: print("glitch_up128_pvs = 0.5\ndiff_lsb_mv = 0.78"))
    with pytest.raises(ValueError, match="0.5 from the post"):
        plots.glitch_record(plots.runs(tmp_path, "glitch", "typical")[0])


def test_constraints_of_the_decoder():
    limits = plots.constraints()
    # D launched 0.2 to 1.5 ns after the falling edge: 1.0 ns of setup and 2.7 ns of hold at the rising edge
    assert limits["clk_period"] / 2 - limits["code_late"] == pytest.approx(1.0)
    assert limits["clk_period"] / 2 + limits["code_early"] == pytest.approx(2.7)
    assert limits["latch_setup"] == pytest.approx(0.2)


def test_constraints_refuse_an_sdc_without_the_period(tmp_path):
    path = tmp_path / "decoder.sdc"
    path.write_text(plots.CONSTRAINTS.read_text().replace("set clk_period", "set clock_period"))
    with pytest.raises(ValueError, match="no set clk_period"):
        plots.constraints(path)


def test_timing_diagram_is_a_small_png():
    image = plots.draw_timing(plots.constraints(), "timing")
    assert size(image) == (640, 400) and len(image) < plots.MAX_BYTES


def test_main_draws_every_plot_of_a_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(posts, "transfer", lambda folder, vdd: (2 * np.arange(256) - 255) * LSB)
    for high_range in (0, 1):
        make_run(tmp_path, "linearity", f"typical_high_range_{high_range}", high_range, "inl_lsb = 0\n")
        noise_records(make_run(tmp_path, "noise", f"typical_high_range_{high_range}", high_range))
    for high_range in (0, 1):
        settling_record(make_run(tmp_path, "settling", f"typical_high_range_{high_range}", high_range))
    glitch_records(make_run(tmp_path, "glitch", "typical_high_range_1.0", 1), {"up128": 0.3})
    tone = np.sin(2 * np.pi * 7 * np.arange(64) / 64)
    (tmp_path / "model_samples.txt").write_text("".join(f"{value:.9e}\n" for value in tone))
    out = tmp_path / "out"
    out.mkdir()
    assert plots.main([str(tmp_path), str(out), "--worst-corner", "none",
                       "--spectrum", str(tmp_path / "model_samples.txt")]) == 0
    names = ["datasheet_glitch.png", "datasheet_inl_dnl_high.png", "datasheet_inl_dnl_low.png",
             "datasheet_noise.png", "datasheet_settling_high.png", "datasheet_settling_low.png",
             "datasheet_spectrum.png", "datasheet_timing.png"]
    assert sorted(path.name for path in out.iterdir()) == names
    for name in names:
        image = (out / name).read_bytes()
        assert size(image) == (640, 400) and len(image) < plots.MAX_BYTES
    printed = capsys.readouterr().out
    assert "spec/noise/typical_high_range_0/noise255.txt" in printed
    assert "tone bin 7" in printed
    assert "code 127 to 128, 0.3 pV s" in printed


def test_main_draws_the_timing_alone_without_a_run(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    assert plots.main([str(tmp_path / "missing"), str(out), "--only", "timing"]) == 0
    assert [path.name for path in out.iterdir()] == ["datasheet_timing.png"]


def test_main_refuses_an_unknown_plot(tmp_path, capsys):
    assert plots.main([str(tmp_path), str(tmp_path), "--only", "timing,eye"]) == 1
    assert "--only takes" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_main_says_when_the_spectrum_is_not_drawn(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(plots, "plot_linearity", lambda folder, corner, worst: {})
    monkeypatch.setattr(plots, "plot_settling", lambda folder, corner: {})
    monkeypatch.setattr(plots, "plot_noise", lambda folder, corner: {})
    monkeypatch.setattr(plots, "plot_glitch", lambda folder, corner: {})
    monkeypatch.setattr(plots, "plot_timing", lambda: {})
    assert plots.main([str(tmp_path), str(tmp_path)]) == 0
    assert "spectrum: not drawn" in capsys.readouterr().out


def test_main_writes_nothing_when_a_record_is_missing(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(posts, "transfer", lambda folder, vdd: (2 * np.arange(256) - 255) * LSB)
    for high_range in (0, 1):
        make_run(tmp_path, "linearity", f"typical_high_range_{high_range}", high_range, "inl_lsb = 0\n")
        noise_records(make_run(tmp_path, "noise", f"typical_high_range_{high_range}", high_range))
    make_run(tmp_path, "settling", "typical_high_range_1", 1)
    out = tmp_path / "out"
    out.mkdir()
    assert plots.main([str(tmp_path), str(out), "--worst-corner", "none"]) == 1
    assert "settling.txt" in capsys.readouterr().err
    assert not list(out.iterdir())


def test_main_fails_on_a_run_without_records(tmp_path, capsys):
    assert plots.main([str(tmp_path), str(tmp_path)]) == 1
    assert "no records of the linearity bench" in capsys.readouterr().err
