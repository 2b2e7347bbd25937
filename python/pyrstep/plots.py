"""Lock transient plot from the lock runs at tt, ss and ff.

Usage: python3 -m pyrstep.plots OUT.png [RUNS_FOLDER]
RUNS_FOLDER holds one folder a corner, each with the lock run's lock.npz
(build/signoff/pyrstep/spec/loop after `make signoff`), each the record
of the closed-loop run.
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
    figure, axes = plt.subplots(1, 3, figsize=(9.6, 3.2), sharey="row")
    for axis, corner in zip(axes, CORNERS):
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
        axis.set_xlabel("time (ns)", fontsize=8)
        if corner not in data:
            axis.text(0.5, 0.5, f"{corner}: no lock record (datasheet, Lock run)", ha="center", va="center",
                      fontsize=9, transform=axis.transAxes)
            continue
        run = data[corner]
        step_ps = float(run["tdc_step_s"]) * 1e12
        zero_ps = float(run["tdc_zero_s"]) * 1e12
        ref_ns = run["loop_ref_times"] * 1e9
        axis.plot(ref_ns, (run["loop_analog_error"] * 1e12 + zero_ps) / step_ps, ".-", ms=2, lw=0.8,
                  label="edges")
        axis.step(run["loop_times"] * 1e9, run["loop_err"], where="post", lw=0.8, label="TDC reading")
        if "model_error_s" in run:
            model = run["model_error_s"]
            axis.plot(ref_ns[:len(model)], (model * 1e12 + zero_ps) / step_ps, lw=0.8, label="model")
        axis.axhspan(-1, 1, color="0.85", zorder=0)
        axis.set_title(f"{corner}", fontsize=9)
    axes[0].set_ylabel("fb early (TDC steps)", fontsize=8)
    axes[[corner in data for corner in CORNERS].index(True)].legend(fontsize=7)
    figure.suptitle("lock transient, 4.0 GHz, N = 16: closed-loop run of the whole IP on transistors at the "
                    "narrow gain (grey: one TDC step); python/pyrstep/plots.py", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit(__doc__)
    lock_transient(argv[2] if len(argv) == 3 else RUNS, argv[1])


if __name__ == "__main__":
    main(sys.argv)
