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


# timing from the latch-driven core

CURRENTS = np.array(WEIGHTS) * LSB
TRUE_TIMING = {"msb": (310e-12, 35e-12, -40e-12), "isb": (280e-12, 25e-12, -90e-12), "bin": (260e-12, 20e-12, -120e-12)}
TRUE_RC = 105e-12


def core_record(path, codes, timing=TRUE_TIMING, rc=TRUE_RC, vdd=1.2, columns=None):
    """A core record as the bench writes it, from the model's own step response."""
    time = np.arange(0, model_bench.sequence_stop(codes), 2e-12)
    phase = np.mod(time, model_bench.PERIOD)
    clock = np.interp(phase, [0, 50e-12, 2.5e-9, 2.55e-9, 5e-9], [0, vdd, vdd, 0, 0])
    edges = 2.525e-9 + model_bench.PERIOD * np.arange(len(codes))

    def level(code):
        on = np.array(model_bench.cell_on(code))
        return -model_bench.LOAD * (CURRENTS[on].sum() - CURRENTS[~on].sum())

    difference = np.full(time.size, level(codes[0]))
    gates = np.zeros((time.size, 2 * model_bench.CELLS))
    for k in range(model_bench.CELLS):
        gates[:, 2 * k + 1] = vdd if not model_bench.cell_on(codes[0])[k] else 0.0
        gates[:, 2 * k] = vdd - gates[:, 2 * k + 1]
    for index in range(1, len(codes)):
        before, after = model_bench.cell_on(codes[index - 1]), model_bench.cell_on(codes[index])
        for group, cells in model_bench.GROUPS.items():
            delay, tau, charge = timing[group]
            moved = [k for k in cells if before[k] != after[k]]
            change = sum(-2 * model_bench.LOAD * CURRENTS[k] * (1 if after[k] else -1) for k in moved)
            difference += change * model_bench.step_response(time - edges[index], rc, delay, tau, charge)
            for k in moved:
                ramp = np.clip((time - edges[index] - delay + 20e-12) / 40e-12, 0, 1)
                gp = vdd * (ramp if after[k] else 1 - ramp)
                later = time >= edges[index]
                gates[later, 2 * k], gates[later, 2 * k + 1] = gp[later], vdd - gp[later]
    loads = [0.5e-3 - difference / (2 * model_bench.LOAD), 0.5e-3 + difference / (2 * model_bench.LOAD)]
    senses = np.tile(CURRENTS, (time.size, 1))
    vectors = np.column_stack([clock, *loads, gates, senses])
    if columns is not None:
        vectors = vectors[:, :columns]
    write_record(path, time, vectors.T)
    return time, difference, edges


def test_step_response_area():
    time = np.arange(0, 5e-9, 0.1e-12)
    response = model_bench.step_response(time, 100e-12, 300e-12, 30e-12, -50e-12)
    # the area short of a unit step is delay + tau + rc - charge
    assert np.trapezoid(1 - response, time) == pytest.approx(480e-12, rel=1e-4)
    assert model_bench.step_response(np.array([4e-9]), 100e-12, 300e-12, 100e-12, 0)[0] == pytest.approx(1)


def test_fit_reads_back_known_timing(tmp_path):
    codes = model_bench.CALIBRATION
    core_record(tmp_path / "core.txt", codes)
    record = model_bench.read_core(tmp_path / "core.txt", 1.2, codes)
    rc, timings, crossings, delays, taus, charges = model_bench.fit_core(record, CURRENTS)
    assert rc == pytest.approx(TRUE_RC, rel=0.01)
    for group, (delay, tau, charge) in TRUE_TIMING.items():
        assert timings[group].delay == pytest.approx(delay, abs=1e-12)
        assert timings[group].tau == pytest.approx(tau, rel=0.03)
        assert timings[group].charge == pytest.approx(charge, abs=2e-12)
        cells = list(model_bench.GROUPS[group])
        assert crossings[cells] == pytest.approx(delay, abs=1e-12)
        assert delays[cells] == pytest.approx(delay, abs=1e-12)
        assert charges[cells] == pytest.approx(charge * CURRENTS[cells], rel=0.05)


