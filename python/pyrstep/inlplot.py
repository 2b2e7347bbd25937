"""Interpolator bench: INL by code at every corner and temperature, and the table of a seed sweep.

Usage:
    python3 -m pyrstep.inlplot plot OUT.png BENCH_FOLDER
    python3 -m pyrstep.inlplot seeds-table OUT.rst SEEDS_FOLDER

BENCH_FOLDER holds the interpolator bench's run folders, one a corner and temperature, each with the nominal
circuit's nominal/codes4g/inl.csv and nominal/codes2g/inl.csv (build/signoff/pyrstep/spec/interpolator after
`signoff run`). SEEDS_FOLDER holds the bench's circuits.csv, or run folders that hold one
(build/interpolator_seeds/spec/interpolator_seeds after `make interpolator-seeds`).
"""

import pathlib
import sys

from pyrstep.sweeps import CORNERS, TEMPS, _list_table, _number, _rows, _temp, folders_holding, run_folders

COLOURS = {"tt": "C0", "ss": "C1", "ff": "C2"}
STYLES = {-40.0: "-", 125.0: "--"}
TARGETS = (("4g", "4.0 GHz"), ("2g", "2.0 GHz"))
LIMIT_PCT = 1.5
STRETCH_PCT = 0.75
CODES = 32
CIRCUITS = "circuits.csv"
GENERATOR = "python/pyrstep/inlplot.py"


def read_inl(path):
    """A run's inl.csv as the INL of codes 0 to 31 in percent of the period."""
    path = pathlib.Path(path)
    values = {}
    for line, row in _rows(path, ("code", "inl_pct")):
        code = _number(path, line, "code", row["code"], int)
        if not 0 <= code < CODES or code in values:
            raise ValueError(f"{path}, line {line}: code {code} is not a new code of 0 to {CODES - 1}")
        values[code] = _number(path, line, "inl_pct", row["inl_pct"])
    if sorted(values) != list(range(CODES)):
        raise ValueError(f"{path}: codes {sorted(set(range(CODES)) - set(values))} missing")
    return [values[code] for code in range(CODES)]


