"""Oscillator and buffer benches: the ring stepped over band and fine codes in one transient, its range and
band overlap over the bands that band search can select, and the output buffer's duty cycle over mismatch
seeds.

A run holds each code long enough to count a settled period: after a change it waits a number of predicted
periods set by the highest band bit that moved (the bank's largest switch gates settle slowest), then reads
the period from the six phases' rising edges over a window of 1.25 periods. The points of a run come in a snake over the bands,
(b, 0), (b, 32), (b + 1, 32), (b + 1, 0), ..., so that each change moves either the band or the fine bits.
"""

import concurrent.futures
import csv
import json
import os
import pathlib
from typing import NamedTuple

import numpy as np

from pyrstep import measure, mismatch, profile, spice, waveform

ROOT = pathlib.Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "ring_sweep.sp"

BANDS = 6
TOP_BAND = 2**BANDS - 1
FINE_UNITS = 32
MID = FINE_UNITS // 2
TARGETS_HZ = (2.0e9, 4.0e9)
BUFFER_HZ = 4.0e9

RAMP = 200e-12
START = 300e-12
EDGE = 20e-12
RING_START = 400e-12

# settle after a change, in predicted periods, by the highest band bit moved; a fine change moves every
# fine bit at once. At tt and -40 C the second period after a change lies within 0.05% of the settled one
# for every change, a carry through bit 5 included (Oscillator bench)
SETTLE_BAND = (1.5, 1.5, 1.5, 1.5, 2.0, 2.5)
SETTLE_FINE = 1.5
SETTLE_FIRST = 3.0
# a window of 1.25 periods holds two rising edges of at least one of the six phases
WINDOW = 1.25
# a predicted period is stretched by this before it sets a hold, and a measured one must lie within
# LAW_TOLERANCE of the prediction
HOLD_MARGIN = 1.05
LAW_TOLERANCE = 0.12
# prior periods before any count: tt's rough law scaled for the process, the slow end of each
TOP_HZ = 7.6e9
BAND_SHARE = 0.100
FINE_SHARE = 0.0091
PRIOR_SCALE = {"tt": 1.25, "ss": 1.9, "ff": 0.95}

# the largest step at which the deck runs at each process (at ff it aborts above 2.5 ps, at tt and -40 C
# at 4 ps after 21 and 29 ns), and the ladder below it on an abort
STEP_CAP = {"tt": 3.0e-12, "ss": 4.0e-12, "ff": 2.5e-12}
STEPS_PER_PERIOD = 50
LADDER = (1.0, 0.75, 0.5)

# buffer: the duty over whole periods at the receiver, 100 steps a period
DUTY_STEPS_PER_PERIOD = 100
DUTY_SETTLE = 1.0e-9
DUTY_PERIODS = 8
SEEDS = (1, 2, 3)
SWEEP_SEEDS = tuple(range(1, 21))
FREQUENCY_TOLERANCE = 0.03

MUX_LOADS = """* the phase mux at code 0 and the divider, as in the IP's deck; the interpolator behind the mux is left
* out (it leaves the ring's period unchanged) and its output held low, so only the divider's p0 stage runs
Xmux p0 p1 p2 p3 p4 p5 sel0 sel1 sel2 sel3 sel4 sel5 a ar b br vdd vss phase_mux
Xdiv int_out p0 n0 n1 n2 n3 n4 restart fb ckd vdd vss divider
Cw_a a 0 {cwire}
Cw_ar ar 0 {cwire}
Cw_b b 0 {cwire}
Cw_br br 0 {cwire}
Cw_fb fb 0 {cwire}
Cw_ckd ckd 0 {cwire}"""

MUX_HELD = {**{f"sel{i}": int(i == 0) for i in range(6)}, **{f"n{i}": 16 >> i & 1 for i in range(5)},
            "restart": 0, "int_out": 0}


class Point(NamedTuple):
    band: int
    fine: int


