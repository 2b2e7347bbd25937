"""Arbiter threshold after a forced 0 and after a forced 1, wired to the tdc's rz and fz as in the IP."""

import pathlib

import numpy as np

from pyrstep import spice

BENCH = pathlib.Path(__file__).resolve().parents[3] / "benches" / "arbiter_tb.sp"

PERIOD = 4e-9
REF_DELAY = 1e-9
REF_EDGE = 30e-12
FB_EDGE = 15e-12
# a longer step near an edge fails newton at ff -40 C
GRID_STEP = 2e-12
VALID = 300e-12

# forcing offsets, well clear of the threshold on either side
FORCE = 8e-12
RESOLUTION = 0.15e-12
RUNS = 8
MEMORY_LIMIT = 0.5e-12

# a logic level is within this share of the supply from a rail
LEVEL = 0.1


def deck(offsets, vdd, bench=BENCH):
    """The bench with fb's rising edge offsets[k] from ref's in cycle k, both edges at mid-swing."""
    cycles = len(offsets)
    ref_mid = REF_DELAY + REF_EDGE / 2
    stop = REF_DELAY + cycles * PERIOD + 300e-12
    high = PERIOD / 2 - FB_EDGE

    pwl = ["0 0"]
    points = set(_window(0.0, 800e-12))
    for k, offset in enumerate(offsets):
        ref = ref_mid + k * PERIOD
        fb = ref + offset
        rise = fb - FB_EDGE / 2
        pwl.append(f"{rise:.6e} 0 {rise + FB_EDGE:.6e} {vdd} {rise + FB_EDGE + high:.6e} {vdd} {rise + 2 * FB_EDGE + high:.6e} 0")

        # edges of ref, fb and everything they start, both directions
        points.update(_window(min(ref, fb) - 30e-12, max(fb, ref) + 150e-12))
        points.update(_window(min(ref, fb) - 30e-12 + PERIOD / 2, max(fb, ref) + 200e-12 + PERIOD / 2))
    ref = ref_mid + cycles * PERIOD
    points.update(_window(ref - 30e-12, ref + 150e-12))
    grid = " ".join(f"{p}f 0" for p in sorted(points))

    fields = {
        "REF_DELAY": f"{REF_DELAY:.6e}",
        "REF_HIGH": f"{PERIOD / 2 - REF_EDGE:.6e}",
        "PERIOD": f"{PERIOD:.6e}",
        "FB_PWL": " ".join(pwl),
        "GRID": grid,
        "STOP": f"{stop:.6e}",
        "CYCLES": str(cycles),
        "VALID": f"{VALID:.6e}",
    }
    text = pathlib.Path(bench).read_text()
    for name, value in fields.items():
        text = text.replace(f"@{name}@", value)
    return text


def _window(begin, end):
    count = int(np.ceil((end - begin) / GRID_STEP))
    return {round((begin + i * GRID_STEP) * 1e15) for i in range(count + 1) if begin + i * GRID_STEP >= 0}


def decisions(found, cycles):
    """Measured offset, sign bit, tdc ones, sign's lag after ref and fz minus rz of each cycle.

    Raises unless sign is a logic level from VALID after ref to the next ref and holds one value there.
    The lag is the time integral of sign's distance from its held value, over the supply, from ref to
    the next ref: the time sign takes to switch, and about zero when it holds.
    """
    (vdd,) = spice.require(found, "arbiter.vdd")
    if not 0.5 < vdd < 1.0:
        raise spice.SimulationError(f"supply read {vdd} V")
    rows = []
    for k in range(cycles):
        names = [f"arbiter.{name}{k}" for name in ("offset", "valid", "sign", "signnext", "low", "high", "ones", "lag", "inputs")]
        offset, valid, fall, later, low, high, ones, lag, inputs = spice.require(found, *names)
        levels = np.array([valid, fall, later, low, high]) / vdd
        if np.any(np.abs(levels - 0.5) < 0.5 - LEVEL):
            raise spice.SimulationError(f"cycle {k}: sign was not at a logic level from {VALID * 1e12:.0f} ps to the next ref")
        bits = levels > 0.5
        if not (np.all(bits) or not np.any(bits)):
            raise spice.SimulationError(f"cycle {k}: sign changed between {VALID * 1e12:.0f} ps after ref and the next ref")
        if abs(offset) > PERIOD / 4:
            raise spice.SimulationError(f"cycle {k}: fb offset read {offset} s")
        if not 0.0 <= lag < VALID:
            raise spice.SimulationError(f"cycle {k}: sign settled {lag} s after ref")
        if abs(inputs - offset) > PERIOD / 4:
            raise spice.SimulationError(f"cycle {k}: fz minus rz read {inputs} s")
        rows.append((offset, bool(bits[0]), ones, lag, inputs))
    return rows


