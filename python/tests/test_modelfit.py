import re

import pytest

from pyrstep import cosim, model, modelfit, quantum

LAW = {"reference_band": 54, "period_ref_s": 273.4e-12, "band_step_s": 12.86e-12, "bow_s": 0.0173e-12,
       "fine_step_s": 1.178e-12, "fine_slope_s": 0.0}


def runs(law=LAW, bands=(54, 45, 35), codes=(2, 30)):
    return [(band, ones, modelfit.law_period(law, band, ones)) for band in bands for ones in codes]


def blocks():
    return {
        "oscillator": runs(),
        "probes": [(band, modelfit.law_period(LAW, band, 16)) for band in (32, 63)],
        "taps": [0.30 + 0.0156 * k for k in range(17)],
        "tdc": {"step_s": 4.96e-12, "zero_s": -1.1e-12, "ckr_delay_s": 41e-12},
        "divider": {"t_in_to_fb_s": 18.5e-12, "t_p0_to_ckd_s": 32.2e-12, "count_ok": True, "counts": [16, 16]},
        "trim": {"trim": 6, "delay_tap0_s": 160.3e-12, "sextant_error_s": 0.2e-12, "span_per_code_s": 3.44e-12},
    }


def row(n, gear, bandwidth, peaking, predicted_bandwidth=None, predicted_peaking=None):
    return {
        "n": n,
        "gear": gear,
        "bandwidth_hz": bandwidth * 1e6,
        "peaking_db": peaking,
        "predicted_bandwidth_hz": (predicted_bandwidth or bandwidth) * 1e6,
        "predicted_peaking_db": peaking if predicted_peaking is None else predicted_peaking,
    }


def test_band_law_known_answer():
    law = modelfit.band_law(runs())
    for name in ("period_ref_s", "band_step_s", "bow_s", "fine_step_s"):
        assert law[name] == pytest.approx(LAW[name], rel=1e-6), name
    assert law["reference_band"] == 54
    assert law["residual_max_s"] < 1e-18
    # 4 bands below the reference: 4 steps, 16 bows, 16 fine steps off
    assert modelfit.law_period(law, 50, 16) == pytest.approx(273.4e-12 + 4 * 12.86e-12 + 16 * 0.0173e-12
                                                             - 16 * 1.178e-12)
    # the step below band 45 is the slope there, larger than at the reference by the bow
    assert modelfit.law_step(law, 45) == pytest.approx(12.86e-12 + 18 * 0.0173e-12)


def test_band_law_fine_step_grows_toward_low_bands():
    sloped = dict(LAW, fine_slope_s=0.004e-12)
    law = modelfit.band_law(runs(sloped))
    assert law["fine_slope_s"] == pytest.approx(0.004e-12, rel=1e-6)
    assert law["fine_step_s"] == pytest.approx(1.178e-12, rel=1e-6)
    assert law["residual_max_s"] < 1e-18
    # 19 bands below the reference a code is 19 x 0.004 ps longer
    period = modelfit.law_period(law, 35, 2) - modelfit.law_period(law, 35, 30)
    assert period == pytest.approx(28 * (1.178e-12 + 19 * 0.004e-12))
    without = modelfit.band_law([(band, ones, modelfit.law_period(LAW, band, ones) + (0.004e-12 * (band - 54) * ones))
                                 for band, ones, _ in runs()])
    assert without["fine_slope_s"] == pytest.approx(0.004e-12, rel=1e-6)


def test_band_law_residual_in_lsb():
    points = runs(bands=(54, 48, 45, 35))
    band, ones, period = points[0]
    points[0] = (band, ones, period + 0.6e-12)
    law = modelfit.band_law(points)
    # least squares spreads the 0.6 ps over the eight runs and five terms, the moved run keeps a share
    assert 0.1e-12 < law["residual_max_s"] < 0.6e-12
    assert abs(law["residual_s"][0]) == pytest.approx(law["residual_max_s"])
    assert law["residual_max_lsb"] == pytest.approx(law["residual_max_s"] / law["fine_step_s"])


