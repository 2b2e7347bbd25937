"""Output buffer run: duty cycle at the clock spine's receiver and buffer power."""

import pathlib

import numpy as np

from pyrstep import spice
from pyrstep.blocks import dco

BENCH = pathlib.Path(__file__).resolve().parents[3] / "benches" / "outbuf_tb.sp"

STEPS_PER_PERIOD = 200


def duty(folder, header, netlist, band, fine_ones):
    folder = pathlib.Path(folder)
    spice.prepare(folder, header, netlist)
    expected = dco.frequency(folder, header, netlist, band, fine_ones, dco.estimated_loads())
    name = f"outbuf_b{band}_f{fine_ones}"
    text = dco.deck(
        band,
        fine_ones,
        dco.estimated_loads(outbuf=False),
        0.98 * expected,
        name + ".dat",
        bench=BENCH,
        steps=STEPS_PER_PERIOD,
    )
    found = spice.run(folder, name + ".sp", text=text)
    vdd, high, low = spice.require(
        found, "outbuf.vdd", "outbuf.receiver_high", "outbuf.receiver_low"
    )
    if high - low < 0.8 * vdd:
        raise spice.SimulationError(f"{name}: the receiver swings only {high - low:.3f} V")

    data = np.loadtxt(folder / (name + ".dat"), skiprows=1)
    time, wave = data[:, 0], data[:, 1]
    rises = dco.rising_edges(time, wave, vdd / 2)
    falls = dco.rising_edges(time, -wave, -vdd / 2)
    if len(rises) <= dco.MEASURE_PERIODS:
        raise spice.SimulationError(f"{name}: {len(rises)} receiver edges, too few")
    window = rises[-dco.MEASURE_PERIODS - 1:]
    period = (window[-1] - window[0]) / dco.MEASURE_PERIODS
    high_time = []
    for rise in window[:-1]:
        later = falls[falls > rise]
        if not len(later):
            raise spice.SimulationError(f"{name}: a receiver rise without a fall")
        high_time.append(later[0] - rise)
    inside = (time >= window[0]) & (time <= window[-1])
    current = np.trapezoid(data[inside, 2], time[inside]) / (window[-1] - window[0])
    return {
        "duty_pct": 100.0 * np.mean(high_time) / period,
        "power_w": -current * vdd,
        "frequency_hz": 1.0 / period,
    }
