#!/usr/bin/env python3
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from pyrstep import closedloop, lockrun  # noqa: E402

METHODS = {"two-run": lockrun, "closed": closedloop}


def main(argv):
    method = argv[1] if len(argv) > 1 else "two-run"
    if method not in METHODS or len(argv) > 2:
        raise SystemExit(f"usage: loop.py [{' | '.join(METHODS)}]")
    figures = METHODS[method].run(os.environ, log=lambda text: print(text, flush=True))
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")


if __name__ == "__main__":
    main(sys.argv)
