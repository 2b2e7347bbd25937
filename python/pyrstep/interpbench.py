"""Interpolator bench: slope trim by the logic's own decisions and all 32 codes from settled points, at 2.0 and
4.0 GHz, over the nominal circuit and mismatch seeds.

The six phases are periodic sources that replay the crossings and edge times of a short ring run in its real
loads (the phase mux and the divider) with the same seed, each through 300 ohm. They drive the phase mux,
the interpolator and the start-voltage regulator on transistors, with the divider's clock pins as out's load.
Every run starts from all nodes at 0 V and steps its select, tap and trim words from 1 kohm; an edge is read
only once vstart's mean over the two periods before it has moved less than VSTART_MOVED_V in the last period,
and a read that finds it moving runs again with that settle doubled, twice at most.

Slope trim replays the sequencer: a successive approximation over the bank on the sign of tap 16 on phase 0
against tap 0 on phase 1, then the last decision between the result and the code above it, the nearer to
the crossing by the size of that difference.
"""

import concurrent.futures
import csv
import json
import math
import os
import pathlib
import threading
from typing import NamedTuple

import numpy as np

from pyrstep import measure, mismatch, profile, ringbench, spice, waveform
from pyrstep.ringbench import Point

ROOT = pathlib.Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "interpolator_codes.sp"
DATA = "codes.txt"
CIRCUITS = "circuits.csv"
INL = "inl.csv"

TARGETS_HZ = (4.0e9, 2.0e9)
SEEDS = (1, 2)
SWEEP_SEEDS = tuple(range(1, 21))
# every cell in one order, so the ring's run and the codes' runs draw the same offsets for the same devices
TOPS = ("phase_mux", "interpolator", "start_reg", "divider", "dco", "outbuf")

CODES = 32
TAPS = 17
TRIM_BITS = 6
TRIM_TOP = 2**TRIM_BITS - 1
SEXTANTS = 6

RAMP = 100e-12
PHASE_START = 200e-12
RELEASE = 600e-12
EDGE = 20e-12
RING_OHMS = 300
# a tanh edge's 20 to 80% time in units of its time constant, 2 atanh(0.6)
TANH_2080 = 2 * math.atanh(0.6)


class Holds(NamedTuple):
    """Settles before a read: from power-up, after one tap up, after the full window up and down, after a
    trim change and after a select change of half a period."""
    power_up: float
    tap: float
    window: float
    back: float
    trim: float
    select: float


# the lines' own holds, long enough at every corner and temperature probed (Interpolator bench); the trim and
# code runs take theirs from the settles measured in the line at the same frequency
LINE_HOLDS = Holds(power_up=8e-9, tap=4.5e-9, window=8e-9, back=8e-9, trim=4.5e-9, select=6e-9)
HOLD_MARGIN = 1.3
HOLD_FLOOR = 1e-9
# a select change is sampled on phase 0, retimed into its window and passed through the ramp before out
# follows it, which takes up to two and a half periods
LAND_PERIODS = 3
READS = 2
# trim codes of the first line at 4.0 GHz, near the answer at every corner; the span barely moves at 2.0 GHz
LINE_CODES = (4, 12)
LINE_HZ = 4.0e9
# the 2.0 GHz line's codes either side of the crossing that the 4.0 GHz line predicts there
LINE_HALF = 4
# the select moves run at the narrower window of 4.0 GHz
MOVES_HZ = 4.0e9
CANDIDATES = 3
TRIM_ATTEMPTS = 3

VSTART_MOVED_V = 1e-4
# a read with vstart still moving runs again with its settle this many times longer, at most this many times
SETTLE_STRETCH = 2.0
SETTLE_RERUNS = 2
# steps per period, the largest step at each process (ff aborts above 2.5 ps, as the ring's decks do), and
# the ladder below it on an abort
STEPS_PER_PERIOD = 80
STEP_CAP = {"tt": 3.0e-12, "ss": 3.0e-12, "ff": 2.5e-12}
LADDER = (1.0, 0.75, 0.5)


class Read(NamedTuple):
    """A segment's read: its change and end, the mean delay of its rises, vstart's two-period mean and its
    last period's move, and the rises themselves."""
    segment: "Segment"
    change: float
    end: float
    delay: float
    vstart: float
    moved: float
    rises: np.ndarray


class Segment(NamedTuple):
    """A state held from its change: phase selected, tap, trim, hold in seconds, rises read at its end, and
    whether vstart must be settled at the read (a select move's read times edges, not a code)."""
    sel: int
    tap: int
    trim: int
    hold: float
    reads: int
    label: str
    settled: bool = True


def decode(code):
    """Ring phase and start-voltage tap of a phase code, as the logic's decoder."""
    if not 0 <= code < CODES:
        raise ValueError(f"phase code {code} is not 0 to {CODES - 1}")
    step = code % 16
    phase = 0 if step <= 5 else 1 if step <= 10 else 2
    tap = 3 * step - 16 * phase
    return phase + 3 * (code >= 16), tap


def code_at(sel, tap):
    """The phase code that uses this phase and tap."""
    for code in range(CODES):
        if decode(code) == (sel, tap):
            return code
    raise ValueError(f"no phase code uses phase {sel} at tap {tap}")


def wrap(value, period):
    """A time difference folded into half a period either side of zero."""
    return (np.asarray(value, dtype=float) + period / 2) % period - period / 2


