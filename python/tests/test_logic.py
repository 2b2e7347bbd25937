import importlib.util
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from pyrstep import cosim, model, quantum

ROOT = pathlib.Path(__file__).resolve().parents[2]
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return logic.logic_bench(tmp_path_factory.mktemp("logic"))


def test_reset_leaves_no_unknown(tmp_path):
    assert logic.reset_test(tmp_path) == 0


def test_reset_test_counts_unknowns_without_reset(tmp_path):
    # with reset never asserted most outputs stay X
    assert logic.reset_test(tmp_path, plusargs=("+noreset",)) > 40


def test_logic_bench_passes(bench):
    logic.check(bench)
    figures = bench["figures"]
    assert figures["plant_bench_errors"] == 0
    assert figures["plant_cal_fail_flagged"] == 1
    for n in logic.LOCK_RATIOS:
        assert 1000 < figures[f"plant_lock_cycles_n{n}"] <= 2500


def test_garbled_tdc_fails(tmp_path):
    # the TDC reads the error with the wrong sign: calibration must not end in lock
    result = logic.logic_bench(tmp_path, plusargs=("+garble", "+first"))
    with pytest.raises(logic.BenchError, match="logic bench failed"):
        logic.check(result)
    assert result["figures"]["plant_lock_cycles_n8"] == -1


def test_missing_source_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="missing sources"):
        logic.build(tmp_path, *logic.RESET_BENCH, sources=logic.LOGIC_SOURCES + ("pyrstep_absent.sv",))


def test_figure_parse():
    log = "lock_cycles_n8 = 1948\nreset_unknowns = 3\nreset_unknowns = 0\n"
    assert logic.figure(log, "lock_cycles_n8") == 1948
    assert logic.figure(log, "reset_unknowns") == 0
    assert logic.figure(log, "lock_cycles_n12") is None


def test_script_prints_reset_unknowns(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "logic.py"), str(tmp_path), "--reset-only"],
        capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr
    assert "reset_unknowns = 0" in result.stdout.splitlines()


# the Verilator bench around the model

@pytest.fixture(scope="module")
def ip_binary(tmp_path_factory):
    return model.build_ip(tmp_path_factory.mktemp("ip_build"))["binary"]


def cases(*names):
    return tuple(case for case in logic.MODEL_CASES if case[0] in names)


def test_model_bench_passes_at_tt(ip_binary, tmp_path):
    bench = logic.model_bench(tmp_path, corners=("tt",), cases=cases("cold_n8", "band_fail", "registers"),
                              binary=ip_binary)
    assert bench["failures"] == 0, [c for row in bench["rows"] for c in row["checks"] if not c["ok"]]
    assert bench["cal_fail_flagged"] == 1
    assert {row["name"]: len(row["checks"]) for row in bench["rows"]} == {"cold_n8": 10, "band_fail": 2,
                                                                          "registers": 14}


def test_cold_start_reports_against_the_model(ip_binary, tmp_path):
    _, tt = model.read_parameters(logic.CASES / "logic_tt.params")
    result = model.cold_start(tt, 16, 2.0e-9, tmp_path, binary=ip_binary, phase_code=3)
    assert result["lock"] and result["failures"] == 0
    assert 5e-6 < result["lock_time_s"] <= 10e-6
    assert result["cal_status"] == 0b0110
    assert result["band"] == model.operating_point(tt, 16)["band"]
    assert abs(result["fine_preset"] - model.operating_point(tt, 16)["fine"]) < 1.0
    assert abs(result["g"] / result["g_target"] - 1) < 0.09
    assert result["kp_narrow"] > 0


def test_inverted_tdc_counts_failures(ip_binary, tmp_path):
    # the TDC reads the error with the wrong sign, so calibration must not end in lock
    bench = logic.model_bench(tmp_path, corners=("tt",), cases=cases("cold_n16"), binary=ip_binary,
                              faults={"fault_tdc_inverted": 1})
    assert bench["failures"] >= 1
    assert not bench["rows"][0]["results"]["lock"]


