"""Profiles of ngspice runs: CPU, simulated time, time points, largest step, devices and nodes."""

import json
import math
import pathlib
import re
import sys

SUFFIX = ".profile.json"

# lines of ngspice's `rusage all` and the profile's own field
STATISTICS = {
    "Accepted timepoints": "accepted_points",
    "Rejected timepoints": "rejected_points",
    "Circuit Equations": "equations",
}

# appended to a deck's control block, after its own commands; it reads the current plot's time
# vector, which holds every accepted point from the transient's start time on
PROBE_MARK = "* run profile"
PROBE = f"""{PROBE_MARK}
let profile_points = length(time)
let profile_start = time[0]
let profile_stop = time[profile_points - 1]
let profile_steps = time[1, profile_points - 1] - time[0, profile_points - 2]
let profile_max_step = vecmax(profile_steps)
echo "profile.points = $&profile_points"
echo "profile.start_s = $&profile_start"
echo "profile.stop_s = $&profile_stop"
echo "profile.max_step_s = $&profile_max_step"
"""
PROBE_LINE = re.compile(r"^profile\.(points|start_s|stop_s|max_step_s) = (.*)$")
ANALYSIS = re.compile(r"^\s*(run|tran)\b", re.IGNORECASE)
# commands after which the current plot may hold no time vector
OTHER_PLOT = re.compile(r"^\s*(setplot|destroy|linearize|fft|psd|spec|op|dc|ac|noise|pz|sens|tf|disto)\b",
                        re.IGNORECASE)

FIELDS = (
    "deck", "cpu_s", "wall_s", "peak_mb", "simulated_ns", "accepted_points", "rejected_points", "max_step_ps",
    "stored_points", "stored_from_ns", "equations", "devices", "transistors", "nodes", "event_nodes",
    "count_error", "failure",
)


# deck and log

def probe(text):
    """The deck with the profile's lines at the end of its control block.

    A deck with no control block, one that runs no transient from it or one that may leave
    another plot current is left alone, because the lines would fail on a missing time vector,
    and so is a deck that holds them already.
    """
    if PROBE_MARK in text:
        return text
    lines = text.splitlines()
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".endc"]
    starts = [i for i, line in enumerate(lines) if line.strip().lower() == ".control"]
    if not ends or not starts or starts[-1] > ends[-1]:
        return text
    block = lines[starts[-1] + 1:ends[-1]]
    if not any(ANALYSIS.match(line) for line in block) or any(OTHER_PLOT.match(line) for line in block):
        return text
    at = ends[-1]
    for i in range(starts[-1] + 1, ends[-1]):
        if lines[i].strip().lower() in ("quit", "exit"):
            at = i
            break
    lines[at:at] = PROBE.splitlines()
    return "\n".join(lines) + "\n"


def _number(name, value, integer=False):
    text = value.strip()
    try:
        number = float(text)
    except ValueError:
        raise ValueError(f"{name} reads {text!r}, not a number") from None
    if not math.isfinite(number) or number < 0 or (integer and number != int(number)):
        raise ValueError(f"{name} reads {text!r}")
    return int(number) if integer else number


def statistics(text):
    """Accepted and rejected time points and circuit equations from `rusage all`, and the probe's figures.

    A figure the log does not hold is None; one that does not read as a number raises ValueError.
    When a deck prints `rusage all` twice, the last one counts.
    """
    found = {field: None for field in STATISTICS.values()}
    probed = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip() in STATISTICS:
            found[STATISTICS[name.strip()]] = _number(name.strip(), value, integer=True)
            continue
        match = PROBE_LINE.match(line.strip())
        if match:
            probed[match.group(1)] = _number(f"profile.{match.group(1)}", match.group(2),
                                             integer=match.group(1) == "points")
    found["stored_points"] = probed.get("points")
    found["stored_from_ns"] = probed["start_s"] * 1e9 if "start_s" in probed else None
    found["simulated_ns"] = probed["stop_s"] * 1e9 if "stop_s" in probed else None
    found["max_step_ps"] = probed["max_step_s"] * 1e12 if "max_step_s" in probed else None
    return found


# device and node count through the subcircuits