def test_band_law_sign_and_bad_runs():
    rising = runs(dict(LAW, band_step_s=-2e-12, bow_s=0.0))
    with pytest.raises(modelfit.FitError, match="band"):
        modelfit.band_law(rising)
    # a bow that turns the period up again inside the bands run
    turning = runs(dict(LAW, band_step_s=1e-12, bow_s=-0.1e-12))
    with pytest.raises(modelfit.FitError, match="band"):
        modelfit.band_law(turning)
    rising = runs(dict(LAW, fine_step_s=-1.0e-12))
    with pytest.raises(modelfit.FitError, match="fine"):
        modelfit.band_law(rising)
    with pytest.raises(modelfit.FitError, match="six"):
        modelfit.band_law(runs()[:5])
    with pytest.raises(modelfit.FitError, match="three bands"):
        modelfit.band_law(runs(bands=(54, 35)) * 2)
    garbled = runs()
    garbled[2] = (garbled[2][0], garbled[2][1], float("nan"))
    with pytest.raises(modelfit.FitError, match="finite"):
        modelfit.band_law(garbled)
    garbled[2] = (45, 2, "fast")
    with pytest.raises(modelfit.FitError, match="number"):
        modelfit.band_law(garbled)
    with pytest.raises(modelfit.FitError, match="band"):
        modelfit.band_law(runs(bands=(54, 40, 64)))


def test_search_band_and_plan():
    mid = lambda band: modelfit.law_period(LAW, band, 16)  # noqa: E731
    band = modelfit.search_band(mid, 4.0e9)
    below = max(code for code in range(64) if 1 / mid(code) < 4.0e9)
    assert band in (below, below + 1)
    assert abs(1 / mid(band) - 4.0e9) <= min(abs(1 / mid(below) - 4.0e9), abs(1 / mid(below + 1) - 4.0e9))
    probes = [(band, mid(band)) for band in (32, 63)]
    planned = modelfit.plan_bands(probes)
    line = lambda code: mid(32) + (mid(63) - mid(32)) * (code - 32) / 31  # noqa: E731
    assert planned[0] == modelfit.search_band(line, 4.0e9) and planned[-1] == modelfit.search_band(line, 2.0e9)
    assert planned == sorted(planned, reverse=True)
    with pytest.raises(modelfit.FitError):
        modelfit.plan_bands([(32, mid(63)), (63, mid(32))])


def test_fit_from_blocks_matches_law():
    law = modelfit.band_law(runs())
    presets, extra = modelfit.figures_for_fit(law, blocks())
    parameters = model.fit(presets, extra)
    point = model.operating_point(parameters, 16)
    assert 1 / parameters.period(point["band"], point["fine"]) == pytest.approx(4.0e9, rel=1e-9)
    # Kdco at 4.0 GHz is f^2 times the fine step: a factor of 2 in the step would show
    assert point["kdco_local_hz"] == pytest.approx(4.0e9**2 * 1.178e-12, rel=1e-6)
    # the model's own law reproduces the band law at every band the search can pick
    for band in (35, 44, 54):
        assert parameters.period(band, 16) == pytest.approx(modelfit.law_period(law, band, 16), rel=1e-9)
    assert parameters.tdc_step_s == 4.96e-12 and parameters.divider_delay_s == 18.5e-12
    assert parameters.divider_ckd_delay_s == 32.2e-12 and parameters.interp_delay_code0_s == 160.3e-12


@pytest.mark.parametrize("block, name", [("tdc", "step_s"), ("tdc", "zero_s"), ("divider", "t_in_to_fb_s"),
                                         ("trim", "delay_tap0_s"), ("tdc", "ckr_delay_s"),
                                         ("trim", "span_per_code_s"), ("divider", "t_p0_to_ckd_s")])
def test_missing_or_garbled_block_figure_fails(block, name):
    law = modelfit.band_law(runs())
    missing = blocks()
    del missing[block][name]
    with pytest.raises(modelfit.FitError, match=name):
        modelfit.figures_for_fit(law, missing)
    for bad in (float("nan"), "garbled", None):
        garbled = blocks()
        garbled[block][name] = bad
        with pytest.raises(modelfit.FitError, match=name):
            modelfit.figures_for_fit(law, garbled)