def check_point(point):
    band, fine = point
    if not (isinstance(band, (int, np.integer)) and 0 <= band <= TOP_BAND):
        raise ValueError(f"band {band} outside 0..{TOP_BAND}")
    if not (isinstance(fine, (int, np.integer)) and 0 <= fine <= FINE_UNITS):
        raise ValueError(f"fine {fine} outside 0..{FINE_UNITS}")
    return Point(int(band), int(fine))


def snake(bands):
    """Both fine ends of each band, the bands in rising order, each change moving band or fine alone."""
    points = []
    for k, band in enumerate(sorted(set(bands))):
        ends = (0, FINE_UNITS) if k % 2 == 0 else (FINE_UNITS, 0)
        points.extend(check_point((band, fine)) for fine in ends)
    return points


def settle_periods(before, after):
    """Predicted periods to wait after the change from before to after."""
    if before is None:
        return SETTLE_FIRST
    moved = before.band ^ after.band
    wait = SETTLE_BAND[moved.bit_length() - 1] if moved else 0.0
    if before.fine != after.fine:
        wait = max(wait, SETTLE_FINE)
    if not wait:
        raise ValueError(f"point {after} repeats the one before it")
    return wait


def prior_period(point, process):
    """A slow-end guess of the period before any count, from the rough typical law."""
    band, fine = point
    hz = TOP_HZ / (1 + BAND_SHARE * (TOP_BAND - band) + FINE_SHARE * (FINE_UNITS - fine))
    return PRIOR_SCALE[process] / hz


class Law(NamedTuple):
    """Period linear in the band's and the fine bank's removed units: T = top + band * (63 - b) + fine * (32 - f)."""
    top: float
    band: float
    fine: float

    def period(self, point):
        return self.top + self.band * (TOP_BAND - point.band) + self.fine * (FINE_UNITS - point.fine)

    @classmethod
    def fit(cls, periods):
        """Least squares through three or more measured points that vary both band and fine code."""
        points = sorted(periods)
        rows = np.array([[1.0, TOP_BAND - p.band, FINE_UNITS - p.fine] for p in points])
        if len(points) < 3 or np.linalg.matrix_rank(rows) < 3:
            raise ValueError(f"a law needs three points that vary band and fine code, not {points}")
        (top, band, fine), *_ = np.linalg.lstsq(rows, np.array([periods[p] for p in points]), rcond=None)
        if not (top > 0 and fine > 0 and band > 0):
            raise spice.SimulationError(f"anchor periods do not fall with band and fine code: {periods}")
        return cls(float(top), float(band), float(fine))


def schedule(points, period_of):
    """Change times, window starts and window ends of each point, and the stop time.

    period_of(point) is the hold's period; every window spans WINDOW of them after the settle."""
    rows = []
    before = None
    time = START + RING_START
    for point in points:
        point = check_point(point)
        held = HOLD_MARGIN * period_of(point)
        if not held > 0:
            raise ValueError(f"no period for {point}")
        change = 0.0 if before is None else time
        begin = time + settle_periods(before, point) * held
        end = begin + WINDOW * held
        rows.append((point, change, begin, end))
        before, time = point, end
    return rows, time


def bit_sources(rows):
    """The band and fine bits of every point, each a PWL from 1 kohm with EDGE edges at the changes."""
    lines = []
    names = [(f"band{i}", lambda p, i=i: p.band >> i & 1) for i in range(BANDS)]
    names += [(f"fine{i}", lambda p, i=i: int(i < p.fine)) for i in range(FINE_UNITS)]
    for net, level_of in names:
        level = level_of(rows[0][0])
        corners = [(0.0, 0), (RAMP, level)]
        for point, change, _, _ in rows[1:]:
            new = level_of(point)
            if new != level:
                corners += [(change, level), (change + EDGE, new)]
                level = new
        shape = " ".join(f"{t:.6g} {'{vdd}' if v else '0'}" for t, v in corners)
        lines.append(f"V{net} {net}_source 0 pwl({shape})\nR{net} {net}_source {net} 1k\nCw_{net} {net} 0 {{cwire}}")
    return "\n".join(lines)