def test_band_fail_not_flagged_when_the_ring_reaches(ip_binary, tmp_path):
    # without the slow ring, band search succeeds and the fail case must count it
    reaching = tuple((name, case, n, code, None) for name, case, n, code, _ in cases("band_fail"))
    bench = logic.model_bench(tmp_path, corners=("tt",), cases=reaching, binary=ip_binary)
    assert bench["failures"] >= 1 and bench["cal_fail_flagged"] == 0


def test_missing_or_garbled_parameter_file_fails(ip_binary, tmp_path):
    with pytest.raises(logic.BenchError, match="not found"):
        logic.model_bench(tmp_path, corners=("tt",), cases=cases("cold_n8"), binary=ip_binary,
                          case_folder=tmp_path)
    text = (logic.CASES / "logic_ss.params").read_text()
    (tmp_path / "logic_tt.params").write_text(text)
    with pytest.raises(logic.BenchError, match="holds the ss set"):
        logic.model_bench(tmp_path, corners=("tt",), cases=cases("cold_n8"), binary=ip_binary,
                          case_folder=tmp_path)
    (tmp_path / "logic_tt.params").write_text(text.replace("tdc_step_s = ", "tdc_step_s = 6.6 ps #"))
    with pytest.raises(model.ModelError, match="not a number"):
        model.read_parameters(tmp_path / "logic_tt.params")
    (tmp_path / "logic_tt.params").write_text("\n".join(text.splitlines()[1:]))
    with pytest.raises(model.ModelError, match="generated"):
        model.read_parameters(tmp_path / "logic_tt.params")


def test_case_that_cannot_run_raises(ip_binary, tmp_path):
    _, tt = model.read_parameters(logic.CASES / "logic_tt.params")
    with pytest.raises(model.ModelError, match="could not run"):
        model.run_case(ip_binary, tt, "no_such_case", tmp_path)
    arguments = [a for a in model.ip_plusargs(tt, "cold_start") if not a.startswith("+tdc_step_ps=")]
    log = tmp_path / "missing.log"
    with open(log, "w") as handle:
        subprocess.run([str(ip_binary), *arguments], stdout=handle, stderr=subprocess.STDOUT)
    assert "tdc_step_ps not given" in log.read_text()


@pytest.mark.parametrize("corner, vdd, temp", [("tt", "0.700", "25.0"), ("ss", "0.665", "125.0"),
                                               ("ff", "0.735", "-40.0")])
def test_committed_set_is_the_model_bench_fit(corner, vdd, temp, tmp_path):
    path = logic.CASES / f"logic_{corner}.params"
    found, committed = model.read_parameters(path)
    assert found == corner
    source = model.parameter_notes(path)["source"]
    assert source.startswith("make -C tests/cases -f Makefile.params (signoff sim signoff/pyrstep.toml model "
                             f"--corner {corner} --at temp={temp[:-2]})")
    assert source.endswith(f"model bench (benches/model.py) at {corner}, {vdd} V, {temp} C")
    # the preset puts the fitted band at 4.0 GHz
    assert 1 / committed.period(committed.dco_band_fitted, committed.fine_period_preset) == \
        pytest.approx(4.0e9, rel=1e-9)
    model.write_parameters(tmp_path / "again.params", committed, corner, source,
                           model.parameter_notes(path)["estimates"])
    assert model.read_parameters(tmp_path / "again.params") == (corner, committed)


# start-up with the oscillator moved from the committed set

def test_moved_law_known_answer():
    _, tt = model.read_parameters(logic.CASES / "logic_tt.params")
    slower = logic.moved(tt, period_scale=1.01)
    for band, ones in ((0, 2), (40, 16), (63, 30)):
        assert slower.period(band, ones) == pytest.approx(1.01 * tt.period(band, ones), rel=1e-12)
    weaker = logic.moved(tt, kdco_scale=0.75)
    step = (tt.period(54, 2) - tt.period(54, 30)) / 28
    assert (weaker.period(54, 2) - weaker.period(54, 30)) / 28 == pytest.approx(0.75 * step, rel=1e-12)
    assert weaker.period(54, 16) == pytest.approx(tt.period(54, 16), rel=1e-12)