def replay_sources(edges, period, start=PHASE_START, ohms=RING_OHMS):
    """Six periodic sources from each phase's rise and fall crossings (seconds after phase 0's rise) and its
    20 to 80% rise and fall times, each through the ring's output resistance.

    Each edge is a tanh with the measured 20 to 80% time; the sources are smooth in time, so they add no
    breakpoints to the run (a pulse source's corners cost a quarter of the run's points)."""
    if sorted(edges) != list(range(SEXTANTS)):
        raise ValueError("replay needs the edges of phases 0 to 5")
    if not period > 0:
        raise ValueError(f"period must be positive, got {period}")
    lines = []
    for phase in range(SEXTANTS):
        rise, fall, rise_time, fall_time = edges[phase]
        if not (0 < rise_time < period / 6 and 0 < fall_time < period / 6):
            raise ValueError(f"phase {phase}: edge times {rise_time:.3g} and {fall_time:.3g} s do not fit the period")
        high = (fall - rise) % period / period
        if not 0.25 < high < 0.75:
            raise ValueError(f"phase {phase}: high for {high:.2f} of the period")
        at = start + rise % period
        # fraction of the period after a quarter before the rise, so both edges lie inside one fraction
        cycle = f"((time-{at:.9g})/{period:.9g}+0.25-floor((time-{at:.9g})/{period:.9g}+0.25))"
        lines.append(f"Bring{phase} ring{phase} 0 v={{vdd}}*(0.5*tanh(({cycle}-0.25)*{period / (rise_time / TANH_2080):.6g})"
                     f"-0.5*tanh(({cycle}-{0.25 + high:.6g})*{period / (fall_time / TANH_2080):.6g}))\n"
                     f"Rring{phase} ring{phase} p{phase} {ohms}")
    return "\n".join(lines)


def ring_edges(t, phases, vdd, begin, end):
    """Each phase's rise and fall crossings after phase 0's rise, and its 20 to 80% edge times, over one
    period inside [begin, end] of a settled ring run; returns the edges and the period."""
    level = vdd / 2
    rises = [measure.edges(t, wave, level, "rise", vdd / 5, minimum=0) for wave in phases]
    periods = [np.diff(r[(r >= begin) & (r <= end)]) for r in rises]
    found = [p[0] for p in periods if len(p)]
    if not found:
        raise ValueError(f"no phase rises twice from {begin * 1e9:.3f} to {end * 1e9:.3f} ns")
    period = float(np.mean(found))
    # the period up to phase 0's last rise in the window, which starts at most half a period before it
    zero = rises[0][(rises[0] <= end) & (rises[0] >= begin + period / 2)]
    if not len(zero):
        raise ValueError("phase 0 does not rise in the window")
    zero = float(zero[-1])
    edges = {}
    for phase, wave in enumerate(phases):
        got = []
        for direction, low, high in (("rise", 0.2, 0.8), ("fall", 0.8, 0.2)):
            middle = measure.edges(t, wave, level, direction, vdd / 5, minimum=0)
            middle = middle[(middle >= zero - period * 11 / 12) & (middle < zero + period / 12)]
            if len(middle) != 1:
                raise ValueError(f"phase {phase}: {len(middle)} {direction} crossings in one period")
            first = measure.edges(t, wave, low * vdd, direction, 0.0, minimum=0)
            last = measure.edges(t, wave, high * vdd, direction, 0.0, minimum=0)
            before = first[first <= middle[0]]
            after = last[last >= middle[0]]
            if not len(before) or not len(after):
                raise ValueError(f"phase {phase}: the {direction} has no 20 and 80% crossings")
            got.append((float(middle[0]) - zero, float(after[0] - before[-1])))
        edges[phase] = (got[0][0], got[1][0], got[0][1], got[1][1])
    return edges, period


def schedule(segments, period):
    """Change and end times of each segment; the first change is at the release of reset."""
    rows = []
    time = 0.0
    for segment in segments:
        if not segment.hold > 0 or segment.reads < 0:
            raise ValueError(f"segment {segment.label}: hold {segment.hold} and reads {segment.reads}")
        if segment.reads * period > segment.hold:
            raise ValueError(f"segment {segment.label}: {segment.reads} reads do not fit its hold")
        if not (0 <= segment.sel < SEXTANTS and 0 <= segment.tap < TAPS and 0 <= segment.trim <= TRIM_TOP):
            raise ValueError(f"segment {segment.label}: phase {segment.sel}, tap {segment.tap}, trim {segment.trim}")
        rows.append((segment, time, time + segment.hold))
        time += segment.hold
    return rows, time


def bit_sources(rows):
    """Select, tap and trim words of the segments, enable and reset, each a PWL from 1 kohm."""
    words = [(f"sel{j}", lambda s, j=j: int(s.sel == j)) for j in range(SEXTANTS)]
    words += [(f"tap{j}", lambda s, j=j: s.tap >> j & 1) for j in range(5)]
    words += [(f"trim{j}", lambda s, j=j: s.trim >> j & 1) for j in range(TRIM_BITS)]
    lines = []
    for net, level_of in words:
        level = level_of(rows[0][0])
        corners = [(0.0, 0), (RAMP, level)]
        for segment, change, _ in rows[1:]:
            new = level_of(segment)
            if new != level:
                corners += [(change, level), (change + EDGE, new)]
                level = new
        shape = " ".join(f"{t:.9g} {'{vdd}' if v else '0'}" for t, v in corners)
        lines.append(f"V{net} {net}_source 0 pwl({shape})\nR{net} {net}_source {net} 1k\nCw_{net} {net} 0 {{cwire}}")
    lines.append(f"Ven en_source 0 pwl(0 0 {RAMP:.6g} {{vdd}})\nRen en_source en 1k\nCw_en en 0 {{cwire}}")
    lines.append(f"Vreset rst_source 0 pwl(0 0 {RELEASE:.6g} 0 {RELEASE + EDGE:.6g} {{vdd}})\n"
                 "Rreset rst_source rst_n 1k\nCw_rst_n rst_n 0 {cwire}")
    return "\n".join(lines)


