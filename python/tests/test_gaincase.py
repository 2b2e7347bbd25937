import pathlib

import numpy as np
import pytest

from pyrstep import gaincase, measure

CASES = pathlib.Path(__file__).resolve().parents[2] / "tests" / "cases"
# the filter's word at tt, without the bank's bits
CASE = CASES / "loop_gain_tt.csv"
# the bank's held code at ss, the fit that loop.gain_ratio takes
CODE_CASE = CASES / "loop_gain_ss.csv"
# the project's goal for loop.gain_ratio (signoff/pyrstep.toml)
GOAL = (0.9, 1.1)


def ratio(case, kdco_scale=1.0):
    gain, _ = measure.loop_gain(case["ref_times"], case["errors"], case["word_times"], case["words"])
    return gain / (case["model_gain_s"] * kdco_scale)


def test_recorded_run_agrees_with_its_fitted_model():
    assert GOAL[0] <= ratio(gaincase.read(CASE)) <= GOAL[1]


@pytest.mark.parametrize("scale", [0.75, 1.25])
def test_a_model_with_kdco_a_quarter_off_is_caught(scale):
    case = gaincase.read(CASE)
    scaled = ratio(case, scale)
    assert scaled == pytest.approx(ratio(case) / scale, rel=1e-12)
    assert not GOAL[0] <= scaled <= GOAL[1]


def code_ratio(case, kdco_scale=1.0):
    gain, _ = measure.code_gain(case["errors"], case["codes"])
    return gain / (case["model_gain_s"] * kdco_scale)


def test_recorded_held_codes_agree_with_the_fitted_model():
    case = gaincase.read(CODE_CASE)
    assert len(case["codes"]) == len(case["errors"]) - 1
    assert GOAL[0] <= code_ratio(case) <= GOAL[1]


@pytest.mark.parametrize("scale", [0.75, 1.25])
def test_held_codes_catch_a_model_with_kdco_a_quarter_off(scale):
    case = gaincase.read(CODE_CASE)
    scaled = code_ratio(case, scale)
    assert scaled == pytest.approx(code_ratio(case) / scale, rel=1e-12)
    assert not GOAL[0] <= scaled <= GOAL[1]


def test_table_round_trip(tmp_path):
    case = gaincase.read(CASE)
    lock = tmp_path / "lock.npz"
    np.savez(lock, loop_ref_times=case["ref_times"], loop_analog_error=case["errors"],
             loop_times=case["word_times"], loop_word=case["words"])
    log = tmp_path / "command.log"
    log.write_text("ip deck band 54: 3.72100 GHz at fine 2, 4.24000 GHz at fine 30, preset 10.6\n")
    gaincase.write(lock, log, tmp_path / "t.csv", "test")
    again = gaincase.read(tmp_path / "t.csv")
    assert again["model_gain_s"] == pytest.approx(16 * (1 / 3.721e9 - 1 / 4.24e9) / 28, rel=1e-9)
    assert np.allclose(again["errors"], case["errors"], rtol=1e-9)
    assert len(again["codes"]) == 0
    coded = gaincase.read(CODE_CASE)
    np.savez(lock, loop_ref_times=coded["ref_times"], loop_analog_error=coded["errors"],
             loop_times=coded["word_times"], loop_word=coded["words"], loop_code_times=coded["code_times"],
             loop_codes=coded["codes"])
    gaincase.write(lock, log, tmp_path / "c.csv", "test")
    assert np.allclose(gaincase.read(tmp_path / "c.csv")["codes"], coded["codes"], rtol=1e-9)


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(OSError):
        gaincase.read(tmp_path / "none.csv")
    text = CASE.read_text()
    (tmp_path / "bad.csv").write_text(text.replace("\nword,", "\nwort,", 1))
    with pytest.raises(ValueError):
        gaincase.read(tmp_path / "bad.csv")
    (tmp_path / "badcode.csv").write_text(CODE_CASE.read_text().replace("\ncode,", "\ncode,,", 1))
    with pytest.raises(ValueError):
        gaincase.read(tmp_path / "badcode.csv")
    (tmp_path / "nogain.csv").write_text("\n".join(line for line in text.splitlines()
                                                   if not line.startswith("# model_gain_s")))
    with pytest.raises(ValueError):
        gaincase.read(tmp_path / "nogain.csv")
    with pytest.raises(ValueError):
        gaincase.model_gain_s(tmp_path / "nogain.csv")
