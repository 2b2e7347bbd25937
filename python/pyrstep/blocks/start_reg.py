"""Start-voltage regulator: tap voltages, step settling, ripple and power."""

import pathlib

import numpy as np

from pyrstep import spice

BENCH = pathlib.Path(__file__).resolve().parents[3] / "benches" / "start_reg_tb.sp"
TAPS = 17
FALL_AT = 102e-9
RISE_AT = 117e-9
END_AT = 132e-9
RING = 250e-12
WINDOW = 2.5e-9
MARGIN = 0.5e-9
TOLERANCE = 1e-3
GRID = 1e-12


def _run(folder, header, netlist):
    spice.prepare(folder, header, netlist)
    found = spice.run(folder, BENCH)
    spice.require(found, "start_reg.stop_s")
    if found["start_reg.stop_s"] < END_AT:
        raise spice.SimulationError(
            f"start_reg_tb.sp stopped at {found['start_reg.stop_s']:.4g} s")
    return found


def _waves(folder):
    path = pathlib.Path(folder) / "vstart.txt"
    if not path.is_file():
        raise spice.SimulationError(f"missing waveform file {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 6:
        raise spice.SimulationError(f"unexpected waveform columns in {path}")
    return data[:, 0], data[:, 1], -data[:, 3] * data[:, 5]


def taps(folder, header, netlist):
    """Settled vstart for taps 0 to 16 under the precharge load, in volts."""
    found = _run(folder, header, netlist)
    return spice.require(found, *(f"start_reg.tap{k}_v" for k in range(TAPS)))


def _settling(time, vstart, step, end):
    grid = np.arange(step - RING, end, GRID)
    wave = np.interp(grid, time, vstart)
    width = int(round(RING / GRID))
    running = np.convolve(wave, np.ones(width) / width, mode="valid")
    centres = grid[width - 1:]
    settled = (grid >= end - MARGIN - WINDOW) & (grid <= end - MARGIN)
    final = wave[settled].mean()
    after = centres >= step
    outside = np.nonzero(after & (np.abs(running - final) > TOLERANCE))[0]
    if outside.size == 0:
        return 0.0
    return centres[outside[-1]] - step


def _window(time, values, end):
    keep = (time >= end - MARGIN - WINDOW) & (time <= end - MARGIN)
    if np.count_nonzero(keep) < 10:
        raise spice.SimulationError("too few points in a settled window")
    return time[keep], values[keep]


def settle(folder, header, netlist):
    """Full-window step settling to 1 mV, ripple and supply power.

    settle_s is the later of the falling (tap 16 to 0) and rising (0 to 16)
    steps, judged on vstart averaged over one ring period, so the precharge
    ripple itself is not counted as an error. ripple_v and power_w are the
    worse of the settled tap 0 and tap 16 windows.
    """
    _run(folder, header, netlist)
    time, vstart, power = _waves(folder)
    settle_s = max(_settling(time, vstart, FALL_AT, RISE_AT),
                   _settling(time, vstart, RISE_AT, END_AT))
    ripples = []
    powers = []
    for end in (RISE_AT, END_AT):
        _, wave = _window(time, vstart, end)
        ripples.append(float(wave.max() - wave.min()))
        span, drawn = _window(time, power, end)
        powers.append(float(np.trapezoid(drawn, span) / (span[-1] - span[0])))
    if min(powers) <= 0:
        raise spice.SimulationError(f"supply power not drawn: {min(powers):.4g} W")
    return dict(settle_s=float(settle_s), ripple_v=max(ripples), power_w=max(powers))