def held_sources(held):
    """Static inputs of the loads, each from 1 kohm, a set one raised with the supply."""
    return "\n".join(
        f"V{net} {net}_source 0 {'pwl(0 0 ' + format(RAMP, '.6g') + ' {vdd})' if level else '0'}\n"
        f"R{net} {net}_source {net} 1k\nCw_{net} {net} 0 {{cwire}}"
        for net, level in held.items()
    )


def deck(rows, stop, step, loads, data_name):
    fields = {
        "RAMP": f"{RAMP:.6g}",
        "START": f"{START:.6g}",
        "START_END": f"{START + EDGE:.6g}",
        "BITS": bit_sources(rows),
        "LOADS": loads,
        "STEP": f"{step:.6g}",
        "STOP": f"{stop:.6g}",
        "DATA": data_name,
    }
    return spice.fill(DECK, fields)


def point_periods(t, phases, vdd, rows):
    """Each point's period: for every phase with two rising edges inside the point's window, the time
    between them, averaged over those phases; at least one phase must have two."""
    rises = [measure.edges(t, wave, vdd / 2, "rise") for wave in phases]
    periods = {}
    for point, _, begin, end in rows:
        found = []
        for edges in rises:
            inside = edges[(edges >= begin) & (edges <= end)]
            if len(inside) >= 2:
                found.append(inside[1] - inside[0])
        if not found:
            raise spice.SimulationError(
                f"{point}: no phase has two rising edges from {begin * 1e9:.3f} to {end * 1e9:.3f} ns")
        periods[point] = float(np.mean(found))
    return periods


def check_law(periods, period_of, prior=False):
    """Every measured period within LAW_TOLERANCE of the one its hold was set from; a prior, which is the
    slow end of a guess, may only be long."""
    off = {p: periods[p] / period_of(p) - 1 for p in periods}
    bad = {p: d for p, d in off.items() if d > LAW_TOLERANCE or (d < -LAW_TOLERANCE and not prior)}
    if bad:
        raise spice.SimulationError("periods off their holds' prediction: " + ", ".join(
            f"{p.band}/{p.fine} {100 * d:+.1f}%" for p, d in sorted(bad.items())))


