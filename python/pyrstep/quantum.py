"""The oscillator's quantum against the TDC step, the preset's reach, the modulator's tone, and the
settling from a phase step, from a model fit."""

import math
import pathlib

import numpy as np

from pyrstep import cosim, model

TREF = cosim.REFERENCE_PERIOD
FINE_CODES = 32
MID_SCALE = 16
BANDS = 64
WORD_FRACTION = 256

# the sequencer's last band decision and its extra count (LAST_WINDOW in rtl/pyrstep_sequencer.sv)
LAST_WINDOW_CYCLES = 128

QUANTUM_NS = tuple(range(8, 17))
PRESET_NS = (8, 16)
TONE_N = 16
TONE_CYCLES = 4096
TONE_FRACTIONS = (8, 248)
TONE_SPAN_HZ = 100e6

SETTLE_STEP_S = 34e-12
SETTLE_RECORD = 128
SETTLE_HOLD = 32
SETTLE_TOLERANCE_STEPS = 1.0

# the first design, the modulator at DCO/2, and both with the unit at 2/3 of the fit's: name, ckd ratio, unit,
# window
OPTIONS = (
    ("ckd at DCO/4, the fit's unit", 4, 1.0, 64),
    ("ckd at DCO/2, the fit's unit", 2, 1.0, LAST_WINDOW_CYCLES),
    ("ckd at DCO/2, unit x 2/3", 2, 2 / 3, LAST_WINDOW_CYCLES),
)


class QuantumError(ValueError):
    pass