def inl_plot(bench_folder, out_png):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folders = run_folders(bench_folder)
    figure, axes = plt.subplots(1, 2, figsize=(9.6, 3.4), sharey=True)
    for axis, (tag, title) in zip(axes, TARGETS):
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
        axis.set_xlabel("phase code", fontsize=8)
        axis.set_xlim(0, CODES - 1)
        for level, style in ((LIMIT_PCT, "-"), (STRETCH_PCT, ":")):
            for sign in (1, -1):
                axis.axhline(sign * level, color="0.5", lw=0.8, ls=style)
        axis.set_title(title, fontsize=9)
        absent = []
        for corner in CORNERS:
            for temp in TEMPS:
                path = folders.get((corner, temp))
                path = path / "nominal" / f"codes{tag}" / "inl.csv" if path else None
                if path is None or not path.is_file():
                    absent.append(f"{corner}, {_temp(temp)}")
                    continue
                axis.plot(range(CODES), read_inl(path), STYLES[temp], color=COLOURS[corner], lw=0.9, marker=".",
                          ms=3, label=f"{corner}, {_temp(temp)}")
        for k, name in enumerate(absent):
            axis.text(0.97, 0.04 + 0.07 * k, f"{name}: no run", ha="right", va="bottom", fontsize=7,
                      transform=axis.transAxes)
    axes[0].set_ylabel("INL (% of the period)", fontsize=8)
    handles = next((axis for axis in axes if axis.get_legend_handles_labels()[0]), None)
    if handles is not None:
        handles.legend(fontsize=7, loc="upper left", ncol=3)
    figure.suptitle("interpolator INL after slope trim, nominal circuit (limit 1.5%, stretch 0.75% dotted): "
                    f"schematic, interpolator bench; {GENERATOR}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out_png, dpi=80)
    plt.close(figure)


def read_circuits(folder):
    """The folder's circuits.csv as rows of (circuit, GHz, search, trim, residual, INL %, ordered, moves, failed);
    a circuit that the bench could not judge has None in every figure and its reason in failed."""
    path = pathlib.Path(folder) / CIRCUITS
    rows = []
    columns = ("circuit", "frequency_ghz", "search", "trim", "residual_steps", "inl_pct", "codes_ordered", "moves_ok",
               "failed")
    for line, row in _rows(path, columns):
        name = row["circuit"].strip()
        if not name:
            raise ValueError(f"{path}, line {line}: no circuit name")
        ghz = _number(path, line, "frequency_ghz", row["frequency_ghz"])
        failed = row["failed"].strip()
        if failed:
            if any(row[key].strip() for key in columns[2:-1]):
                raise ValueError(f"{path}, line {line}: {name} is marked not judged but has figures")
            rows.append((name, ghz, None, None, None, None, None, None, failed))
            continue
        moves = row["moves_ok"].strip()
        rows.append((name, ghz,
                     _number(path, line, "search", row["search"], int), _number(path, line, "trim", row["trim"], int),
                     _number(path, line, "residual_steps", row["residual_steps"]),
                     _number(path, line, "inl_pct", row["inl_pct"]),
                     _number(path, line, "codes_ordered", row["codes_ordered"], int),
                     None if not moves else _number(path, line, "moves_ok", moves, int), ""))
    if not any(name != "nominal" for name, *_ in rows):
        raise ValueError(f"{path}: no seed")
    return rows


def _circuit_folders(seeds_folder):
    return folders_holding(seeds_folder, CIRCUITS, "interpolator-seeds")


def seeds_table(seeds_folder, out="OUT.rst"):
    """A reStructuredText list-table a run folder, a row a circuit and frequency and a last row over them."""
    lines = [f".. generated by python3 -m pyrstep.inlplot seeds-table {out} {seeds_folder}; do not edit"]
    for folder in _circuit_folders(seeds_folder):
        rows = read_circuits(folder)
        body = [["Circuit", "Frequency (GHz)", "Search, logic's trim", "Residual (steps)", "Peak INL (% of T)",
                 "Codes in order, moves", f"At most {LIMIT_PCT:g}%"]]
        misses = []
        for name, ghz, search, trim, residual, peak, ordered, moves, failed in rows:
            if failed:
                misses.append(f"{name} at {ghz:g} GHz")
                body.append([name, f"{ghz:.1f}", "", "", "", "", f"not judged: {failed}"])
                continue
            met = peak <= LIMIT_PCT and ordered and moves != 0
            if not met:
                misses.append(f"{name} at {ghz:g} GHz")
            body.append([name, f"{ghz:.1f}", f"{search}, {trim}", f"{residual:+.2f}", f"{peak:.3f}",
                         f"{ordered}, {'not run' if moves is None else moves}", "met" if met else "missed"])
        judged = [row for row in rows if not row[-1]]
        peaks = [row[5] for row in judged if row[0] != "nominal"]
        worst = max((abs(row[4]) for row in judged), default=None)
        body.append([f"Over {len(peaks)} judged seeds", "", "", "" if worst is None else f"at most {worst:.2f}",
                     f"{min(peaks):.3f} to {max(peaks):.3f}" if peaks else "", "",
                     f"{len(misses)} of {len(rows)} missed" + (": " + ", ".join(misses) if misses else "")])
        lines.append("")
        lines += _list_table(f"Interpolator INL after slope trim over mismatch seeds, ``{folder.name}`` (schematic, "
                             "interpolator bench)", body)
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 4 or argv[1] not in ("plot", "seeds-table"):
        raise SystemExit(__doc__)
    _, command, out, folder = argv
    if command == "plot":
        inl_plot(folder, out)
        return
    pathlib.Path(out).write_text(seeds_table(folder, out))


if __name__ == "__main__":
    main(sys.argv)
