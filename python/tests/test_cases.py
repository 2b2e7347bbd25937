import pytest

from pyrstep import lockrun, spice
from pyrstep.blocks import arbiter, interpolator, tdc


def test_figures_carry_each_case(tmp_path, monkeypatch):
    monkeypatch.setattr(interpolator, "reset_case", lambda *a, **k: {"pass": False, "phase_spread_s": 3e-15})
    monkeypatch.setattr(arbiter, "memory", lambda *a, **k: {"after0_s": -1e-12, "after1_s": -1.25e-12,
                                                             "difference_s": -0.25e-12, "memory_ok": True})
    monkeypatch.setattr(tdc, "range_check", lambda *a, **k: {"ok": True, "early_limit_s": -1.95e-9,
                                                              "late_limit_s": 1.9e-9, "levels_ok": False})
    figures = lockrun.block_cases(tmp_path, "header.spice", "cells.spice", log=lambda text: None)
    assert figures["interp_reset_ok"] == 0
    assert figures["interp_reset_spread_ps"] == pytest.approx(0.003)
    assert figures["arbiter_memory_ps"] == pytest.approx(-0.25)
    assert figures["arbiter_memory_ok"] == 1
    assert figures["tdc_range_ok"] == 1
    assert figures["tdc_range_early_ns"] == pytest.approx(-1.95)
    assert figures["tdc_range_late_ns"] == pytest.approx(1.9)
    assert figures["tdc_levels_ok"] == 0


def test_a_failed_case_stops_the_bench(tmp_path, monkeypatch):
    def aborts(*a, **k):
        raise spice.SimulationError("tdc_range_tb.sp: timestep too small")
    monkeypatch.setattr(interpolator, "reset_case", lambda *a, **k: {"pass": True, "phase_spread_s": 0.0})
    monkeypatch.setattr(arbiter, "memory", lambda *a, **k: {"after0_s": 0.0, "after1_s": 0.0,
                                                             "difference_s": 0.0, "memory_ok": True})
    monkeypatch.setattr(tdc, "range_check", aborts)
    with pytest.raises(spice.SimulationError):
        lockrun.block_cases(tmp_path, "header.spice", "cells.spice", log=lambda text: None)
