#!/usr/bin/env python3
import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from pyrstep import modelfit, spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="model bench: block runs, model fit, jitter transfer at every N")
    parser.add_argument("--workers", type=int, default=modelfit.WORKERS,
                        help="ngspice and model runs at once (default %(default)s)")
    options = parser.parse_args()
    # no run waits for this bench, so it yields the cores to the lock bench's chain
    os.nice(spice.BACKGROUND_NICE)
    figures = modelfit.run(os.environ, workers=options.workers, log=lambda text: print(text, flush=True))
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")


if __name__ == "__main__":
    main()
