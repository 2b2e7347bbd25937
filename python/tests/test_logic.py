import importlib.util
import pathlib
import subprocess
import sys

import pytest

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
        assert 1000 < figures[f"lock_cycles_n{n}"] <= 2500


def test_garbled_tdc_fails(tmp_path):
    # the TDC reads the error with the wrong sign: calibration must not end in lock
    result = logic.logic_bench(tmp_path, plusargs=("+garble", "+first"))
    with pytest.raises(logic.BenchError, match="logic bench failed"):
        logic.check(result)
    assert result["figures"]["lock_cycles_n8"] == -1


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
