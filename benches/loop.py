#!/usr/bin/env python3
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from pyrstep import lockrun  # noqa: E402


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    allowed = os.environ.get("PYRSTEP_LOCK_CORNERS", "tt").split(",")
    if corner not in allowed:
        print(f"loop: the lock run at {corner} takes longer than CI allows and runs under "
              f"'make lock-corners'; no figure is printed here")
        sys.exit(1)
    figures = lockrun.run(os.environ, log=lambda text: print(text, flush=True))
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")


if __name__ == "__main__":
    main()
