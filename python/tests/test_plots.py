import numpy as np
import pytest

from pyrstep import plots


def test_load_takes_the_corners_that_ran(tmp_path):
    (tmp_path / "tt").mkdir()
    np.savez(tmp_path / "tt" / "lock.npz", tdc_step_s=np.array(5e-12))
    data = plots.load(tmp_path)
    assert list(data) == ["tt"]
    assert float(data["tt"]["tdc_step_s"]) == pytest.approx(5e-12)


def test_load_with_no_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.load(tmp_path)


def test_lock_transient_draws_a_closed_loop_record(tmp_path):
    (tmp_path / "ss").mkdir()
    times = 22e-9 + 4e-9 * np.arange(30)
    np.savez(tmp_path / "ss" / "lock.npz", tdc_step_s=np.array(6e-12), tdc_zero_s=np.array(-1e-12),
             loop_ref_times=times, loop_analog_error=37e-12 * np.exp(-np.arange(30) / 6),
             loop_times=times + 3.5e-9, loop_err=np.round(6 * np.exp(-np.arange(30) / 6)) + 0.5,
             model_error_s=36e-12 * np.exp(-np.arange(12) / 6))
    out = tmp_path / "lock.png"
    plots.lock_transient(tmp_path, out)
    assert out.stat().st_size > 1000
