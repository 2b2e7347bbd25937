"""Block cases the lock bench runs beside its block runs: the TDC's range, the arbiter's memory and
the interpolator's reset."""

import pathlib

from pyrstep import lockrun


def run(work, header, netlist, log=print):
    """The three cases at one corner, one ngspice each, side by side; returns the figures to print."""
    from pyrstep.blocks import arbiter, interpolator, tdc

    work = pathlib.Path(work)
    reset, memory, span = lockrun.parallel(
        lambda: interpolator.reset_case(work / "interp_reset", header, netlist, lockrun.TARGET_HZ, workers=1),
        lambda: arbiter.memory(work / "arbiter", header, netlist),
        lambda: tdc.range_check(work / "tdc_range", header, netlist),
    )
    log(f"interpolator reset case: {'half-cell A first at all six releases' if reset['pass'] else 'FAILED'}, "
        f"steady phase spread {reset['phase_spread_s'] * 1e12:.3f} ps")
    log(f"arbiter threshold after a 0 {memory['after0_s'] * 1e12:+.2f} ps, after a 1 "
        f"{memory['after1_s'] * 1e12:+.2f} ps")
    log(f"tdc range case: {'every reading saturated with its sign' if span['ok'] else 'FAILED'}, clean from "
        f"{span['early_limit_s'] * 1e9:+.2f} to {span['late_limit_s'] * 1e9:+.2f} ns, bits at a level "
        f"{int(bool(span['levels_ok']))}")
    return {
        "tdc_range_ok": int(bool(span["ok"])),
        "tdc_range_early_ns": span["early_limit_s"] * 1e9,
        "tdc_range_late_ns": span["late_limit_s"] * 1e9,
        "tdc_levels_ok": int(bool(span["levels_ok"])),
        "interp_reset_ok": int(bool(reset["pass"])),
        "interp_reset_spread_ps": reset["phase_spread_s"] * 1e12,
        "arbiter_memory_ps": memory["difference_s"] * 1e12,
        "arbiter_memory_ok": int(bool(memory["memory_ok"])),
    }