def run_points(folder, header, netlist, points, period_of, process, loads, name="sweep", log=print, prior=False):
    """One transient over the points, on the step ladder below the process's cap; periods and CPU seconds."""
    rows, stop = schedule(points, period_of)
    folder = spice.prepare(folder, header, netlist)
    with open(folder / (name + "_schedule.csv"), "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["band", "fine", "change_ns", "begin_ns", "end_ns", "predicted_ps"])
        for point, change, begin, end in rows:
            out.writerow([point.band, point.fine, f"{change * 1e9:.6f}", f"{begin * 1e9:.6f}", f"{end * 1e9:.6f}",
                          f"{period_of(point) * 1e12:.4f}"])
    cpu = 0.0
    for share in LADDER:
        step = min(STEP_CAP[process], min(period_of(p) for p in points) / STEPS_PER_PERIOD) * share
        try:
            found = spice.run(folder, name + ".sp", text=deck(rows, stop, step, loads, name + ".txt"))
        except spice.SimulationError:
            spent = folder / (name + profile.SUFFIX)
            if not spent.is_file():
                raise
            cpu += json.loads(spent.read_text())["cpu_s"]
            # the abort stays in the run's log and profile; signoff reads a bench line naming an error as its failure
            log(f"{folder.name}/{name}: ngspice stopped at a {step * 1e12:.2f} ps step (its log and "
                f"{name}{profile.SUFFIX}); again at a smaller step")
            continue
        cpu += found[spice.CPU]
        vdd, = spice.require(found, "ring.vdd")
        t, columns = waveform.read_wrdata(folder / (name + ".txt"))
        periods = point_periods(t, [columns[f"v(p{k})"] for k in range(6)], vdd, rows)
        check_law(periods, period_of, prior)
        return periods, cpu, step, (t, columns, rows, vdd)
    raise spice.SimulationError(f"{folder.name}/{name}: aborted at every step of the ladder")


class Unbracketed(ValueError):
    """A band search decision that lies outside the bands run."""


def select_band(mid_hz, target_hz):
    """Band search on the mid-code frequencies of consecutive bands: the largest band under the target,
    then the band above if it lies nearer. mid_hz maps band to frequency; the bands must be consecutive and
    bracket the decision, or reach band 0 or the top band."""
    bands = sorted(mid_hz)
    if bands != list(range(bands[0], bands[-1] + 1)):
        raise ValueError(f"bands {bands[0]} to {bands[-1]} are not consecutive")
    rising = [mid_hz[b] for b in bands]
    if any(later <= earlier for earlier, later in zip(rising[:-1], rising[1:])):
        raise ValueError("the mid-code frequency does not rise with the band")
    if bands[0] > 0 and mid_hz[bands[0]] >= target_hz:
        raise Unbracketed(f"band {bands[0]} already reaches {target_hz / 1e9:.3f} GHz: the bands below are needed")
    under = [b for b in bands if mid_hz[b] < target_hz]
    band = under[-1] if under else 0
    if band == bands[-1] and band < TOP_BAND:
        raise Unbracketed(f"band {band} is still under {target_hz / 1e9:.3f} GHz: the bands above are needed")
    if band < TOP_BAND and band + 1 in mid_hz and abs(mid_hz[band + 1] - target_hz) < abs(mid_hz[band] - target_hz):
        band += 1
    return band


def mid_frequencies(periods, bands):
    """The frequency at the band search's fine code, the period taken linear in the code between the ends."""
    return {b: 2.0 / (periods[Point(b, 0)] + periods[Point(b, FINE_UNITS)]) for b in bands}


def overlaps(periods, bands):
    """Overlap of each adjacent pair (b, b + 1): f(b, 32) - f(b + 1, 0) over the band step f(b + 1, 0) - f(b, 0),
    in percent, keyed by b."""
    found = {}
    f = {key: 1.0 / value for key, value in periods.items()}
    for band in sorted(bands)[:-1]:
        if band + 1 not in bands:
            continue
        step = f[Point(band + 1, 0)] - f[Point(band, 0)]
        if step <= 0:
            raise ValueError(f"band {band + 1} is not faster than band {band}")
        found[band] = 100.0 * (f[Point(band, FINE_UNITS)] - f[Point(band + 1, 0)]) / step
    return found


def fine_spans(periods, bands):
    """Each band's fine span, f(b, 32) - f(b, 0), in band steps f(b + 1, 0) - f(b, 0)."""
    f = {key: 1.0 / value for key, value in periods.items()}
    return {
        b: (f[Point(b, FINE_UNITS)] - f[Point(b, 0)]) / (f[Point(b + 1, 0)] - f[Point(b, 0)])
        for b in sorted(bands)[:-1] if b + 1 in bands
    }


def range_figures(periods, selectable):
    """The bench's figures from the measured periods and the selectable bands."""
    if len(selectable) < 2:
        raise ValueError("fewer than two selectable bands")
    pairs = overlaps(periods, selectable)
    worst = min(pairs, key=pairs.get)
    return {
        "fmin_ghz": 1e-9 / periods[Point(0, 0)],
        "fmax_ghz": 1e-9 / periods[Point(TOP_BAND, FINE_UNITS)],
        "overlap_min_pct": pairs[worst],
        "overlap_min_band": worst,
        "band_2g": min(selectable),
        "band_4g": max(selectable),
    }


def write_points(path, periods):
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["band", "fine", "period_ps", "frequency_ghz"])
        for point in sorted(periods):
            out.writerow([point.band, point.fine, f"{periods[point] * 1e12:.4f}", f"{1e-9 / periods[point]:.6f}"])


def _environment(environment):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS"):
        if not environment.get(name):
            raise spice.SimulationError(f"{name} is not set: the bench runs under signoff")
    process = environment["SIGNOFF_PROCESS"]
    if process not in STEP_CAP:
        raise spice.SimulationError(f"process {process!r} has no step cap")
    return (pathlib.Path(environment["SIGNOFF_DIR"]), environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
            process)


def _parallel(calls):
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(len(calls), os.cpu_count() or 1)) as pool:
        futures = [pool.submit(call) for call in calls]
        return [future.result() for future in futures]


