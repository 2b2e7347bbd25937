import re

import numpy as np
import pytest

from pyrstep import spice
from pyrstep.blocks import start_reg

TAP0 = 0.3043
TAP16 = 0.5472
STEP = 5e-12


def settling_time(tau, size):
    """Time for a ring-period mean of an exponential to come within the tolerance."""
    mean = tau / start_reg.RING * (np.exp(start_reg.RING / tau) - 1)
    return tau * np.log(size * mean / start_reg.TOLERANCE)


def record(folder, fall_tau, rise_tau, ripple=(0.4e-3, 0.6e-3), current=(100e-6, 130e-6), vdd=0.7):
    """A vstart.txt as the bench writes it: tap 16, a step to tap 0, a step back."""
    t = np.arange(0, 137e-9 + STEP / 2, STEP)
    v = np.full_like(t, TAP16)
    fall = (t >= start_reg.FALL_AT) & (t < start_reg.RISE_AT)
    v[fall] = TAP0 + (TAP16 - TAP0) * np.exp(-(t[fall] - start_reg.FALL_AT) / fall_tau)
    rise = t >= start_reg.RISE_AT
    at_rise = TAP0 + (TAP16 - TAP0) * np.exp(-(start_reg.RISE_AT - start_reg.FALL_AT) / fall_tau)
    v[rise] = TAP16 + (at_rise - TAP16) * np.exp(-(t[rise] - start_reg.RISE_AT) / rise_tau)
    wave = np.cos(2 * np.pi * t / start_reg.RING)
    v = v + np.where(t < start_reg.RISE_AT, ripple[0], ripple[1]) * wave
    i = -np.where(t < start_reg.RISE_AT, current[0], current[1])
    data = np.column_stack([t, v, t, i, t, np.full_like(t, vdd)])
    np.savetxt(folder / "vstart.txt", data)


@pytest.fixture
def ran(monkeypatch):
    found = {"start_reg.stop_s": 137e-9}
    monkeypatch.setattr(start_reg, "_run", lambda *args: found)
    return found


def test_settling_known_answer(tmp_path, ran):
    record(tmp_path, 0.6e-9, 0.3e-9)
    got = start_reg.settle(tmp_path, "header", "netlist")
    assert got["settle_s"] == pytest.approx(settling_time(0.6e-9, TAP16 - TAP0), abs=5e-12)
    assert got["ripple_v"] == pytest.approx(1.2e-3, abs=2e-6)
    assert got["power_w"] == pytest.approx(91e-6, rel=1e-6)


def test_settling_ripple_and_power_take_the_worse_step_in_both_orders(tmp_path, ran):
    record(tmp_path, 0.3e-9, 0.6e-9, ripple=(0.6e-3, 0.4e-3), current=(130e-6, 100e-6))
    got = start_reg.settle(tmp_path, "header", "netlist")
    assert got["settle_s"] == pytest.approx(settling_time(0.6e-9, TAP16 - TAP0), abs=5e-12)
    assert got["ripple_v"] == pytest.approx(1.2e-3, abs=2e-6)
    assert got["power_w"] == pytest.approx(91e-6, rel=1e-6)


def test_ripple_at_the_ring_period_is_not_settling(tmp_path, ran):
    record(tmp_path, 0.5e-9, 0.5e-9, ripple=(2e-3, 2e-3))
    got = start_reg.settle(tmp_path, "header", "netlist")
    assert got["settle_s"] == pytest.approx(settling_time(0.5e-9, TAP16 - TAP0), abs=5e-12)
    assert got["ripple_v"] == pytest.approx(4e-3, abs=2e-6)


@pytest.mark.parametrize("current", [(-100e-6, -130e-6), (100e-6, -130e-6), (-100e-6, 130e-6)])
def test_power_returned_to_the_supply_raises(tmp_path, ran, current):
    record(tmp_path, 0.5e-9, 0.5e-9, current=current)
    with pytest.raises(spice.SimulationError, match="not drawn"):
        start_reg.settle(tmp_path, "header", "netlist")


def test_missing_or_garbled_waveform_raises(tmp_path, ran):
    with pytest.raises(spice.SimulationError, match="missing waveform"):
        start_reg.settle(tmp_path, "header", "netlist")
    np.savetxt(tmp_path / "vstart.txt", np.zeros((50, 4)))
    with pytest.raises(spice.SimulationError, match="columns"):
        start_reg.settle(tmp_path, "header", "netlist")
    t = np.arange(0, 137e-9, 1e-9)
    np.savetxt(tmp_path / "vstart.txt", np.column_stack([t, t, t, t, t, t]))
    with pytest.raises(spice.SimulationError, match="too few points"):
        start_reg.settle(tmp_path, "header", "netlist")


def fake_run(monkeypatch, found):
    monkeypatch.setattr(spice, "prepare", lambda *args: None)
    monkeypatch.setattr(spice, "run", lambda *args: dict(found))


def test_taps_read_in_order(monkeypatch):
    found = {f"start_reg.tap{k}_v": 0.3 + 0.015 * k for k in range(17)}
    found["start_reg.stop_s"] = 137e-9
    fake_run(monkeypatch, found)
    assert start_reg.taps("folder", "header", "netlist") == pytest.approx([0.3 + 0.015 * k for k in range(17)])


@pytest.mark.parametrize("drop, stop, text", [
    ("start_reg.tap16_v", 137e-9, "tap16_v"),
    ("start_reg.stop_s", 137e-9, "stop_s"),
    (None, 120e-9, "stopped at"),
])
def test_short_or_incomplete_run_raises(monkeypatch, drop, stop, text):
    found = {f"start_reg.tap{k}_v": 0.3 for k in range(17)}
    found["start_reg.stop_s"] = stop
    found.pop(drop, None)
    fake_run(monkeypatch, found)
    with pytest.raises(spice.SimulationError, match=text):
        start_reg.taps("folder", "header", "netlist")


def edges(deck, source):
    """Times at which a PWL source starts to change, from the bench text."""
    line = re.search(rf"^{source} .*PWL\((.*)\)", deck, re.M).group(1)
    points = [float(x.strip("{}").replace("n", "e-9")) if "vdd" not in x else 1.0
              for x in line.split()]
    t, v = points[0::2], points[1::2]
    return [t[k] for k in range(len(t) - 1) if v[k + 1] != v[k]]


def test_bench_steps_match_the_reader():
    deck = start_reg.BENCH.read_text()
    tap4 = edges(deck, "Vtap4")
    assert tap4[-2:] == pytest.approx([start_reg.FALL_AT, start_reg.RISE_AT])
    for source in ("Vtap0", "Vtap1", "Vtap2", "Vtap3"):
        assert edges(deck, source)[-1] == pytest.approx(start_reg.END_AT)