def test_dynamic_error_on_records(tmp_path):
    core_record(tmp_path / "core.txt", model_bench.SEQUENCE)
    record = model_bench.read_core(tmp_path / "core.txt", 1.2)
    transistors = record.averages()
    assert transistors.size == len(model_bench.SEQUENCE)

    # the full-scale step out of 0: settled level less each group's area short of the step
    step = len(model_bench.CALIBRATION)
    assert model_bench.SEQUENCE[step - 1:step + 1] == [0, 255]
    expected = model_bench.LOAD * CURRENTS.sum()
    for group, (delay, tau, charge) in TRUE_TIMING.items():
        change = -2 * model_bench.LOAD * CURRENTS[list(model_bench.GROUPS[group])].sum()
        expected -= change * (charge - delay - model_bench.MODEL_LEAD - tau - TRUE_RC) / model_bench.PERIOD
    assert -transistors[step] == pytest.approx(expected, rel=1e-4)

    lsb = 2 * model_bench.LOAD * LSB
    model = transistors.copy()
    model[3] += 5 * lsb
    model[step + 1] -= 0.3 * lsb
    # the calibration codes are not judged
    assert model_bench.dynamic_error(model, transistors, lsb) == pytest.approx(0.3, rel=1e-9)
    with pytest.raises(ValueError, match="differ"):
        model_bench.dynamic_error(model[:-1], transistors, lsb)
    model[-1] = np.nan
    with pytest.raises(ValueError, match="unknown"):
        model_bench.dynamic_error(model, transistors, lsb)


def test_broken_core_records_refused(tmp_path):
    codes = model_bench.CALIBRATION
    core_record(tmp_path / "short.txt", codes[:-1])
    with pytest.raises(ValueError, match="before the last code"):
        model_bench.read_core(tmp_path / "short.txt", 1.2, codes)
    core_record(tmp_path / "narrow.txt", codes, columns=40)
    with pytest.raises(ValueError, match="vectors"):
        model_bench.read_core(tmp_path / "narrow.txt", 1.2, codes)
    # a record in which nothing moves
    core_record(tmp_path / "still.txt", [0] * len(codes))
    record = model_bench.read_core(tmp_path / "still.txt", 1.2, codes)
    with pytest.raises(ValueError, match="did not move"):
        model_bench.fit_core(record, CURRENTS)
    # a sense source on the wrong net
    core_record(tmp_path / "core.txt", codes)
    record = model_bench.read_core(tmp_path / "core.txt", 1.2, codes)
    record.senses[:, 4] = 0.0
    with pytest.raises(ValueError, match="cell 4"):
        model_bench.fit_core(record, CURRENTS)
    text = (tmp_path / "core.txt").read_text()
    (tmp_path / "core.txt").write_text(text[:-20])
    with pytest.raises(ValueError, match="truncated"):
        model_bench.read_core(tmp_path / "core.txt", 1.2, codes)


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


def test_switch_sizes_read_from_the_switch_row(tmp_path):
    sizes = model_bench.switch_sizes()
    assert len(sizes) == 20 and sizes[0] == ("24u", 12) and sizes[19][0] == "1.5u"
    row = tmp_path / "switchrow.spice"
    row.write_text("XMP0 ioutp gp0 cell0 vss sg13_lv_nmos w=1u l=0.2u ng=1\n")
    with pytest.raises(ValueError, match="expected 0 to 19"):
        model_bench.switch_sizes(row)


def test_core_lines_put_a_sense_source_on_every_cell(tmp_path):
    lines = model_bench.core_lines()
    assert sum(line.startswith("Vsense") for line in lines) == model_bench.CELLS
    core = tmp_path / "core.spice"
    cells = " ".join(f"cell{k}" for k in range(model_bench.CELLS))
    gates = " ".join(f"gp{k} gn{k}" for k in range(model_bench.CELLS))
    core.write_text(".subckt core ioutp ioutn vdd vss\n* cells\n"
                    f"xsources clk {gates} {cells} vdd vss core_sources\n"
                    f"xswitchrow ioutp ioutn {gates} {cells} vss switchrow\n"
                    "cwirep ioutp vss 40f\n.ends core\n")
    lines = model_bench.core_lines(core)
    assert lines[0].endswith(f"{cells} vdd 0 core_sources")
    assert lines[1].startswith("xswitchrow railp railn gp0 gn0") and " tail3 " in lines[1] and " cell3 " not in lines[1]
    assert "cwirep railp 0 40f" in lines
    assert "Vsense3 tail3 cell3 0" in lines
    core.write_text(core.read_text().replace("cell5 cell6 cell7 cell8 cell9 cell10 cell11 cell12 cell13 cell14 cell15 cell16 cell17 cell18 cell19 vss switchrow",
                                             "cell6 cell6 cell7 cell8 cell9 cell10 cell11 cell12 cell13 cell14 cell15 cell16 cell17 cell18 cell19 vss switchrow"))
    with pytest.raises(ValueError, match="cell5 on 0 ports"):
        model_bench.core_lines(core)
    core.write_text(core.read_text().replace("cell6 cell6", "cell5 cell6").replace("40f\n", "\n+ 40f\n", 1))
    with pytest.raises(ValueError, match="continued"):
        model_bench.core_lines(core)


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
def test_model_sequence_carries_the_fitted_area(model):
    """A step's period average in the model is the one the fit assumes."""
    rho, rc = -80e-12, 100e-12
    cells = ideal_cells()
    for k, cell in enumerate(cells):
        cell.delay, cell.tau, cell.charge = 250e-12, 40e-12, rho * WEIGHTS[k] * LSB
    units = model_bench.plan_units(floorplan.placement())
    text = model_bench.parameter_text(1.2, rc / model_bench.LOAD, cells, units)
    # the first period holds the way out of the decoder's reset
    averages = model.codes(text, [0, 0, 255, 0, 255, 128])
    full = model_bench.LOAD * 255 * LSB
    # its periods start 1 ps ahead of the edge
    short = (rho - 251e-12 - 40e-12 - rc) / model_bench.PERIOD
    assert averages[1] == pytest.approx(full, rel=1e-9)
    assert averages[2] == pytest.approx(-full - 2 * full * short, rel=1e-6)
    assert averages[3] == pytest.approx(full + 2 * full * short, rel=1e-6)
    with pytest.raises(RuntimeError, match="exited"):
        model.codes(text, [])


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


