"""TDC transfer from one transient with fb sliding across ref."""

import pathlib

import numpy as np

from pyrstep import spice

BENCH = pathlib.Path(__file__).resolve().parents[3] / "benches" / "tdc_tb.sp"

PERIOD = 4e-9
REF_DELAY = 1e-9
# 3 ps moves a code at ff and the step by 1% at 125 C
GRID_STEP = 2e-12

# fb as the divider drives it at tt, 4 GHz, N = 16: ramps from its 20-80% edges, high 2.004 ns
FB_RISE_S = 12.2e-12 / 0.6
FB_FALL_S = 26.7e-12 / 0.6
FB_HIGH_S = 2.004e-9


def sweep_deck(start, step, cycles, bench=BENCH):
    """The bench with fb's rising edge at start + k * step from ref's in cycle k."""
    ref_mid = REF_DELAY + 15e-12
    fb_delay = ref_mid + start - FB_RISE_S / 2
    stop = REF_DELAY + cycles * PERIOD + 300e-12

    # edges of ref, fb and everything they start, both directions
    points = set(_window(0.0, 800e-12))
    for k in range(cycles + 1):
        ref = ref_mid + k * PERIOD
        fb = ref + start + k * step
        points.update(_window(min(ref, fb) - 30e-12, max(fb, ref) + 150e-12))

        # falling edges and the chain reset, which takes 16 stages of about 12 ps at ss
        points.update(_window(min(ref, fb) - 30e-12 + PERIOD / 2, max(fb, ref) + 400e-12 + PERIOD / 2))
    grid = " ".join(f"{p}f 0" for p in sorted(points))

    fields = {
        "REF_DELAY": f"{REF_DELAY:.6e}",
        "REF_HIGH": f"{PERIOD / 2 - 30e-12:.6e}",
        "PERIOD": f"{PERIOD:.6e}",
        "HALF_PERIOD": f"{PERIOD / 2:.6e}",
        "FB_DELAY": f"{fb_delay:.6e}",
        "FB_RISE": f"{FB_RISE_S:.6e}",
        "FB_FALL": f"{FB_FALL_S:.6e}",
        "FB_HIGH": f"{FB_HIGH_S - FB_RISE_S / 2 - FB_FALL_S / 2:.6e}",
        "FB_PERIOD": f"{PERIOD + step:.6e}",
        "GRID": grid,
        "STOP": f"{stop:.6e}",
        "CYCLES": str(cycles),
    }
    text = pathlib.Path(bench).read_text()
    for name, value in fields.items():
        text = text.replace(f"@{name}@", value)
    if "@" in text:
        raise spice.SimulationError("tdc bench template has an unfilled field")
    return text


def _window(begin, end, step=GRID_STEP):
    count = int(np.ceil((end - begin) / step))
    return {round((begin + i * step) * 1e15) for i in range(count + 1) if begin + i * step >= 0}


def run_sweep(folder, header, netlist, start, step, cycles):
    spice.prepare(folder, header, netlist)

    # the first cycle after the supply ramp is dropped, its chain starts from no history
    found = spice.run(folder, "tdc_tb.sp", text=sweep_deck(start - step, step, cycles + 1))
    rows = []
    for k in range(1, cycles + 1):
        names = [f"tdc.{name}{k}" for name in ("offset", "ones", "sign", "held", "ckrdelay")]
        rows.append(spice.require(found, *names))
    (power,) = spice.require(found, "tdc.power")
    return np.array(rows), power


def transfer(rows):
    """Step, zero and monotonicity from (offset, ones) pairs."""
    offsets = rows[:, 0]
    ones = np.rint(rows[:, 1]).astype(int)
    if np.any(np.abs(rows[:, 1] - ones) > 0.05):
        raise spice.SimulationError("a code bit was not at a logic level at ckr's falling edge")
    order = np.argsort(offsets)
    offsets, ones = offsets[order], ones[order]
    monotonic = bool(np.all(np.diff(ones) <= 0))

    # later fb reads fewer ones; fit inside the unsaturated codes only
    linear = (ones > 0) & (ones < 16)
    if linear.sum() < 8:
        raise spice.SimulationError("too few unsaturated codes to fit the step")
    slope, intercept = np.polyfit(offsets[linear], ones[linear], 1)
    step = -1.0 / slope

    # the 8/9 riser lies between the last 9 and the first 8
    nine = offsets[ones >= 9]
    eight = offsets[ones <= 8]
    if nine.size == 0 or eight.size == 0:
        raise spice.SimulationError("the sweep does not cross code 8/9")
    zero = 0.5 * (nine.max() + eight.min())
    return step, zero, monotonic, list(zip(offsets.tolist(), ones.tolist()))