ANCHORS = (Point(TOP_BAND, FINE_UNITS), Point(TOP_BAND, 0), Point(0, 0))
# the buffer needs the law near 4.0 GHz alone
BUFFER_ANCHORS = (Point(TOP_BAND, FINE_UNITS), Point(TOP_BAND, 0), Point(40, 0))


def window(law, low_hz, high_hz, margin=1):
    """The bands from below the band search's decision for low_hz to above its decision for high_hz, from
    the law at the mid code, with margin bands each side."""
    def under(target_hz):
        mids = [b for b in range(TOP_BAND + 1) if law.period(Point(b, MID)) > 1.0 / target_hz]
        return mids[-1] if mids else 0
    low = max(under(low_hz) - margin, 0)
    high = min(under(high_hz) + 1 + margin, TOP_BAND)
    return list(range(low, high + 1))


def dco_bench(environment, all_bands=False, log=print):
    """Range, overlap and the selectable bands at the corner and temperature; with all_bands, every band."""
    work, header, netlist, process = _environment(environment)
    loads = MUX_LOADS + "\n" + held_sources(MUX_HELD)
    cpu = 0.0

    anchors, spent, _, _ = run_points(work / "anchors", header, netlist, list(ANCHORS),
                                      lambda p: prior_period(p, process), process, loads, log=log, prior=True)
    cpu += spent
    law = Law.fit(anchors)
    bands = list(range(TOP_BAND + 1)) if all_bands else window(law, *TARGETS_HZ)
    groups = 6 if all_bands else 2
    for attempt in range(3):
        wanted = [p for p in snake(bands) if p not in anchors]
        measured = dict(anchors)
        size = -(-len(wanted) // groups)
        chunks = [wanted[k * size:(k + 1) * size] for k in range(groups) if wanted[k * size:(k + 1) * size]]
        results = _parallel([
            (lambda k=k, chunk=chunk: run_points(work / f"pass{attempt}_group{k}", header, netlist, chunk, law.period,
                                                 process, loads, log=log))
            for k, chunk in enumerate(chunks)
        ])
        for periods, spent, _, _ in results:
            measured.update(periods)
            cpu += spent
        write_points(work / "dco_points.csv", measured)
        mids = mid_frequencies(measured, bands)
        try:
            selected = [select_band(mids, target) for target in TARGETS_HZ]
            break
        except Unbracketed as error:
            if all_bands:
                raise
            low, high = bands[0], bands[-1]
            bands = list(range(max(low - 2, 0), min(high + 2, TOP_BAND) + 1))
            anchors = measured
            log(f"window {low} to {high}: {error}; widened to {bands[0]} to {bands[-1]}")
    else:
        raise spice.SimulationError("the band search's decisions lie outside every window tried")
    selectable = list(range(selected[0], selected[1] + 1))
    figures = range_figures(measured, selectable)
    figures["bands_run"] = len(bands)
    figures["cpu_s"] = cpu
    log(f"dco bench at {process}, {environment.get('SIGNOFF_TEMP')} C: selectable bands {selectable[0]} to "
        f"{selectable[-1]}, least overlap {figures['overlap_min_pct']:.1f}% at bands "
        f"{figures['overlap_min_band']:.0f} and {figures['overlap_min_band'] + 1:.0f}, "
        f"{len(measured)} points, {cpu:.0f} cpu s")
    return figures


def fine_for(periods, band, target_hz):
    """The fine code nearest the target, the period linear in the code between the band's ends."""
    low, high = periods[Point(band, 0)], periods[Point(band, FINE_UNITS)]
    if not high < low:
        raise ValueError(f"band {band}: the period does not fall with the fine code")
    code = FINE_UNITS * (low - 1.0 / target_hz) / (low - high)
    return int(min(max(round(code), 0), FINE_UNITS))


def duty_of(t, receiver, vdd, begin):
    """Duty cycle in percent and frequency at the receiver over DUTY_PERIODS whole periods after begin."""
    keep = t >= begin
    rises = measure.edges(t[keep], receiver[keep], vdd / 2, "rise")
    if len(rises) < DUTY_PERIODS + 1:
        raise spice.SimulationError(f"{len(rises)} rising edges at the receiver, {DUTY_PERIODS + 1} needed")
    last = rises[DUTY_PERIODS]
    span = (t >= rises[0]) & (t <= last)
    # a sample each side of the window keeps both edges' interpolation
    first, final = np.flatnonzero(span)[[0, -1]]
    part = slice(max(first - 1, 0), final + 2)
    return measure.duty(t[part], receiver[part], vdd / 2), DUTY_PERIODS / (last - rises[0])


def buffer_bench(environment, seeds=SEEDS, log=print):
    """Duty cycle at the spine's receiver at 4.0 GHz, the nominal circuit and each seed."""
    work, header, netlist, process = _environment(environment)
    cpu = 0.0
    anchors, spent, _, _ = run_points(work / "anchors", header, netlist, list(BUFFER_ANCHORS),
                                      lambda p: prior_period(p, process), process, "", log=log, prior=True)
    cpu += spent
    law = Law.fit(anchors)
    bands = window(law, BUFFER_HZ, BUFFER_HZ)
    near, spent, _, _ = run_points(work / "locate", header, netlist,
                                   [p for p in snake(bands) if p not in anchors], law.period, process, "", log=log)
    cpu += spent
    near.update(anchors)
    band = select_band(mid_frequencies(near, bands), BUFFER_HZ)
    fine = fine_for(near, band, BUFFER_HZ)
    point = Point(band, fine)

    cells = pathlib.Path(netlist).read_text()
    runs = [("nominal", None)] + [(f"seed{seed}", seed) for seed in seeds]

    def one(name, seed):
        folder = work / name
        folder.mkdir(parents=True, exist_ok=True)
        source = pathlib.Path(netlist)
        if seed is not None:
            text, record = mismatch.vary(cells, ["dco", "outbuf"], seed)
            source = folder / "varied.spice"
            source.write_text(text)
            mismatch.write_record(record, folder / "delvtrand.csv")
        period = law.period(point)
        rows, stop = schedule([point], lambda p: period)
        stop = max(stop, START + RING_START + DUTY_SETTLE + (DUTY_PERIODS + 2) * HOLD_MARGIN * period)
        step = min(STEP_CAP[process], period / DUTY_STEPS_PER_PERIOD)
        spice.prepare(folder, header, source)
        found = spice.run(folder, "duty.sp", text=deck(rows, stop, step, "", "duty.txt"))
        vdd, = spice.require(found, "ring.vdd")
        t, columns = waveform.read_wrdata(folder / "duty.txt")
        duty, hz = duty_of(t, columns["v(receiver)"], vdd, START + RING_START + DUTY_SETTLE)
        return name, duty, hz, found[spice.CPU]

    results = _parallel([lambda n=n, s=s: one(n, s) for n, s in runs])
    rows_out = []
    for name, duty, hz, spent in results:
        cpu += spent
        rows_out.append((name, duty, hz))
        log(f"buffer {name}: duty {duty:.2f}%, {hz / 1e9:.4f} GHz, {spent:.0f} cpu s")
    with open(work / "buffer_duty.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["run", "duty_pct", "frequency_ghz"])
        for name, duty, hz in rows_out:
            out.writerow([name, f"{duty:.4f}", f"{hz / 1e9:.6f}"])
    duties = [duty for _, duty, _ in rows_out]
    freqs = [hz for _, _, hz in rows_out]
    off = [name for name, _, hz in rows_out if abs(hz / BUFFER_HZ - 1) > FREQUENCY_TOLERANCE]
    if off:
        raise spice.SimulationError(f"runs off 4.0 GHz by more than {FREQUENCY_TOLERANCE:.0%}: {', '.join(off)}")
    return {
        "duty_min_pct": min(duties),
        "duty_max_pct": max(duties),
        "duty_nominal_pct": duties[0],
        "freq_min_ghz": min(freqs) / 1e9,
        "freq_max_ghz": max(freqs) / 1e9,
        "band": band,
        "fine": fine,
        "seeds": len(seeds),
        "cpu_s": cpu,
    }