def _positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise QuantumError(f"{name} = {value!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise QuantumError(f"{name} = {value} is not a positive number")
    return value


def _ckd_ratio(ckd_ratio):
    if isinstance(ckd_ratio, bool) or not isinstance(ckd_ratio, (int, np.integer)) or ckd_ratio < 1:
        raise QuantumError(f"ckd ratio {ckd_ratio!r} is not a whole division of the DCO")
    return int(ckd_ratio)


def _ns(ns):
    ns = tuple(ns)
    if not ns or not all(isinstance(n, (int, np.integer)) and 8 <= n <= 16 for n in ns):
        raise QuantumError(f"N {ns} must be whole numbers from 8 to 16")
    return ns


def with_unit(parameters, unit):
    """The fit with the period step of one fine code times unit, the band law otherwise kept."""
    unit = _positive("unit factor", unit)
    return parameters if unit == 1.0 else model.scale_fine_step(parameters, unit)


def search_band(parameters, n):
    """The band that the logic's binary search at mid-scale finds for N x 250 MHz."""
    target = n / TREF
    band = 0
    for bit in reversed(range(6)):
        trial = band | 1 << bit
        if 1.0 / parameters.period(trial, MID_SCALE) < target:
            band = trial
    return band


def fine_step(parameters, band):
    """Period step of one fine code in a band; the law is linear in period within a band."""
    step = parameters.period(band, 0) - parameters.period(band, 1)
    if not (math.isfinite(step) and step > 0):
        raise QuantumError(f"band {band}: the period does not fall with the fine code ({step:.3g} s a code)")
    return step


def band_step(parameters, band):
    """Period step from band to the band above at mid-scale (from the band below at the top band)."""
    low, high = (band, band + 1) if band < BANDS - 1 else (band - 1, band)
    step = parameters.period(low, MID_SCALE) - parameters.period(high, MID_SCALE)
    if not (math.isfinite(step) and step > 0):
        raise QuantumError(f"band {band}: the period does not fall with the band ({step:.3g} s a band)")
    return step


def quantum_ratio(parameters, ckd_ratio=cosim.CKD_RATIO, unit=1.0, ns=QUANTUM_NS):
    """One fine code held for one ckd period, as fb sees it, over the TDC step: worst over N."""
    ckd_ratio = _ckd_ratio(ckd_ratio)
    parameters = with_unit(parameters, unit)
    step = _positive("TDC step", parameters.tdc_step_s)
    rows = []
    for n in _ns(ns):
        band = search_band(parameters, n)
        quantum = ckd_ratio * fine_step(parameters, band)
        rows.append({"n": n, "band": band, "quantum_s": quantum, "ratio": quantum / step})
    worst = model.worst(rows, "ratio")
    return dict(worst, rows=rows)


def preset_codes(parameters, ckd_ratio=cosim.CKD_RATIO, unit=1.0, ns=PRESET_NS, window=LAST_WINDOW_CYCLES):
    """Half a band step plus one band-search count, in fine codes: worst over N.

    One count is the period change that moves the count of ckd edges over the window,
    window Tref / (ckd_ratio T), by one: ckd_ratio T^2 / (window Tref).
    """
    ckd_ratio = _ckd_ratio(ckd_ratio)
    window = _positive("count window", window)
    parameters = with_unit(parameters, unit)
    rows = []
    for n in _ns(ns):
        band = search_band(parameters, n)
        period = TREF / n
        unit_s = fine_step(parameters, band)
        half_band = 0.5 * band_step(parameters, band) / unit_s
        count = ckd_ratio * period**2 / (window * TREF) / unit_s
        rows.append({"n": n, "band": band, "half_band_codes": half_band, "count_codes": count,
                     "codes": half_band + count})
    worst = model.worst(rows, "codes")
    return dict(worst, rows=rows)


# modulator tone

def modulator_counts(word, cycles, residue=0):
    """Fine ones of each ckd cycle from the first-order modulator: residue + fraction, the carry
    adds one code to the integer part."""
    if isinstance(word, bool) or not isinstance(word, (int, np.integer)) or not 0 <= word < FINE_CODES * WORD_FRACTION:
        raise QuantumError(f"fine word {word!r} is not a code from 0 to {FINE_CODES * WORD_FRACTION - 1}")
    if not isinstance(residue, (int, np.integer)) or not 0 <= residue < WORD_FRACTION:
        raise QuantumError(f"residue {residue!r} is not a code from 0 to {WORD_FRACTION - 1}")
    if not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise QuantumError(f"{cycles!r} ckd cycles")
    integer, fraction = divmod(int(word), WORD_FRACTION)
    total = residue + fraction * np.arange(int(cycles) + 1, dtype=np.int64)
    carry = np.diff(total // WORD_FRACTION)
    return integer + carry


def hold_edges(parameters, band, word, ckd_ratio, dco_periods):
    """DCO edge times over a hold at one fine word: each modulator code held for one ckd period."""
    ckd_ratio = _ckd_ratio(ckd_ratio)
    if dco_periods % ckd_ratio:
        raise QuantumError(f"{dco_periods} DCO periods are not whole ckd periods at DCO/{ckd_ratio}")
    counts = modulator_counts(word, dco_periods // ckd_ratio)
    periods = np.repeat(parameters.period(band, counts.astype(float)), ckd_ratio)
    if not np.all(np.isfinite(periods) & (periods > 0)):
        raise QuantumError(f"band {band}, word {word}: the period law gives a period that is not positive")
    return np.concatenate(([0.0], np.cumsum(periods)))


def grid_deviation(edges):
    """Edge times less the mean-period grid through the first and last edge, one a period."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 3 or not np.all(np.isfinite(edges)) or not np.all(np.diff(edges) > 0):
        raise QuantumError("edges must be three or more finite times that rise")
    count = len(edges) - 1
    grid = edges[0] + (edges[-1] - edges[0]) * np.arange(count) / count
    return edges[:-1] - grid


def tone_dbc(deviation_s, carrier_hz, span_hz=TONE_SPAN_HZ):
    """Largest sideband within span_hz of the carrier, in dBc, from the edges' time deviation,
    one sample an output period.

    The phase is 2 pi f0 x. A small phase tone of amplitude b puts b/2 of the carrier in each
    sideband, so a time tone of amplitude A gives 20 log10(pi f0 A) dBc.
    """
    carrier = _positive("carrier", carrier_hz)
    span = _positive("span", span_hz)
    deviation = np.asarray(deviation_s, dtype=float)
    if deviation.ndim != 1 or len(deviation) < 4 or not np.all(np.isfinite(deviation)):
        raise QuantumError("the deviation needs four or more finite samples")
    count = len(deviation)
    spectrum = np.fft.rfft(2 * np.pi * carrier * deviation) / count
    frequencies = np.arange(len(spectrum)) * carrier / count
    inside = np.flatnonzero((frequencies > 0) & (frequencies <= span))
    if len(inside) == 0:
        raise QuantumError(f"a record of {count} periods resolves no tone within {span:.3g} Hz")
    peak = inside[np.argmax(np.abs(spectrum[inside]))]
    if not np.abs(spectrum[peak]) > 0:
        raise QuantumError("the phase holds no tone at all")
    return {"dbc": 20 * math.log10(float(np.abs(spectrum[peak]))), "frequency_hz": float(frequencies[peak])}


def hold_tone(parameters, ckd_ratio=cosim.CKD_RATIO, unit=1.0, n=TONE_N, cycles=TONE_CYCLES,
              fractions=TONE_FRACTIONS):
    """Largest tone within 100 MHz of the carrier over an open-loop hold at N, worst over the words
    at the preset's integer part plus each fraction (in 1/256 LSB)."""
    ckd_ratio = _ckd_ratio(ckd_ratio)
    parameters = with_unit(parameters, unit)
    (n,) = _ns((n,))
    if not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise QuantumError(f"{cycles!r} reference cycles")
    fractions = tuple(fractions)
    if not fractions or not all(isinstance(f, (int, np.integer)) and 0 < f < WORD_FRACTION for f in fractions):
        raise QuantumError(f"fractions {fractions} must be codes from 1 to {WORD_FRACTION - 1}")
    band = search_band(parameters, n)
    target = TREF / n
    fine = (parameters.period(band, 0) - target) / fine_step(parameters, band)
    integer = min(max(int(math.floor(fine)), 0), FINE_CODES - 1)
    rows = []
    for fraction in fractions:
        word = integer * WORD_FRACTION + fraction
        edges = hold_edges(parameters, band, word, ckd_ratio, int(cycles) * n)
        tone = tone_dbc(grid_deviation(edges), len(edges[:-1]) / edges[-1])
        rows.append({"word": word, "band": band, **tone})
    worst = model.worst(rows, "dbc")
    return dict(worst, rows=rows)


def options(parameters, rows=OPTIONS):
    """quantum_ratio, preset_codes and tone_dbc of each (name, ckd ratio, unit, window) from one fit."""
    table = []
    for name, ckd_ratio, unit, window in rows:
        table.append({
            "option": name,
            "ckd_ratio": ckd_ratio,
            "unit": unit,
            "window": window,
            "quantum_ratio": quantum_ratio(parameters, ckd_ratio, unit)["ratio"],
            "preset_codes": preset_codes(parameters, ckd_ratio, unit, window=window)["codes"],
            "tone_dbc": hold_tone(parameters, ckd_ratio, unit)["dbc"],
        })
    return table


# settling from a phase step

def settle_cycles(readings, tolerance=SETTLE_TOLERANCE_STEPS, hold=SETTLE_HOLD):
    """Cycles from the step (the first reading) until every later reading stays within tolerance.

    A record that ends outside, or holds fewer than hold cycles after it settles, never settled
    as far as it shows, and raises.
    """
    tolerance = _positive("tolerance", tolerance)
    readings = np.asarray(readings, dtype=float)
    if readings.ndim != 1 or len(readings) == 0:
        raise QuantumError("no readings")
    bad = np.flatnonzero(~np.isfinite(readings))
    if len(bad):
        raise QuantumError(f"the reading at cycle {bad[0]} is not a number")
    outside = np.flatnonzero(np.abs(readings) > tolerance)
    first = 0 if len(outside) == 0 else int(outside[-1]) + 1
    if len(readings) - first < hold:
        raise QuantumError(f"the record never settles: {readings[outside[-1]]:+g} at cycle {outside[-1]} of "
                           f"{len(readings)}, and {hold} cycles within {tolerance:g} must follow")
    return first


def settle_worst(readings_by_n, tolerance=SETTLE_TOLERANCE_STEPS, hold=SETTLE_HOLD):
    """settle_cycles of each N's record, and the slowest."""
    if not readings_by_n:
        raise QuantumError("no settling records")
    rows = [{"n": n, "cycles": settle_cycles(readings, tolerance, hold)} for n, readings in readings_by_n.items()]
    worst = model.worst(rows, "cycles")
    return dict(worst, rows=rows)


def step_settling(parameters, binary, folder, scales, ns=QUANTUM_NS, start_error_s=SETTLE_STEP_S,
                  cycles=SETTLE_RECORD, workers=1):
    """model.phase_step of start_error_s at each N in the narrow gear, its target scaled by scales[n]
    (1 without one), and the slowest settling; returns it with the records' CPU seconds."""
    from concurrent.futures import ThreadPoolExecutor

    if cycles < 64 or cycles <= SETTLE_HOLD:
        raise QuantumError(f"a record of {cycles} cycles is too short to see the settling")
    folder = pathlib.Path(folder)

    def one(n):
        return model.phase_step(parameters, start_error_s, cycles, binary, folder / f"n{n}", n=n, gear="narrow",
                                g_scale=scales.get(n, 1.0))

    ns = _ns(ns)
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        runs = list(pool.map(one, ns))
    worst = settle_worst({run["n"]: run["reading_steps"] for run in runs})
    worst["cpu_s"] = sum(run["cpu_s"] for run in runs)
    return worst


# the wide gear with calibration's first gains

def first_scale(parameters):
    """Factor on the wide target that gives step 3's gains: the TDC step taken as cosim.FIRST_STEP_S."""
    return cosim.FIRST_STEP_S / _positive("TDC step", parameters.tdc_step_s)


def first_gains(parameters, n):
    """Step 3's wide gain codes, cosim.gains with the two-count Kdco and cosim.FIRST_STEP_S."""
    point = model.operating_point(parameters, n)
    return cosim.gains(point["kdco_hz"], cosim.FIRST_STEP_S, n, *cosim.WIDE)


def first_gear(parameters, binary, folder, ns=QUANTUM_NS, workers=1):
    """The wide gear's closed-loop bandwidth with step 3's gains at each N, and the widest.

    Each runs through model.transfer at the wide gear with first_scale; its codes must be step 3's.
    """
    from concurrent.futures import ThreadPoolExecutor

    scale = first_scale(parameters)
    ns = _ns(ns)
    for n in ns:
        loaded = model.gear_gains(parameters, n, "wide", g_scale=scale)
        wanted = first_gains(parameters, n)
        if (loaded["kp_wide"], loaded["ki_wide"]) != (wanted["kp_code"], wanted["ki_code"]):
            raise QuantumError(f"N {n}: the wide codes {loaded['kp_wide']}, {loaded['ki_wide']} are not step 3's "
                               f"{wanted['kp_code']}, {wanted['ki_code']}")
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        rows = list(pool.map(lambda n: model.transfer(binary, parameters, n, "wide", folder / f"n{n}", g_scale=scale),
                             ns))
    for row in rows:
        if not (math.isfinite(row["bandwidth_hz"]) and row["bandwidth_hz"] > 0):
            raise QuantumError(f"N {row['n']}: the wide gear's bandwidth {row['bandwidth_hz']} is not a number")
    worst = model.worst(rows, "bandwidth_hz")
    return {"bandwidth_hz": worst["bandwidth_hz"], "n": worst["n"], "scale": scale, "rows": rows,
            "cpu_s": sum(row["cpu_s"] for row in rows)}
