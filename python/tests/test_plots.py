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


def test_lock_transient_draws_the_closed_loop_record(tmp_path):
    (tmp_path / "ss").mkdir()
    times = 25e-9 + 4e-9 * np.arange(30)
    np.savez(tmp_path / "ss" / "lock.npz", tdc_step_s=np.array(5e-12), tdc_zero_s=np.array(-2e-12),
             loop_ref_times=times, loop_analog_error=np.linspace(-32e-12, 2e-12, 30), loop_times=times - 0.5e-9,
             loop_err=np.linspace(6, 0, 30), model_error_s=np.linspace(-32e-12, 2e-12, 12))
    out = tmp_path / "lock.png"
    plots.lock_transient(tmp_path, out)
    assert out.stat().st_size > 1000


def test_lock_transient_refuses_a_two_run_record(tmp_path):
    (tmp_path / "tt").mkdir()
    np.savez(tmp_path / "tt" / "lock.npz", tdc_step_s=np.array(5e-12), tdc_zero_s=np.array(0.0),
             settle_ref_times=np.zeros(3))
    with pytest.raises(KeyError):
        plots.lock_transient(tmp_path, tmp_path / "lock.png")