def test_band_edge_puts_the_target_near_the_top_of_the_band(tmp_path):
    _, tt = model.read_parameters(logic.CASES / "logic_tt.params")
    for kdco_scale in (1.0, 0.75):
        law = logic.band_edge(logic.moved(tt, kdco_scale=kdco_scale))
        band = quantum.search_band(law, 8)
        step = (law.period(band, 2) - law.period(band, 30)) / 28
        codes = (law.period(band, 16) - law.period(band + 1, 16)) / step
        # band b needs 16 + 0.95 of a band step, so the band above, which needs a code just under 16, is kept
        assert 2 + (law.period(band, 2) - model.TREF / 8) / step == pytest.approx(16 + 0.95 * codes, abs=0.01)
        assert model.operating_point(law, 8)["band"] == band + 1
        assert 2 + (law.period(band + 1, 2) - model.TREF / 8) / step == pytest.approx(16 - 0.05 * codes, abs=0.01)
        assert logic.reachable(law, 8)
    slow = logic.variant(tt, "ring_too_slow")
    assert not logic.reachable(slow, 16)
    assert logic.reachable(tt, 16)


def test_bandwidth_check_known_answer():
    target = logic.bandwidth_check({"results": {"g": 0.125, "kp_narrow": 4800, "ki_narrow": 100}}, 16)
    assert target["ok"] and 7.5e6 < target["bandwidth_hz"] < 9.6e6
    doubled = logic.bandwidth_check({"results": {"g": 0.25, "kp_narrow": 4800, "ki_narrow": 100}}, 16)
    assert not doubled["ok"] and doubled["bandwidth_hz"] > 12e6
    assert not logic.bandwidth_check({"results": {"kp_narrow": 4800, "ki_narrow": 100}}, 16)["ok"]


def test_robust_cases_at_tt(ip_binary, tmp_path):
    cases = logic.robust_cases("tt", logic.corner_set("tt"))
    assert len(cases) == len(logic.ROBUST_MOVES) * len(logic.ROBUST_RATIOS) + 1 + len(logic.BAND_EDGE_CASES)
    bench = logic.robust_bench(tmp_path, ip_binary, corners=("tt",), jobs=2,
                               names={"robust_edge_kdco_075_n8", "robust_period_m1_n16"})
    assert bench["run"] == 2 and bench["ok"] == 2, [c for row in bench["rows"] for c in row["checks"]]
    edge = next(row for row in bench["rows"] if row["name"] == "robust_edge_kdco_075_n8")
    assert {check["name"] for check in edge["checks"]} >= {"robust_lock", "robust_move16", "robust_bandwidth"}
    assert 4 <= edge["results"]["fine_preset"] <= 28


def test_robust_case_judges_an_unreachable_ring(ip_binary, tmp_path):
    slow = logic.variant(logic.corner_set("tt"), "ring_too_slow")
    failed = model.run_case(ip_binary, slow, "robust_start", tmp_path, name="slow", n=16,
                            faults={"reachable": 0})
    assert failed["failures"] == 0 and failed["results"]["cal_status"] == 1
    # expected to lock, the same ring must count a failure
    hoped = model.run_case(ip_binary, slow, "robust_start", tmp_path, name="hoped", n=16,
                           faults={"reachable": 1})
    assert hoped["failures"] == 1 and not hoped["results"]["lock"]


def test_bank_end_sets_fail(ip_binary, tmp_path):
    bench = logic.model_bench(tmp_path, corners=("tt",), cases=cases("bank_end"), binary=ip_binary)
    assert bench["failures"] == 0, [c for row in bench["rows"] for c in row["checks"] if not c["ok"]]
    row = bench["rows"][0]
    assert {check["name"] for check in row["checks"]} >= {"bank_end", "bank_end_fine_mid"}
    assert row["assertion"] is None


# band-edge cold starts and the first gains

@pytest.mark.parametrize("share", logic.BAND_EDGE_SHARES)
def test_band_edge_law_puts_the_target_its_share_above_mid_scale(share):
    _, tt = model.read_parameters(logic.CASES / "logic_tt.params")
    law = logic.band_edge(tt, 8, share)
    band = quantum.search_band(law, 8)
    slow, fast = law.period(band, 16), law.period(band + 1, 16)
    assert (slow - model.TREF / 8) / (slow - fast) == pytest.approx(share, abs=1e-9)
    assert logic.edge_share(law, 8) == pytest.approx(share, abs=1e-9)
    step = (law.period(band, 2) - law.period(band, 30)) / 28
    assert 2 + (law.period(band, 2) - model.TREF / 8) / step == pytest.approx(16 + share * (slow - fast) / step,
                                                                           abs=1e-6)
    assert logic.reachable(law, 8)


