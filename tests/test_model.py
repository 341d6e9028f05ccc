import shutil

import numpy as np
import pytest

from huesteer import floorplan, longrun, measure, model_bench

LSB = 7.8125e-6
WEIGHTS = [16] * 15 + [4] * 3 + [2, 1]
needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog missing")


def write_record(path, scale, columns):
    with open(path, "w") as stream:
        for x, row in zip(scale, np.atleast_2d(np.array(columns).T)):
            stream.write(" ".join(f"{x:.12e} {value:.12e}" for value in row) + "\n")


def ideal_cells(conductance=0.0):
    line = lambda weight, g: model_bench.Line(weight * LSB, g)  # noqa: E731
    return [model_bench.Cell(line(w, conductance * w), line(w, conductance * w), line(0, 0), line(0, 0), 60e-12, 30e-12)
            for w in WEIGHTS]


# timing of a cell's step

@pytest.mark.parametrize("delay, tau", [(60e-12, 30e-12), (20e-12, 80e-12)])
def test_step_timing_first_order(delay, tau):
    time = np.arange(0, 3e-9, 0.5e-12)
    share = np.where(time > 1e-9 + delay, 1 - np.exp(-(time - 1e-9 - delay) / tau), 0.0)
    found = model_bench.step_timing(time, share, 1e-9)
    assert found[0] == pytest.approx(delay, abs=1.5e-12)
    assert found[1] == pytest.approx(tau, rel=0.03)


def test_step_timing_keeps_net_charge_of_a_spike():
    time = np.arange(0, 3e-9, 0.5e-12)
    share = np.where(time > 1.06e-9, 1 - np.exp(-(time - 1.06e-9) / 30e-12), 0.0)
    # a spike of -0.5 over 20 ps moves the centre of area by 10 ps later
    spike = np.where((time >= 1e-9) & (time < 1.02e-9), -0.5, 0.0)
    plain = sum(model_bench.step_timing(time, share, 1e-9))
    spiked = sum(model_bench.step_timing(time, share + spike, 1e-9))
    assert spiked - plain == pytest.approx(10e-12, abs=0.6e-12)


# sweeps

def test_fit_line_and_too_few_points():
    voltage = np.linspace(1.0, 1.25, 26)
    line = model_bench.fit_line(voltage, 2e-3 + 1e-6 * (voltage - 1.2), 1.2, 1.09)
    assert line.a == pytest.approx(2e-3, rel=1e-9) and line.g == pytest.approx(1e-6, rel=1e-6)
    with pytest.raises(ValueError, match="fewer than 3"):
        model_bench.fit_line(voltage, voltage, 1.2, 1.195)


def test_transistor_transfer_takes_whole_codes(tmp_path):
    codes = np.arange(0, 255.5, 0.5)
    write_record(tmp_path / "reference_high.txt", codes, [codes * LSB, (255 - codes) * LSB, codes, codes])
    p, n = model_bench.transistor_transfer(tmp_path, "high")
    assert np.allclose(p / LSB, np.arange(256)) and np.allclose(n / LSB, 255 - np.arange(256))

    write_record(tmp_path / "reference_low.txt", codes[:-2], [codes[:-2]] * 4)
    with pytest.raises(ValueError, match="codes 0 to 255"):
        model_bench.transistor_transfer(tmp_path, "low")
    (tmp_path / "reference_low.txt").write_text("0 1 0 2\n1 garbled\n")
    with pytest.raises(ValueError):
        model_bench.transistor_transfer(tmp_path, "low")
    with pytest.raises(OSError):
        model_bench.transistor_transfer(tmp_path / "missing", "high")


def test_units_of_floorplan():
    units = model_bench.plan_units(floorplan.placement())
    assert len(units) == 65
    shares = np.zeros(model_bench.CELLS)
    for cell, share, _ in units:
        shares[cell] += share
    assert np.allclose(shares, 1)
    drawn = {slot: entry for slot, entry in
             ((slot, ("msb1", 4, 8)) for slot in floorplan.placement()["msb1"])}
    with pytest.raises(ValueError, match="no unit drives"):
        model_bench.units_of(drawn)


