"""Filter gains for the typical corner, from the tt lock run's block runs.

Usage: python3 -m pyrstep.gains OUT.svh [LOG]
LOG is the tt lock run's command log, which prints kdco_mhz and tdc_step_ps.
"""

import pathlib
import sys

from pyrstep import cosim, spice

LOG = pathlib.Path("build/signoff/pyrstep.sim.loop/spec/loop/tt/command.log")


def from_log(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: run 'make lock' first")
    found = spice.figures(path.read_text())
    kdco_mhz, step_ps = spice.require(found, "kdco_mhz", "tdc_step_ps")
    return kdco_mhz * 1e6, step_ps * 1e-12


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit(__doc__)
    kdco_hz, step_s = from_log(argv[2] if len(argv) == 3 else LOG)
    cosim.write_gains(argv[1], kdco_hz=kdco_hz, step_s=step_s)


if __name__ == "__main__":
    main(sys.argv)
