"""Threshold mismatch of a netlist: delvtrand on every device below the top cells, one draw an instance.

The kit has no mismatch model, so the bench rewrites the cells. Every device (a line starting with N
or M) in a top cell and in every cell instanced below it gets

    delvtrand={Z*sigma_vt/sqrt(NFIN)}

with Z a standard normal number, sigma_vt the corner's parameter and NFIN the device's nfin text, so
an expression of the cell's parameters is evaluated per instance. A cell that holds devices, directly
or below, is copied under the name CELL__TOP__X1__X2 for each instance path and its X line renamed
to the copy; cells without devices stay shared. Z is drawn with numpy.random.default_rng(seed), one
number a device, depth first through the hierarchy in file order: the tops in the order given, then
in each cell its lines in order, a device taking the next number and an X line first drawing
everything below it. Z is printed with six decimals and recorded as printed.
"""

import csv
import re
from typing import NamedTuple

import numpy as np

PARAMETER = "delvtrand"
SIGMA = "sigma_vt"
COLUMNS = ("instance", "device", "nfin", "z")

# words, braces kept whole
TOKEN = re.compile(r"(?:[^\s{}']+|\{[^}]*\}|'[^']*')+")
# inline comments
COMMENT = re.compile(r"(?:^|(?<=\s))[$;]")
EQUALS = re.compile(r"\s*=\s*")


class Draw(NamedTuple):
    instance: str
    device: str
    nfin: str
    z: float


class _Statement:
    """One logical line: its physical lines and its tokens with their places."""

    def __init__(self, first):
        self.lines = [first]

    def tokens(self, lines):
        found = []
        for n, index in enumerate(self.lines):
            start, end = _content(lines[index], n)
            for match in TOKEN.finditer(lines[index], start, end):
                found.append((match.group(), index, match.start(), match.end()))
        return found

    def words(self, lines):
        """Tokens with blanks around '=' closed up."""
        text = " ".join(lines[index][slice(*_content(lines[index], n))] for n, index in enumerate(self.lines))
        return TOKEN.findall(EQUALS.sub("=", text))


class _Cell:
    def __init__(self, name, start):
        self.name = name
        self.start = start
        self.end = None
        self.statements = []


def _content_end(text):
    match = COMMENT.search(text)
    end = match.start() if match else len(text)
    return len(text[:end].rstrip())


def _content(text, continued):
    """Where a physical line's statement text starts and ends: after a leading '+', before a comment."""
    start = text.index("+") + 1 if continued else 0
    return start, max(start, _content_end(text))


def _is_blank(text):
    stripped = text.strip()
    return not stripped or stripped.startswith("*")


def _parse(lines):
    """The first definition of each cell, by lower-case name."""
    cells = {}
    cell = None
    last = None
    for index, text in enumerate(lines):
        if _is_blank(text):
            continue
        stripped = text.lstrip()
        if stripped.startswith("+"):
            if last is None:
                raise ValueError(f"line {index + 1}: continuation with no line before it: {text.strip()}")
            last.lines.append(index)
            continue
        word = stripped.split()[0].lower()
        if word == ".subckt":
            if cell is not None:
                raise ValueError(f"line {index + 1}: .subckt inside subcircuit {cell.name}; nested "
                                 "definitions are not supported")
            parts = stripped.split()
            if len(parts) < 2:
                raise ValueError(f"line {index + 1}: .subckt with no name")
            cell = _Cell(parts[1].lower(), index)
            last = _Statement(index)
            continue
        if word == ".ends":
            if cell is None:
                raise ValueError(f"line {index + 1}: .ends outside a subcircuit")
            cell.end = index
            cells.setdefault(cell.name, cell)
            cell = None
            last = None
            continue
        last = _Statement(index)
        if cell is not None:
            cell.statements.append(last)
    if cell is not None:
        raise ValueError(f"subcircuit {cell.name} has no .ends")
    return cells


def _kind(lines, statement):
    return lines[statement.lines[0]].lstrip()[0].lower()


def _cell_of(words):
    """The subcircuit an X line names: the last word before its parameters."""
    for word in reversed(words[1:]):
        if "=" not in word and word.lower() != "params:":
            return word
    return None