GROUND = {"0", "gnd"}
TWO_NODES = set("rclvibdfhw")
FOUR_NODES = set("st")
CONTROLLED = set("eg")
TRANSISTORS = set("mn")
# forms of e and g sources that take two nodes and an expression
EXPRESSION = ("value", "vol", "cur", "poly", "table", "laplace", "freq")


class CountError(RuntimeError):
    pass


def _logical_lines(path, title):
    """Lines of a netlist file with continuations joined and comments dropped."""
    try:
        raw = pathlib.Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise CountError(f"cannot read {path}: {error}") from None
    if title:
        raw = raw[1:]
    lines = []
    for line in raw:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if lines:
                lines[-1] += " " + stripped[1:]
            continue
        lines.append(stripped)
    cut = []
    for line in lines:
        tokens = []
        for token in line.split():
            if token.startswith(("$", ";", "//")):
                break
            tokens.append(token)
        if tokens:
            cut.append(tokens)
    return cut


def _groups(tokens):
    """Port groups of an XSPICE instance: a bracketed vector or a single net each."""
    groups, open_group = [], None
    for token in " ".join(tokens).replace("[", " [ ").replace("]", " ] ").split():
        if token == "[":
            open_group = []
        elif token == "]":
            groups.append(open_group or [])
            open_group = None
        elif open_group is not None:
            open_group.append(token)
        else:
            groups.append([token])
    return [[net.lstrip("~") for net in group if not net.startswith("%") and net != "null"] for group in groups]


def _xspice_nets(rest, models):
    """Nets of an XSPICE instance with True for an analog one and False for an event one.

    A bridge's analog side is analog, every digital model's port is an event node, and any
    other code model is taken as analog.
    """
    kind = models.get(rest[-1], "")
    groups = _groups(rest[:-1])
    if kind == "adc_bridge" and len(groups) == 2:
        analog = [True, False]
    elif kind == "dac_bridge" and len(groups) == 2:
        analog = [False, True]
    else:
        analog = [not kind.startswith("d_")] * len(groups)
    nets, kinds = [], []
    for group, side in zip(groups, analog):
        nets += group
        kinds += [side] * len(group)
    return nets, kinds


def _element_nets(tokens, models):
    """Nets of one element line, True for analog and False for event nets, and a subcircuit's name."""
    kind = tokens[0][0].lower()
    rest = [token.lower() for token in tokens[1:]]
    if kind == "a":
        nets, kinds = _xspice_nets(rest, models)
        return nets, kinds, None
    if kind in TWO_NODES:
        nets = rest[:2]
    elif kind in FOUR_NODES:
        nets = rest[:4]
    elif kind in CONTROLLED:
        nets = rest[:2] if len(rest) > 2 and rest[2].startswith(EXPRESSION) else rest[:4]
    elif kind == "k":
        nets = []
    else:
        positional = []
        for token in rest:
            if "=" in token or token == "params:":
                break
            positional.append(token)
        if len(positional) < 2:
            raise CountError(f"cannot read the nets of {' '.join(tokens)!r}")
        if kind == "x":
            return positional[:-1], None, positional[-1]
        nets = positional[:-1]
    return nets, [True] * len(nets), None


def _read(path, title, netlist):
    path = pathlib.Path(path).resolve()
    if path in netlist["seen"]:
        return
    netlist["seen"].add(path)
    body = netlist["top"]
    in_control = False
    for tokens in _logical_lines(path, title):
        word = tokens[0].lower()
        if in_control:
            in_control = word != ".endc"
            continue
        if word == ".control":
            in_control = True
        elif word == ".end":
            break
        elif word in (".include", ".inc"):
            _read(path.parent / " ".join(tokens[1:]).strip("\"'"), False, netlist)
        elif word == ".lib" and len(tokens) >= 3:
            _read(path.parent / tokens[1].strip("\"'"), False, netlist)
        elif word == ".subckt":
            ports = []
            for token in tokens[2:]:
                if "=" in token or token.lower() == "params:":
                    break
                ports.append(token.lower())
            body = {"ports": ports, "elements": []}
            netlist["definitions"][tokens[1].lower()] = body
        elif word == ".ends":
            body = netlist["top"]
        elif word == ".global":
            netlist["globals"].update(token.lower() for token in tokens[1:])
        elif word == ".model" and len(tokens) >= 3:
            netlist["models"][tokens[1].lower()] = tokens[2].split("(")[0].lower()
        elif not word.startswith("."):
            body["elements"].append(tokens)


