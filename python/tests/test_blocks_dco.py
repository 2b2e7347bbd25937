import pytest

from pyrstep import spice
from pyrstep.blocks import dco


def ring(period_s, band_step_s, fine_step_s):
    """A ring whose period falls linearly with the band and the fine ones."""
    def frequency(folder, header, netlist, band, ones, loads=None):
        return 1.0 / (period_s - band_step_s * band - fine_step_s * ones)
    return frequency


def test_preset_keeps_the_band_above_when_it_is_nearer(monkeypatch):
    # band 54 at 16 ones runs at 3.956 GHz and band 55 at 4.019 GHz, so the search finds 54 and 55 is nearer
    law = ring(476.8e-12, 4e-12, 0.5e-12)
    monkeypatch.setattr(dco, "frequency", law)
    found = dco.preset("f", "h", "n", target_hz=4.0e9)
    assert law("f", "h", "n", 54, 16) < 4.0e9 < law("f", "h", "n", 55, 16)
    assert found["band"] == 55
    assert found["fine"] == pytest.approx(2 + (4.0e9 - found["f_fine2"]) / found["kdco_hz"])
    assert 4 <= found["fine"] <= 28


def test_preset_keeps_the_search_result_when_it_is_nearer(monkeypatch):
    # band 54 at 16 ones runs at 3.992 GHz and band 55 at 4.057 GHz
    law = ring(474.5e-12, 4e-12, 0.5e-12)
    monkeypatch.setattr(dco, "frequency", law)
    found = dco.preset("f", "h", "n", target_hz=4.0e9)
    assert found["band"] == 54
    assert found["fine"] > 16


def test_preset_refuses_a_ring_that_slows_with_the_fine_code(monkeypatch):
    monkeypatch.setattr(dco, "frequency", ring(500e-12, 4e-12, -0.5e-12))
    with pytest.raises(spice.SimulationError):
        dco.preset("f", "h", "n", target_hz=4.0e9)


def test_runs_of_one_band_share_a_step():
    assert dco.sizing_hz(54) == dco.sizing_hz(54)
    first = dco.deck(54, 2, "", dco.sizing_hz(54), "a.dat")
    last = dco.deck(54, 30, "", dco.sizing_hz(54), "b.dat")
    step = [line for line in first.splitlines() if ".tran" in line.lower()]
    assert step and step == [line for line in last.splitlines() if ".tran" in line.lower()]
    assert dco.sizing_hz(20) < dco.sizing_hz(54)