class _Varier:
    def __init__(self, lines, cells, seed):
        self.lines = lines
        self.cells = cells
        self.rng = np.random.default_rng(seed)
        self.record = []
        self.copies = []
        self.names = set(cells)
        self.memo = {}

    def target(self, statement):
        words = statement.words(self.lines)
        name = _cell_of(words)
        if name is None or name.lower() not in self.cells:
            raise ValueError(f"line {statement.lines[0] + 1}: X line names an undefined subcircuit "
                             f"{name!r}: {self.lines[statement.lines[0]].strip()}")
        return name.lower()

    def holds_devices(self, name, stack=()):
        if name in self.memo:
            return self.memo[name]
        if name in stack:
            raise ValueError(f"subcircuit {name} instances itself")
        found = False
        for statement in self.cells[name].statements:
            kind = _kind(self.lines, statement)
            if kind in "nm":
                found = True
            elif kind == "x" and self.holds_devices(self.target(statement), stack + (name,)):
                found = True
        self.memo[name] = found
        return found

    def vary(self, name, path, new_name):
        """The varied lines of cell name at instance path, renamed to new_name unless None."""
        cell = self.cells[name]
        lines = self.lines[cell.start:cell.end + 1]
        offset = cell.start
        for statement in cell.statements:
            kind = _kind(self.lines, statement)
            if kind in "nm":
                self.device(statement, path, lines, offset)
            elif kind == "x":
                self.instance(statement, path, lines, offset)
        if new_name is not None:
            lines[0] = _rename(lines[0], 1, new_name)
            if len(lines[-1].split()) > 1:
                lines[-1] = _rename(lines[-1], 1, new_name)
        return lines

    def device(self, statement, path, lines, offset):
        words = statement.words(self.lines)
        where = f"line {statement.lines[0] + 1} in {path}"
        nfin = None
        for word in words[1:]:
            key, _, value = word.partition("=")
            if key.lower() == PARAMETER:
                raise ValueError(f"{where}: device {words[0]} already carries {PARAMETER}")
            if key.lower() == "nfin" and value:
                nfin = value.strip("{}'\" ")
        if not nfin:
            raise ValueError(f"{where}: device {words[0]} has no nfin")
        z = float(f"{self.rng.standard_normal():.6f}")
        self.record.append(Draw(path, words[0].lower(), nfin, z))
        index = statement.lines[-1] - offset
        text = lines[index]
        end = _content_end(text)
        lines[index] = f"{text[:end]} {PARAMETER}={{{z:.6f}*{SIGMA}/sqrt({nfin})}}{text[end:]}"

    def instance(self, statement, path, lines, offset):
        name = self.target(statement)
        if not self.holds_devices(name):
            return
        tokens = statement.tokens(self.lines)
        child = f"{path}.{tokens[0][0].lower()}"
        copy = "__".join([name] + child.split("."))
        if copy in self.names:
            raise ValueError(f"copy name {copy} is already a subcircuit")
        self.names.add(copy)
        slot = len(self.copies)
        self.copies.append(None)
        self.copies[slot] = self.vary(name, child, copy)
        place = _name_token(tokens)
        _, index, start, end = tokens[place]
        row = index - offset
        lines[row] = lines[row][:start] + copy + lines[row][end:]


def _name_token(tokens):
    """Position of the subcircuit name among an X line's raw tokens, parameters written 'k = v' too."""
    words = [token[0] for token in tokens]
    for place in range(len(words) - 1, 0, -1):
        word = words[place]
        if "=" in word or word.lower() == "params:":
            continue
        if place + 1 < len(words) and words[place + 1].startswith("="):
            continue
        if words[place - 1].endswith("="):
            continue
        return place
    raise ValueError(f"X line {words[0]} names no subcircuit")


def _rename(text, position, name):
    """Text with its word at position replaced by name."""
    matches = list(re.finditer(r"\S+", text))
    match = matches[position]
    return text[:match.start()] + name + text[match.end():]


def vary(cells_text, tops, seed):
    """The cells with mismatch below the tops, and the draws as (instance, device, nfin, z) rows."""
    tops = [str(top).lower() for top in tops]
    if not tops:
        raise ValueError("no top subcircuit given")
    for top in tops:
        if tops.count(top) > 1:
            raise ValueError(f"top subcircuit {top} given twice")
    lines = cells_text.splitlines()
    cells = _parse(lines)
    for top in tops:
        if top not in cells:
            raise ValueError(f"top subcircuit {top} is not defined")
    varier = _Varier(lines, cells, seed)
    replaced = {}
    for top in tops:
        varier.copies = []
        body = varier.vary(top, top, None)
        replaced[cells[top].start] = (cells[top].end, body + [line for copy in varier.copies for line in [""] + copy])
    out = []
    index = 0
    while index < len(lines):
        if index in replaced:
            end, body = replaced[index]
            out.extend(body)
            index = end + 1
        else:
            out.append(lines[index])
            index += 1
    text = "\n".join(out)
    if cells_text.endswith("\n"):
        text += "\n"
    return text, varier.record


def write_record(record, path):
    """The draws as CSV, one row a device in draw order."""
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(COLUMNS)
        for row in record:
            writer.writerow([row.instance, row.device, row.nfin, f"{row.z:.6f}"])