def _join(old, new):
    """Analog (True) wins over event (False), and either over untouched (None)."""
    if old is True or new is True:
        return True
    if old is False or new is False:
        return False
    return None


def count(deck):
    """Devices, transistors and nodes of a deck after flattening its subcircuits.

    Nodes are the nets the netlist names, counted once an instance; a device's internal nodes
    are not among them (ngspice's circuit equations include those). A net that only the
    digital sides of XSPICE devices touch is an event node, counted apart.
    """
    netlist = {"definitions": {}, "globals": set(), "models": {}, "seen": set(),
               "top": {"ports": [], "elements": []}}
    _read(deck, True, netlist)
    definitions, globals_, models = netlist["definitions"], netlist["globals"], netlist["models"]
    memo = {}

    def summary(name, body, stack):
        if name in memo:
            return memo[name]
        if name in stack:
            raise CountError(f"subcircuit {name} instantiates itself")
        devices = transistors = analog = event = 0
        attached = {}
        global_kinds = {}
        for tokens in body["elements"]:
            nets, kinds, child = _element_nets(tokens, models)
            if child is None:
                devices += 1
                transistors += tokens[0][0].lower() in TRANSISTORS
            else:
                if child not in definitions:
                    raise CountError(f"no subcircuit {child} for {tokens[0]}")
                inner = summary(child, definitions[child], stack | {name})
                if len(inner["ports"]) != len(nets):
                    raise CountError(f"{tokens[0]} has {len(nets)} nets for {child}'s {len(inner['ports'])} ports")
                devices += inner["devices"]
                transistors += inner["transistors"]
                analog += inner["analog"]
                event += inner["event"]
                kinds = inner["ports"]
                for net, kind in inner["globals"].items():
                    global_kinds[net] = _join(global_kinds.get(net), kind)
            for net, kind in zip(nets, kinds):
                if net in GROUND:
                    continue
                if net in globals_:
                    global_kinds[net] = _join(global_kinds.get(net), kind)
                else:
                    attached[net] = _join(attached.get(net), kind)
        ports = body["ports"]
        for net, kind in attached.items():
            if net not in ports:
                analog += kind is True
                event += kind is False
        result = {
            "devices": devices,
            "transistors": transistors,
            "analog": analog,
            "event": event,
            "ports": [attached.get(port) for port in ports],
            "globals": global_kinds,
        }
        memo[name] = result
        return result

    whole = summary(None, netlist["top"], frozenset())
    analog = whole["analog"] + sum(kind is True for kind in whole["globals"].values())
    event = whole["event"] + sum(kind is False for kind in whole["globals"].values())
    return {"devices": whole["devices"], "transistors": whole["transistors"], "nodes": analog,
            "event_nodes": event}


# one run

def record(folder, deck, log_text, cpu_s, wall_s, failure=None, peak_mb=None):
    """The profile of one run; every figure the log or the netlist does not give is None. peak_mb is
    the run's largest resident memory (rusage)."""
    folder = pathlib.Path(folder)
    entry = {field: None for field in FIELDS}
    entry.update(deck=deck, cpu_s=cpu_s, wall_s=wall_s, peak_mb=peak_mb, failure=failure)
    entry.update(statistics(log_text))
    try:
        entry.update(count(folder / deck))
    except (CountError, RecursionError) as error:
        entry["count_error"] = str(error)
    return entry


def write(folder, deck, entry):
    """Writes DECKSTEM.profile.json; an earlier profile of the same deck moves to DECKSTEM.N.profile.json."""
    folder = pathlib.Path(folder)
    stem = pathlib.Path(deck).stem
    path = folder / (stem + SUFFIX)
    if path.exists():
        number = 1
        while (folder / f"{stem}.{number}{SUFFIX}").exists():
            number += 1
        path.rename(folder / f"{stem}.{number}{SUFFIX}")
    path.write_text(json.dumps(entry, indent=1) + "\n")
    return path


