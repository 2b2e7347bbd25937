"""Lock transient plot from the lock runs at tt, ss and ff.

Usage: python3 -m pyrstep.plots OUT.png [RUNS_FOLDER]
RUNS_FOLDER holds one folder a corner, each with the lock run's lock.npz
(build/signoff/pyrstep/spec/loop after `make signoff`).
"""

import pathlib
import sys

import numpy as np

RUNS = pathlib.Path("build/signoff/pyrstep/spec/loop")
CORNERS = ("tt", "ss", "ff")


def load(runs):
    """lock.npz of each corner that has one; a corner without one is left out, but not all of them."""
    data = {}
    for corner in CORNERS:
        path = pathlib.Path(runs) / corner / "lock.npz"
        if path.is_file():
            data[corner] = np.load(path)
    if not data:
        raise FileNotFoundError(f"no lock.npz under {runs}: run the lock bench first")
    return data


def lock_transient(runs, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = load(runs)
    figure, axes = plt.subplots(2, 3, figsize=(9.6, 4.8), sharey="row")
    for column, corner in enumerate(CORNERS):
        if corner not in data:
            for axis in axes[:, column]:
                axis.text(0.5, 0.5, f"{corner}: no lock record (datasheet, Lock run)", ha="center", va="center", fontsize=9,
                          transform=axis.transAxes)
                axis.set_xticks([])
            continue
        run = data[corner]
        step_ps = float(run["tdc_step_s"]) * 1e12
        zero_ps = float(run["tdc_zero_s"]) * 1e12
        top, bottom = axes[0, column], axes[1, column]
        top.plot(run["settle_ref_times"] * 1e9, (run["settle_analog_error"] * 1e12 + zero_ps) / step_ps, ".-",
                 ms=2, lw=0.8, label="edges")
        top.step(run["settle_times"] * 1e9, run["settle_err"], where="post", lw=0.8, label="TDC reading")
        top.set_title(f"{corner}: settling run", fontsize=9)
        bottom.plot(run["transistor_ref_times"] * 1e9,
                    (run["transistor_analog_error"] * 1e12 + zero_ps) / step_ps, ".-", ms=3, lw=0.8,
                    label="edges")
        bottom.step(run["transistor_times"] * 1e9, run["transistor_err"], where="post", lw=0.8,
                    label="TDC reading")
        bottom.set_title(f"{corner}: transistor run", fontsize=9)
        bottom.set_xlabel("time (ns)")
        for axis in (top, bottom):
            axis.grid(alpha=0.3)
            axis.tick_params(labelsize=7)
    axes[0, 0].set_ylabel("fb early (TDC steps)")
    axes[1, 0].set_ylabel("fb early (TDC steps)")
    axes[0, 0].legend(fontsize=7)
    figure.suptitle("lock transient at 4.0 GHz, N = 16: settling run (behavioural oscillator and dividers) "
                    "and transistor run (every analog block); made by python/pyrstep/plots.py", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit(__doc__)
    lock_transient(argv[2] if len(argv) == 3 else RUNS, argv[1])


if __name__ == "__main__":
    main(sys.argv)
