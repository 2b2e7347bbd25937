#!/usr/bin/env python3
import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from pyrstep import ringbench, spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="oscillator bench: range and band overlap at the corner and temperature")
    parser.add_argument("--all-bands", action="store_true", help="every band at both fine ends, not only the selectable ones")
    options = parser.parse_args()
    # no run waits for this bench, so it yields the cores to the lock bench's chain
    os.nice(spice.BACKGROUND_NICE)
    figures = ringbench.dco_bench(os.environ, all_bands=options.all_bands, log=lambda text: print(text, flush=True))
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")


if __name__ == "__main__":
    main()