# table of a run folder

COLUMNS = (
    ("Run", "run"),
    ("CPU (s)", "cpu_s"),
    ("Simulated (ns)", "simulated_ns"),
    ("CPU a ns (s)", "cpu_per_ns"),
    ("Accepted points", "accepted_points"),
    ("Rejected points", "rejected_points"),
    ("Largest step (ps)", "max_step_ps"),
    ("Equations", "equations"),
    ("Devices", "devices"),
    ("Nodes", "nodes"),
)
FORMATS = {"cpu_s": "{:.1f}", "simulated_ns": "{:.2f}", "cpu_per_ns": "{:.2f}", "max_step_ps": "{:.2f}"}
TOTALS = ("cpu_s", "simulated_ns", "accepted_points", "rejected_points")
MISSING = "n/a"


def rows(directory):
    """Every profile under directory, as dicts with run (folder/deck relative to directory), in path order."""
    directory = pathlib.Path(directory)
    if not directory.is_dir():
        raise FileNotFoundError(f"no run folder {directory}")
    found = []
    for path in sorted(directory.rglob("*" + SUFFIX)):
        entry = {field: None for field in FIELDS}
        try:
            entry.update(json.loads(path.read_text()))
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: {error}") from None
        if entry["cpu_s"] is None:
            raise ValueError(f"{path}: no CPU seconds")
        relative = path.relative_to(directory)
        entry["run"] = str(relative.parent / entry["deck"]) if entry["deck"] else str(relative)
        if path.name != pathlib.Path(entry["deck"] or "").stem + SUFFIX:
            entry["run"] += " (earlier run " + path.name[:-len(SUFFIX)].rsplit(".", 1)[-1] + ")"
        simulated = entry["simulated_ns"]
        entry["cpu_per_ns"] = entry["cpu_s"] / simulated if simulated else None
        found.append(entry)
    return found


def totals(found):
    """Sums of the summed columns over the runs that give them, and how many runs lack each."""
    sums, lacking = {}, {}
    for field in TOTALS:
        values = [row[field] for row in found if row[field] is not None]
        sums[field] = sum(values) if values else None
        lacking[field] = len(found) - len(values)
    return sums, lacking


def _cell(row, field):
    value = row.get(field)
    if value is None:
        return MISSING
    if field == "run":
        # a literal, because a folder name such as tt_temp_-40 reads as a reference
        return f"``{value}``" + (" (failed)" if row.get("failure") else "")
    text = FORMATS.get(field, "{}").format(value)
    # a run with a start time stores no points before it; with uic the first stored point is one step in
    if field == "max_step_ps" and (row.get("stored_from_ns") or 0) * 1e3 > value:
        text += f" (from {row['stored_from_ns']:.2f} ns)"
    return text


def table(found, title="Simulation time"):
    """A reStructuredText list-table with a row a run and a row of totals."""
    sums, lacking = totals(found)
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    body = [[heading for heading, _ in COLUMNS]]
    body += [[_cell(row, field) for _, field in COLUMNS] for row in found]
    total = {f: _cell(sums, f) for f in TOTALS if sums[f] is not None}
    body.append([f"Total of {len(found)} runs"] + [total.get(field, "") for _, field in COLUMNS[1:]])
    for cells in body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    notes = [f"{count} runs that print no {field.replace('_', ' ')}" for field, count in lacking.items() if count]
    if notes:
        lines += ["", "The totals leave out " + " and ".join(notes) + "."]
    return "\n".join(lines) + "\n"


def main(argv):
    """python3 -m pyrstep.profile DIR [TITLE]"""
    if len(argv) not in (1, 2):
        print("usage: python3 -m pyrstep.profile DIR [TITLE]", file=sys.stderr)
        return 2
    try:
        found = rows(argv[0])
    except (OSError, ValueError) as error:
        print(f"profile: {error}", file=sys.stderr)
        return 1
    if not found:
        print(f"profile: no {SUFFIX} under {argv[0]}", file=sys.stderr)
        return 1
    sys.stdout.write(table(found, *argv[1:]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
