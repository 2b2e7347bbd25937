"""ngspice runs, each in a folder of its own."""

import os
import pathlib
import re
import shutil
import subprocess
import time

from pyrstep import profile

OSDI = "asap7/models/osdi/bsimcmg.osdi"

FAILURES = (
    "error",
    "aborted",
    "timestep too small",
    "singular matrix",
    "no convergence",
    "fatal",
    "measure failed",
    "failed",
)

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+(?:[-+]?\d+)?)\s*$")


CPU = "ngspice.cpu_s"
PEAK_MB = "ngspice.peak_mb"

# runs that no later run waits for start at this niceness, so the lock bench's chain of block runs,
# counts and closed-loop run, which sets CI's time, has the cores first (Simulation time)
BACKGROUND_NICE = 10
_background = set()
_foreground = set()


def in_background(*folders):
    """Runs in these folders and below start at BACKGROUND_NICE."""
    _background.update(pathlib.Path(folder).resolve() for folder in folders)


def in_foreground(*folders):
    """Runs in these folders and below start at the bench's own niceness, inside a background folder too."""
    _foreground.update(pathlib.Path(folder).resolve() for folder in folders)


def _below(folder, roots):
    return any(folder == root or root in folder.parents for root in roots)


def command(folder, deck_name):
    """ngspice's command line for a run in this folder."""
    folder = pathlib.Path(folder).resolve()
    line = ["ngspice", "-b", deck_name]
    if _below(folder, _background) and not _below(folder, _foreground):
        return ["nice", "-n", str(BACKGROUND_NICE)] + line
    return line


class SimulationError(RuntimeError):
    pass


def osdi_path():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = pathlib.Path(root) / OSDI
    if not path.is_file():
        raise SimulationError(f"BSIM-CMG model library not found at {path}")
    return path


def fill(deck, fields):
    """A deck template's text with every @KEY@ slot filled; a slot left over raises."""
    deck = pathlib.Path(deck)
    text = deck.read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    if "@" in text:
        raise SimulationError(f"{deck.name} has an unfilled field")
    return text


def prepare(folder, header, netlist, extra_init=()):
    """Make a run folder with the corner header, the cells and a .spiceinit."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
        source = pathlib.Path(source)
        if not source.is_file():
            raise SimulationError(f"missing {name} source: {source}")
        shutil.copyfile(source, folder / name)
    lines = ["set num_threads=1", "set ngbehavior=hsa", f"osdi {osdi_path()}"]
    lines.extend(extra_init)
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def run(folder, deck, text=None):
    """Run one deck in batch mode and return the figures it printed.

    A deck is judged failed on a non-zero exit, on any error line in its log
    and on a missing figure, because ngspice can abort a transient and still
    exit 0. Every run, failed or not, leaves DECKSTEM.profile.json beside its
    deck (see profile.record).
    """
    folder = pathlib.Path(folder)
    deck = pathlib.Path(deck)
    if text is None:
        text = deck.read_text()
    (folder / deck.name).write_text(profile.probe(text))
    log = folder / (deck.stem + ".log")
    started = time.monotonic()
    with open(log, "w") as out:
        process = subprocess.Popen(command(folder, deck.name), cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    wall = time.monotonic() - started
    cpu = usage.ru_utime + usage.ru_stime
    # ru_maxrss is in kilobytes on Linux
    peak_mb = usage.ru_maxrss / 1024
    returncode = os.waitstatus_to_exitcode(status)
    body = log.read_text(errors="replace")
    bad = [line for line in body.splitlines() if _is_failure(line)]
    failure = None
    if returncode != 0 or bad:
        failure = "; ".join(bad[:3]) or f"exit {returncode}"
    try:
        entry = profile.record(folder, deck.name, body, cpu, wall, failure, peak_mb=peak_mb)
    except ValueError as error:
        raise SimulationError(f"{deck.name}: run statistics: {error} (log {log})") from None
    profile.write(folder, deck.name, entry)
    if failure:
        raise SimulationError(f"{deck.name}: {failure} (log {log})")
    found = {name: value for name, value in figures(body).items() if not name.startswith("profile.")}
    found[CPU] = cpu
    found[PEAK_MB] = peak_mb
    return found


def _is_failure(line):
    low = line.lower()
    if low.startswith(("warning", "note")) or "reference value" in low:
        return False
    return any(word in low for word in FAILURES)


def figures(text):
    """Lines of the form 'name = number', as printed by echo, print and meas."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def require(found, *names):
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError("figures not printed: " + ", ".join(missing))
    return [found[name] for name in names]