def test_missing_block_run_and_bad_taps_fail():
    law = modelfit.band_law(runs())
    for block in ("tdc", "divider", "trim"):
        missing = blocks()
        del missing[block]
        with pytest.raises(modelfit.FitError, match=block):
            modelfit.figures_for_fit(law, missing)
    miscount = blocks()
    miscount["divider"]["count_ok"] = False
    with pytest.raises(modelfit.FitError, match="miscounts"):
        modelfit.figures_for_fit(law, miscount)
    short = blocks()
    short["taps"] = short["taps"][:16]
    with pytest.raises(modelfit.FitError, match="17"):
        modelfit.figures_for_fit(law, short)
    falling = blocks()
    falling["taps"] = falling["taps"][::-1]
    with pytest.raises(modelfit.FitError, match="rise"):
        modelfit.figures_for_fit(law, falling)


def test_summary_min_and_max_not_swapped():
    rows = [row(8, "narrow", 7.9, 0.9), row(16, "narrow", 9.1, 1.1), row(8, "wide", 17.0, 1.4),
            row(16, "wide", 19.5, 1.2)]
    summary = modelfit.summarise(rows)
    assert summary["bw_min_mhz"] == pytest.approx(7.9) and summary["bw_min_n"] == 8
    assert summary["bw_max_narrow_mhz"] == pytest.approx(9.1)
    assert summary["bw_max_wide_mhz"] == pytest.approx(19.5)
    assert summary["bw_max_mhz"] == pytest.approx(9.1)
    assert summary["peaking_narrow_db"] == pytest.approx(1.1)
    assert summary["peaking_wide_db"] == pytest.approx(1.4)
    assert summary["peaking_db"] == pytest.approx(1.4)
    # both bounds come from the narrow gear, the loop after calibration
    assert summary["bw_min_mhz"] < summary["bw_max_mhz"] < summary["bw_max_wide_mhz"]


@pytest.mark.parametrize("order", [1, -1])
def test_summary_worst_in_either_order(order):
    narrow = [row(8, "narrow", 8.0, 0.8, 8.8, 0.8), row(12, "narrow", 6.5, 1.6, 6.5, 1.0),
              row(16, "narrow", 11.0, 1.0)]
    wide = [row(8, "wide", 21.0, 1.2), row(16, "wide", 18.0, 1.9)]
    summary = modelfit.summarise((narrow + wide)[::order])
    assert summary["bw_min_mhz"] == pytest.approx(6.5) and summary["bw_min_n"] == 12
    assert summary["bw_max_narrow_mhz"] == pytest.approx(11.0)
    assert summary["bw_max_wide_mhz"] == pytest.approx(21.0)
    assert summary["bw_max_mhz"] == pytest.approx(11.0)
    assert summary["peaking_narrow_db"] == pytest.approx(1.6)
    assert summary["peaking_db"] == pytest.approx(1.9)
    assert summary["linear_bw_error_pct"] == pytest.approx(100 * (1 - 8.0 / 8.8))
    assert summary["linear_peaking_error_db"] == pytest.approx(0.6)
    assert summary["linear_ok"] == 0


def test_summary_max_is_the_narrow_gear_in_either_order():
    summary = modelfit.summarise([row(8, "narrow", 26.0, 0.5), row(8, "wide", 20.0, 0.5)])
    assert summary["bw_max_mhz"] == pytest.approx(26.0)
    summary = modelfit.summarise([row(8, "wide", 30.0, 0.5), row(8, "narrow", 26.0, 0.5)])
    assert summary["bw_max_mhz"] == pytest.approx(26.0)
    assert summary["bw_max_wide_mhz"] == pytest.approx(30.0)