def test_switch_sizes_read_from_the_core(tmp_path):
    sizes = model_bench.switch_sizes()
    assert len(sizes) == 20 and sizes[0] == ("24u", 12) and sizes[19][0] == "1.5u"
    core = tmp_path / "core.spice"
    core.write_text("xswitch0 a b c d e f switch w=1u ng=1\n")
    with pytest.raises(ValueError, match="expected 0 to 19"):
        model_bench.switch_sizes(core)


# the model in Icarus

@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return model_bench.Model(tmp_path_factory.mktemp("model"))


@needs_icarus
def test_model_sweep_matches_its_equations(model):
    conductance = 2e-9
    cells = ideal_cells(conductance / LSB)
    units = model_bench.plan_units(floorplan.placement())
    p, n = model.sweep(model_bench.parameter_text(1.2, 2e-12, cells, units))
    codes = np.arange(256)
    # i = a + g (v - vdd) with v = vdd - 50 i, so i = a / (1 + 50 g)
    assert p / LSB == pytest.approx(codes / (1 + 50 * conductance / LSB * codes), rel=1e-9)
    assert n / LSB == pytest.approx((255 - codes) / (1 + 50 * conductance / LSB * (255 - codes)), rel=1e-9)


@needs_icarus
@pytest.mark.parametrize("angle", [0, 30, 135, 270])
def test_model_gradient_matches_the_floorplan(model, angle):
    """The model's cells, built from the drawn units, against the floorplan's own sum."""
    units = model_bench.plan_units(floorplan.placement())
    errors = floorplan.linear_gradient(angle, 1.0)
    base = model.sweep(model_bench.parameter_text(1.2, 2e-12, ideal_cells(), units))
    moved = model.sweep(model_bench.parameter_text(1.2, 2e-12, ideal_cells(), units, errors))
    found = measure.linearity(moved[0] - moved[1]).inl - measure.linearity(base[0] - base[1]).inl
    expected = floorplan.evaluate(floorplan.placement(), errors)[1]
    assert found == pytest.approx(expected, abs=1e-9)


@needs_icarus
def test_model_rejects_garbled_parameters(model):
    text = model_bench.parameter_text(1.2, 2e-12, ideal_cells(), model_bench.plan_units(floorplan.placement()))
    with pytest.raises(RuntimeError, match="exited"):
        model.sweep(text.replace("\n", "\nword\n", 3))
    with pytest.raises(RuntimeError, match="exited"):
        model.sweep(text.rsplit("\n", 3)[0] + "\n")


@needs_icarus
def test_model_sine_is_coherent_and_close_to_quantization(model):
    units = model_bench.plan_units(floorplan.placement())
    table = model.sine(model_bench.parameter_text(1.2, 2e-12, ideal_cells(), units), 256, 31)
    difference = table[:, 5] - table[:, 6]
    spectrum = measure.sfdr(difference, 31)
    assert spectrum.fundamental_bin == 31
    assert 50 < spectrum.sfdr_db < 80


# long runs

def test_unit_sigma_and_parameters(tmp_path):
    paths = []
    for sample in range(6):
        path = tmp_path / f"unitmatch_{sample}.txt"
        write_record(path, [0.55], np.array([[1.01, 0.99, 1.02, 0.98]]).T * 30e-6 * (1 + 0.1 * sample))
        paths.append(path)
    # deviations of 1 % and 2 % with 3 degrees of freedom a sample
    assert longrun.unit_sigma(paths) == pytest.approx(np.sqrt((2 * 1e-4 + 2 * 4e-4) / 3), rel=1e-9)
    with pytest.raises(ValueError, match="degrees of freedom"):
        longrun.unit_sigma(paths[:1])

    units = model_bench.plan_units(floorplan.placement())
    text = model_bench.parameter_text(1.2, 2e-12, ideal_cells(), units)
    (tmp_path / "parameters_high.txt").write_text(text)
    fixed, read = longrun.read_parameters(tmp_path / "parameters_high.txt")
    assert len(read) == 65 and fixed.count("\n") == 21
    fingers = longrun.unit_fingers(read)
    assert sorted(set(fingers)) == [1, 2, 4] and fingers.sum() == 4 * 63 + 3
    (tmp_path / "parameters_low.txt").write_text(text.rsplit("\n", 2)[0] + "\n")
    with pytest.raises(ValueError, match="unit table"):
        longrun.read_parameters(tmp_path / "parameters_low.txt")
