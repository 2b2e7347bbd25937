"""Waveform files written by ngspice and the logic monitors in them."""

import pathlib

import numpy as np

REPEAT_TOLERANCE = 1e-6


def read_wrdata(path, names=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the time column and a dict of the named columns (every column
    when names is None). Names match the header case-insensitively.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty waveform file")

    header = lines[0].split()
    if header[0].lower() != "time":
        raise ValueError(f"{path}: first line is not a header starting with 'time' (set wr_vecnames)")
    if any(name.lower() == "time" for name in header[1:]):
        raise ValueError(f"{path}: more than one time column (set wr_singlescale)")
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two samples")

    try:
        data = np.loadtxt(lines[1:], ndmin=2, comments=None)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if data.shape[1] != len(header):
        raise ValueError(f"{path}: {len(header)} names in the header but {data.shape[1]} columns of data")
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0]) + 2
        raise ValueError(f"{path}: non-finite value on line {row}")

    # steps shorter than the printed digits repeat a time stamp: such a sample is kept once
    # when its values agree, and the file is refused when they do not
    step = np.diff(data[:, 0])
    repeated = step == 0
    moved = np.max(np.abs(np.diff(data[:, 1:], axis=0)), axis=1, initial=0.0) > REPEAT_TOLERANCE
    if np.any(step < 0) or np.any(repeated & moved):
        row = int(np.argmax((step < 0) | (repeated & moved))) + 3
        raise ValueError(f"{path}: time does not increase on line {row}")
    data = data[np.concatenate(([True], ~repeated))]
    time = data[:, 0]

    index = {name.lower(): column for column, name in enumerate(header)}
    if names is None:
        names = header[1:]
    columns = {}
    for name in names:
        column = index.get(name.lower())
        if column is None or column == 0:
            raise ValueError(f"{path}: no column '{name}' (header: {' '.join(header)})")
        columns[name] = data[:, column]
    return time, columns


def bus_value(t, columns, vdd, at=None, signed=False):
    """Decode a bus of dac_bridge outputs, columns LSB first.

    Decodes every sample of t, or the instants in at (linear interpolation).
    A bit between 0.3 and 0.7 of vdd at a decoded instant raises.
    """
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 2:
        raise ValueError("time must be a 1-D record of at least two samples")
    if not len(columns):
        raise ValueError("a bus needs at least one bit")
    if not vdd > 0:
        raise ValueError(f"vdd must be positive, got {vdd}")
    instants = t if at is None else np.atleast_1d(np.asarray(at, dtype=float))
    if at is not None and (instants.min() < t[0] or instants.max() > t[-1]):
        raise ValueError(f"sampling instants outside the record {t[0]:.4g} to {t[-1]:.4g} s")

    value = np.zeros(len(instants), dtype=np.int64)
    for bit, column in enumerate(columns):
        column = np.asarray(column, dtype=float)
        if column.shape != t.shape:
            raise ValueError(f"bit {bit} has {column.shape} samples against {t.shape} of time")
        level = column if at is None else np.interp(instants, t, column)
        if not np.all(np.isfinite(level)):
            raise ValueError(f"bit {bit} is not finite")
        between = (level > 0.3 * vdd) & (level < 0.7 * vdd)
        if np.any(between):
            where = instants[np.argmax(between)]
            raise ValueError(f"bit {bit} sits between the rails at {where:.6g} s ({level[np.argmax(between)]:.3f} V)")
        value |= (level >= 0.7 * vdd).astype(np.int64) << bit

    if signed:
        width = len(columns)
        value = np.where(value >= 1 << (width - 1), value - (1 << width), value)
    return value