def test_summary_bad_rows_fail():
    good = [row(8, "narrow", 8.0, 1.0), row(8, "wide", 18.0, 1.2)]
    with pytest.raises(modelfit.FitError, match="wide"):
        modelfit.summarise(good[:1])
    with pytest.raises(modelfit.FitError, match="narrow"):
        modelfit.summarise(good[1:])
    garbled = [dict(good[0], bandwidth_hz=float("nan")), good[1]]
    with pytest.raises(modelfit.FitError, match="finite"):
        modelfit.summarise(garbled)
    missing = [dict(good[0]), good[1]]
    del missing[0]["peaking_db"]
    with pytest.raises(modelfit.FitError, match="peaking_db"):
        modelfit.summarise(missing)


def fitted():
    return model.fit(*modelfit.figures_for_fit(modelfit.band_law(runs()), blocks()))


def test_fit_carries_slope_bank_law():
    parameters = fitted()
    assert parameters.interp_span_code_s == pytest.approx(blocks()["trim"]["span_per_code_s"])
    # the span at the trim code is one sextant plus the measured error
    assert parameters.span(6) == pytest.approx(250e-12 / 6 + 0.2e-12)


def test_fit_distance_known_answer():
    parameters = fitted()
    committed = parameters.replace(tdc_step_s=parameters.tdc_step_s * 1.1)
    distance, name = modelfit.fit_distance(parameters, committed)
    assert name == "tdc_step_s"
    assert distance == pytest.approx(100 * (1 - 1 / 1.1))
    # the zero sits near 0 s, so it is compared as a share of the step: 0.5 ps on 4.96 ps
    committed = parameters.replace(tdc_zero_s=parameters.tdc_zero_s + 0.5e-12)
    assert modelfit.fit_distance(parameters, committed) == (pytest.approx(100 * 0.5 / 4.96), "tdc_zero_s")


def test_fit_distance_compares_the_ring_at_the_committed_band():
    parameters = fitted()
    band = parameters.dco_band_fitted - 3
    committed = parameters.replace(dco_band_fitted=band, dco_period_fine2_s=parameters.period(band, 2),
                                   dco_period_fine30_s=parameters.period(band, 30))
    assert modelfit.fit_distance(parameters, committed)[0] == pytest.approx(0.0, abs=1e-9)
    slower = committed.replace(dco_period_fine2_s=committed.dco_period_fine2_s * 1.02)
    distance, name = modelfit.fit_distance(parameters, slower)
    assert name == "dco_period_fine2_s" and distance == pytest.approx(100 * (1 - 1 / 1.02))


def test_fit_distance_bad_committed_set_fails(tmp_path):
    parameters = fitted()
    with pytest.raises(modelfit.FitError, match="step"):
        modelfit.fit_distance(parameters, parameters.replace(tdc_step_s=0.0))
    with pytest.raises(modelfit.FitError, match="finite"):
        modelfit.fit_distance(parameters, parameters.replace(divider_delay_s=float("nan")))
    assert modelfit.committed_set("tt", tmp_path) is None
    (tmp_path / "logic_tt.params").write_text("garbled\n")
    assert modelfit.committed_set("tt", tmp_path).name == "logic_tt.params"
    with pytest.raises(model.ModelError):
        model.read_parameters(tmp_path / "logic_tt.params")


def cold(n, phase, lock, time_us, code=0):
    return {"n": n, "phase": phase, "phase_code": code, "lock": lock, "lock_time_s": time_us * 1e-6}


@pytest.mark.parametrize("order", [1, -1])
def test_lock_summary_worst_in_either_order(order):
    results = [cold(8, 0, True, 7.9), cold(8, 1, True, 9.2), cold(16, 0, True, 6.1), cold(16, 1, True, 8.0)]
    summary = modelfit.lock_summary(results[::order])
    assert summary["locked_all_n"] == 1
    assert summary["lock_time_us"] == pytest.approx(9.2)
    assert (summary["slowest_n"], summary["slowest_phase"]) == (8, 1)
    assert summary["by_code_us"] == {0: pytest.approx(9.2)}