def test_shorted_devices_dropped():
    text = "\n".join([
        ".subckt array a vbn vss",
        "X1 a vbn vss vss sg13_lv_nmos w=2.5u l=4u",
        "X2 vss vss vss vss sg13_lv_nmos w=2.5u l=4u",
        "+ pre_layout=0",
        "X3 VSS vss Vss vss sg13_lv_pmos w=1u l=1u",
        "X4 vss vss vss vss sg13_hv_nmos w=1u l=1u",
        "X5 vss vss vss vss rppd w=1u l=1u",
        "C1 a vss 1f",
        "X6 a a a a sg13_lv_nmos w=1u l=1u",
        "X7 a a a vss sg13_lv_nmos w=1u l=1u",
        ".ends array",
    ])
    kept, dropped = model_bench.without_shorted_devices(text)
    assert dropped == 4
    assert kept.splitlines() == [".subckt array a vbn vss", "X1 a vbn vss vss sg13_lv_nmos w=2.5u l=4u",
                                 "X5 vss vss vss vss rppd w=1u l=1u", "C1 a vss 1f",
                                 "X7 a a a vss sg13_lv_nmos w=1u l=1u", ".ends array"]


def test_parallel_devices_merged():
    lines = [
        ".subckt switchrow ioutp ioutn gp0 cell0 vss",
        "X0 cell0 gp0 ioutp vss sg13_lv_nmos ad=0.38p w=2u l=0.2u",
        "X1 ioutn gp0 ioutn vss sg13_lv_nmos ad=0.228p w=1.2u l=0.2u",
        "X2 cell0 gp0 ioutp vss sg13_lv_nmos ad=0.38p w=2u l=0.2u",
        "X3 cell0 gp0 ioutp vss sg13_lv_nmos ad=0.68p w=2u l=0.2u",
        "X4 CELL0 gp0 ioutp vss sg13_lv_nmos AD=0.38p w=2u l=0.2u",
        "X5 ioutp gp0 cell0 vss sg13_lv_nmos ad=0.38p w=2u l=0.2u",
        "X6 cell0 gp0 ioutp vss sg13_lv_nmos ad=0.38p w=2u l=0.2u m=2",
        "X7 cell0 gp0 ioutp vss sg13_lv_nmos ad=0.38p w=2u l=0.2u",
        "+ pre_layout=0",
        "R1 cell0 vss 1k",
        "R2 cell0 vss 1k",
        ".ends switchrow",
        ".subckt other cell0 gp0 ioutp vss",
        "X0 cell0 gp0 ioutp vss sg13_lv_nmos ad=0.38p w=2u l=0.2u",
        ".ends other",
    ]
    merged, count = model_bench.with_parallel_devices_merged("\n".join(lines))
    # X2 and X4 (the same but for case) join X0; a differing parameter, a
    # swapped drain and source, m= of its own, a continued line, other
    # elements and another subcircuit are kept
    assert count == 2
    expected = lines[:1] + [lines[1] + " m=3", lines[2], lines[4]] + lines[6:]
    assert merged.splitlines() == expected
