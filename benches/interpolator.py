#!/usr/bin/env python3
import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from pyrstep import interpbench, spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="interpolator bench: slope trim and 32 codes at the corner and temperature")
    parser.add_argument("--seeds", type=int, default=len(interpbench.SEEDS),
                        help="mismatch seeds 1 to N beside the nominal circuit (default %(default)s)")
    parser.add_argument("--target", type=float, action="append",
                        help="output frequency in Hz, once for each (default 4.0e9 and 2.0e9)")
    options = parser.parse_args()
    if not 0 <= options.seeds <= len(interpbench.SWEEP_SEEDS):
        parser.error(f"--seeds must be 0 to {len(interpbench.SWEEP_SEEDS)}")
    targets = tuple(options.target or interpbench.TARGETS_HZ)
    if any(target not in interpbench.TARGETS_HZ for target in targets):
        parser.error("--target must be 4.0e9 or 2.0e9")
    # no run waits for this bench, so it yields the cores to the lock bench's chain
    os.nice(spice.BACKGROUND_NICE)
    figures = interpbench.bench(os.environ, seeds=interpbench.SWEEP_SEEDS[:options.seeds], targets=targets,
                                log=lambda text: print(text, flush=True))
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")


if __name__ == "__main__":
    main()