@pytest.mark.parametrize("order", [1, -1])
def test_lock_summary_worst_over_phase_codes_and_at_each(order):
    results = [cold(8, 0, True, 9.7, 0), cold(8, 0, True, 10.0, 22), cold(16, 1, True, 9.1, 0),
               cold(16, 1, True, 9.4, 22)]
    summary = modelfit.lock_summary(results[::order])
    assert summary["lock_time_us"] == pytest.approx(10.0)
    assert (summary["slowest_n"], summary["slowest_code"]) == (8, 22)
    assert summary["by_code_us"] == {0: pytest.approx(9.7), 22: pytest.approx(10.0)}
    # a code whose only miss is at another N still fails the whole summary
    assert modelfit.lock_summary(results[::order] + [cold(12, 2, False, float("nan"), 22)])["locked_all_n"] == 0


def test_lock_summary_one_miss_fails():
    results = [cold(8, 0, True, 7.9), cold(16, 0, False, float("nan"))]
    assert modelfit.lock_summary(results) == {"locked_all_n": 0, "lock_time_us": None}
    assert modelfit.lock_summary(results[::-1])["locked_all_n"] == 0
    with pytest.raises(modelfit.FitError):
        modelfit.lock_summary([])
    with pytest.raises(ValueError):
        modelfit.lock_summary([cold(8, 0, True, float("nan"))])


def test_calibrated_scales_rebuild_loaded_codes():
    parameters = fitted()
    nominal = model.gear_gains(parameters, 8, "narrow")
    narrow = model.gear_gains(parameters, 8, "narrow", g_scale=1.07)
    wide = model.gear_gains(parameters, 8, "narrow", g_scale=0.93)
    loaded = {"kp_narrow": narrow["kp_narrow"], "ki_narrow": narrow["ki_narrow"],
              "kp_wide": wide["kp_wide"], "ki_wide": wide["ki_wide"]}
    scales = modelfit.calibrated_scales(nominal, loaded)
    assert scales["narrow"] == pytest.approx(1.07, rel=2e-3)
    assert scales["wide"] == pytest.approx(0.93, rel=2e-3)
    for gear in ("narrow", "wide"):
        rebuilt = model.gear_gains(parameters, 8, "narrow", g_scale=scales[gear])
        assert modelfit.gains_off(rebuilt, loaded, gear) == []
    # one factor for both gears cannot give these codes
    rebuilt = model.gear_gains(parameters, 8, "narrow", g_scale=scales["narrow"])
    assert modelfit.gains_off(rebuilt, loaded, "wide") == ["kp_wide", "ki_wide"]
    for bad in ({k: v for k, v in loaded.items() if k != "ki_wide"}, dict(loaded, kp_narrow=float("nan")),
                dict(loaded, kp_narrow=0)):
        with pytest.raises(modelfit.FitError):
            modelfit.calibrated_scales(nominal, bad)


def test_bench_needs_its_environment():
    with pytest.raises(modelfit.FitError, match="SIGNOFF_HEADER"):
        modelfit.run({"SIGNOFF_DIR": "/tmp", "SIGNOFF_NETLIST": "x", "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": "25"})


def test_slope_trim_from_two_codes():
    period = 250e-12
    # span 20 ps at code 4 and 44 ps at code 12, 3 ps a code: a sextant (41.67 ps) at code 11.22
    runs = [{"delay_s": 100e-12, "cpu_s": 1.0}, {"delay_s": 120e-12, "cpu_s": 1.0},
            {"delay_s": 104e-12, "cpu_s": 1.0}, {"delay_s": 148e-12, "cpu_s": 1.0}]
    found = modelfit.slope_trim(runs, target_hz=1 / period)
    assert found["trim"] == 11
    assert found["span_per_code_s"] == pytest.approx(3e-12)
    assert found["delay_tap0_s"] == pytest.approx(103.5e-12)
    assert found["sextant_error_s"] == pytest.approx(20e-12 + 7 * 3e-12 - period / 6)
    assert found["cpu_s"] == 4.0
    # tap 0 and tap 16 swapped: the span falls with the code
    swapped = [runs[1], runs[0], runs[3], runs[2]]
    with pytest.raises(modelfit.FitError, match="slope trim"):
        modelfit.slope_trim(swapped, target_hz=1 / period)
    with pytest.raises(modelfit.FitError, match="each of codes"):
        modelfit.slope_trim(runs[:3], target_hz=1 / period)
    with pytest.raises(modelfit.FitError, match="finite"):
        modelfit.slope_trim(runs[:3] + [{"delay_s": float("nan")}], target_hz=1 / period)
    with pytest.raises(modelfit.FitError, match="number"):
        modelfit.slope_trim(runs[:3] + [{}], target_hz=1 / period)


