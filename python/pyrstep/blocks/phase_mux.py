"""Phase mux block run: where each select move lands in the ring's cycle, and the edges it passes."""

import pathlib
import re

import numpy as np

from pyrstep import measure, spice, waveform

BENCH = pathlib.Path(__file__).resolve().parents[3] / "benches" / "phase_mux_tb.sp"
DATA = "phase_mux_tb.data"
PHASES = 6
# glitch-free for both half-cells in both directions, degrees after the rise of the earlier phase
WINDOW_DEG = (240.0, 300.0)
# moves of the bench in order, (old phase, new phase): up through the wrap, then down through it
MOVES = ((0, 1), (1, 2), (2, 3), (3, 4), (4, 5), (5, 0),
         (0, 5), (5, 4), (4, 3), (3, 2), (2, 1), (1, 0))
OUTPUTS = ("a", "ar", "b", "br")
# a bit change must follow its request within this many periods
REACH_PERIODS = 2.5
# breakpoints while the kit input buffers switch, after each move and the reset release
GRID_STEP_S = 1e-12
GRID_POINTS = 60


def earlier(old, new):
    """The earlier of two adjacent phases: old on an upward move, new on a downward one."""
    for phase in (old, new):
        if not (isinstance(phase, (int, np.integer)) and 0 <= phase < PHASES):
            raise ValueError(f"phase {phase!r} is not 0 to {PHASES - 1}")
    if (new - old) % PHASES == 1:
        return old
    if (old - new) % PHASES == 1:
        return new
    raise ValueError(f"move {old} to {new} is not one step")


def landing_deg(change, rises, period):
    """Degrees from the last rise at or before change to change, 0 to 360.

    A landing 370 degrees after one rise reads 10 degrees after the next. The
    rise before change must lie within a period, or the phase lost an edge.
    """
    rises = np.asarray(rises, dtype=float)
    if not period > 0:
        raise ValueError(f"period must be positive, got {period}")
    if rises.ndim != 1 or not np.all(np.isfinite(rises)):
        raise ValueError("rises must be a 1-D list of finite times")
    if not np.isfinite(change):
        raise ValueError(f"change time {change} is not finite")
    before = rises[rises <= change]
    if not len(before):
        raise ValueError(f"no rise of the phase before the change at {change:.6g} s")
    gap = change - before[-1]
    if gap > 1.02 * period:
        raise ValueError(f"the phase did not rise in the period before {change:.6g} s")
    return float(gap / period * 360.0) % 360.0


def _pulses(rises, falls):
    """Widths of every high and low pulse between the first and last edge."""
    edges = sorted([(time, 1) for time in rises] + [(time, -1) for time in falls])
    widths = []
    for (start, kind), (stop, next_kind) in zip(edges, edges[1:]):
        if kind == next_kind:
            raise ValueError(f"two {'rising' if kind > 0 else 'falling'} edges in a row at "
                             f"{start:.6g} and {stop:.6g} s")
        widths.append(stop - start)
    return np.asarray(widths)


def analyse(t, columns, period, requests, moves=MOVES, settled=None, out=True):
    """Landing of every move and the edges on the outputs.

    columns holds v(p0)..v(p5), v(xmux.on0)..v(xmux.on5), v(a), v(ar), v(b),
    v(br) and, when out is set, the interpolator's v(out). requests are the
    times the select word changed, one for each move. Every check that
    cannot be made raises.
    """
    t = np.asarray(t, dtype=float)
    if not period > 0:
        raise ValueError(f"period must be positive, got {period}")
    requests = np.asarray(requests, dtype=float)
    if requests.shape != (len(moves),):
        raise ValueError(f"{requests.size} request times for {len(moves)} moves")
    if np.any(np.diff(requests) < REACH_PERIODS * period):
        raise ValueError("requests closer than the time a move may take")
    if settled is None:
        settled = requests[0] - 2 * period
    need = [f"v(p{j})" for j in range(PHASES)] + [f"v(xmux.on{j})" for j in range(PHASES)]
    need += [f"v({name})" for name in OUTPUTS + (("out",) if out else ())]
    missing = [name for name in need if name not in columns]
    if missing:
        raise ValueError("columns missing: " + ", ".join(missing))
    if t[-1] < requests[-1] + REACH_PERIODS * period:
        raise ValueError("record ends before the last move could land")

    vdd = float(np.max(columns["v(p0)"]))
    if not 0.3 < vdd < 1.2:
        raise ValueError(f"p0 peaks at {vdd:.3f} V, not a supply")
    level, band = vdd / 2, vdd / 5
    rises = {j: measure.edges(t, columns[f"v(p{j})"], level, "rise", band) for j in range(PHASES)}
    changes = {}
    for j in range(PHASES):
        on = columns[f"v(xmux.on{j})"]
        found = [measure.edges(t, on, level, direction, band, minimum=0) for direction in ("rise", "fall")]
        changes[j] = (found[0], found[1])

    moves_out = []
    for (old, new), request in zip(moves, requests):
        first = earlier(old, new)
        landing = {}
        for bit, direction in ((old, 1), (new, 0)):
            times = changes[bit][direction]
            after = times[times > request]
            if not len(after) or after[0] > request + REACH_PERIODS * period:
                raise ValueError(f"move {old} to {new}: bit {bit} did not "
                                 f"{'clear' if direction else 'set'} within {REACH_PERIODS} periods")
            landing[bit] = landing_deg(after[0], rises[first], period)
        inside = all(WINDOW_DEG[0] <= value <= WINDOW_DEG[1] for value in landing.values())
        moves_out.append({"old": old, "new": new, "earlier": first, "request_s": float(request),
                          "old_deg": landing[old], "new_deg": landing[new], "inside": inside})

    # one bit on at a time, apart from the moment of a move: the longest stretch with none and with two
    mask = t >= settled
    count = sum((columns[f"v(xmux.on{j})"][mask] > level).astype(int) for j in range(PHASES))
    stretch = {}
    for name, wrong in (("no_bit_s", count == 0), ("two_bits_s", count >= 2)):
        edges_of = np.diff(np.concatenate([[0], wrong.astype(int), [0]]))
        starts, stops = np.flatnonzero(edges_of == 1), np.flatnonzero(edges_of == -1)
        times = t[mask]
        ends = times[np.minimum(stops, len(times) - 1)]
        stretch[name] = float(np.max(ends - times[starts])) if len(starts) else 0.0

    # every output keeps one rise a period, a sextant more or less across a move
    edges = {}
    narrowest = {}
    for name in OUTPUTS + (("out",) if out else ()):
        trace = columns[f"v({name})"]
        up = measure.edges(t, trace, level, "rise", band)
        down = measure.edges(t, trace, level, "fall", band)
        up, down = up[up > settled], down[down > settled]
        spacing = np.diff(up)
        if len(spacing) < len(moves):
            raise ValueError(f"{name}: {len(up)} rises after settling, too few to judge")
        edges[name] = {"fewest_s": float(spacing.min()), "most_s": float(spacing.max())}
        if name != "out":
            narrowest[name] = float(_pulses(up, down).min())
    lost_or_added = any(value["fewest_s"] < 0.75 * period or value["most_s"] > 1.25 * period
                        for value in edges.values())
    thin = any(value < period / 4 for value in narrowest.values())

    landings = [value for move in moves_out for value in (move["old_deg"], move["new_deg"])]
    ok = all(move["inside"] for move in moves_out) and not lost_or_added and not thin
    return {
        "moves": moves_out,
        "earliest_deg": float(min(landings)),
        "latest_deg": float(max(landings)),
        "spacing": edges,
        "narrowest_pulse_s": narrowest,
        "no_bit_s": stretch["no_bit_s"],
        "two_bits_s": stretch["two_bits_s"],
        "edges_lost_or_added": bool(lost_or_added or thin),
        "pass": bool(ok),
    }


