"""Divider runs: the count, fb high time, restart latency, fb delay, ckd ratio, highest frequency and power."""

import pathlib

import numpy as np

from pyrstep import cosim, spice

BENCH = pathlib.Path(__file__).resolve().parents[3] / "benches" / "divider_tb.sp"

RATIOS = range(8, 17)
BITS = 5

# interpolator output and ring phase, each from its driver's resistance
SOURCE_OHMS = 100.0
EDGE_FRACTION = 0.12
MAX_EDGE_S = 25e-12

# tdc delay-chain input and adc bridge
FB_LOAD_F = 1.0e-15
CKD_LOAD_F = 1.0e-15

# restart falls between in edges, late enough for the operating point to settle
RESTART_PERIODS = 4.37
RESTART_EDGE_S = 20e-12
P0_OFFSET = 0.31
# 2 ps moves ckd's delay by 0.1 ps at tt -40 C
MAX_STEP_S = 1.75e-12
RETRY_STEP_S = 1e-12
STEPS_PER_PERIOD = 125


def bits(n):
    if n not in RATIOS:
        raise spice.SimulationError(f"ratio {n} outside {RATIOS.start}..{RATIOS.stop - 1}")
    lines = []
    for i in range(BITS):
        level = "{vdd}" if n >> i & 1 else "0"
        lines.append(f"Vn{i} n{i}_source 0 {level}")
        lines.append(f"Rn{i} n{i}_source n{i} {SOURCE_OHMS:g}")
    return "\n".join(lines)


def timing(freq_hz, n):
    period = 1.0 / freq_hz
    edge = min(MAX_EDGE_S, EDGE_FRACTION * period)
    restart = RESTART_PERIODS * period
    first = restart + n * period
    power_from = first + n * period
    power_to = power_from + 2 * n * period
    stop = power_to + 0.5 * period
    return {
        "period": period,
        "edge": edge,
        "restart": restart,
        "power_from": power_from,
        "power_to": power_to,
        "stop": stop,
    }


def deck(freq_hz, n, data_name, max_step=MAX_STEP_S):
    times = timing(freq_hz, n)
    period, edge = times["period"], times["edge"]
    fields = {
        "IN_DELAY": f"{period / 2:.6g}",
        "P0_DELAY": f"{period * (0.5 + P0_OFFSET):.6g}",
        "EDGE": f"{edge:.4g}",
        "LOW": f"{period / 2 - edge:.6g}",
        "PERIOD": f"{period:.6g}",
        "SOURCE_OHMS": f"{SOURCE_OHMS:g}",
        "BITS": bits(n),
        "RESTART_AT": f"{times['restart']:.6g}",
        "RESTART_END": f"{times['restart'] + RESTART_EDGE_S:.6g}",
        "FB_LOAD": f"{FB_LOAD_F:.3g}",
        "CKD_LOAD": f"{CKD_LOAD_F:.3g}",
        "STEP": f"{min(max_step, period / STEPS_PER_PERIOD):.4g}",
        "STOP": f"{times['stop']:.6g}",
        "POWER_FROM": f"{times['power_from']:.6g}",
        "POWER_TO": f"{times['power_to']:.6g}",
        "DATA": data_name,
    }
    text = BENCH.read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    if "@" in text:
        raise spice.SimulationError("divider bench template has an unfilled field")
    return text


def crossings(time, wave, level, rising=True):
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def completing(clock, edges):
    """Index of the clock edge that each output edge follows."""
    index = np.searchsorted(clock, edges) - 1
    if np.any(index < 0):
        raise spice.SimulationError("an output edge comes before the first clock edge")
    return index