# the fit as a parameter set, and the logic bench's sets made from it

def bench_fit(folder, corner="tt", temp="25.0"):
    parameters = fitted()
    path = folder / modelfit.FIT_FILE
    model.write_parameters(path, parameters, corner, f"{modelfit.BENCH} at {corner}, 0.700 V, {temp} C",
                           ("mux_retime_s", "dco_start_s"))
    return path, parameters


def test_fit_written_and_read_back_is_the_fit(tmp_path):
    path, parameters = bench_fit(tmp_path)
    assert model.read_parameters(path) == ("tt", parameters)
    notes = model.parameter_notes(path)
    assert notes["estimates"] == ("mux_retime_s", "dco_start_s")
    assert modelfit.FIT_SOURCE.match(notes["source"]).groups() == ("tt", "0.700", "25.0")
    assert not list(tmp_path.glob("*.partial"))


def test_commit_keeps_the_fit_and_names_its_command(tmp_path):
    path, parameters = bench_fit(tmp_path, "ss", "125.0")
    out = tmp_path / "logic_ss.params"
    assert modelfit.main(["commit", str(path), str(out), "ss", "125", "signoff sim model --corner ss"]) == 0
    assert model.read_parameters(out) == ("ss", parameters)
    first, second = out.read_text().splitlines()[:2]
    assert first.startswith("# generated by make -C tests/cases -f Makefile.params (signoff sim model --corner ss)")
    assert "model bench (benches/model.py) at ss, 0.700 V, 125.0 C" in first
    assert second.endswith("estimates, not block figures at ss: mux_retime_s, dco_start_s")


def test_commit_of_a_missing_or_garbled_fit_fails_and_keeps_the_set(tmp_path):
    out = tmp_path / "logic_tt.params"
    out.write_text("old set\n")
    with pytest.raises(modelfit.FitError, match="not found"):
        modelfit.commit_fit(tmp_path / "none" / modelfit.FIT_FILE, out, "tt", 25, "x")
    path, _ = bench_fit(tmp_path)
    text = path.read_text()
    path.write_text(text.replace("tdc_step_s = ", "tdc_step_s = 4.9 ps #"))
    with pytest.raises(modelfit.FitError, match="tdc_step_s .* not a number"):
        modelfit.commit_fit(path, out, "tt", 25, "x")
    path.write_text(text.replace("dco_band_fitted = ", "dco_band_fited = "))
    with pytest.raises(modelfit.FitError, match="missing"):
        modelfit.commit_fit(path, out, "tt", 25, "x")
    path.write_text("\n".join(text.splitlines()[1:]))
    with pytest.raises(modelfit.FitError, match="generated"):
        modelfit.commit_fit(path, out, "tt", 25, "x")
    path.write_text(text.replace("estimates, not block figures at tt", "estimates"))
    with pytest.raises(modelfit.FitError, match="estimates"):
        modelfit.commit_fit(path, out, "tt", 25, "x")
    assert modelfit.main(["commit", str(path), str(out), "tt", "25", "x"]) == 1
    assert modelfit.main(["commit", str(path), str(out), "tt"]) == 2
    assert out.read_text() == "old set\n"


def test_commit_needs_the_bench_fit_at_the_corner_and_its_temperature(tmp_path):
    out = tmp_path / "logic_tt.params"
    path, _ = bench_fit(tmp_path, "tt", "-40.0")
    with pytest.raises(modelfit.FitError, match="-40.0 C, not at the tt corner's 25 C"):
        modelfit.commit_fit(path, out, "tt", 25, "x")
    path, _ = bench_fit(tmp_path, "ff", "25.0")
    with pytest.raises(modelfit.FitError, match="ff fit, not the tt"):
        modelfit.commit_fit(path, out, "tt", 25, "x")
    # a committed set is not a fit of the bench
    model.write_parameters(path, fitted(), "tt", "make -C tests/cases -f Makefile.params", ())
    with pytest.raises(modelfit.FitError, match="not written by the model bench"):
        modelfit.commit_fit(path, out, "tt", 25, "x")
    assert not out.exists()


