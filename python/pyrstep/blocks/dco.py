"""Oscillator runs: frequency at a code, the start-up preset and the range table."""

import pathlib

import numpy as np

from pyrstep import spice

BENCH = pathlib.Path(__file__).resolve().parents[3] / "benches" / "dco_tb.sp"

BANDS = 6
FINE_UNITS = 32
SETTLE_PERIODS = 6
MEASURE_PERIODS = 8
STEPS_PER_PERIOD = 50

# estimated loads in the IP: phase_mux input on every phase, divide-by-2 on p0, outbuf on p0 and p3
MUX_LOAD = 2.0e-15
DIVIDER_LOAD = 1.0e-15
OUTBUF_LOAD = 1.0e-15

# rough typical-corner law f = top / (1 + band_share * (63 - band) + fine_share * (32 - fine)),
# used only to size each transient
TOP_HZ = 7.6e9
BAND_SHARE = 0.100
FINE_SHARE = 0.0091

RAMP = 100e-12
START = 250e-12
# a coarser step through the supply ramp fails at ff with a time step too small at en
MAX_STEP = 10e-12
ONE = "pwl(0 0 @RAMP@ {vdd})"


def estimated_loads(outbuf=True):
    extra = {0: DIVIDER_LOAD + OUTBUF_LOAD, 3: OUTBUF_LOAD} if outbuf else {0: DIVIDER_LOAD}
    return "\n".join(
        f"Cload_p{k} p{k} 0 {MUX_LOAD + extra.get(k, 0.0):.3g}" for k in range(6)
    )


def bits(band, fine_ones):
    if not 0 <= band < 2**BANDS:
        raise spice.SimulationError(f"band {band} outside 0..{2**BANDS - 1}")
    if not 0 <= fine_ones <= FINE_UNITS:
        raise spice.SimulationError(f"fine ones {fine_ones} outside 0..{FINE_UNITS}")
    lines = []
    for i in range(BANDS):
        level = ONE if band >> i & 1 else "0"
        lines.append(f"Vband{i} band{i} 0 {level}")
    for i in range(FINE_UNITS):
        level = ONE if i < fine_ones else "0"
        lines.append(f"Vfine{i} fine{i} 0 {level}")
    return "\n".join(lines)


def deck(band, fine_ones, loads, expected_hz, data_name, bench=BENCH, steps=STEPS_PER_PERIOD):
    period = 1.0 / expected_hz
    start = START
    stop = start + (SETTLE_PERIODS + MEASURE_PERIODS + 1.5) * period
    step = min(period / steps, MAX_STEP)
    fields = {
        "BITS": bits(band, fine_ones),
        "RAMP": f"{RAMP:.4g}",
        "LOADS": estimated_loads() if loads is None else loads,
        "START": f"{start:.4g}",
        "START_END": f"{start + 20e-12:.4g}",
        "STEP": f"{step:.4g}",
        "STOP": f"{stop:.4g}",
        "SAVE_FROM": f"{start + SETTLE_PERIODS * period:.4g}",
        "DATA": data_name,
    }
    text = pathlib.Path(bench).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    if "@" in text:
        raise spice.SimulationError(f"{pathlib.Path(bench).name} has an unfilled field")
    return text


def rising_edges(time, wave, level):
    above = wave > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def typical_hz(band, fine_ones):
    return TOP_HZ / (1 + BAND_SHARE * (63 - band) + FINE_SHARE * (FINE_UNITS - fine_ones))


