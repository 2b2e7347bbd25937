import numpy as np
import pytest

from pyrstep.waveform import bus_value, read_wrdata

def write(folder, text, name="wave.txt"):
    path = folder / name
    path.write_text(text)
    return path


def table(rows, header=" time            v(a)            v(b)"):
    body = "\n".join(" " + "  ".join(f"{value: .8e}" for value in row) + " " for row in rows)
    return header + "\n" + body + "\n"


GOOD = [(0.0, 0.0, 0.7), (1e-12, 0.1, 0.6), (2e-12, 0.2, 0.5)]


def test_reads_named_columns(tmp_path):
    time, columns = read_wrdata(write(tmp_path, table(GOOD)), ["v(b)", "V(A)"])
    assert np.allclose(time, [0.0, 1e-12, 2e-12])
    assert np.allclose(columns["v(b)"], [0.7, 0.6, 0.5])
    assert np.allclose(columns["V(A)"], [0.0, 0.1, 0.2])


def test_reads_every_column_without_names(tmp_path):
    _, columns = read_wrdata(write(tmp_path, table(GOOD)))
    assert list(columns) == ["v(a)", "v(b)"]


def test_reads_ngspice_output_and_decodes_bus(ngspice_case):
    folder = ngspice_case("wrdata_bus.sp")
    names = ["v(q0)", "v(q1)", "v(q2)"]
    time, columns = read_wrdata(folder / "wrdata_bus.txt", names)
    assert time[-1] == pytest.approx(800e-12)

    middles = 100e-12 * np.arange(8) + 60e-12
    bits = [columns[name] for name in names]
    assert list(bus_value(time, bits, 0.7, at=middles)) == list(range(8))
    assert list(bus_value(time, bits, 0.7, at=middles, signed=True)) == [0, 1, 2, 3, -4, -3, -2, -1]
    assert list(bus_value(time, bits[::-1], 0.7, at=middles)) == [0, 4, 2, 6, 1, 5, 3, 7]
    with pytest.raises(ValueError, match="between the rails"):
        bus_value(time, bits, 0.7, at=[107e-12])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n\n", "empty"),
    (" time v(a) v(b)\n", "fewer than two samples"),
    (" 0.0 0.0 0.7\n 1e-12 0.1 0.6\n 2e-12 0.2 0.5\n", "header"),
    (" time v(a) time v(b)\n 0 0 0 0.7\n 1e-12 0.1 1e-12 0.6\n", "wr_singlescale"),
    (" time v(a) v(b)\n 0 0 0.7\n 1e-12 0.1\n 2e-12 0.2 0.5\n", "columns"),
    (" time v(a) v(b)\n 0 0 0.7\n 1e-12 0.1 x\n", "could not convert"),
    (" time v(a) v(b)\n 0 0 0.7\n 1e-12 0.1 nan\n", "non-finite"),
    (" time v(a) v(b)\n 0 0 0.7 1\n 1e-12 0.1 0.6 1\n", "columns of data"),
    (" time v(a) v(b)\n 0 0 0.7\n 2e-12 0.1 0.6\n 1e-12 0.2 0.5\n", "does not increase"),
    (" time v(a) v(b)\n 0 0 0.7\n 1e-12 0.1 0.6\n 1e-12 0.2 0.5\n", "does not increase"),
])
def test_garbled_file_raises(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(write(tmp_path, text), ["v(a)"])


def test_missing_file_raises(tmp_path):
    with pytest.raises(ValueError, match="no such"):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])


def test_missing_name_raises(tmp_path):
    path = write(tmp_path, table(GOOD))
    with pytest.raises(ValueError, match="no column 'v\\(c\\)'"):
        read_wrdata(path, ["v(a)", "v(c)"])
    with pytest.raises(ValueError, match="no column 'time'"):
        read_wrdata(path, ["time"])


def rails(value, width, vdd=0.7):
    return [np.full(3, vdd * ((value >> bit) & 1)) for bit in range(width)]


def test_signed_error_bus():
    time = np.array([0.0, 1e-12, 2e-12])
    assert list(bus_value(time, rails(0b11101, 5), 0.7, signed=True)) == [-3] * 3
    assert list(bus_value(time, rails(0b00011, 5), 0.7, signed=True)) == [3] * 3
    assert list(bus_value(time, rails(0b10000, 5), 0.7, signed=True)) == [-16] * 3
    assert list(bus_value(time, rails(0b01111, 5), 0.7, signed=True)) == [15] * 3


def test_word_bus_is_lsb_first():
    time = np.array([0.0, 1e-12, 2e-12])
    assert list(bus_value(time, rails(5000, 13), 0.7)) == [5000] * 3
    assert list(bus_value(time, rails(1, 5), 0.7)) == [1] * 3
    assert list(bus_value(time, rails(1, 5)[::-1], 0.7)) == [16] * 3


def test_bit_between_rails_raises():
    time = np.array([0.0, 1e-12, 2e-12])
    bits = rails(3, 5)
    bits[2] = np.array([0.0, 0.35, 0.0])
    with pytest.raises(ValueError, match="bit 2 sits between the rails at 1e-12"):
        bus_value(time, bits, 0.7)
    assert list(bus_value(time, bits, 0.7, at=[0.0, 2e-12])) == [3, 3]
    bits[2] = np.array([0.0, 0.2, 0.0])
    assert list(bus_value(time, bits, 0.7)) == [3, 3, 3]


def test_garbled_bus_raises():
    time = np.array([0.0, 1e-12, 2e-12])
    with pytest.raises(ValueError, match="at least one bit"):
        bus_value(time, [], 0.7)
    with pytest.raises(ValueError, match="samples"):
        bus_value(time, [np.zeros(2)], 0.7)
    with pytest.raises(ValueError, match="outside the record"):
        bus_value(time, rails(1, 3), 0.7, at=[3e-12])
    with pytest.raises(ValueError, match="not finite"):
        bus_value(time, [np.array([0.0, np.nan, 0.0])], 0.7)


def test_repeated_time_stamp_with_equal_values_is_kept_once(tmp_path):
    text = " time v(a) v(b)\n 0 0 0.7\n 1e-12 0.1 0.6\n 1e-12 0.1000000001 0.6\n 2e-12 0.2 0.5\n"
    time, columns = read_wrdata(write(tmp_path, text), ["v(a)", "v(b)"])
    assert list(time) == [0.0, 1e-12, 2e-12]
    assert list(columns["v(b)"]) == [0.7, 0.6, 0.5]
    assert columns["v(a)"][1] == pytest.approx(0.1)