def deck(rows, stop, step, phases):
    fields = {"RAMP": f"{RAMP:.6g}", "PHASES": phases, "BITS": bit_sources(rows), "STEP": f"{step:.6g}",
              "STOP": f"{stop:.9g}", "DATA": DATA}
    return spice.fill(DECK, fields)


def two_period_mean(t, v, end, period):
    """Mean of v over the two periods before end, by the trapezoid rule on the run's own points."""
    begin = end - 2 * period
    if begin < t[0] or end > t[-1]:
        raise ValueError(f"no waveform over {begin * 1e9:.3f} to {end * 1e9:.3f} ns")
    inside = (t > begin) & (t < end)
    times = np.concatenate([[begin], t[inside], [end]])
    values = np.concatenate([[np.interp(begin, t, v)], v[inside], [np.interp(end, t, v)]])
    return float(np.trapezoid(values, times) / (end - begin))


def settled_vstart(t, vstart, edge, period):
    """vstart's mean over the two periods before an edge, and how far that mean moved in the last period."""
    now = two_period_mean(t, vstart, edge, period)
    return now, abs(now - two_period_mean(t, vstart, edge - period, period))


def read_delay(rises, end, count, grid, period):
    """Delay of the last count rises before end from the rise of phase 0 (grid + k period), their mean.

    The last of them must lie within a period of end and each a period after the one before, both to a
    tenth of a period, so a lost or extra edge fails while a delay that drifts by a fraction of a picosecond a
    period does not drop a rise out of a window of whole periods; they must agree within a tenth of a period.
    An even count weighs both directions of the toggle alike."""
    rises = np.asarray(rises, dtype=float)
    inside = rises[rises <= end][-count:]
    if len(inside) != count or end - inside[-1] > 1.1 * period:
        raise ValueError(f"out does not rise {count} times in the last {count} periods before {end * 1e9:.3f} ns")
    spacing = np.diff(inside)
    if np.any(np.abs(spacing - period) > period / 10):
        raise ValueError("out's rises before the read are not a period apart: " + " ".join(
            f"{x * 1e12:.2f}" for x in spacing) + " ps")
    offsets = (inside - grid) % period
    spread = wrap(offsets - offsets[0], period)
    if np.ptp(spread) > period / 10:
        raise ValueError("out's rises do not repeat: " + " ".join(f"{x * 1e12:.2f}" for x in offsets) + " ps")
    return float((offsets[0] + np.mean(spread)) % period), inside


def unwrap_codes(delays, period):
    """Delays of codes 0 to 31, each unwrapped onto the ideal line through code 0 (a code's step is T / 32)."""
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (CODES,) or not np.all(np.isfinite(delays)):
        raise ValueError(f"need {CODES} finite delays")
    ideal = delays[0] + np.arange(CODES) * period / CODES
    return ideal + wrap(delays - ideal, period)


def inl(delays, period):
    """INL of every code as a share of the period, against the ideal step of T / 32 with the mean offset
    removed, and its peak."""
    line = unwrap_codes(delays, period)
    error = line - np.arange(CODES) * period / CODES
    error -= error.mean()
    share = error / period
    return share, float(np.max(np.abs(share)))


def monotonic(delays, period):
    """True when every code's delay lies later than the code before, over all 32 and back to code 0."""
    line = unwrap_codes(delays, period)
    steps = np.diff(np.concatenate([line, [line[0] + period]]))
    return bool(np.all(steps > 0)), steps


def move_check(rises, before, after, period, shift):
    """The rises of out across a select move, from the last two read before it to the last two read after.

    before and after are those pairs; the toggle's two directions alternate, so each rise is compared with
    the rise of its own parity on the old and the new state's grids. Returns whether the edges counted right
    (every spacing within a tenth of a period of T or T + shift, the count whole, and the steady delay moved
    by shift within a tenth of a period) and the largest distance of a rise from both grids, as a share of
    the period."""
    rises = np.asarray(rises, dtype=float)
    before = np.asarray(before, dtype=float)
    after = np.asarray(after, dtype=float)
    if before.shape != (2,) or after.shape != (2,) or not after[0] > before[1]:
        raise ValueError("a move needs two rises before it and two later ones after it")
    inside = rises[(rises >= before[0] - period / 100) & (rises <= after[1] + period / 100)]
    count = len(inside)
    expected = (after[1] - before[0] - shift) / period + 1
    counted = abs(count - expected) < 0.25
    spacing = np.diff(inside)
    allowed = (np.abs(spacing - period) < period / 10) | (np.abs(spacing - period - shift) < period / 10)
    moved = abs(float(wrap(np.mean(after) - np.mean(before) - shift, period))) < period / 10
    index = np.arange(count)
    old = before[index % 2] + (index - index % 2) * period
    back = index - (count - 2)
    new = after[back % 2] + (back - back % 2) * period
    distance = float(np.max(np.minimum(np.abs(inside - old), np.abs(inside - new))) / period)
    return bool(counted and np.all(allowed) and moved), distance


def sar(difference):
    """The sequencer's successive approximation: a bit stays while tap 16 comes no later than the next phase.

    difference(code) is the time of tap 16 on phase 0 minus tap 0 on phase 1. Returns the result and the
    trial codes in order."""
    code = 0
    trials = []
    for bit in reversed(range(TRIM_BITS)):
        trial = code | 1 << bit
        trials.append(trial)
        if difference(trial) <= 0:
            code = trial
    return code, trials


