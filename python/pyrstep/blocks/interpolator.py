"""Phase mux and interpolator block runs: delay of one code and the slope trim preset."""

import pathlib
import re

import numpy as np

from pyrstep import measure, spice, waveform

BENCH = pathlib.Path(__file__).resolve().parents[3] / "benches" / "interpolator_tb.sp"
DATA = "interpolator_tb.data"
SETTLE_PERIODS = 4
TRIM_BITS = 6


def _deck(freq_hz, k, vstart, trim):
    if not 0 <= k < 6:
        raise spice.SimulationError(f"phase {k} is not 0 to 5")
    if not 0 <= trim < 2**TRIM_BITS:
        raise spice.SimulationError(f"trim code {trim} is not 0 to {2**TRIM_BITS - 1}")
    values = {"freq": f"{freq_hz:.6g}", "tap_voltage": f"{vstart:.6g}"}
    values.update({f"sel{j}": str(int(j == k)) for j in range(6)})
    values.update({f"trim{bit}": str((trim >> bit) & 1) for bit in range(TRIM_BITS)})
    text = BENCH.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"(^\.param\b.*?\s){name}=\S+", rf"\g<1>{name}={value}", text, flags=re.M)
        if count != 1:
            raise spice.SimulationError(f"{BENCH.name}: parameter {name} not found once")
    return text


def _periods(text):
    found = re.search(r"^\.param\b.*?\speriods=(\d+)\s+release=(\d+)", text, flags=re.M)
    if not found:
        raise spice.SimulationError(f"{BENCH.name}: periods and release not found")
    return int(found.group(1)), int(found.group(2))


def run(folder, header, netlist, freq_hz, k, vstart, trim):
    """One bench run. Returns the delay, out's rising edges and the supply figures."""
    folder = spice.prepare(folder, header, netlist)
    text = _deck(freq_hz, k, vstart, trim)
    periods, release = _periods(text)
    spice.run(folder, BENCH.name, text=text)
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
    delays = []
    for edge in window:
        earlier = phase[phase <= edge]
        if len(earlier):
            delays.append(edge - earlier[-1])
    delays = np.asarray(delays)
    if len(delays) < 2 or np.ptp(delays) > period / 4:
        raise spice.SimulationError("delay from the phase to out is not steady")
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
    }


def delay(folder, header, netlist, freq_hz, k, vstart, trim):
    """Seconds from the rise of phase k to the rise of out, averaged after start-up."""
    return run(folder, header, netlist, freq_hz, k, vstart, trim)["delay_s"]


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


MUX_BENCH = BENCH.with_name("phase_mux_tb.sp")
MUX_DATA = "phase_mux_tb.data"
# moves of the mux bench: (old phase, new phase)
MOVES = ((0, 1), (1, 0), (0, 5), (5, 0))


