"""Oscillator sweep and buffer seeds: tuning curves by band, and their tables.

Usage:
    python3 -m pyrstep.sweeps plot OUT.png SWEEP_FOLDER
    python3 -m pyrstep.sweeps dco-table OUT.rst SWEEP_FOLDER
    python3 -m pyrstep.sweeps seeds-table OUT.rst SEEDS_FOLDER

SWEEP_FOLDER holds the oscillator bench's run folders, one a corner and temperature, each with its
dco_points.csv and command.log (build/dco_sweep/spec/dco_sweep after `make dco-sweep`). SEEDS_FOLDER
holds the buffer bench's buffer_duty.csv, or run folders that hold one (build/buffer_seeds/spec/buffer_seeds
after `make buffer-seeds`).
"""

import csv
import math
import pathlib
import re
import sys

from pyrstep.ringbench import FINE_UNITS, TARGETS_HZ, TOP_BAND, Point, fine_spans, overlaps

CORNERS = ("tt", "ss", "ff")
TEMPS = (-40.0, 125.0)
COLOURS = {"tt": "C0", "ss": "C1", "ff": "C2"}
POINTS = "dco_points.csv"
DUTY = "buffer_duty.csv"
LOG = "command.log"
FIGURES = ("band_2g", "band_4g", "overlap_min_pct", "cpu_s")
DUTY_LIMITS = (47.0, 53.0)
RUN_FOLDER = re.compile(r"^(?P<corner>[a-z]+)_temp_(?P<temp>[-+0-9.]+)$")
LOG_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(.*?)\s*$")
GENERATOR = "python/pyrstep/sweeps.py"


# reading

def _number(path, line, name, text, kind=float):
    try:
        value = kind(text)
    except (TypeError, ValueError):
        raise ValueError(f"{path}, line {line}: {name} reads {text!r}, not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{path}, line {line}: {name} reads {text!r}")
    return value


def _rows(path, columns):
    """The rows of a CSV file as (line, dict); a missing file or column raises ValueError."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in columns if name not in (reader.fieldnames or [])]
        if missing:
            raise ValueError(f"{path}, line 1: no column {', '.join(missing)}")
        for row in reader:
            if None in row or any(row[name] is None for name in columns):
                raise ValueError(f"{path}, line {reader.line_num}: {len(reader.fieldnames)} fields expected")
            yield reader.line_num, row


def read_points(folder):
    """The folder's dco_points.csv as {(band, fine): frequency in GHz}."""
    path = pathlib.Path(folder) / POINTS
    points = {}
    for line, row in _rows(path, ("band", "fine", "frequency_ghz")):
        band = _number(path, line, "band", row["band"], int)
        fine = _number(path, line, "fine", row["fine"], int)
        ghz = _number(path, line, "frequency_ghz", row["frequency_ghz"])
        if not 0 <= band <= TOP_BAND:
            raise ValueError(f"{path}, line {line}: band {band} outside 0..{TOP_BAND}")
        if fine not in (0, FINE_UNITS):
            raise ValueError(f"{path}, line {line}: fine {fine} is neither 0 nor {FINE_UNITS}")
        if not ghz > 0:
            raise ValueError(f"{path}, line {line}: frequency {ghz} GHz")
        if (band, fine) in points:
            raise ValueError(f"{path}, line {line}: band {band}, fine {fine} again")
        points[(band, fine)] = ghz
    return points


