#!/usr/bin/env python3
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from pyrstep import closedloop  # noqa: E402


def main(argv):
    if len(argv) > 2 or len(argv) == 2 and argv[1] != "frequency-step":
        raise SystemExit("usage: loop.py [frequency-step] (run by signoff with its SIGNOFF_ environment)")
    runner = closedloop.frequency_step if len(argv) == 2 else closedloop.run
    figures = runner(os.environ, log=lambda text: print(text, flush=True))
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")


if __name__ == "__main__":
    main(sys.argv)