def last_decision(code, difference):
    """The result or the code above it, whichever difference is smaller in size; the result on a tie."""
    if not 0 < code < TRIM_TOP:
        raise ValueError(f"slope trim ended at the end of the bank, code {code}")
    return code + 1 if abs(difference(code + 1)) < abs(difference(code)) else code


def trim_decision(measured):
    """The logic's trim code from differences measured at consecutive candidate codes.

    A straight line through the measured codes stands in for the codes that the search tries far from the
    crossing; every trial within a step of the crossing and both codes of the last decision must be
    measured. Returns the figures, or raises Unbracketed with the crossing that the line predicts."""
    codes = sorted(measured)
    if len(codes) < 2:
        raise ValueError("the trim needs differences at two codes at least")
    values = np.array([measured[c] for c in codes])
    slope, offset = np.polyfit(codes, values, 1)
    if not slope > 0:
        raise ValueError(f"tap 16 does not come later with more capacitance: {dict(zip(codes, values))}")
    crossing = -offset / slope

    def difference(code):
        if code in measured:
            return measured[code]
        if abs(code - crossing) < 1.0:
            raise Unbracketed(crossing)
        return offset + slope * code

    result, trials = sar(difference)
    if result in (0, TRIM_TOP):
        raise ValueError(f"slope trim ended at the end of the bank, code {result}")
    if result not in measured or result + 1 not in measured:
        raise Unbracketed(crossing)
    logic = last_decision(result, difference)
    low, high = measured[result], measured[result + 1]
    if not low <= 0 < high:
        raise ValueError(f"codes {result} and {result + 1} do not bracket the crossing: {low:.4g}, {high:.4g} s")
    exact = result - low / (high - low)
    return {
        "search": result,
        "trim": logic,
        "nearest": int(round(exact)),
        "exact": float(exact),
        "residual_steps": float(logic - exact),
        "search_residual_steps": float(result - exact),
        "end_distance": min(logic, TRIM_TOP - logic),
        "trials": trials,
        "step_s": float(high - low),
    }


class Unbracketed(Exception):
    """The candidate codes miss a trial near the crossing; the crossing predicted by their line."""


def candidates(crossing):
    """Consecutive codes around a predicted crossing for the search's last trials and the last decision."""
    first = int(math.floor(crossing)) - 1 + (crossing % 1 >= 0.5)
    first = min(max(first, 1), TRIM_TOP - CANDIDATES)
    return list(range(first, first + CANDIDATES))


def trim_segments(codes, period, holds, probe=False):
    """Tap 0 on phase 1 at each code, then tap 16 on phase 0 at each code in the reverse order; each hold is
    its settle and then its reads. A probe then steps one tap down and up and the full window down, so the
    line measures every settle that the later runs hold."""
    reads = READS * period
    segments = [Segment(1, 0, codes[0], holds.power_up + reads, READS, f"next trim {codes[0]}")]
    segments += [Segment(1, 0, code, holds.trim + reads, READS, f"next trim {code}") for code in codes[1:]]
    back = list(reversed(codes))
    segments.append(Segment(0, 16, back[0], holds.window + reads, READS, f"tap16 trim {back[0]}"))
    segments += [Segment(0, 16, code, holds.trim + reads, READS, f"tap16 trim {code}") for code in back[1:]]
    if probe:
        segments += [Segment(0, 15, back[-1], holds.tap + reads, READS, "probe tap 15"),
                     Segment(0, 16, back[-1], holds.tap + reads, READS, "probe tap 16"),
                     Segment(0, 0, back[-1], holds.back + reads, READS, "probe tap 0"),
                     Segment(3, 0, back[-1], holds.select + reads, READS, "probe select")]
    return segments


def settle_time(t, vstart, change, end, period, limit=VSTART_MOVED_V):
    """Time from a change until vstart's two-period mean moves less than limit in a period and stays so to
    the segment's end, on a grid of a quarter period; None when it never does."""
    grid = np.arange(change + 3.25 * period, end, period / 4)
    if not len(grid):
        return None
    moved = np.array([settled_vstart(t, vstart, x, period)[1] for x in grid])
    over = np.flatnonzero(moved >= limit)
    if not len(over):
        return float(grid[0] - change)
    if over[-1] == len(grid) - 1:
        return None
    return float(grid[over[-1] + 1] - change)


def holds_from(settles, period):
    """The trim and code runs' holds from the settles measured in a line run, with margin."""
    def hold(labels):
        found = [settles[label] for label in labels]
        if any(value is None for value in found):
            raise spice.SimulationError("vstart never settled in the line run after " + ", ".join(
                label for label, value in zip(labels, found) if value is None))
        return max(HOLD_MARGIN * max(found) - READS * period, HOLD_FLOOR)

    trims = [label for label in settles if label.startswith(("next trim", "tap16 trim"))]
    firsts = [trims[0], next(label for label in trims if label.startswith("tap16"))]
    return Holds(power_up=hold([firsts[0]]), tap=hold(["probe tap 15", "probe tap 16"]), window=hold([firsts[1]]),
                 back=hold(["probe tap 0"]), trim=hold([label for label in trims if label not in firsts]),
                 select=hold(["probe select"]))


MOVES = (0, 1, 2, 3, 4, 5, 0, 5, 4, 3, 2, 1, 0)