def read_figures(folder, names=FIGURES):
    """The named figures from the folder's command.log; the last line of a name counts."""
    path = pathlib.Path(folder) / LOG
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    found = {}
    for line, text in enumerate(path.read_text().splitlines(), 1):
        match = LOG_LINE.match(text)
        if match and match.group(1) in names:
            found[match.group(1)] = _number(path, line, match.group(1), match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: no figure {', '.join(missing)}")
    return found


def run_folders(sweep_folder):
    """{(corner, temperature): folder} of the sweep's run folders at the three corners and two temperatures."""
    sweep_folder = pathlib.Path(sweep_folder)
    if not sweep_folder.is_dir():
        raise FileNotFoundError(f"no sweep folder {sweep_folder}")
    found = {}
    for path in sorted(sweep_folder.iterdir()):
        match = RUN_FOLDER.match(path.name)
        if not (path.is_dir() and match and match.group("corner") in CORNERS):
            continue
        try:
            temp = float(match.group("temp"))
        except ValueError:
            continue
        if temp in TEMPS:
            found[(match.group("corner"), temp)] = path
    if not found:
        raise FileNotFoundError(f"no run folder <corner>_temp_<temp> under {sweep_folder}: run `make dco-sweep` first")
    return found


# figures

def band_figures(points):
    """Range, least overlap of adjacent bands and least fine span over all 64 bands."""
    missing = [(b, f) for b in range(TOP_BAND + 1) for f in (0, FINE_UNITS) if (b, f) not in points]
    if missing:
        raise ValueError(f"{len(missing)} points missing, the first band {missing[0][0]}, fine {missing[0][1]}")
    periods = {Point(*key): 1e-9 / ghz for key, ghz in points.items()}
    bands = list(range(TOP_BAND + 1))
    pairs = overlaps(periods, bands)
    spans = fine_spans(periods, bands)
    worst = min(pairs, key=pairs.get)
    narrowest = min(spans, key=spans.get)
    return {
        "fmin_ghz": min(points.values()),
        "fmax_ghz": max(points.values()),
        "overlap_min_pct": pairs[worst],
        "overlap_min_band": worst,
        "fine_span_min_steps": spans[narrowest],
        "fine_span_min_band": narrowest,
    }


def _temp(temp):
    return f"{temp:g} C"


def _whole(value):
    return f"{value:.0f}" if value == int(value) else f"{value:g}"


def _list_table(title, body, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(w) for w in widths))
    lines.append("")
    for cells in body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return lines


def sweep_table(sweep_folder, out="OUT.rst"):
    """A reStructuredText list-table with a row a corner and temperature."""
    folders = run_folders(sweep_folder)
    body = [["Corner", "Lowest (GHz)", "Highest (GHz)", "Least overlap, all bands", "Least fine span (band steps)",
             "Selectable bands", "Least overlap, selectable bands", "CPU (s)"]]
    for corner in CORNERS:
        for temp in TEMPS:
            name = f"{corner}, {_temp(temp)}"
            if (corner, temp) not in folders:
                body.append([name, "no run folder"] + [""] * 6)
                continue
            folder = folders[(corner, temp)]
            try:
                found = band_figures(read_points(folder))
            except ValueError as error:
                raise ValueError(f"{folder}: {error}") from None
            log = read_figures(folder)
            body.append([
                name,
                f"{found['fmin_ghz']:.3f}",
                f"{found['fmax_ghz']:.3f}",
                f"{found['overlap_min_pct']:.1f}% (bands {found['overlap_min_band']} and "
                f"{found['overlap_min_band'] + 1})",
                f"{found['fine_span_min_steps']:.2f} (band {found['fine_span_min_band']})",
                f"{_whole(log['band_2g'])} to {_whole(log['band_4g'])}",
                f"{log['overlap_min_pct']:.1f}%",
                f"{log['cpu_s']:.0f}",
            ])
    lines = [f".. generated by python3 -m pyrstep.sweeps dco-table {out} {sweep_folder}; do not edit", ""]
    lines += _list_table("Oscillator sweep over all 64 bands at both fine ends (schematic, oscillator bench); "
                         "selectable bands and their least overlap from the bench's figures", body)
    return "\n".join(lines) + "\n"


def read_duty(folder):
    """The folder's buffer_duty.csv as [(run, duty in percent, frequency in GHz)] in file order."""
    path = pathlib.Path(folder) / DUTY
    runs = []
    for line, row in _rows(path, ("run", "duty_pct", "frequency_ghz")):
        name = row["run"].strip()
        if not name:
            raise ValueError(f"{path}, line {line}: no run name")
        if name in [run for run, _, _ in runs]:
            raise ValueError(f"{path}, line {line}: run {name} again")
        runs.append((name, _number(path, line, "duty_pct", row["duty_pct"]),
                     _number(path, line, "frequency_ghz", row["frequency_ghz"])))
    if not any(name != "nominal" for name, _, _ in runs):
        raise ValueError(f"{path}: no seed")
    return runs


