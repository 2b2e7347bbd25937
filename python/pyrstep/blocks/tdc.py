"""TDC transfer from one transient with fb sliding across ref."""

import pathlib

import numpy as np

from pyrstep import spice

BENCH = pathlib.Path(__file__).resolve().parents[3] / "benches" / "tdc_tb.sp"

PERIOD = 4e-9
REF_DELAY = 1e-9
GRID_STEP = 5e-12


def sweep_deck(start, step, cycles, bench=BENCH):
    """The bench with fb's rising edge at start + k * step from ref's in cycle k."""
    ref_mid = REF_DELAY + 15e-12
    fb_delay = ref_mid + start - 7.5e-12
    stop = REF_DELAY + cycles * PERIOD + 300e-12

    # edges of ref, fb and everything they start, both directions
    points = set(_window(0.0, 800e-12))
    for k in range(cycles + 1):
        ref = ref_mid + k * PERIOD
        fb = ref + start + k * step
        points.update(_window(min(ref, fb) - 30e-12, max(fb, ref) + 150e-12))

        # falling edges and the chain reset
        points.update(_window(min(ref, fb) - 30e-12 + PERIOD / 2, max(fb, ref) + 200e-12 + PERIOD / 2))
    grid = " ".join(f"{p}f 0" for p in sorted(points))

    fields = {
        "REF_DELAY": f"{REF_DELAY:.6e}",
        "REF_HIGH": f"{PERIOD / 2 - 30e-12:.6e}",
        "PERIOD": f"{PERIOD:.6e}",
        "HALF_PERIOD": f"{PERIOD / 2:.6e}",
        "FB_DELAY": f"{fb_delay:.6e}",
        "FB_HIGH": f"{PERIOD / 2 - 15e-12:.6e}",
        "FB_PERIOD": f"{PERIOD + step:.6e}",
        "GRID": grid,
        "STOP": f"{stop:.6e}",
        "CYCLES": str(cycles),
    }
    text = pathlib.Path(bench).read_text()
    for name, value in fields.items():
        text = text.replace(f"@{name}@", value)
    return text


def _window(begin, end):
    count = int(np.ceil((end - begin) / GRID_STEP))
    return {round((begin + i * GRID_STEP) * 1e15) for i in range(count + 1) if begin + i * GRID_STEP >= 0}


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