def characterise(folder, header, netlist):
    rows, power = run_sweep(folder, header, netlist, start=-33e-12, step=3e-12, cycles=23)
    if np.any(rows[:, 3] > 0.5):
        raise spice.SimulationError("q changed between 1 ns after ckr's rise and the next rise")
    step, zero, monotonic, codes = transfer(rows)
    return dict(
        step_s=step,
        zero_s=zero,
        codes=codes,
        monotonic=monotonic,
        power_w=power,
        ckr_delay_s=float(np.mean(rows[:, 4])),
    )


RANGE_BENCH = pathlib.Path(__file__).resolve().parents[3] / "benches" / "tdc_range_tb.sp"

# outside the chain every 100 ps, inside it every 10 ps
COARSE_STEP = 100e-12
FINE_STEP = 10e-12
FINE_SPAN = 60e-12
RANGE_EDGE = 1.95e-9
REPEAT_FROM = 1.5e-9
MAX_STEP_S = 50e-12
RETRY_STEP_S = 10e-12
# the same verdicts and limits as at 2 ps at every corner, -40 to 125 C
RANGE_GRID_STEP = 4e-12
# trap's damping, ngspice's default and the rerun's
XMU = 0.5
RETRY_XMU = 0.4

# a reading this far from the zero has the side's sign and, beyond the chain, full scale
SIGN_MARGIN = 15e-12
FULL_SCALE_FROM = 100e-12
OFFSET_TOLERANCE = 5e-12
LEVEL_MARGIN = 0.1
ROUNDING = 1e-9
ONES_TOLERANCE = 0.05
FULL = 16


def range_offsets(edge=RANGE_EDGE, coarse=COARSE_STEP, fine=FINE_STEP, span=FINE_SPAN):
    """fb minus ref offsets, latest first."""
    count = int(np.floor(edge / coarse + 1e-9))
    points = {round(k * coarse * 1e15) for k in range(-count, count + 1)}
    points |= {round(sign * edge * 1e15) for sign in (-1, 1)}
    steps = int(round(span / fine))
    points |= {round(k * fine * 1e15) for k in range(-steps, steps + 1)}
    return np.array(sorted(points, reverse=True)) * 1e-15


