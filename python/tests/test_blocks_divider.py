import numpy as np
import pytest

from pyrstep import cosim, spice
from pyrstep.blocks import divider


def test_high_edges_are_half_the_ratio_rounded_down():
    assert [divider.high_edges(n) for n in range(8, 17)] == [4, 4, 5, 5, 6, 6, 7, 7, 8]
    with pytest.raises(spice.SimulationError):
        divider.high_edges(7)
    with pytest.raises(spice.SimulationError):
        divider.high_edges(17)


def test_high_time_and_share_known_answer():
    rises = np.array([0.0, 4e-9, 8e-9])
    falls = np.array([1e-9, 5e-9])
    high = divider.high_times(rises, falls)
    assert high == pytest.approx([1e-9, 1e-9])
    assert divider.high_share(rises, high) == pytest.approx(0.25)


def test_swapped_edges_read_the_complement():
    rises = np.array([1e-9, 5e-9])
    falls = np.array([0.0, 4e-9, 8e-9])
    high = divider.high_times(rises, falls)
    assert high == pytest.approx([3e-9, 3e-9])
    assert divider.high_share(np.array([1e-9, 5e-9, 9e-9]), high) == pytest.approx(0.75)


def test_last_rise_without_fall_is_dropped():
    rises = np.array([0.0, 4e-9, 8e-9])
    falls = np.array([-2e-9, 2e-9, 6e-9])
    assert divider.high_times(rises, falls) == pytest.approx([2e-9, 2e-9])


@pytest.mark.parametrize("rises, falls", [
    ([0.0, 4e-9, 8e-9], [5e-9]),
    ([0.0, 4e-9], []),
    ([0.0], [1e-9]),
    ([0.0, np.nan], [1e-9]),
    ([4e-9, 0.0], [1e-9, 5e-9]),
])
def test_missing_or_garbled_edges_raise(rises, falls):
    with pytest.raises(spice.SimulationError):
        divider.high_times(rises, falls)


def test_share_needs_a_whole_period():
    with pytest.raises(spice.SimulationError):
        divider.high_share([0.0], [1e-9])
    with pytest.raises(spice.SimulationError):
        divider.high_share([0.0, 4e-9], [])


def result(n, **change):
    good = {"count_ok": True, "high_ok": True, "first_edges": n, "ckd_ratio": float(cosim.CKD_RATIO)}
    good.update(change)
    return good


@pytest.mark.parametrize("change", [
    {"count_ok": False}, {"high_ok": False}, {"first_edges": 15}, {"first_edges": 17},
    {"ckd_ratio": 1.0}, {"ckd_ratio": 4.0}, {"ckd_ratio": 2.5}, {"ckd_ratio": float("nan")},
])
def test_working_needs_every_check(change):
    assert divider.working(result(16), 16)
    assert not divider.working(result(16, **change), 16)


@pytest.mark.parametrize("order", [[8e9, 10e9, 12e9, 14e9], [14e9, 8e9, 12e9, 10e9]])
def test_highest_stops_at_the_first_failure(monkeypatch, tmp_path, order):
    asked = []

    def fake(folder, header, netlist, freq, n):
        asked.append(freq)
        if freq > 11e9:
            raise spice.SimulationError("fb never rose")
        return result(n, count_ok=freq < 9e9 or freq < 11e9)

    monkeypatch.setattr(divider, "check", fake)
    found = divider.highest(tmp_path, "h", "c", 15, order)
    assert found["highest_hz"] == 10e9
    assert found["failed_hz"] == 12e9
    assert asked == [8e9, 10e9, 12e9]


def test_highest_fails_when_the_lowest_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(divider, "check", lambda *args: result(15, count_ok=False))
    with pytest.raises(spice.SimulationError, match="lowest"):
        divider.highest(tmp_path, "h", "c", 15, [5e9, 6e9])


def test_ckd_ratio_follows_the_logic_clock(monkeypatch):
    monkeypatch.setattr(cosim, "CKD_RATIO", 4)
    assert divider.working(result(16, ckd_ratio=4.0), 16)
    assert not divider.working(result(16, ckd_ratio=2.0), 16)
