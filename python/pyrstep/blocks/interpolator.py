"""Phase mux and interpolator block runs: delay of one code and the slope trim preset."""

import pathlib
import re

import numpy as np

from pyrstep import measure, spice, waveform

BENCH = pathlib.Path(__file__).resolve().parents[3] / "benches" / "interpolator_tb.sp"
DATA = "interpolator_tb.data"
SETTLE_PERIODS = 4
TRIM_BITS = 6


def _set(bench, values):
    """The bench's text with each .param value replaced; each must occur once."""
    text = bench.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"(^\.param\b.*?\s){name}=\S+", rf"\g<1>{name}={value}", text, flags=re.M)
        if count != 1:
            raise spice.SimulationError(f"{bench.name}: parameter {name} not found once")
    return text


def _trim_values(trim):
    if not 0 <= trim < 2**TRIM_BITS:
        raise spice.SimulationError(f"trim code {trim} is not 0 to {2**TRIM_BITS - 1}")
    return {f"trim{bit}": str((trim >> bit) & 1) for bit in range(TRIM_BITS)}


def _deck(freq_hz, k, vstart, trim, tmax_s=None):
    if not 0 <= k < 6:
        raise spice.SimulationError(f"phase {k} is not 0 to 5")
    values = {"freq": f"{freq_hz:.6g}", "tap_voltage": f"{vstart:.6g}"}
    values.update({f"sel{j}": str(int(j == k)) for j in range(6)})
    values.update(_trim_values(trim))
    if tmax_s is not None:
        values["tmax"] = f"{tmax_s:.6g}"
    return _set(BENCH, values)


def phase_delays(phase_edges, out_edges, period):
    """Seconds from the last rise of the phase at or before each rise of out.

    A delay over one period reads a period short. Raises unless every rise
    of out has an earlier phase edge and the delays agree within a quarter
    period.
    """
    phase = np.asarray(phase_edges, dtype=float)
    out = np.asarray(out_edges, dtype=float)
    for name, times in (("phase", phase), ("out", out)):
        if times.ndim != 1 or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
            raise ValueError(f"{name} edges must be a 1-D increasing list of times")
    if not period > 0:
        raise ValueError(f"period must be positive, got {period}")
    if len(out) < 2:
        raise ValueError(f"{len(out)} rises of out, need at least 2")
    index = np.searchsorted(phase, out, side="right") - 1
    if np.any(index < 0):
        raise ValueError("a rise of out comes before every phase edge")
    delays = out - phase[index]
    if np.ptp(delays) > period / 4:
        raise ValueError("delay from the phase to out is not steady: "
                         + " ".join(f"{value * 1e12:.1f}" for value in delays) + " ps")
    return delays


def _periods(text):
    found = re.search(r"^\.param\b.*?\speriods=(\d+)\s+release=(\d+)", text, flags=re.M)
    if not found:
        raise spice.SimulationError(f"{BENCH.name}: periods and release not found")
    return int(found.group(1)), int(found.group(2))


def run(folder, header, netlist, freq_hz, k, vstart, trim, tmax_s=None):
    """One bench run. Returns the delay, out's rising edges and the supply figures."""
    folder = spice.prepare(folder, header, netlist)
    text = _deck(freq_hz, k, vstart, trim, tmax_s)
    periods, release = _periods(text)
    figures = spice.run(folder, BENCH.name, text=text)
    try:
        t, columns = waveform.read_wrdata(folder / DATA)
    except ValueError as error:
        raise spice.SimulationError(str(error)) from None

    period = 1.0 / freq_hz
    vdd = float(np.max(columns["v(p0)"]))
    stop = t[-1]
    begin = stop - (periods - release - 1) * period
    if begin < t[0] + (release + 1) * period:
        raise spice.SimulationError("run too short for a measurement after the reset release")
    try:
        phase = measure.edges(t, columns[f"v(p{k})"], vdd / 2, "rise", vdd / 5)
        out = measure.edges(t, columns["v(out)"], vdd / 2, "rise", vdd / 5)
    except ValueError as error:
        raise spice.SimulationError(f"edges: {error}") from None

    window = out[(out >= begin - period) & (out < stop)]
    phase = phase[(phase >= begin - period) & (phase < stop)]
    if len(window) < SETTLE_PERIODS - 1:
        raise spice.SimulationError(f"{len(window)} rising edges of out after the release")
    spacing = np.diff(window)
    if np.any(np.abs(spacing - period) > period / 4):
        raise spice.SimulationError(
            "out's period is not the ring period: spacings "
            + " ".join(f"{value * 1e12:.1f}" for value in spacing) + " ps")

    # from the last rise of p(k), so a delay over one period reads a period short
    window = window[window > phase[0]]
    try:
        delays = phase_delays(phase, window, period)
    except ValueError as error:
        raise spice.SimulationError(str(error)) from None
    delay = float(np.mean(delays))

    mask = t >= begin
    supply = measure.power(t[mask], columns["i(vblocks)"][mask], vdd)
    regulator_current = float(-np.mean(columns["i(vtap)"][mask]))
    return {
        "delay_s": delay,
        "delay_spread_s": float(np.ptp(delays)),
        "out_edges_s": window,
        "power_w": supply,
        "vstart_current_a": regulator_current,
        "cpu_s": figures[spice.CPU],
    }