def code_segments(trim, period, holds, again=True, moves=True):
    """Every code from a settled tap, taps rising, each tap's two codes in turn; a tap step comes with a
    select change, so it holds both settles. With moves, the select moved round the ring and back at tap 0
    right after code 0; with again, code 0 once more at the end, from code 16's state."""
    reads = READS * period
    landed = (LAND_PERIODS + READS) * period
    segments = []
    for tap in range(16):
        low = next(code for code in range(16) if decode(code)[1] == tap)
        pair = (low, low + 16) if tap % 2 == 0 else (low + 16, low)
        settle = holds.power_up if tap == 0 else holds.tap + holds.select
        segments.append(Segment(decode(pair[0])[0], tap, trim, settle + reads, READS, f"code {pair[0]}"))
        if tap == 0 and moves:
            segments += [Segment(new, 0, trim, landed, READS, f"move {old} {new}", settled=False)
                         for old, new in zip(MOVES[:-1], MOVES[1:])]
        # a select change at taps above 0 moved vstart more than the line's select step at tap 0 (Design
        # failures), so it holds a tap's settle as well
        segments.append(Segment(decode(pair[1])[0], tap, trim, holds.tap + holds.select + reads, READS,
                                f"code {pair[1]}"))
    if again:
        segments.append(Segment(0, 0, trim, holds.back + holds.select + reads, READS, "code 0 again"))
    return segments


def stretched(segments, labels, period, factor=SETTLE_STRETCH):
    """The segments with the settle of each one named (its hold before the reads) made factor times longer."""
    named = {segment.label for segment in segments}
    missing = sorted(set(labels) - named)
    if missing:
        raise ValueError("no segment " + ", ".join(missing))
    if not factor > 1:
        raise ValueError(f"a stretch of {factor} does not lengthen a hold")
    def longer(segment):
        reads = segment.reads * period
        return segment._replace(hold=reads + factor * (segment.hold - reads))

    return [longer(segment) if segment.label in labels else segment for segment in segments]


def run_segments(folder, header, netlist, segments, period, phases, process, log=print, line=False):
    """Runs over the segments until every settled read finds vstart settled; returns the reads, the rises of out
    and the CPU seconds of every run. A read that finds vstart still moving runs the whole list again with that
    segment's settle doubled, in FOLDER_hold1 and FOLDER_hold2, and a third miss fails. A line run is a single
    run: it also returns each segment's settle (settle_time) and leaves an unsettled read to them."""
    folder = pathlib.Path(folder)
    if line:
        return _run_once(folder, header, netlist, segments, period, phases, process, log, line=True)
    spent = 0.0
    for attempt in range(SETTLE_RERUNS + 1):
        here = folder if attempt == 0 else folder.with_name(f"{folder.name}_hold{attempt}")
        reads, rises, cpu = _run_once(here, header, netlist, segments, period, phases, process, log)
        spent += cpu
        unsettled = [(read.segment.label, read.moved) for read in reads
                     if read.segment.settled and read.moved >= VSTART_MOVED_V]
        if not unsettled:
            return reads, rises, spent
        text = ", ".join(f"{label} {moved * 1e3:.3f} mV" for label, moved in unsettled)
        if attempt == SETTLE_RERUNS:
            raise spice.SimulationError(f"{here.name}: vstart still moving at a read: {text}")
        log(f"{here.parent.name}/{here.name}: vstart still moving at a read ({text}); again with those settles "
            f"{SETTLE_STRETCH:g} times longer")
        segments = stretched(segments, [label for label, _ in unsettled], period)


