"""Arbiter threshold, wired to the tdc's rz and fz as in the IP."""

import pathlib

import numpy as np

from pyrstep import spice
from pyrstep.blocks import tdc

BENCH = pathlib.Path(__file__).resolve().parents[3] / "benches" / "arbiter_tb.sp"


def sweep(folder, header, netlist, start, step, cycles):
    spice.prepare(folder, header, netlist)

    # the first cycle after the supply ramp is dropped, its latch starts from no history
    found = spice.run(folder, "arbiter_tb.sp", text=tdc.sweep_deck(start - step, step, cycles + 1, bench=BENCH))
    rows = []
    for k in range(1, cycles + 1):
        offset, sign, later = spice.require(
            found, f"arbiter.offset{k}", f"arbiter.sign{k}", f"arbiter.signnext{k}"
        )
        rows.append((offset, sign, later))
    rows = np.array(rows)
    top = rows[:, 1:].max()
    if top < 0.5:
        raise spice.SimulationError("sign never rose in the sweep")
    bits = rows[:, 1:] > 0.5 * top
    if np.any(bits[:, 0] != bits[:, 1]):
        raise spice.SimulationError("sign changed before the next ref edge")
    levels = np.abs(rows[:, 1:] / top - 0.5)
    if np.any(levels < 0.4):
        raise spice.SimulationError("sign was not at a logic level at ckr's falling edge")
    return rows[:, 0], bits[:, 0]


def _flip(offsets, signs):
    """Midpoint between the last fb-first and the first fb-late offset."""
    order = np.argsort(offsets)
    offsets, signs = offsets[order], signs[order]
    if not signs[0] or signs[-1]:
        raise spice.SimulationError("the sweep does not bracket the arbiter's threshold")
    if np.any(np.diff(signs.astype(int)) > 0):
        raise spice.SimulationError("sign is not monotonic in the offset")
    last = np.nonzero(signs)[0].max()
    return offsets[last], offsets[last + 1]


def offset(folder, header, netlist):
    folder = pathlib.Path(folder)

    # coarse pass, then a fine pass across the bracket it finds
    offsets, signs = sweep(folder / "coarse", header, netlist, start=-12e-12, step=3e-12, cycles=9)
    low, high = _flip(offsets, signs)
    fine_step = 0.5e-12
    cycles = int(round((high - low) / fine_step)) + 3
    offsets, signs = sweep(folder / "fine", header, netlist, start=low - fine_step, step=fine_step, cycles=cycles)
    low, high = _flip(offsets, signs)
    return dict(offset_s=0.5 * (low + high), resolution_s=high - low)