def sizing_hz(band):
    """The frequency a run's step is sized for. It follows the band alone, never an earlier run, so every code of a
    band shares one step in any order: the step moves the period by a share of a fine code."""
    return 0.9 * typical_hz(band, FINE_UNITS // 2)


def measure(folder, header, netlist, band, fine_ones, loads=None):
    """One transient at a code: frequency, supply power and phase spacing of p0..p5."""
    folder = pathlib.Path(folder)
    spice.prepare(folder, header, netlist)
    expected = sizing_hz(band)
    for _ in range(3):
        name = f"dco_b{band}_f{fine_ones}"
        found = spice.run(folder, name + ".sp", text=deck(band, fine_ones, loads, expected, name + ".dat"))
        vdd, high, low = spice.require(found, "dco.vdd", "dco.p0_high", "dco.p0_low")
        if high - low < 0.6 * vdd:
            raise spice.SimulationError(f"{name}: p0 swings {high - low:.3f} V, the ring is not running")
        data = np.loadtxt(folder / (name + ".dat"), skiprows=1)
        time = data[:, 0]
        edges = rising_edges(time, data[:, 1], vdd / 2)
        if len(edges) < 2:
            raise spice.SimulationError(f"{name}: p0 has fewer than two rising edges")
        found_hz = (len(edges) - 1) / (edges[-1] - edges[0])
        # a ring far faster than expected was run with too coarse a step
        if len(edges) > MEASURE_PERIODS and found_hz < 2.0 * expected:
            break
        expected = 0.9 * found_hz
    else:
        raise spice.SimulationError(f"{name}: no well-sized run after three tries")

    window = edges[-MEASURE_PERIODS - 1:]
    period = (window[-1] - window[0]) / MEASURE_PERIODS
    inside = (time >= window[0]) & (time <= window[-1])
    current = np.trapezoid(data[inside, 7], time[inside]) / (window[-1] - window[0])

    spacing = []
    for k in range(1, 6):
        phase_edges = rising_edges(time, data[:, 1 + k], vdd / 2)
        later = phase_edges[phase_edges > window[0]][:MEASURE_PERIODS]
        if len(later) < MEASURE_PERIODS:
            raise spice.SimulationError(f"{name}: p{k} has too few edges")
        delay = np.mean((later - window[:MEASURE_PERIODS]) % period)
        spacing.append(delay / period * 360.0 - 60.0 * k)
    return {
        "frequency_hz": 1.0 / period,
        "power_w": -current * vdd,
        "phase_error_deg": spacing,
    }


def frequency(folder, header, netlist, band, fine_ones, loads=None):
    return measure(folder, header, netlist, band, fine_ones, loads)["frequency_hz"]


def preset(folder, header, netlist, target_hz=4.0e9, loads=None):
    """Band search at mid-scale fine code, keeping the nearer of its result and the band above, then Kdco
    from fine codes 2 and 30."""
    mid = FINE_UNITS // 2
    measured = {}

    def at(band, fine_ones):
        if (band, fine_ones) not in measured:
            measured[band, fine_ones] = frequency(folder, header, netlist, band, fine_ones, loads)
        return measured[band, fine_ones]

    band = 0
    for bit in reversed(range(BANDS)):
        trial = band | 1 << bit
        if at(trial, mid) < target_hz:
            band = trial
    # the logic counts the band above too and keeps the nearer, so the preset stays within codes 4 to 28
    if band < 2**BANDS - 1 and abs(at(band + 1, mid) - target_hz) < abs(at(band, mid) - target_hz):
        band += 1

    f_mid = at(band, mid)
    f_fine2 = at(band, 2)
    f_fine30 = at(band, 30)
    kdco = (f_fine30 - f_fine2) / 28
    if kdco <= 0:
        raise spice.SimulationError(f"band {band}: frequency does not rise with the fine code")
    fine = 2 + (target_hz - f_fine2) / kdco
    if not 0 <= fine <= FINE_UNITS - 1:
        raise spice.SimulationError(
            f"band {band}: {target_hz / 1e9:.3f} GHz needs fine {fine:.2f}, outside 0..31"
        )
    return {
        "band": band,
        "fine": fine,
        "kdco_hz": kdco,
        "f_fine2": f_fine2,
        "f_fine30": f_fine30,
        "f_mid": f_mid,
    }


def range_table(folder, header, netlist, near_hz=4.0e9):
    """Range ends, band step and fine span near 4 GHz, and band overlap at three band pairs.

    The overlap is checked at the top carry (31 to 32), near 4 GHz and at the top band
    (62 to 63), where the band step is largest. Overlap is the span shared by band b at
    fine 32 and band b + 1 at fine 0, as a share of the step f(b + 1, 0) - f(b, 0).
    """
    measured = {}

    def at(band, fine_ones):
        if (band, fine_ones) not in measured:
            measured[band, fine_ones] = frequency(folder, header, netlist, band, fine_ones)
        return measured[band, fine_ones]

    fmin = at(0, 0)
    fmax = at(2**BANDS - 1, FINE_UNITS)
    carry = 2 ** (BANDS - 1)
    high_mid = at(carry, 0)
    if not fmin < near_hz < fmax:
        raise spice.SimulationError(f"{near_hz / 1e9:.2f} GHz lies outside the range")

    # band near the target from the law 1/f linear in band, through the measured points
    slope = (1 / fmin - 1 / high_mid) / carry
    near = int((1 / fmin - 1 / near_hz) / slope)
    near = min(max(near, 0), 2**BANDS - 2)
    while near > 0 and at(near, 0) > near_hz:
        near -= 1
    while near < 2**BANDS - 2 and at(near + 1, 0) <= near_hz:
        near += 1

    overlap = {}
    for band in sorted({carry - 1, near, 2**BANDS - 2}):
        step = at(band + 1, 0) - at(band, 0)
        if step <= 0:
            raise spice.SimulationError(f"band {band + 1} is not faster than band {band}")
        overlap[band] = 100.0 * (at(band, FINE_UNITS) - at(band + 1, 0)) / step

    return {
        "fmin_hz": fmin,
        "fmax_hz": fmax,
        "near_band": near,
        "band_step_hz": at(near + 1, 0) - at(near, 0),
        "fine_span_hz": at(near, FINE_UNITS) - at(near, 0),
        "overlap_pct": overlap,
        "overlap_min_pct": min(overlap.values()),
        "runs": len(measured),
    }