def delay(folder, header, netlist, freq_hz, k, vstart, trim, tmax_s=None):
    """Seconds from the rise of phase k to the rise of out, averaged after start-up."""
    return run(folder, header, netlist, freq_hz, k, vstart, trim, tmax_s)["delay_s"]


def trim_preset(folder, header, netlist, freq_hz, vstart_tap0, vstart_tap16, k=0):
    """Slope code that makes tap 16 on phase k land on tap 0 of phase k+1.

    A 6-step successive approximation: a bit stays set while the span from
    tap 0 to tap 16 is still shorter than a sextant.
    """
    period = 1.0 / freq_hz
    sextant = period / 6.0
    folder = pathlib.Path(folder)
    spans = {}

    def wrapped(value):
        return (value + period / 2) % period - period / 2

    def span(code):
        if code not in spans:
            low = delay(folder / f"trim{code}_tap0", header, netlist, freq_hz, k, vstart_tap0, code)
            high = delay(folder / f"trim{code}_tap16", header, netlist, freq_hz, k, vstart_tap16, code)
            spans[code] = (low, high)
        return spans[code]

    code = 0
    for bit in reversed(range(TRIM_BITS)):
        trial = code | (1 << bit)
        low, high = span(trial)
        if wrapped(high - low) < sextant:
            code = trial

    # the search never tries code 0 itself, and a result at either end has no decision
    low, high = span(code)
    if code in (0, 2**TRIM_BITS - 1):
        raise spice.SimulationError(f"slope trim ended at the end of the bank, code {code}")
    return {
        "trim": code,
        "delay_tap0_s": low,
        "delay_tap16_s": high,
        "sextant_error_s": wrapped(high - low) - sextant,
    }



def fit_trim(codes, lows, highs, period):
    """Slope code whose tap 0 to tap 16 span is one sextant, by a line through two codes.

    lows and highs are the delays at tap 0 and tap 16 at each code. Returns
    the code, the exact crossing, the tap-0 delay at the code on the line
    through the two lows, the span per code and the span's error at the code.
    """
    codes = [int(code) for code in codes]
    lows = np.asarray(lows, dtype=float)
    highs = np.asarray(highs, dtype=float)
    if len(codes) != 2 or codes[0] == codes[1] or lows.shape != (2,) or highs.shape != (2,):
        raise ValueError("the fit needs two distinct codes with a tap-0 and a tap-16 delay each")
    if not (np.all(np.isfinite(lows)) and np.all(np.isfinite(highs)) and period > 0):
        raise ValueError("delays must be finite and the period positive")
    sextant = period / 6.0
    spans = (highs - lows + period / 2) % period - period / 2
    slope = (spans[1] - spans[0]) / (codes[1] - codes[0])
    if not slope > 0:
        raise ValueError(f"span does not grow with the slope code: {spans}")
    exact = codes[0] + (sextant - spans[0]) / slope
    code = int(round(exact))
    if not 0 < code < 2**TRIM_BITS - 1:
        raise ValueError(f"slope trim needs code {exact:.1f}, at or past the end of the bank")
    low_slope = (lows[1] - lows[0]) / (codes[1] - codes[0])
    return {
        "trim": code,
        "trim_exact": float(exact),
        "delay_tap0_s": float(lows[0] + low_slope * (code - codes[0])),
        "span_per_code_s": float(slope),
        "sextant_error_s": float(spans[0] + slope * (code - codes[0]) - sextant),
    }