def check(folder, header, netlist, freq_hz, n):
    folder = pathlib.Path(folder)
    spice.prepare(folder, header, netlist)
    data_name = "divider_tb.data"
    # asap7 sometimes aborts on a step it cannot shrink; one rerun at a finer step clears it
    try:
        found = spice.run(folder, "divider_tb.sp", text=deck(freq_hz, n, data_name))
    except spice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        found = spice.run(
            folder, "divider_tb.sp", text=deck(freq_hz, n, data_name, RETRY_STEP_S)
        )
    current, supply, fb_high, in_current, p0_current = spice.require(
        found,
        "divider.supply_current",
        "divider.supply",
        "divider.fb_high",
        "divider.in_current",
        "divider.p0_current",
    )

    table = np.loadtxt(folder / data_name, skiprows=1)
    time, clock, phase, restart, fb, ckd = table.T
    level = supply / 2
    if fb_high < level:
        raise spice.SimulationError(f"fb never rose (peak {fb_high:.3f} V)")

    in_edges = crossings(time, clock, level)
    p0_edges = crossings(time, phase, level)
    fb_edges = crossings(time, fb, level)
    ckd_edges = crossings(time, ckd, level)
    released = crossings(time, restart, level, rising=False)
    if len(released) != 1:
        raise spice.SimulationError(f"restart fell {len(released)} times")
    fb_edges = fb_edges[fb_edges > released[0]]
    if len(fb_edges) < 3:
        raise spice.SimulationError(f"only {len(fb_edges)} fb rising edges after restart")
    if len(ckd_edges) < 4:
        raise spice.SimulationError(f"only {len(ckd_edges)} ckd rising edges")

    fb_index = completing(in_edges, fb_edges)
    counts = np.diff(fb_index)
    first_edges = int(np.count_nonzero(
        (in_edges > released[0]) & (in_edges <= in_edges[fb_index[0]])
    ))

    # high time: each fb rise with the fall that follows it before the next rise
    fb_falls = crossings(time, fb, level, rising=False)
    high = high_times(fb_edges, fb_falls)
    fall_index = completing(in_edges, fb_edges[: len(high)] + high)
    high_counts = fall_index - fb_index[: len(high)]
    share = high_share(fb_edges, high)

    ckd_edges = ckd_edges[ckd_edges > p0_edges[2]]
    ckd_index = completing(p0_edges, ckd_edges)
    ratios = np.diff(ckd_index)

    # the static fb level away from its edges shows any dip or glitch reaching the output
    period = 1.0 / freq_hz
    near_edge = np.zeros_like(time, dtype=bool)
    for edge in np.concatenate([fb_edges, fb_falls]):
        near_edge |= (time > edge - 0.2 * period) & (time < edge + 0.5 * period)
    settled = (time > released[0] + period) & ~near_edge & (time < fb_edges[len(high) - 1] + high[-1] + period)
    is_high = np.zeros_like(time, dtype=bool)
    for rise, length in zip(fb_edges, high):
        is_high |= (time > rise) & (time < rise + length)
    low_part, high_part = settled & ~is_high, settled & is_high
    fb_low_max = float(np.max(fb[low_part])) if np.any(low_part) else float("nan")
    fb_high_min = float(np.min(fb[high_part])) if np.any(high_part) else float("nan")

    return {
        "count_ok": bool(np.all(counts == n)) and len(counts) >= 2,
        "counts": counts.tolist(),
        "first_edges": first_edges,
        "t_in_to_fb_s": float(np.mean(fb_edges - in_edges[fb_index])),
        "high_counts": high_counts.tolist(),
        "high_ok": bool(len(high_counts) >= 2 and np.all(high_counts == high_edges(n))),
        "high_share": share,
        "t_p0_to_ckd_s": float(np.mean(ckd_edges - p0_edges[ckd_index])),
        "ckd_ratio": float(np.mean(ratios)) if len(ratios) else float("nan"),
        "power_w": float(-current * supply),
        "fb_low_max_v": fb_low_max,
        "fb_high_min_v": fb_high_min,
        "cpu_s": float(found[spice.CPU]),
        # a source charges and discharges its load once a cycle, so twice C V flows each cycle
        "in_load_f": in_current / (2 * supply * freq_hz),
        "p0_load_f": p0_current / (2 * supply * freq_hz),
    }


def high_edges(n):
    """Rising in edges after fb's rise up to its fall; an odd ratio's fb falls half an in period after the last."""
    if n not in RATIOS:
        raise spice.SimulationError(f"ratio {n} outside {RATIOS.start}..{RATIOS.stop - 1}")
    return n // 2


def high_times(rises, falls):
    """Time from each fb rise to the first fall after it, for rises followed by a fall before the next rise."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if rises.ndim != 1 or falls.ndim != 1 or len(rises) < 2:
        raise spice.SimulationError("fb high time needs at least two rising edges")
    if not (np.all(np.isfinite(rises)) and np.all(np.isfinite(falls))):
        raise spice.SimulationError("fb edges hold non-finite times")
    if np.any(np.diff(rises) <= 0) or np.any(np.diff(falls) <= 0):
        raise spice.SimulationError("fb edge times do not increase")
    position = np.searchsorted(falls, rises)
    if np.any(position[:-1] >= len(falls)) or np.any(falls[position[:-1]] >= rises[1:]):
        raise spice.SimulationError("an fb period has no falling edge")
    whole = position < len(falls)
    return falls[position[whole]] - rises[whole]


def high_share(rises, high):
    """Mean high time as a share of the mean fb period, over whole periods."""
    rises = np.asarray(rises, dtype=float)
    high = np.asarray(high, dtype=float)
    periods = np.diff(rises)
    if len(periods) == 0 or len(high) == 0 or np.any(periods <= 0) or np.any(high <= 0):
        raise spice.SimulationError("fb high share needs a whole period with a positive high time")
    count = min(len(periods), len(high))
    return float(np.sum(high[:count]) / np.sum(periods[:count]))


def working(result, n):
    """A run works when every count, high time, first edge and the ckd ratio are right."""
    return bool(
        result["count_ok"]
        and result["high_ok"]
        and result["first_edges"] == n
        and result["ckd_ratio"] == cosim.CKD_RATIO
    )


def highest(folder, header, netlist, n, frequencies_hz):
    """Step up through the frequencies and stop at the first that fails.

    Returns the highest working frequency, the first failing one (or None)
    and each run's result or error. A failure at the lowest frequency raises.
    """
    folder = pathlib.Path(folder)
    frequencies_hz = sorted(frequencies_hz)
    runs = {}
    best, failed = None, None
    for freq in frequencies_hz:
        try:
            result = check(folder / f"f{freq / 1e9:g}g", header, netlist, freq, n)
            ok = working(result, n)
        except spice.SimulationError as error:
            result, ok = str(error), False
        runs[freq] = result
        if not ok:
            failed = freq
            break
        best = freq
    if best is None:
        raise spice.SimulationError(f"divider fails at the lowest frequency {frequencies_hz[0]:g} Hz: {runs}")
    return {"highest_hz": best, "failed_hz": failed, "runs": runs}
