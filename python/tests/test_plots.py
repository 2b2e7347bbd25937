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