def folders_holding(folder, name, target):
    """The folder if it holds the file, else its run folders that do; none raises, naming the make target."""
    folder = pathlib.Path(folder)
    if (folder / name).is_file():
        return [folder]
    found = sorted(path.parent for path in folder.glob(f"*/{name}"))
    if not found:
        raise FileNotFoundError(f"no {name} in or under {folder}: run `make {target}` first")
    return found


def _duty_folders(seeds_folder):
    return folders_holding(seeds_folder, DUTY, "buffer-seeds")


def seeds_table(seeds_folder, out="OUT.rst"):
    """A reStructuredText list-table a run folder, a row a run and a last row over the seeds."""
    low, high = DUTY_LIMITS
    lines = [f".. generated by python3 -m pyrstep.sweeps seeds-table {out} {seeds_folder}; do not edit"]
    for folder in _duty_folders(seeds_folder):
        runs = read_duty(folder)
        outside = [name for name, duty, _ in runs if not low <= duty <= high]
        body = [["Run", "Duty (%)", "Frequency (GHz)", f"{low:g} to {high:g}%"]]
        body += [[name, f"{duty:.2f}", f"{ghz:.4f}", "outside" if name in outside else "inside"]
                 for name, duty, ghz in runs]
        seeds = [duty for name, duty, _ in runs if name != "nominal"]
        body.append([f"Over {len(seeds)} seeds", f"{min(seeds):.2f} to {max(seeds):.2f}", "",
                     f"{len(outside)} of {len(runs)} runs outside" + (": " + ", ".join(outside) if outside else "")])
        lines.append("")
        lines += _list_table(f"Buffer duty at the receiver over mismatch seeds, ``{folder.name}`` (schematic, "
                             f"oscillator and buffer bench)", body)
    return "\n".join(lines) + "\n"


# plot

def tuning_plot(sweep_folder, out_png):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folders = run_folders(sweep_folder)
    figure, axes = plt.subplots(1, 2, figsize=(9.6, 3.6), sharey="row")
    bands = list(range(TOP_BAND + 1))
    for axis, temp in zip(axes, TEMPS):
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
        axis.set_xlabel("band", fontsize=8)
        axis.set_xlim(0, TOP_BAND)
        axis.axhspan(TARGETS_HZ[0] / 1e9, TARGETS_HZ[1] / 1e9, color="0.85", zorder=0)
        axis.set_title(_temp(temp), fontsize=9)
        absent = []
        for corner in CORNERS:
            if (corner, temp) not in folders:
                absent.append(corner)
                continue
            points = read_points(folders[(corner, temp)])
            for fine, style in ((0, "-"), (FINE_UNITS, "--")):
                # a band without the point leaves a gap
                ghz = [points.get((b, fine), math.nan) for b in bands]
                axis.plot(bands, ghz, style, color=COLOURS[corner], lw=0.9, label=f"{corner}, fine {fine}")
        for k, corner in enumerate(absent):
            axis.text(0.97, 0.05 + 0.08 * k, f"{corner}: no run folder", ha="right", va="bottom", fontsize=8,
                      transform=axis.transAxes)
    axes[0].set_ylabel("frequency (GHz)", fontsize=8)
    next(axis for axis in axes if axis.get_legend_handles_labels()[0]).legend(fontsize=7, loc="upper left")
    figure.suptitle("oscillator tuning by band, fine 0 solid, fine 32 dashed (grey: the 2.0 to 4.0 GHz output "
                    f"range): schematic, oscillator bench; {GENERATOR}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out_png, dpi=80)
    plt.close(figure)


def main(argv):
    if len(argv) != 4 or argv[1] not in ("plot", "dco-table", "seeds-table"):
        raise SystemExit(__doc__)
    _, command, out, folder = argv
    if command == "plot":
        tuning_plot(folder, out)
        return
    text = sweep_table(folder, out) if command == "dco-table" else seeds_table(folder, out)
    pathlib.Path(out).write_text(text)


if __name__ == "__main__":
    main(sys.argv)
