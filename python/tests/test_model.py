import math

import numpy as np
import pytest

from pyrstep import model


@pytest.fixture(scope="session")
def binary(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model_build"))["binary"]


@pytest.fixture(scope="session")
def tt():
    return model.fit(model.TT_FIGURES)


def first_order_bandwidth(g, fs):
    # |G / (z - 1 + G)| = 1/sqrt(2) on the unit circle
    cosine = (1 + (1 - g) ** 2 - 2 * g**2) / (2 * (1 - g))
    return math.acos(cosine) / (2 * math.pi) * fs


def test_linear_loop_first_order_known_answer():
    figures = model.linear_figures(0.1, 0.0, 0.0)
    assert figures["bandwidth_hz"] == pytest.approx(first_order_bandwidth(0.1, 250e6), rel=2e-3)
    assert figures["peaking_db"] == pytest.approx(0.0, abs=1e-6)
    assert abs(model.linear_transfer([1e3], 0.1, 0.0, 0.0)[0] - 1) < 1e-3


def test_linear_loop_latency_and_gain():
    short = model.linear_figures(0.125, 1 / 48, 1.0)
    long = model.linear_figures(0.125, 1 / 48, 2.25)
    assert long["peaking_db"] > short["peaking_db"] + 0.1
    half = model.linear_figures(0.0625, 1 / 48, 1.75)
    full = model.linear_figures(0.125, 1 / 48, 1.75)
    assert 0.4 < half["bandwidth_hz"] / full["bandwidth_hz"] < 0.6
    assert 7.5e6 < full["bandwidth_hz"] < 9.6e6
    with pytest.raises(ValueError):
        model.linear_transfer([1e6], -0.1, 0.0, 1.0)


def test_transfer_figures_any_order_and_bad_input():
    frequencies = np.array([1e6, 2e6, 4e6, 8e6, 16e6])
    magnitude = np.array([1.1, 1.05, 0.9, 0.6, 0.3])
    forward = model.transfer_figures(frequencies, magnitude)
    backward = model.transfer_figures(frequencies[::-1], magnitude[::-1])
    assert forward == backward
    assert 4e6 < forward["bandwidth_hz"] < 8e6
    assert forward["peaking_db"] == pytest.approx(20 * math.log10(1.1))
    with pytest.raises(ValueError, match="stays above"):
        model.transfer_figures(frequencies, np.ones(5))
    with pytest.raises(ValueError, match="finite"):
        model.transfer_figures(frequencies, np.array([1.0, np.nan, 0.9, 0.6, 0.3]))
    with pytest.raises(ValueError, match="lowest"):
        model.transfer_figures(frequencies, np.array([0.5, 0.4, 0.3, 0.2, 0.1]))


def test_worst_picks_either_order():
    rows = [{"n": 8, "peaking_db": 1.4}, {"n": 16, "peaking_db": 1.1}]
    assert model.worst(rows, "peaking_db")["n"] == 8
    assert model.worst(rows[::-1], "peaking_db")["n"] == 8
    assert model.worst(rows, "peaking_db", largest=False)["n"] == 16
    assert model.worst(rows[::-1], "peaking_db", largest=False)["n"] == 16
    with pytest.raises(ValueError):
        model.worst([{"peaking_db": float("nan")}], "peaking_db")
    with pytest.raises(ValueError):
        model.worst([], "peaking_db")


def test_nearer_band_keeps_the_band_nearer_the_target():
    periods = {20: 1 / 3.90e9, 21: 1 / 4.03e9}
    assert model.nearer_band(periods.get, 20, 4.0e9) == 21
    assert model.nearer_band(periods.get, 20, 3.94e9) == 20
    tie = {20: 1 / 3.9e9, 21: 1 / 4.1e9}
    assert model.nearer_band(tie.get, 20, 4.0e9) == 20
    assert model.nearer_band({63: 1 / 4.0e9}.get, 63, 4.1e9) == 63


def test_fit_is_period_linear(tt):
    assert tt.period(54, tt.fine_period_preset) == pytest.approx(250e-12, rel=1e-9)
    assert tt.fine_period_preset - tt.fine_frequency_preset == pytest.approx(0.85, abs=0.05)
    top = model.operating_point(tt, 16)
    assert (top["band"], top["kdco_hz"]) == (54, pytest.approx(18.227e6, rel=1e-6))
    bottom = model.operating_point(tt, 8)
    assert bottom["kdco_hz"] == pytest.approx(4.6e6, rel=0.06)
    assert 4 <= bottom["fine"] <= 28
    assert top["kdco_local_hz"] / top["kdco_hz"] == pytest.approx(1.033, abs=0.005)


def test_fit_refuses_missing_or_garbled_figures():
    figures = dict(model.TT_FIGURES)
    del figures["kdco_hz"]
    with pytest.raises(model.ModelError, match="kdco_hz"):
        model.fit(figures)
    with pytest.raises(model.ModelError, match="not a number"):
        model.fit(dict(model.TT_FIGURES, f_fine2="3.69 GHz"))
    with pytest.raises(model.ModelError, match="finite"):
        model.fit(dict(model.TT_FIGURES, tdc_step_s=float("nan")))
    with pytest.raises(model.ModelError, match="disagrees"):
        model.fit(dict(model.TT_FIGURES, kdco_hz=2 * model.TT_FIGURES["kdco_hz"]))
    with pytest.raises(model.ModelError, match="unknown"):
        model.fit(model.TT_FIGURES, blocks={"divider_dealy_s": 1e-12})


def test_parse_refuses_garbled_or_cut_records(tmp_path):
    good = "R 0 1500.0000\nF 1600.0000\nE 1 -1.0000 1000000000.0000 0.0000 0\n"
    path = tmp_path / "run.txt"
    path.write_text(good)
    assert len(model.parse(path)["ref"]) == 1
    path.write_text(good.replace("F 1600.0000", "F 16x0.0000"))
    with pytest.raises(model.ModelError, match="garbled"):
        model.parse(path)
    path.write_text(good.splitlines()[0] + "\n")
    with pytest.raises(model.ModelError, match="end record"):
        model.parse(path)
    with pytest.raises(model.ModelError, match="wrote no"):
        model.parse(tmp_path / "missing.txt")


def test_build_reads_the_project_rtl(binary):
    depend = sorted(binary.parent.glob("*__ver.d"))
    assert depend
    text = depend[0].read_text()
    assert str(model.RTL / "pyrstep_loop.sv") in text
    assert str(model.RTL / "pyrstep_filter.sv") in text


def test_run_refuses_missing_or_garbled_parameter(binary, tt, tmp_path):
    gains = model.gear_gains(tt, 16, "narrow")
    arguments = model.plusargs(tt, 16, gains, 10)
    missing = [a for a in arguments if not a.startswith("+tdc_step_ps=")]
    with pytest.raises(model.ModelError, match="tdc_step_ps not given"):
        model.run(binary, missing, tmp_path, "missing")
    assert "tdc_step_ps not given" in (tmp_path / "missing.log").read_text()
    garbled = [("+tdc_step_ps=abc" if a.startswith("+tdc_step_ps=") else a) for a in arguments]
    with pytest.raises(model.ModelError, match="failed"):
        model.run(binary, garbled, tmp_path, "garbled")


def test_phase_step_reads_and_corrects_both_signs(binary, tt, tmp_path):
    late = model.phase_step(tt, 30e-12, 12, binary, tmp_path / "late")
    assert late["first_error_s"] == pytest.approx(30e-12, abs=0.01e-12)
    assert late["reading_steps"][0] == -6.5
    assert late["error_s"][0] == pytest.approx(-(30e-12 + tt.tdc_zero_s), abs=0.01e-12)
    assert abs(late["error_s"][-1]) < 0.5 * abs(late["error_s"][0])
    assert late["word"][1] > late["word"][0]
    early = model.phase_step(tt, -20e-12, 12, binary, tmp_path / "early")
    assert early["reading_steps"][0] == 4.5
    assert early["word"][1] < early["word"][0]
    assert abs(early["error_s"][-1]) < 0.5 * abs(early["error_s"][0])


def test_select_window_and_phase_moves(binary, tt, tmp_path):
    gains = model.gear_gains(tt, 16, "narrow")
    cycle, step, _ = model.place(binary, tt, 16, gains, 0.0, tmp_path)
    moved = model.run(binary, model.plusargs(tt, 16, gains, cycle + 60, step=(cycle, step),
                                             code_change=(cycle + 40, 6)), tmp_path, "legal")
    error = model.per_cycle(moved)["error_s"]
    assert np.diff(error[30:50]).min() == pytest.approx(-6 * 250e-12 / 32, abs=6e-12)
    assert np.abs(error[20:38]).max() < 2 * tt.tdc_step_s
    late = tt.replace(mux_retime_s=90e-12)
    with pytest.raises(model.ModelError, match="failed"):
        model.run(binary, model.plusargs(late, 16, gains, 40, code_change=(20, 6)), tmp_path, "late")
    assert "select change lands" in (tmp_path / "late.log").read_text()
    with pytest.raises(model.ModelError, match="failed"):
        model.run(binary, model.plusargs(tt, 16, gains, 40, code_change=(20, 11)), tmp_path, "jump")
    assert "makes an edge" in (tmp_path / "jump.log").read_text()


def test_tdc_step_doubled_halves_bandwidth_as_predicted(binary, tt, tmp_path):
    options = dict(record=512, settle=256, lead=200, shares=(0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.5, 2.0))
    nominal = model.transfer(binary, tt, 16, "narrow", tmp_path / "nominal", **options)
    doubled = model.transfer(binary, tt, 16, "narrow", tmp_path / "doubled", step_s=2 * tt.tdc_step_s, **options)
    for result in (nominal, doubled):
        assert result["bandwidth_hz"] == pytest.approx(result["predicted_bandwidth_hz"], rel=0.08)
    measured = doubled["bandwidth_hz"] / nominal["bandwidth_hz"]
    predicted = doubled["predicted_bandwidth_hz"] / nominal["predicted_bandwidth_hz"]
    assert measured == pytest.approx(predicted, rel=0.1)
    assert measured < 0.65


def test_hunt_windows_finds_the_worst_either_end():
    n, cycles = 16, 64
    edges = 1e-9 + np.arange(cycles) * 4e-9
    reading = np.full(cycles, 0.5)
    for spot in (0, cycles - 1):
        spiked = reading.copy()
        spiked[spot] = -1.5
        assert model.hunt_windows(spiked, edges, n)[0] == 1.5
    slow = edges.copy()
    slow[40:] += 12.8e-12
    worst_reading, worst_ppm = model.hunt_windows(reading, slow, n)
    assert worst_reading == 0.5
    assert worst_ppm == pytest.approx(12.8e-12 / (31 * 4e-9) * 1e6, rel=0.01)
    with pytest.raises(ValueError):
        model.hunt_windows(reading[:10], edges[:10], n)
    with pytest.raises(ValueError):
        model.hunt_windows(np.where(np.arange(cycles) == 3, np.nan, reading), edges, n)


def test_loop_codes_put_each_gear_on_the_ports():
    loop = {"narrow": {"kp_code": 4155, "ki_code": 87}, "wide": {"kp_code": 6650, "ki_code": 208}}
    assert model.loop_codes(loop, "narrow") == {"kp_narrow": 4155, "ki_narrow": 87, "kp_wide": 6650,
                                                "ki_wide": 208, "skip_wide": 1}
    assert model.loop_codes(loop, "wide") == {"kp_narrow": 6650, "ki_narrow": 208, "kp_wide": 6650,
                                              "ki_wide": 208, "skip_wide": 1}
    assert model.loop_codes(loop, "start")["skip_wide"] == 0
    with pytest.raises(model.ModelError):
        model.loop_codes(loop, "fast")


STEPS = {"entered_band": 37, "entered_kdco": 641, "entered_preset": 1161, "entered_acquisition": 1239,
         "entered_trim": 1581, "entered_gain": 2029, "entered_gains": 2249, "entered_ramp": 2301,
         "ramp_arrived": 2366, "lock_cycles": 2438}


def test_step_cycles_known_answer():
    steps = model.step_cycles(STEPS)
    assert list(steps) == list(model.STEP_NAMES)
    assert steps["start"] == 37 and steps["band search"] == 604 and steps["Kdco"] == 520
    assert steps["acquisition"] == 342 and steps["ramp"] == 65 and steps["lock detection"] == 72
    assert sum(steps.values()) == 2438


def test_step_cycles_refuse_a_missing_or_unreached_or_reordered_step():
    with pytest.raises(model.ModelError, match="not reached"):
        model.step_cycles({key: value for key, value in STEPS.items() if key != "entered_trim"})
    with pytest.raises(model.ModelError, match="not reached"):
        model.step_cycles(dict(STEPS, entered_ramp=-1))
    with pytest.raises(model.ModelError, match="out of order"):
        model.step_cycles(dict(STEPS, entered_gain=STEPS["entered_gains"], entered_gains=STEPS["entered_gain"]))
