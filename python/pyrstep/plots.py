"""Lock transient plot from the tt lock run.

Usage: python3 -m pyrstep.plots OUT.png [RUN_FOLDER]
RUN_FOLDER is the tt lock run's folder, which holds lock.npz.
"""

import pathlib
import sys

import numpy as np

RUN = pathlib.Path("build/signoff/pyrstep.sim.loop/spec/loop/tt")


def lock_transient(run, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = pathlib.Path(run) / "lock.npz"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: run 'make lock' first")
    data = np.load(path)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=False)
    top.plot(data["settle_ref_times"] * 1e9, data["settle_analog_error"] * 1e12, ".-", ms=3,
             label="settling run, fb at the TDC input")
    top.step(data["settle_times"] * 1e9, data["settle_err"], where="post", label="TDC reading (steps)")
    top.set_ylabel("error (ps, steps)")
    top.set_title("lock transient at tt, 4.0 GHz: behavioural oscillator and dividers", fontsize=9)
    top.legend(fontsize=7)
    top.grid(alpha=0.3)
    bottom.plot(data["transistor_ref_times"] * 1e9, data["transistor_analog_error"] * 1e12, ".-", ms=3,
                label="transistor run, fb at the TDC input")
    bottom.step(data["transistor_times"] * 1e9, data["transistor_err"], where="post", label="TDC reading (steps)")
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("error (ps, steps)")
    bottom.set_title("every analog block on transistors", fontsize=9)
    bottom.legend(fontsize=7)
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit(__doc__)
    lock_transient(argv[2] if len(argv) == 3 else RUN, argv[1])


if __name__ == "__main__":
    main(sys.argv)