def test_band_edge_law_tells_a_wrong_share():
    _, tt = model.read_parameters(logic.CASES / "logic_tt.params")
    assert logic.edge_share(logic.band_edge(tt, 8, 0.70), 8) != pytest.approx(0.55, abs=0.01)
    assert logic.edge_share(logic.band_edge(tt, 8, 0.55), 8) != pytest.approx(0.95, abs=0.01)
    for share in (0.0, 1.0, 1.2, -0.3):
        with pytest.raises(logic.BenchError, match="outside 0 to 1"):
            logic.band_edge(tt, 8, share)


def test_ring_starts_spread_over_one_ckd_period():
    _, ff = model.read_parameters(logic.CASES / "logic_ff.params")
    starts = logic.ring_starts(ff)
    ckd_period = cosim.CKD_RATIO * model.TREF / 8
    assert len(starts) == 16 and starts[0] == ff.dco_start_s
    assert np.diff(starts) == pytest.approx(np.full(15, ckd_period / 16), rel=1e-9)
    assert starts[-1] + ckd_period / 16 == pytest.approx(ff.dco_start_s + ckd_period, rel=1e-12)
    cases = logic.band_edge_cases(ff)
    assert len(cases) == len(logic.BAND_EDGE_SHARES) * 16
    assert len({name for name, _, _ in cases}) == len(cases)
    assert {n for _, _, n in cases} == {8}
    for share in logic.BAND_EDGE_SHARES:
        laws = [law for name, law, _ in cases if name.startswith(f"edge_{round(share * 100):02d}_")]
        assert sorted(law.dco_start_s for law in laws) == pytest.approx(logic.ring_starts(laws[0]), rel=1e-12)
        assert all(logic.edge_share(law, 8) == pytest.approx(share, abs=1e-9) for law in laws)


def test_first_gear_bandwidth_known_answer():
    _, ff = model.read_parameters(logic.CASES / "logic_ff.params")
    fine_step = (ff.dco_period_fine2_s - ff.dco_period_fine30_s) / 28
    # Kp of 1/8 LSB a step at N = 8 is G = 0.20 with a TDC step of five fine steps of period
    wide = ff.replace(tdc_step_s=5 * fine_step)
    found = logic.first_gear_bandwidth(16384, 512, wide, 8)
    assert found["g"] == pytest.approx(0.20, rel=1e-12) and found["ratio"] == 1 / 32
    assert found["bandwidth_hz"] == pytest.approx(18.38e6, rel=2e-3)
    # the first gains on a 5.0 ps step gave G 0.286 at ff, past 25 MHz
    fast = ff.replace(tdc_step_s=5 * fine_step * 0.20 / 0.286)
    assert logic.first_gear_bandwidth(16384, 512, fast, 8)["bandwidth_hz"] > logic.FIRST_GEAR_LIMIT_HZ
    for kp, ki in ((0, 512), (math.nan, 512), (16384, math.nan)):
        with pytest.raises(logic.BenchError, match="no first wide gains"):
            logic.first_gear_bandwidth(kp, ki, wide, 8)


def test_preset_check_limits():
    assert logic.preset_check({"results": {"fine_preset": 4.0}})["ok"]
    assert logic.preset_check({"results": {"fine_preset": 28.0}})["ok"]
    assert not logic.preset_check({"results": {"fine_preset": 28.1}})["ok"]
    assert not logic.preset_check({"results": {"fine_preset": 3.9}})["ok"]
    assert not logic.preset_check({"results": {}})["ok"]