def plan(tests, force=FORCE):
    """Cycle offsets: a forcing cycle before each test."""
    offsets = []
    for previous, offset in tests:
        offsets.extend([-force if previous else force, offset])
    return offsets


class Bracket:
    """Offsets read 1 (fb first) and 0 on either side of the threshold, for one previous decision."""

    def __init__(self, previous):
        self.previous = previous
        self.ones = []
        self.zeros = []

    def add(self, offset, sign):
        (self.ones if sign else self.zeros).append(offset)
        if self.ones and self.zeros and max(self.ones) >= min(self.zeros):
            raise spice.SimulationError(
                f"after a {int(self.previous)}: sign 1 at {max(self.ones) * 1e12:.3f} ps is later than sign 0 at "
                f"{min(self.zeros) * 1e12:.3f} ps"
            )

    def limits(self):
        if not self.ones or not self.zeros:
            raise spice.SimulationError(f"after a {int(self.previous)}: the threshold is not bracketed")
        return max(self.ones), min(self.zeros)

    def width(self):
        low, high = self.limits()
        return high - low

    def middle(self):
        low, high = self.limits()
        return 0.5 * (low + high)


def bisect(measure, force=FORCE, resolution=RESOLUTION, runs=RUNS):
    """Both thresholds by bisection, each run one test after a forced 1 and one after a forced 0.

    measure(offsets) returns the rows of decisions() for the cycles placed. The first run reads
    both forcing offsets after each previous decision, so both brackets are measured, not assumed.
    """
    brackets = {True: Bracket(True), False: Bracket(False)}
    skew = 0.0
    used = 0
    codes = []
    lags = []
    delays = {}
    while True:
        if used:
            if all(b.width() <= resolution for b in brackets.values()):
                break
            if used == runs:
                widths = ", ".join(f"{b.width() * 1e12:.3f} ps" for b in brackets.values())
                raise spice.SimulationError(f"thresholds not resolved in {runs} runs: brackets {widths}")
            offsets = plan([(previous, brackets[previous].middle() - skew) for previous in (True, False)], force)
        else:
            offsets = [force, -force, -force, force, force]
        rows = measure(offsets)
        used += 1
        if len(rows) != len(offsets):
            raise spice.SimulationError(f"{len(rows)} cycles read for {len(offsets)} placed")

        # the placed offsets and the measured ones differ by the edge shapes alone
        skews = np.array([row[0] for row in rows]) - np.array(offsets)
        if np.ptp(skews) > 0.2e-12:
            raise spice.SimulationError(f"measured offsets spread {np.ptp(skews) * 1e12:.3f} ps from the placed ones")
        skew = float(np.mean(skews))
        lags.extend(row[3] for row in rows)
        for k, (offset, sign, ones, lag, inputs) in enumerate(rows):
            if abs(offsets[k]) >= force and sign != (offsets[k] < 0):
                raise spice.SimulationError(f"cycle {k}: forcing offset {offset * 1e12:.1f} ps read sign {int(sign)}")
            if k == 0:
                continue
            brackets[rows[k - 1][1]].add(offset, sign)
            if abs(offsets[k]) < force:
                codes.append((rows[k - 1][1], offset, ones))
                # the arbiter's own inputs lag fb and ref by the tdc's delays
                delays[rows[k - 1][1]] = inputs - offset
    after1 = brackets[True].middle()
    after0 = brackets[False].middle()
    if set(delays) != {True, False}:
        raise spice.SimulationError("no test cycle after each decision")
    return dict(
        after0_s=after0,
        after1_s=after1,
        difference_s=after1 - after0,
        inputs_after0_s=after0 + delays[False],
        inputs_after1_s=after1 + delays[True],
        inputs_difference_s=after1 + delays[True] - after0 - delays[False],
        resolution_s=max(b.width() for b in brackets.values()),
        runs=used,
        codes=codes,
        lag_s=max(lags),
    )


def memory(folder, header, netlist, force=FORCE, resolution=RESOLUTION, runs=RUNS):
    """Thresholds (fb minus ref arrival where sign flips) after a forced 0 and a forced 1, and their difference."""
    folder = pathlib.Path(folder)
    vdd = _supply(header)
    cpu = []

    def measure(offsets):
        run = spice.prepare(folder / f"run{len(cpu)}", header, netlist)
        found = spice.run(run, "arbiter_tb.sp", text=deck(offsets, vdd))
        cpu.append(found[spice.CPU])
        return decisions(found, len(offsets))

    result = bisect(measure, force, resolution, runs)
    result["memory_ok"] = abs(result["difference_s"]) < MEMORY_LIMIT
    result["cpu_s"] = sum(cpu)
    return result


def _supply(header):
    for line in pathlib.Path(header).read_text().splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 3 and words[0].lower() == ".param" and words[1].lower() == "vdd":
            return float(words[2])
    raise spice.SimulationError(f"no vdd parameter in {header}")