def _param(text, name):
    found = re.search(rf"^\.param\b.*?\s{name}=([-+0-9.eE]+)(p?)(?=\s|$)", text, flags=re.M)
    if not found:
        raise spice.SimulationError(f"{BENCH.name}: parameter {name} not found")
    return float(found.group(1)) * (1e-12 if found.group(2) else 1.0)


def deck(frequency_hz, max_step=4e-12, interpolator=True):
    """The bench's text at one frequency and maximum time step, with the interpolator or its input gates."""
    if not 1e9 <= frequency_hz <= 8e9:
        raise spice.SimulationError(f"frequency {frequency_hz:.4g} Hz is outside 1 to 8 GHz")
    if not 0 < max_step <= 20e-12:
        raise spice.SimulationError(f"maximum step {max_step:.4g} s is not above 0 and at most 20 ps")
    text = BENCH.read_text()
    values = (("freq", f"{frequency_hz:.6g}"), ("tmax", f"{max_step * 1e12:.6g}p"),
              ("full_load", str(int(bool(interpolator)))))
    for name, value in values:
        text, count = re.subn(rf"(^\.param\b.*?\s){name}=\S+", rf"\g<1>{name}={value}", text, flags=re.M)
        if count != 1:
            raise spice.SimulationError(f"{BENCH.name}: parameter {name} not found once")
    if text.count("@GRID@") != 1:
        raise spice.SimulationError(f"{BENCH.name}: grid placeholder not found once")
    period = 1.0 / frequency_hz
    edges = list(requests(text, frequency_hz)) + [_param(text, "start") + 2 * period]
    points = sorted({round(edge + step * GRID_STEP_S, 15) for edge in edges for step in range(-2, GRID_POINTS)})
    grid = "0 0 " + " ".join(f"{point:.6g} 0" for point in points)
    return text.replace("@GRID@", grid)


def requests(text, frequency_hz):
    """Times the bench changes the select word, from its parameters."""
    period = 1.0 / frequency_hz
    start, settle, spacing, offset = (_param(text, name) for name in ("start", "settle", "spacing", "offset"))
    first = start + (settle + offset) * period
    return first + spacing * period * np.arange(len(MOVES))


def window(folder, header, netlist, frequency_hz, max_step=4e-12, interpolator=True):
    """Run the bench and return every move's landing angle, the edge checks, a pass flag and the CPU time.

    With interpolator false the mux drives the interpolator's input gates
    alone, and out is not judged.
    """
    folder = spice.prepare(folder, header, netlist)
    text = deck(frequency_hz, max_step, interpolator)
    found = spice.run(folder, BENCH.name, text=text)
    try:
        t, columns = waveform.read_wrdata(folder / DATA)
        result = analyse(t, columns, 1.0 / frequency_hz, requests(text, frequency_hz), out=interpolator)
    except ValueError as error:
        raise spice.SimulationError(f"{BENCH.name} at {frequency_hz:.4g} Hz: {error}") from None
    result["cpu_s"] = found[spice.CPU]
    result["simulated_s"] = float(t[-1])
    result["cpu_s_per_ns"] = found[spice.CPU] / (t[-1] * 1e9)
    result["max_step_s"] = max_step
    return result