def _run_once(folder, header, netlist, segments, period, phases, process, log=print, line=False):
    """One run over the segments: the reads, the rises of out and the CPU seconds, and with line the settles."""
    rows, stop = schedule(segments, period)
    if process not in STEP_CAP:
        raise spice.SimulationError(f"process {process!r} has no step cap")
    folder = spice.prepare(folder, header, netlist)
    spent = 0.0
    for share in LADDER:
        step = min(STEP_CAP[process], period / STEPS_PER_PERIOD) * share
        try:
            found = spice.run(folder, "codes.sp", text=deck(rows, stop, step, phases))
            break
        except spice.SimulationError:
            record = folder / ("codes" + profile.SUFFIX)
            if not record.is_file():
                raise
            spent += json.loads(record.read_text())["cpu_s"]
            # the abort stays in the run's log and profile; signoff reads a bench line naming an error as its failure
            log(f"{folder.parent.name}/{folder.name}: ngspice stopped at a {step * 1e12:.2f} ps step (its log and "
                f"codes{profile.SUFFIX}); again at a smaller step")
    else:
        raise spice.SimulationError(f"{folder.parent.name}/{folder.name}: aborted at every step of the ladder")
    vdd, = spice.require(found, "codes.vdd")
    t, columns = waveform.read_wrdata(folder / DATA)
    try:
        rises = measure.edges(t, columns["v(out)"], vdd / 2, "rise", vdd / 5, minimum=0)
    except ValueError as error:
        raise spice.SimulationError(f"{folder.name}: {error}") from None
    reads = []
    with open(folder / "reads.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["label", "sel", "tap", "trim", "change_ns", "end_ns", "delay_ps", "vstart_v", "moved_mv"])
        for segment, change, end in rows:
            if not segment.reads:
                continue
            try:
                delay, inside = read_delay(rises, end, segment.reads, PHASE_START, period)
                vstart, moved = settled_vstart(t, columns["v(vstart)"], inside[0], period)
            except ValueError as error:
                raise spice.SimulationError(f"{folder.name}, {segment.label}: {error}") from None
            reads.append(Read(segment, change, end, delay, vstart, moved, inside))
            out.writerow([segment.label, segment.sel, segment.tap, segment.trim, f"{change * 1e9:.6f}",
                          f"{end * 1e9:.6f}", f"{delay * 1e12:.4f}", f"{vstart:.6f}", f"{moved * 1e3:.4f}"])
    if line:
        settles = {segment.label: settle_time(t, columns["v(vstart)"], change, end, period)
                   for segment, change, end in rows}
        return reads, rises, found[spice.CPU] + spent, settles
    return reads, rises, found[spice.CPU] + spent


def differences(reads, period):
    """Tap 16 on phase 0 minus tap 0 on phase 1, a sextant later, at each trim code of a trim run."""
    next_at = {read.segment.trim: read.delay for read in reads if read.segment.tap == 0}
    late_at = {read.segment.trim: read.delay for read in reads if read.segment.tap == 16}
    if not next_at or sorted(next_at) != sorted(late_at):
        raise ValueError("trim run lacks a tap-0 or a tap-16 read")
    return {code: float(wrap(late_at[code] - next_at[code], period)) for code in next_at}


def code_figures(reads, rises, period):
    """Delays of the 32 codes, INL, the codes' order, and where run, the second start state and the select
    moves."""
    by_label = {read.segment.label: read for read in reads}
    missing = [code for code in range(CODES) if f"code {code}" not in by_label]
    if missing:
        raise ValueError("codes not read: " + " ".join(str(code) for code in missing))
    delays = np.array([by_label[f"code {code}"].delay for code in range(CODES)])
    vstarts = np.array([by_label[f"code {code}"].vstart for code in range(CODES)])
    share, peak = inl(delays, period)
    ordered, steps = monotonic(delays, period)
    figures = {"delays": delays, "vstarts": vstarts, "inl": share, "peak": peak, "codes_ordered": ordered,
               "least_step": float(np.min(steps)), "start_state": None, "moves_ok": None, "overlap": None}
    if "code 0 again" in by_label:
        again = by_label["code 0 again"]
        figures["start_state"] = abs(float(wrap(again.delay - delays[0], period))) / period
    if "move 0 1" in by_label:
        ok_all = True
        overlap = 0.0
        before = by_label["code 0"].rises
        for old, new in zip(MOVES[:-1], MOVES[1:]):
            after = by_label[f"move {old} {new}"].rises
            shift = ((new - old + 3) % SEXTANTS - 3) * period / SEXTANTS
            ok, distance = move_check(rises, before, after, period, shift)
            ok_all = ok_all and ok
            overlap = max(overlap, distance)
            before = after
        figures["moves_ok"] = ok_all
        figures["overlap"] = overlap
    figures["monotonic"] = ordered and figures["moves_ok"] is not False
    return figures


def _environment(environment):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS"):
        if not environment.get(name):
            raise spice.SimulationError(f"{name} is not set: the bench runs under signoff")
    return (pathlib.Path(environment["SIGNOFF_DIR"]), environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
            environment["SIGNOFF_PROCESS"])


def _parallel(calls, workers):
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(len(calls), workers))) as pool:
        futures = [pool.submit(call) for call in calls]
        return [future.result() for future in futures]


def locate(work, header, netlist, process, targets, log):
    """Band and fine code nearest each target from the ring in its real loads, as the buffer bench finds
    them; returns the points and the CPU."""
    anchors, cpu, _, _ = ringbench.run_points(work / "anchors", header, netlist, list(ringbench.ANCHORS),
                                              lambda p: ringbench.prior_period(p, process), process,
                                              _ring_loads(), log=log, prior=True)
    law = ringbench.Law.fit(anchors)
    windows = {target: ringbench.window(law, target, target) for target in targets}
    bands = sorted(set(b for window in windows.values() for b in window))
    near, spent, _, _ = ringbench.run_points(work / "locate", header, netlist,
                                             [p for p in ringbench.snake(bands) if p not in anchors], law.period,
                                             process, _ring_loads(), log=log)
    cpu += spent
    near.update(anchors)
    points = {}
    for target in targets:
        band = ringbench.select_band(ringbench.mid_frequencies(near, windows[target]), target)
        points[target] = Point(band, ringbench.fine_for(near, band, target))
    return points, {p: near.get(p, law.period(p)) for p in points.values()}, cpu


def _ring_loads():
    return ringbench.MUX_LOADS + "\n" + ringbench.held_sources(ringbench.MUX_HELD)


def ring_replay(folder, header, netlist, points, periods, process, log):
    """One ring run at each point in its real loads; the replayed phases and period at each target."""
    order = sorted(points, reverse=True)
    found, cpu, _, (t, columns, rows, vdd) = ringbench.run_points(
        folder, header, netlist, [points[target] for target in order], lambda p: periods[p], process,
        _ring_loads(), name="ring", log=log)
    phases = [columns[f"v(p{k})"] for k in range(SEXTANTS)]
    replay = {}
    for target, (point, _, begin, end) in zip(order, rows):
        try:
            edges, period = ring_edges(t, phases, vdd, begin, end)
        except ValueError as error:
            raise spice.SimulationError(f"{folder.name}: {error}") from None
        replay[target] = (edges, period)
    return replay, cpu


