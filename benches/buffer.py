#!/usr/bin/env python3
import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from pyrstep import ringbench, spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="buffer bench: duty cycle at 4.0 GHz into the spine over mismatch seeds")
    parser.add_argument("--seeds", type=int, default=len(ringbench.SEEDS),
                        help="seeds 1 to N (default %(default)s, the bench's own seeds)")
    options = parser.parse_args()
    if not 1 <= options.seeds <= len(ringbench.SWEEP_SEEDS):
        parser.error(f"--seeds must be 1 to {len(ringbench.SWEEP_SEEDS)}")
    os.nice(spice.BACKGROUND_NICE)
    seeds = ringbench.SWEEP_SEEDS[:options.seeds]
    figures = ringbench.buffer_bench(os.environ, seeds=seeds, log=lambda text: print(text, flush=True))
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")


if __name__ == "__main__":
    main()