def test_parameter_writer_refuses_bad_input(tmp_path):
    with pytest.raises(model.ModelError, match="corner"):
        model.write_parameters(tmp_path / "x.params", fitted(), "sf", "the model bench", ())
    with pytest.raises(model.ModelError, match="estimates"):
        model.write_parameters(tmp_path / "x.params", fitted(), "tt", "the model bench", ("a b",))
    with pytest.raises(model.ModelError, match="one-line"):
        model.write_parameters(tmp_path / "x.params", fitted(), "tt", "two\nlines", ())
    assert not list(tmp_path.iterdir())


def test_quantum_figures_from_the_fit():
    presets, extra = modelfit.figures_for_fit(modelfit.band_law(runs()), blocks())
    parameters = model.fit(presets, extra)
    found = modelfit.quantum_figures(parameters, log=lambda text: None)
    assert set(found) == {"quantum_ratio", "preset_codes", "tone_dbc"}
    assert found["quantum_ratio"] == pytest.approx(cosim.CKD_RATIO * LAW["fine_step_s"] / 4.96e-12, rel=1e-6)
    assert 0 < found["preset_codes"] < 16
    assert -60 < found["tone_dbc"] < -30
    with pytest.raises(quantum.QuantumError):
        modelfit.quantum_figures(parameters.replace(tdc_step_s=float("nan")), log=lambda text: None)


def test_loop_figures_take_the_loaded_narrow_scale_and_fail_on_a_record_that_never_settles(monkeypatch, tmp_path):
    presets, extra = modelfit.figures_for_fit(modelfit.band_law(runs()), blocks())
    parameters = model.fit(presets, extra)
    seen = {}

    def transfer(binary, parameters, n, gear, folder, g_scale=1.0, **options):
        seen[("wide", n)] = (gear, g_scale)
        return {"n": n, "gear": gear, "g": 0.2, "bandwidth_hz": (20 - n / 4) * 1e6, "peaking_db": 1.0,
                "predicted_bandwidth_hz": 18e6, "cpu_s": 0.0}

    def phase_step(parameters, start_error_s, cycles, binary, folder, n=16, gear="narrow", g_scale=1.0, **options):
        seen[("narrow", n)] = (gear, g_scale, start_error_s, cycles)
        settled = 10 + n if n != bad.get("n") else cycles
        return {"n": n, "reading_steps": [-7.0] * settled + [0.5] * (cycles - settled), "cpu_s": 0.0}

    bad = {}
    monkeypatch.setattr(model, "transfer", transfer)
    monkeypatch.setattr(model, "phase_step", phase_step)
    scales = {12: {"narrow": 0.9, "wide": 1.1}}
    found = modelfit.loop_figures(parameters, "binary", tmp_path, scales, workers=1, log=lambda text: None)
    assert found["first_gear_bw_mhz"] == pytest.approx(18.0)
    assert found["settle_cycles"] == 26
    assert seen[("wide", 8)] == ("wide", pytest.approx(cosim.FIRST_STEP_S / 4.96e-12))
    assert seen[("narrow", 12)] == ("narrow", 0.9, 34e-12, quantum.SETTLE_RECORD)
    assert seen[("narrow", 9)][1] == 1.0
    assert quantum.SETTLE_RECORD >= 64
    bad["n"] = 9
    with pytest.raises(quantum.QuantumError, match="never settles"):
        modelfit.loop_figures(parameters, "binary", tmp_path, scales, workers=1, log=lambda text: None)


def test_cold_codes_hold_code_0_and_the_farthest_from_the_ramp_start():
    text = (cosim.RTL / "pyrstep_ramp.sv").read_text()
    found = re.search(r"START_CODE = 5'd(\d+)", text)
    assert found, "pyrstep_ramp has no START_CODE"
    start = int(found.group(1))
    assert modelfit.COLD_CODES == (0, (start + 16) % 32)