def circuit_netlist(folder, netlist, seed):
    """The cells with the seed's threshold offsets, or the nominal cells for seed None."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if seed is None:
        return pathlib.Path(netlist)
    text, record = mismatch.vary(pathlib.Path(netlist).read_text(), list(TOPS), seed)
    path = folder / "varied.spice"
    path.write_text(text)
    mismatch.write_record(record, folder / "delvtrand.csv")
    return path


def bench(environment, seeds=SEEDS, targets=TARGETS_HZ, workers=None, log=print):
    """INL, monotonicity and slope trim at the corner and temperature; returns the figures to print."""
    work, header, netlist, process = _environment(environment)
    workers = workers or os.cpu_count() or 1
    circuits = [("nominal", None)] + [(f"seed{seed}", seed) for seed in seeds]
    cpu = {"ring": 0.0, "trim": 0.0, "codes": 0.0}
    moved = []
    lock = threading.Lock()

    def spend(part, seconds, reads=()):
        with lock:
            cpu[part] += seconds
            moved.extend(read.moved for read in reads if read.segment.settled)

    points, periods, spent = locate(work / "ring", header, netlist, process, targets, log)
    spend("ring", spent)
    log("ring points: " + ", ".join(f"{target / 1e9:.1f} GHz band {p.band} fine {p.fine}"
                                    for target, p in points.items()))
    sources = {name: circuit_netlist(work / name, netlist, seed) for name, seed in circuits}
    replays = _parallel([lambda n=n: ring_replay(work / n / "ring", header, sources[n], points, periods, process, log)
                         for n, _ in circuits], workers)
    phases = {}
    for (name, _), (replay, spent) in zip(circuits, replays):
        spend("ring", spent)
        for target, (edges, period) in replay.items():
            phases[name, target] = (replay_sources(edges, period), period)
            log(f"{name} ring at {target / 1e9:.1f} GHz: {1e-9 / period:.4f} GHz, phase rises "
                + " ".join(f"{edges[k][0] % period * 1e12:.2f}" for k in range(SEXTANTS)) + " ps after phase 0's")

    holds = {}

    def line_at(target, codes):
        text, period = phases["nominal", target]
        reads, _, spent, settles = run_segments(work / "nominal" / f"line{target / 1e9:.0f}g", header,
                                                sources["nominal"], trim_segments(list(codes), period, LINE_HOLDS,
                                                                                  probe=True),
                                                period, text, process, log, line=True)
        spend("trim", spent)
        found = differences([read for read in reads if not read.segment.label.startswith("probe")], period)
        slope = (found[codes[1]] - found[codes[0]]) / (codes[1] - codes[0])
        span0 = found[codes[0]] + period / SEXTANTS - slope * codes[0]
        holds[target] = holds_from(settles, period)
        log(f"trim line at {1e-9 / period:.3f} GHz: span {span0 * 1e12:.2f} ps + {slope * 1e12:.3f} ps a code; "
            "settles " + ", ".join(f"{label} {'never' if value is None else f'{value * 1e9:.2f} ns'}"
                                   for label, value in settles.items())
            + "; holds " + ", ".join(f"{key} {value * 1e9:.2f} ns" for key, value in holds[target]._asdict().items()))
        return span0, slope

    # the first line at 4.0 GHz; its span, which barely depends on the frequency, places the line at 2.0 GHz
    first = LINE_HZ if LINE_HZ in targets else targets[0]
    lines = {first: line_at(first, LINE_CODES)}

    def predicted(target, line):
        span0, slope = line
        return (phases["nominal", target][1] / SEXTANTS - span0) / slope

    def line_of(target):
        if target not in lines:
            centre = int(round(predicted(target, lines[first])))
            codes = (max(centre - LINE_HALF, 1), min(centre + LINE_HALF, TRIM_TOP - 1))
            lines[target] = line_at(target, codes)
        return lines[target]

    def trim_one(name, target):
        text, period = phases[name, target]
        crossing = predicted(target, line_of(target))
        measured = {}
        for attempt in range(TRIM_ATTEMPTS):
            codes = [c for c in candidates(crossing) if c not in measured]
            reads, _, spent = run_segments(work / name / f"trim{target / 1e9:.0f}g_{attempt}", header,
                                           sources[name], trim_segments(codes, period, holds[target]), period, text,
                                           process, log)
            spend("trim", spent, reads)
            measured.update(differences(reads, period))
            try:
                return trim_decision(measured)
            except Unbracketed as miss:
                crossing = miss.args[0]
                log(f"{name} at {target / 1e9:.1f} GHz: codes {sorted(measured)} miss the search's last "
                    f"trials; again around {crossing:.2f}")
        raise spice.SimulationError(f"{name} at {target / 1e9:.1f} GHz: the trim's candidates missed "
                                    f"{TRIM_ATTEMPTS} times")

    jobs = [(name, target) for name, _ in circuits for target in targets]
    # the 2.0 GHz line runs once, beside the 4.0 GHz trims
    if any(target != first for target in targets):
        _parallel([lambda t=t: line_of(t) for t in targets if t != first], workers)
    trims = dict(zip(jobs, _parallel([lambda n=n, f=f: judged(lambda: trim_one(n, f), n, f, log)
                                      for n, f in jobs], workers)))
    for (name, target), found in trims.items():
        if "failed" in found:
            continue
        log(f"{name} slope trim at {target / 1e9:.1f} GHz: search {found['search']}, logic {found['trim']}, "
            f"nearest {found['nearest']}, residual {found['residual_steps']:+.2f} step "
            f"(search alone {found['search_residual_steps']:+.2f}), {found['end_distance']} codes from the "
            f"bank's end, trials {' '.join(str(c) for c in found['trials'])}")

    def codes_one(name, target):
        text, period = phases[name, target]
        folder = work / name / f"codes{target / 1e9:.0f}g"
        # the second start state on the nominal circuit, the select moves at the narrower window of 4.0 GHz
        segments = code_segments(trims[name, target]["trim"], period, holds[target], again=name == "nominal",
                                 moves=target == MOVES_HZ)
        reads, rises, spent = run_segments(folder, header, sources[name], segments, period, text, process, log)
        spend("codes", spent, reads)
        figures = code_figures(reads, rises, period)
        with open(folder / INL, "w", newline="") as handle:
            out = csv.writer(handle)
            out.writerow(["code", "delay_ps", "inl_pct", "vstart_v"])
            for code in range(CODES):
                out.writerow([code, f"{figures['delays'][code] * 1e12:.4f}", f"{figures['inl'][code] * 100:.4f}",
                              f"{figures['vstarts'][code]:.6f}"])
        for read in reads:
            log(f"{name} {target / 1e9:.1f} GHz {read.segment.label}: {read.delay * 1e12:.3f} ps, vstart "
                f"{read.vstart * 1e3:.2f} mV, moved {read.moved * 1e3:.4f} mV in the last period")
        extra = ""
        if figures["start_state"] is not None:
            extra += f", code 0 from the second start {figures['start_state'] * 100:.4f}% of T"
        if figures["moves_ok"] is not None:
            extra += (f", select moves counted {'right' if figures['moves_ok'] else 'WRONG'}, farthest rise from "
                      f"both grids {figures['overlap'] * 100:.4f}% of T")
        log(f"{name} at {target / 1e9:.1f} GHz: INL peak {figures['peak'] * 100:.3f}% of T, codes in order "
            f"{int(figures['codes_ordered'])}, least step {figures['least_step'] * 1e12:.2f} ps{extra}, "
            f"{spent:.0f} cpu s")
        return figures

    def codes_or_skip(name, target):
        if "failed" in trims[name, target]:
            return trims[name, target]
        return judged(lambda: codes_one(name, target), name, target, log)

    results = dict(zip(jobs, _parallel([lambda n=n, f=f: codes_or_skip(n, f) for n, f in jobs], workers)))

    with open(work / CIRCUITS, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["circuit", "frequency_ghz", "search", "trim", "residual_steps", "inl_pct", "codes_ordered",
                      "moves_ok", "overlap_pct", "failed"])
        for name, target in jobs:
            found, figures = trims[name, target], results[name, target]
            if "failed" in figures:
                out.writerow([name, f"{target / 1e9:.1f}", "", "", "", "", "", "", "", figures["failed"]])
                continue
            out.writerow([name, f"{target / 1e9:.1f}", found["search"], found["trim"],
                          f"{found['residual_steps']:+.3f}", f"{figures['peak'] * 100:.4f}",
                          int(figures["codes_ordered"]), "" if figures["moves_ok"] is None else int(figures["moves_ok"]),
                          "" if figures["overlap"] is None else f"{figures['overlap'] * 100:.4f}", ""])

    # a circuit that could not be judged leaves its rows without a figure, so they fail
    good = {job: results[job] for job in jobs if "failed" not in results[job]}
    total = sum(cpu.values())
    figures = {"circuits_failed": len(jobs) - len(good)}
    for target in targets:
        tag = f"{target / 1e9:.0f}g"
        here = [good[name, target] for name, _ in circuits if (name, target) in good]
        # the rows are over mismatch seeds, so a run of the nominal circuit alone prints no row figure
        if seeds and len(here) == len(circuits):
            figures[f"inl_{tag}_pct"] = max(r["peak"] for r in here) * 100
        if ("nominal", target) in good:
            figures[f"inl_{tag}_nominal_pct"] = good["nominal", target]["peak"] * 100
            figures[f"trim_{tag}"] = trims["nominal", target]["trim"]
        judged_trims = [trims[n, target] for n, _ in circuits if "failed" not in trims[n, target]]
        if judged_trims:
            figures[f"trim_{tag}_residual_steps"] = max(abs(t["residual_steps"]) for t in judged_trims)
            figures[f"trim_{tag}_end_distance"] = min(t["end_distance"] for t in judged_trims)
    if seeds and len(good) == len(jobs):
        figures["monotonic"] = int(all(r["monotonic"] for r in good.values()))
    for key, name in (("start_state", "start_state_pct"), ("overlap", "overlap_pct")):
        measured = [r[key] for r in good.values() if r[key] is not None]
        if measured:
            figures[name] = max(measured) * 100
    if moved:
        figures["vstart_moved_mv"] = max(moved) * 1e3
    figures["seeds"] = len(seeds)
    ordered = nominal_monotonic(results, targets)
    if ordered is not None:
        figures["monotonic_nominal"] = ordered
    figures["cpu_s"] = total
    figures["cpu_ring_s"] = cpu["ring"]
    figures["cpu_trim_s"] = cpu["trim"]
    figures["cpu_codes_s"] = cpu["codes"]
    figures["cpu_s_per_code"] = cpu["codes"] / (CODES * max(len(good), 1))
    return figures


def nominal_monotonic(results, targets):
    """1 when the nominal circuit's codes are in order and its moves counted right at every target, 0 when
    not, None when it was not judged at one of them."""
    runs = [results.get(("nominal", target), {"failed": "not run"}) for target in targets]
    if not runs or any("failed" in run for run in runs):
        return None
    return int(all(run["monotonic"] for run in runs))


def judged(call, name, target, log):
    """The call's result, or a failure of this circuit at this frequency, told in the log.

    Only the run folder is named for a simulator's own failure: signoff reads a bench line that quotes one
    as the bench's failure, and the other circuits are still judged."""
    try:
        return call()
    except (spice.SimulationError, ValueError) as error:
        text = str(error)
        reason = text if "still moving" in text or "missed" in text else f"its run stopped ({text.split(':')[0]})"
        log(f"{name} at {target / 1e9:.1f} GHz: not judged, {reason}")
        return {"failed": reason}