def test_model_agrees_with_cosim():
    row = {"name": "case", "results": {"ckd_ratio": cosim.CKD_RATIO, "g_target": cosim.target_g(12)}}
    assert logic.model_agrees(row, 12) is row
    with pytest.raises(logic.BenchError, match="ckd ratio"):
        logic.model_agrees({"name": "case", "results": {"ckd_ratio": 4}}, 12)
    with pytest.raises(logic.BenchError, match="ckd ratio"):
        logic.model_agrees({"name": "case", "results": {}}, 12)
    stale = {"name": "case", "results": {"ckd_ratio": cosim.CKD_RATIO, "g_target": cosim.target_g(12) / 1.09}}
    with pytest.raises(logic.BenchError, match="target G"):
        logic.model_agrees(stale, 12)


def test_first_gear_case_at_ff(ip_binary, tmp_path):
    first = logic.first_gear_bench(tmp_path, ip_binary)
    checks = {check["name"]: check for check in first["row"]["checks"]}
    assert checks["first_gear_count_short"]["ok"], checks["first_gear_count_short"]["detail"]
    assert first["row"]["results"]["swallowed_ckd_edges"] == 1
    assert first["exact"]["results"]["swallowed_ckd_edges"] == 0
    assert "first_gear_bandwidth" in checks and first["bandwidth_hz"] > 0


def test_band_edge_cases_at_tt(ip_binary, tmp_path):
    names = {"edge_55_n8_p00", "edge_95_n8_p08"}
    bench = logic.band_edge_bench(tmp_path, ip_binary, corners=("tt",), jobs=2, names=names)
    assert bench["run"] == 2
    for row in bench["rows"]:
        assert {check["name"] for check in row["checks"]} >= {"robust_lock", "band_edge_preset"}


# slope trim's crossing between two bank codes

@pytest.mark.parametrize("corner", logic.CORNERS)
@pytest.mark.parametrize("share", logic.TRIM_EDGE_SHARES)
def test_crossing_above_puts_the_crossing_its_share_above_a_code(corner, share):
    parameters = logic.corner_set(corner)
    for n in (8, 16):
        sextant = model.TREF / n / 6
        before = (sextant - parameters.interp_span_trim0_s) / parameters.interp_span_code_s
        law = logic.crossing_above(parameters, n, share)
        assert (sextant - law.interp_span_trim0_s) / law.interp_span_code_s == \
            pytest.approx(math.floor(before) + share, abs=1e-9)
        assert law.interp_span_code_s == parameters.interp_span_code_s
    for wrong in (0.0, 1.0, -0.1):
        with pytest.raises(logic.BenchError, match="outside 0 to 1"):
            logic.crossing_above(parameters, 16, wrong)


def test_trim_above_ends_on_the_code_above(ip_binary, tmp_path):
    bench = logic.model_bench(tmp_path, corners=("tt",), cases=cases("trim_above"), binary=ip_binary)
    assert bench["failures"] == 0, [c for row in bench["rows"] for c in row["checks"] if not c["ok"]]
    row = bench["rows"][0]
    assert {check["name"] for check in row["checks"]} >= {"cold_lock", "cold_trim", "trim_nearest"}
    results = row["results"]
    assert results["trim_ideal"] % 1 == pytest.approx(logic.TRIM_CASE_SHARE, abs=1e-4)
    assert results["trim"] == math.floor(results["trim_ideal"]) + 1


def test_trim_nearest_counts_a_calibration_that_never_trims(ip_binary, tmp_path):
    bench = logic.model_bench(tmp_path, corners=("tt",), cases=cases("trim_above"), binary=ip_binary,
                              faults={"fault_tdc_inverted": 1})
    checks = {check["name"]: check for check in bench["rows"][0]["checks"]}
    assert not checks["trim_nearest"]["ok"]


def test_trim_edge_cases_at_tt(ip_binary, tmp_path):
    edge = logic.trim_edge_cases(logic.corner_set("tt"))
    assert len(edge) == len(logic.TRIM_EDGE_SHARES) * len(logic.TRIM_EDGE_RATIOS)
    assert len({name for name, _, _ in edge}) == len(edge)
    bench = logic.trim_edge_bench(tmp_path, ip_binary, corners=("tt",), jobs=2, names={"trim_10_n16", "trim_90_n8"})
    assert bench["run"] == 2
    for row in bench["rows"]:
        assert {check["name"] for check in row["checks"]} >= {"cold_lock", "trim_nearest"}