def trim_fit(folder, header, netlist, freq_hz, vstart_tap0, vstart_tap16, k=0, codes=(4, 12), workers=4,
             tmax_s=None):
    """Slope code from a straight-line fit of the tap 0 to tap 16 span at two codes.

    The span grows with the bank's capacitance, which is linear in the code
    while the tap-16 crossing comes before the rise of phase k+2 ends the
    discharge, so two codes near the answer give the code whose span is one
    sextant. At 4.0 GHz that holds up to about code 12 at ss, hence the
    default codes. Two more runs at the fitted code measure the code-0 delay
    (phase k, tap 0, from the rise of p(k) to out's rise, with the phase mux
    in front and the divider as out's load) and the span there.
    delay_tap0_s and sextant_error_s are those measured values; the line's
    own values are delay_tap0_fit_s and sextant_error_fit_s.
    """
    from concurrent.futures import ThreadPoolExecutor

    period = 1.0 / freq_hz
    folder = pathlib.Path(folder)
    pool = ThreadPoolExecutor(max_workers=max(1, workers))

    def batch(runs):
        futures = [pool.submit(run, folder / name, header, netlist, freq_hz, k, vstart, code, tmax_s)
                   for name, code, vstart in runs]
        return [future.result() for future in futures]

    with pool:
        first = batch([(f"trim{code}_tap{tap}", code, vstart) for code in codes
                       for tap, vstart in ((0, vstart_tap0), (16, vstart_tap16))])
        delays = [result["delay_s"] for result in first]
        try:
            found = fit_trim(codes, delays[0::2], delays[1::2], period)
        except ValueError as error:
            raise spice.SimulationError(str(error)) from None
        code = found["trim"]
        low, high = batch([(f"code0_trim{code}", code, vstart_tap0), (f"tap16_trim{code}", code, vstart_tap16)])
    found["delay_tap0_fit_s"] = found["delay_tap0_s"]
    found["sextant_error_fit_s"] = found["sextant_error_s"]
    found["delay_tap0_s"] = low["delay_s"]
    found["delay_code0_s"] = low["delay_s"]
    found["delay_code0_spread_s"] = low["delay_spread_s"]
    found["delay_tap16_s"] = high["delay_s"]
    found["sextant_error_s"] = float((high["delay_s"] - low["delay_s"] + period / 2) % period - period / 2
                                     - period / 6)
    found["cpu_s"] = sum(result["cpu_s"] for result in first + [low, high])
    return found


RESET_BENCH = BENCH.with_name("interpolator_reset_tb.sp")
RESET_DATA = "interpolator_reset_tb.data"
# release points, the middle of each sextant after the rise of a
RESET_OFFSETS = tuple((j + 0.5) / 6 for j in range(6))
RESET_TOLERANCE_S = 2e-12
STEADY_RISES = 4