def select_moves(folder, header, netlist, freq_hz, offset=0.37, vstart=0.30, trim=16):
    """Four select moves, up and down, with the interpolator behind the mux.

    Returns where each change landed (degrees after the rise of the earlier
    phase), the narrowest pulse on a, ar, b and br, and out's rising-edge
    spacings, which should be one period, or one period and a sextant either
    way across a move.
    """
    folder = spice.prepare(folder, header, netlist)
    values = {"freq": f"{freq_hz:.6g}", "offset": f"{offset:.6g}", "tap_voltage": f"{vstart:.6g}"}
    values.update({f"trim{bit}": str((trim >> bit) & 1) for bit in range(TRIM_BITS)})
    text = MUX_BENCH.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"(^\.param\b.*?\s){name}=\S+", rf"\g<1>{name}={value}", text, flags=re.M)
        if count != 1:
            raise spice.SimulationError(f"{MUX_BENCH.name}: parameter {name} not found once")
    spice.run(folder, MUX_BENCH.name, text=text)
    try:
        t, columns = waveform.read_wrdata(folder / MUX_DATA)
    except ValueError as error:
        raise spice.SimulationError(str(error)) from None

    period = 1.0 / freq_hz
    vdd = float(np.max(columns["v(p0)"]))
    try:
        rises = {name: measure.edges(t, columns[f"v({name})"], vdd / 2, "rise", vdd / 5)
                 for name in ("p0", "p1", "p5", "a", "ar", "b", "br", "out")}
        falls = {name: measure.edges(t, columns[f"v({name})"], vdd / 2, "fall", vdd / 5)
                 for name in ("a", "ar", "b", "br")}
        changes = {k: np.sort(np.concatenate([
            measure.edges(t, columns[f"v(xmux.on{k})"], vdd / 2, direction, vdd / 5, minimum=0)
            for direction in ("rise", "fall")])) for k in (0, 1, 5)}
    except ValueError as error:
        raise spice.SimulationError(f"edges: {error}") from None

    found = re.search(r"\sstart=(\d+(?:\.\d+)?)p\b", text)
    if not found:
        raise spice.SimulationError(f"{MUX_BENCH.name}: start time not found")
    settled = t[0] + 4 * period
    landing = []
    for index, (old, new) in enumerate(MOVES):
        request = float(found.group(1)) * 1e-12 + (6 + offset + 5 * index) * period
        earlier = new if (old - new) % 6 == 1 else old
        moved = changes[new][changes[new] > request]
        if not len(moved) or moved[0] > request + 2 * period:
            raise spice.SimulationError(f"select {old} to {new} did not land within two periods")
        before = rises[f"p{earlier}"][rises[f"p{earlier}"] <= moved[0]]
        landing.append(float((moved[0] - before[-1]) / period * 360.0))

    narrowest = {}
    for name in ("a", "ar", "b", "br"):
        up = rises[name][rises[name] > settled]
        down = falls[name][falls[name] > settled]
        widths = [d - u for u in up for d in down[down > u][:1]]
        widths += [u - d for d in down for u in up[up > d][:1]]
        narrowest[name] = float(min(widths)) if widths else float("nan")

    out = rises["out"][rises["out"] > settled]
    return {
        "landing_deg": landing,
        "narrowest_pulse_s": narrowest,
        "out_spacing_s": np.diff(out),
        "period_s": period,
    }


def trim_fit(folder, header, netlist, freq_hz, vstart_tap0, vstart_tap16, k=0, codes=(16, 40)):
    """Slope code from a straight-line fit of the tap 0 to tap 16 span at two codes.

    The span grows with the bank's capacitance, which is linear in the code,
    so two codes give the code whose span is one sextant in four runs, where
    the successive approximation takes twelve.
    """
    period = 1.0 / freq_hz
    sextant = period / 6.0
    folder = pathlib.Path(folder)
    from concurrent.futures import ThreadPoolExecutor

    runs = [(code, tap, vstart) for code in codes for tap, vstart in ((0, vstart_tap0), (16, vstart_tap16))]
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = [
            pool.submit(delay, folder / f"trim{code}_tap{tap}", header, netlist, freq_hz, k, vstart, code)
            for code, tap, vstart in runs
        ]
        delays = [future.result() for future in futures]
    lows = delays[0::2]
    spans = [(high - low + period / 2) % period - period / 2 for low, high in zip(lows, delays[1::2])]
    slope = (spans[1] - spans[0]) / (codes[1] - codes[0])
    if slope <= 0:
        raise spice.SimulationError(f"span does not grow with the slope code: {spans}")
    exact = codes[0] + (sextant - spans[0]) / slope
    code = int(round(exact))
    if not 0 < code < 2**TRIM_BITS - 1:
        raise spice.SimulationError(f"slope trim needs code {exact:.1f}, at or past the end of the bank")
    low_slope = (lows[1] - lows[0]) / (codes[1] - codes[0])
    return {
        "trim": code,
        "trim_exact": exact,
        "delay_tap0_s": lows[0] + low_slope * (code - codes[0]),
        "span_per_code_s": slope,
        "sextant_error_s": spans[0] + slope * (code - codes[0]) - sextant,
    }
