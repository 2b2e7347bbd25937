import numpy as np
import pytest

from pyrstep import lockrun


def write_phase(folder, phase_of_time, stop=200e-9, step=20e-12):
    time = np.arange(0.0, stop, step)
    lines = [" time v(phase)"]
    lines += [f" {t:.12e} {p:.12e}" for t, p in zip(time, phase_of_time(time))]
    (folder / "settle.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("beta", [0.02, 0.04])
def test_oscillator_spur_reads_phase_modulation(tmp_path, beta):
    write_phase(tmp_path, lambda t: beta / (2 * np.pi) * np.sin(2 * np.pi * 250e6 * t))
    spur, detail = lockrun.oscillator_spur(tmp_path, 20e-9, 148e-9)
    assert spur == pytest.approx(20 * np.log10(beta / 2), abs=0.5)


def test_oscillator_spur_clean_phase_is_low(tmp_path):
    write_phase(tmp_path, lambda t: 1e-3 * t / 200e-9)
    spur, _ = lockrun.oscillator_spur(tmp_path, 20e-9, 148e-9)
    assert spur < -80


def test_oscillator_spur_missing_record_fails(tmp_path):
    with pytest.raises(ValueError):
        lockrun.oscillator_spur(tmp_path, 20e-9, 148e-9)


def test_breakpoints_increase_and_cover_edges():
    text = lockrun.breakpoints(1.5e-9, 40e-9)
    values = []
    for line in text.splitlines():
        if line.startswith("+ ") and line != "+ )":
            values += [float(v) for v in line[2:].split()[::2]]
    assert np.all(np.diff(values) > 0)
    near = [v for v in values if abs(v - 9.5e-9) < 100e-12]
    assert np.max(np.diff(near)) <= 4.001e-12


def test_fine_preset_outside_bank_fails():
    presets = lockrun.Presets(0.7, 54, 33.0, 18e6, 3.7e9, 4.2e9, 6, 5e-12, 0.0)
    with pytest.raises(Exception):
        presets.fine_word