def reset_result(t, columns, freq_hz):
    """Which half-cell acts first after one release of rst_n, and out's steady phase.

    columns holds v(a), v(rst_n), v(out), v(xint.fire_a), v(xint.fire_b),
    v(xint.toggle_a) and v(xint.follow_b). Returns the release time, whether
    out stayed low through the last two periods of reset, whether out's
    first rise follows a fire of A (the latest fire before it, within half a
    period), whether the toggle changes before the follower, and the mean
    delay from the rise of a to out's rise over the last four rises (an even
    count, so the toggle's two directions weigh alike).
    """
    period = 1.0 / freq_hz
    if not period > 0:
        raise ValueError(f"frequency must be positive, got {freq_hz}")
    names = ("v(a)", "v(rst_n)", "v(out)", "v(xint.fire_a)", "v(xint.fire_b)", "v(xint.toggle_a)",
             "v(xint.follow_b)")
    missing = [name for name in names if name not in columns]
    if missing:
        raise ValueError("columns missing: " + ", ".join(missing))
    vdd = float(np.max(columns["v(a)"]))
    if not vdd > 0:
        raise ValueError("phase a never rises")
    level, band = vdd / 2, vdd / 5

    def rises(name, minimum=0):
        return measure.edges(t, columns[name], level, "rise", band, minimum=minimum)

    def changes(name):
        return np.sort(np.concatenate([rises(name), measure.edges(t, columns[name], level, "fall", band, minimum=0)]))

    release = rises("v(rst_n)")
    if len(release) != 1:
        raise ValueError(f"rst_n rises {len(release)} times, need once")
    release = float(release[0])
    phase = rises("v(a)", minimum=2)
    out = rises("v(out)")
    fire_a, fire_b = rises("v(xint.fire_a)"), rises("v(xint.fire_b)")

    held = not np.any((out > release - 2 * period) & (out <= release))
    after = out[out > release]
    if len(after) < STEADY_RISES + 1:
        raise ValueError(f"{len(after)} rises of out after the release, need {STEADY_RISES + 1}")
    first = float(after[0])
    last_a = fire_a[fire_a <= first]
    last_b = fire_b[fire_b <= first]
    if not len(last_a):
        raise ValueError("no fire of A before out's first rise")
    follows_a = bool(first - last_a[-1] < period / 2 and (not len(last_b) or last_a[-1] > last_b[-1]))

    toggle = changes("v(xint.toggle_a)")
    follow = changes("v(xint.follow_b)")
    toggle, follow = toggle[toggle > release], follow[follow > release]
    if not len(toggle):
        raise ValueError("the toggle never changes after the release")
    toggle_first = bool(not len(follow) or toggle[0] < follow[0])

    steady = after[-STEADY_RISES:]
    delays = phase_delays(phase, steady, period)
    return {
        "release_s": release,
        "held": held,
        "follows_a": follows_a,
        "toggle_first": toggle_first,
        "first_rise_s": first,
        "first_after_fire_a_s": float(first - last_a[-1]),
        "phase_s": float(np.mean(delays)),
    }


def reset_verdict(results, freq_hz, tolerance_s=RESET_TOLERANCE_S):
    """Pass when every release held out low, A acted first and out's phase is the same every time."""
    period = 1.0 / freq_hz
    if not results:
        raise ValueError("no reset results")
    phases = np.array([result["phase_s"] for result in results], dtype=float)
    if not np.all(np.isfinite(phases)):
        raise ValueError("a reset result has no phase")
    wrapped = (phases - phases[0] + period / 2) % period - period / 2
    spread = float(np.ptp(wrapped))
    ok = all(result["held"] and result["follows_a"] and result["toggle_first"] for result in results)
    return {"pass": bool(ok and spread <= tolerance_s), "phase_spread_s": spread}


def reset_case(folder, header, netlist, frequency_hz, tap_fraction=0.55 / 0.7, trim=9, offsets=RESET_OFFSETS,
               workers=2, tmax_s=None):
    """Release rst_n at six points across a ring period and check that half-cell A acts first.

    Each release is its own run of the reset deck, in a folder of its own.
    The start voltage is tap_fraction of the supply (tap 16 by default, where
    B's fire comes nearest the release edge). Returns the six results, the
    spread of out's steady phase, the CPU seconds and a pass flag.
    """
    from concurrent.futures import ThreadPoolExecutor

    folder = pathlib.Path(folder)
    if not frequency_hz > 0:
        raise spice.SimulationError(f"frequency must be positive, got {frequency_hz}")

    def one(index, offset):
        if not 0 <= offset < 1:
            raise spice.SimulationError(f"release offset {offset} is not within one period")
        values = {"freq": f"{frequency_hz:.6g}", "offset": f"{offset:.6g}", "tap_fraction": f"{tap_fraction:.6g}"}
        values.update(_trim_values(trim))
        if tmax_s is not None:
            values["tmax"] = f"{tmax_s:.6g}"
        text = _set(RESET_BENCH, values)
        where = spice.prepare(folder / f"release{index}", header, netlist)
        figures = spice.run(where, RESET_BENCH.name, text=text)
        try:
            t, columns = waveform.read_wrdata(where / RESET_DATA)
            result = reset_result(t, columns, frequency_hz)
        except ValueError as error:
            raise spice.SimulationError(f"release {index}: {error}") from None
        result["offset"] = offset
        result["cpu_s"] = figures[spice.CPU]
        return result

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        results = list(pool.map(lambda pair: one(*pair), enumerate(offsets)))
    verdict = reset_verdict(results, frequency_hz)
    return {
        "results": results,
        "pass": verdict["pass"],
        "phase_spread_s": verdict["phase_spread_s"],
        "cpu_s": sum(result["cpu_s"] for result in results),
    }