def range_cycles(offsets, repeat_from=REPEAT_FROM):
    """fb offset of every cycle and the index of each reading's cycle.

    The first offset, and every one at or beyond repeat_from late, gets a
    warm-up cycle at the same offset, so the fb pulse before that reading
    falls where it does in steady state.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or len(offsets) == 0:
        raise spice.SimulationError("no fb offsets to sweep")
    cycles, reads = [], []
    for k, offset in enumerate(offsets):
        if k == 0 or offset >= repeat_from:
            cycles.append(offset)
        reads.append(len(cycles))
        cycles.append(offset)
    return np.array(cycles), reads


def range_deck(offsets, high=FB_HIGH_S, bench=RANGE_BENCH, max_step=MAX_STEP_S, xmu=XMU):
    """The range bench with fb rising at ref + offset in each cycle of range_cycles."""
    offsets, _ = range_cycles(offsets)
    cycles = len(offsets)
    if np.any(np.abs(offsets) + FB_RISE_S > PERIOD / 2) or not 0 < high < PERIOD - FB_RISE_S - FB_FALL_S:
        raise spice.SimulationError("fb offsets must lie inside half a reference period")
    ref_mid = REF_DELAY + 15e-12

    # the run ends after the last reading, before the next ref edge
    stop = ref_mid + (cycles - 1) * PERIOD + PERIOD / 2 + 250e-12

    levels = [(0.0, 0.0)]
    points = set(_window(0.0, 800e-12, RANGE_GRID_STEP))
    for k, offset in enumerate(offsets):
        ref = ref_mid + k * PERIOD
        rise = ref + offset
        fall = rise + high
        if rise - FB_RISE_S / 2 <= levels[-1][0]:
            raise spice.SimulationError("fb pulses overlap")
        levels += [(rise - FB_RISE_S / 2, 0.0), (rise + FB_RISE_S / 2, 1.0),
                   (fall - FB_FALL_S / 2, 1.0), (fall + FB_FALL_S / 2, 0.0)]
        points.update(_window(ref - 30e-12, ref + 150e-12, RANGE_GRID_STEP))
        points.update(_window(ref + PERIOD / 2 - 30e-12, ref + PERIOD / 2 + 200e-12, RANGE_GRID_STEP))
        points.update(_window(rise - 30e-12, rise + 150e-12, RANGE_GRID_STEP))
        points.update(_window(fall - 40e-12, fall + 250e-12, RANGE_GRID_STEP))
    points = {p for p in points if p * 1e-15 < stop}
    grid = " ".join(f"{p}f 0" for p in sorted(points))
    fb = " ".join(f"{t:.6e} {'{vdd}' if level else '0'}" for t, level in levels)

    fields = {
        "REF_DELAY": f"{REF_DELAY:.6e}",
        "REF_HIGH": f"{PERIOD / 2 - 30e-12:.6e}",
        "PERIOD": f"{PERIOD:.6e}",
        "HALF_PERIOD": f"{PERIOD / 2:.6e}",
        "FB_PWL": fb,
        "GRID": grid,
        "MAX_STEP": f"{max_step:.3e}",
        "XMU": f"{xmu:.2f}",
        "STOP": f"{stop:.6e}",
        "CYCLES": str(cycles),
    }
    text = pathlib.Path(bench).read_text()
    for name, value in fields.items():
        text = text.replace(f"@{name}@", value)
    if "@" in text:
        raise spice.SimulationError("tdc range bench template has an unfilled field")
    return text


def readings(found, offsets):
    """(offset, ones, word, sign, worst) for each offset's reading cycle.

    ones is the analog sum of the code bits over the supply, word the bits
    thresholded at half the supply, sign a share of the supply, and worst the
    largest distance of a code bit from its nearer rail, as a share of the
    supply.
    """
    (vsupply,) = spice.require(found, "range.vsupply")
    if not vsupply > 0:
        raise spice.SimulationError(f"supply read {vsupply} V")
    _, reads = range_cycles(offsets)
    rows = []
    for k in reads:
        offset, ones, word, sign, worst = spice.require(
            found, *(f"range.{name}{k}" for name in ("offset", "ones", "word", "sign", "worst"))
        )
        rows.append((offset, ones, word, sign / vsupply, worst))
    return np.array(rows)


def classify(rows, offsets, zero=0.0):
    """Judge every reading of the range sweep.

    rows holds (offset, ones, word, sign, worst) per reading, as readings
    gives them, and offsets the intended fb minus ref offsets. A reading
    passes when every code bit and the sign lie within LEVEL_MARGIN of a rail,
    the word is a thermometer code, the ones do not increase as fb moves
    later, the sign is 1 more than SIGN_MARGIN early of zero and 0 more than
    SIGN_MARGIN late, and beyond FULL_SCALE_FROM the code is full scale, 16
    ones early and none late. A missing, garbled or misplaced reading raises.
    Returns the pass flag, the failures one line each, which readings failed
    on sign, saturation, order or code, and which had a bit or the sign
    between levels.
    """
    rows = np.asarray(rows, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 5 or offsets.ndim != 1 or len(rows) != len(offsets) or len(rows) < 3:
        raise spice.SimulationError(f"expected {len(offsets)} readings of 5 values, got shape {rows.shape}")
    if not np.all(np.isfinite(rows)):
        raise spice.SimulationError("a reading holds a non-finite value")
    measured, ones, words, signs, worst = rows.T
    drift = np.abs(measured - offsets)
    if np.any(drift > OFFSET_TOLERANCE):
        k = int(np.argmax(drift))
        raise spice.SimulationError(
            f"reading {k}: fb at {measured[k] * 1e12:.1f} ps against ref, {offsets[k] * 1e12:.1f} ps intended"
        )
    if np.any(np.abs(words - np.rint(words)) > 1e-6) or np.any(words < 0) or np.any(words >= 1 << FULL):
        raise spice.SimulationError("a code word is not a 16-bit integer")
    words = np.rint(words).astype(int)
    codes = np.array([bin(word).count("1") for word in words])
    # the deck's running maximum can round a bit at its rail to -1e-21
    if np.any(worst < -ROUNDING) or np.any(worst > 0.5) or np.any(signs < -0.1) or np.any(signs > 1.1):
        raise spice.SimulationError("a bit or sign level lies outside the supply")
    worst = np.clip(worst, 0.0, 0.5)
    # no bit lies farther than worst from its rail, so the sum lies within 16 worst of the word's count
    spread = np.abs(ones - codes) - FULL * worst
    if np.any(spread > ONES_TOLERANCE):
        k = int(np.argmax(spread))
        raise spice.SimulationError(f"reading {k}: the bits sum to {ones[k]:.3f} but the word holds {codes[k]} ones")
    bits = signs > 0.5

    failures = []
    bad = np.zeros(len(rows), dtype=bool)
    loose = np.zeros(len(rows), dtype=bool)

    def fail(k, text, flags=bad):
        failures.append(f"{measured[k] * 1e12:+.0f} ps: {text}")
        flags[k] = True

    for k in range(len(rows)):
        if worst[k] > LEVEL_MARGIN:
            fail(k, f"a code bit sits {100 * worst[k]:.0f}% of the supply from its rail", loose)
        if abs(signs[k] - 0.5) < 0.5 - LEVEL_MARGIN:
            fail(k, f"sign at {100 * signs[k]:.0f}% of the supply", loose)
        if words[k] != (1 << codes[k]) - 1:
            fail(k, f"word {words[k]:#06x} is not a thermometer code of {codes[k]} ones")
        early = measured[k] < zero - SIGN_MARGIN
        late = measured[k] > zero + SIGN_MARGIN
        if early and not bits[k] or late and bits[k]:
            fail(k, f"sign {int(bits[k])} on the {'early' if early else 'late'} side")
        if measured[k] <= zero - FULL_SCALE_FROM and codes[k] != FULL:
            fail(k, f"{codes[k]} ones, early fb reads {FULL}")
        if measured[k] >= zero + FULL_SCALE_FROM and codes[k] != 0:
            fail(k, f"{codes[k]} ones, late fb reads 0")
    order = np.argsort(measured)
    for a, b in zip(order[:-1], order[1:]):
        if codes[b] > codes[a]:
            # the reading farther from zero is the one that left the transfer
            k = a if abs(measured[a] - zero) > abs(measured[b] - zero) else b
            fail(k, f"{codes[b]} ones at {measured[b] * 1e12:+.0f} ps, more than {codes[a]} at "
                    f"{measured[a] * 1e12:+.0f} ps")
    return not failures, failures, bad, loose


def clean_span(offsets, bad, zero=0.0):
    """Earliest and latest offsets reached from zero through readings with the right sign and code only."""
    offsets = np.asarray(offsets, dtype=float)
    bad = np.asarray(bad, dtype=bool)
    if offsets.shape != bad.shape or len(offsets) == 0:
        raise spice.SimulationError("offsets and failure flags differ in length")
    limits = []
    for side in (-1, 1):
        mine = np.flatnonzero(side * (offsets - zero) >= 0)
        mine = mine[np.argsort(side * (offsets[mine] - zero))]
        passing = np.cumprod(~bad[mine]).astype(bool)
        limits.append(float(offsets[mine[passing][-1]]) if passing.any() else float("nan"))
    return tuple(limits)


def range_check(folder, header, netlist, offsets=None, high=FB_HIGH_S):
    """fb swept over plus and minus half a reference period; every reading's sign and saturation judged."""
    offsets = range_offsets() if offsets is None else np.asarray(offsets, dtype=float)
    spice.prepare(folder, header, netlist)
    # asap7 can abort on a long step between the grid's windows, and at ff beside an edge;
    # one rerun at a shorter longest step with damped trap clears both
    try:
        found = spice.run(folder, "tdc_range_tb.sp", text=range_deck(offsets, high))
    except spice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        found = spice.run(folder, "tdc_range_tb.sp", text=range_deck(offsets, high, max_step=RETRY_STEP_S, xmu=RETRY_XMU))
    rows = readings(found, offsets)
    ok, failures, bad, loose = classify(rows, offsets)
    early, late = clean_span(offsets, bad)
    return dict(
        ok=ok,
        failures=failures,
        levels_ok=not loose.any(),
        early_limit_s=early,
        late_limit_s=late,
        readings=rows.tolist(),
        cpu_s=float(found[spice.CPU]),
    )
