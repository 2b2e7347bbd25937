import csv
import math
import pathlib
import re
import subprocess

import numpy as np
import pytest

from pyrstep import mismatch, spice

ROOT = pathlib.Path(__file__).resolve().parents[2]
MODELS = pathlib.Path("/opt/pdk/asap7/models/ngspice/7nm_TT.pm")
SIGMA_VT = 0.025
DELVT = re.compile(r"delvtrand=\{(-?\d+\.\d{6})\*sigma_vt/sqrt\(([^)]*)\)\}")

CELLS = """\
* small cells
.subckt leaf a b vss nf=3
Nlow a b vss vss nmos_lvt l=20n nfin=4 $ four fins
Nset b a vss vss nmos_lvt l=20n
+ nfin={nf} $ from the header
.ends leaf

.subckt wire a b
R1 a b 10
.ends wire

.subckt pair a b vss
X1 a b vss leaf
X2 b a vss leaf nf=2
Xw a b wire
.ends pair

.subckt kit VSS A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
Xw A Y wire
.ends kit

.subckt top a b vss
Nown a b vss vss nmos_lvt l=20n nfin=2
Xpair a b vss pair
Xkit vss a b kit
.ends top

.subckt lone a vss
Nalone a a vss vss nmos_lvt l=20n nfin=5
.ends lone
"""


def draws(text):
    return [(float(z), nfin) for z, nfin in DELVT.findall(text)]


def value(z, nfin, **names):
    return z * SIGMA_VT / math.sqrt(eval(nfin, {}, names))


def test_same_seed_same_text_and_another_seed_other_draws():
    first, record = mismatch.vary(CELLS, ["top"], 1)
    again, _ = mismatch.vary(CELLS, ["top"], 1)
    other, other_record = mismatch.vary(CELLS, ["top"], 2)
    assert first == again
    assert [row.z for row in record] != [row.z for row in other_record]
    assert first.replace("\n", "") != other.replace("\n", "")


def test_every_device_below_the_top_varied_once_and_nothing_dropped():
    text, record = mismatch.vary(CELLS, ["top"], 3)
    assert [(row.instance, row.device) for row in record] == [
        ("top", "nown"), ("top.xpair.x1", "nlow"), ("top.xpair.x1", "nset"),
        ("top.xpair.x2", "nlow"), ("top.xpair.x2", "nset"), ("top.xkit", "m0")]
    assert [row.z for row in record] == list(np.round(np.random.default_rng(3).standard_normal(6), 6))
    lines = text.splitlines()
    logical = text.replace("\n+", " +").splitlines()
    varied = [line for line in logical if "delvtrand" in line]
    assert len(varied) == 6 and all(line.count("delvtrand") == 1 and line[0] in "NM" for line in varied)
    for name in ("leaf", "wire", "kit", "lone"):
        original = re.search(rf"^\.subckt {name} .*?^\.ends {name}$", CELLS, re.M | re.S).group()
        assert original in text
    assert "M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 delvtrand={%.6f*sigma_vt/sqrt(3)} $X=0.071 $Y=0.027" \
        % record[-1].z in lines
    assert "X2 b a vss leaf__top__xpair__x2 nf=2" in lines and "X1 a b vss leaf__top__xpair__x1" in lines and "Xkit vss a b kit__top__xkit" in lines
    assert "Xw a b wire" in lines and text.count(".subckt wire a b") == 1
    assert ".subckt top a b vss" in lines and text.count(".subckt leaf a b vss nf=3") == 1
    assert record[1].z != record[3].z
    undone = re.sub(r" delvtrand=\{[^}]*\}", "", text)
    undone = re.sub(r"(\w+?)__top__\w+", r"\1", undone).splitlines()
    assert set(CELLS.splitlines()) <= set(undone)


def test_scaling_divides_by_the_root_of_the_fin_count():
    text, record = mismatch.vary(CELLS, ["top"], 4)
    found = draws(text)
    assert [nfin for _, nfin in found] == ["2", "4", "nf", "4", "nf", "3"]
    assert value(*found[1]) == pytest.approx(record[1].z * SIGMA_VT / 2, rel=1e-12)
    assert value(*found[2], nf=2) == pytest.approx(record[2].z * SIGMA_VT / math.sqrt(2), rel=1e-12)
    assert "+ nfin={nf} delvtrand={%.6f*sigma_vt/sqrt(nf)} $ from the header" % record[2].z in text.splitlines()


def test_draws_are_standard_normal():
    cells = ".subckt many a vss\n" + "".join(
        f"N{index} a a vss vss nmos_lvt l=20n nfin=1\n" for index in range(4000)) + ".ends many\n"
    text, record = mismatch.vary(cells, ["many"], 5)
    z = np.array([row.z for row in record])
    assert len(z) == 4000 and [found for found, _ in draws(text)] == list(z)
    assert abs(z.mean()) < 0.05
    assert z.std() == pytest.approx(1.0, rel=0.05)


def test_the_project_cells():
    text = "".join((ROOT / path).read_text() + "\n" for path in
                   ("spice/dco.sp", "spice/outbuf.sp", "tests/cases/mismatch_inv_stub.sp"))
    definitions = {}
    for match in re.finditer(r"^\.subckt (\S+).*?$(.*?)^\.ends", text, re.M | re.S | re.I):
        definitions.setdefault(match.group(1).lower(), match.group(2).splitlines())

    def count(name):
        total = 0
        for line in definitions[name]:
            words = line.split("$")[0].split()
            if words and words[0][0] in "NnMm":
                total += 1
            elif words and words[0][0] in "Xx":
                total += count([word for word in words if "=" not in word][-1].lower())
        return total

    varied, record = mismatch.vary(text, ["dco", "outbuf"], 6)
    assert len(record) == count("dco") + count("outbuf") > 200
    assert varied.count("delvtrand") == len(record)
    names = re.findall(r"^\.subckt (\S+)", varied, re.M)
    copies = [name for name in names if "__" in name]
    assert len(copies) == len(set(copies)) == 6 + 3 + 6 + 32 + 40
    assert "dco_stage__dco__xstage0a" in copies and "invx1_asap7_75t_r__dco__xfine_on31" in copies
    assert varied.count(".subckt PM_INVx1_ASAP7_75t_R%A") == 1


def test_record_written_as_csv(tmp_path):
    _, record = mismatch.vary(CELLS, ["top"], 7)
    mismatch.write_record(record, tmp_path / "draws.csv")
    with open(tmp_path / "draws.csv") as source:
        rows = list(csv.reader(source))
    assert rows[0] == ["instance", "device", "nfin", "z"]
    assert rows[3] == ["top.xpair.x1", "nset", "nf", f"{record[2].z:.6f}"]


@pytest.mark.parametrize("cells, tops, message", [
    (CELLS, ["nothing"], "nothing is not defined"),
    (CELLS, ["top", "TOP"], "given twice"),
    (CELLS.replace("Xkit vss a b kit", "Xkit vss a b kat"), ["top"], "undefined subcircuit 'kat'"),
    (CELLS.replace("+ nfin={nf} $ from the header", "+ $ from the header"), ["top"], "Nset has no nfin"),
    (CELLS.replace("nfin=2\n", "nfin=2 delvtrand=0.01\n"), ["top"], "already carries delvtrand"),
])
def test_garbled_input_raises(cells, tops, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        mismatch.vary(cells, tops, 0)


def test_ngspice_sees_two_instances_differ(tmp_path):
    cells = """\
.subckt one d g
N1 d g 0 0 nmos_lvt l=20n nfin=2
.ends one
.subckt two d1 d2 g
X1 d1 g one
X2 d2 g one
.ends two
"""
    deck = """\
two instances of one device
.include header.spice
.include cells.spice
Vd1 d1 0 0.7
Vd2 d2 0 0.7
Vg g 0 0.3
Xtwo d1 d2 g two
.control
op
print i(vd1) i(vd2)
.endc
.end
"""
    assert MODELS.is_file(), f"models not found at {MODELS}"
    varied, record = mismatch.vary(cells, ["two"], 2)
    assert record[0].z > 0.1 and record[1].z < -0.5
    source = tmp_path / "source"
    source.mkdir()
    (source / "header.spice").write_text(f".include {MODELS}\n.param sigma_vt={SIGMA_VT}\n")
    currents = {}
    for name, text in (("plain", cells), ("varied", varied)):
        (source / "cells.spice").write_text(text)
        folder = spice.prepare(tmp_path / name, source / "header.spice", source / "cells.spice")
        (folder / "two.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "two.sp"], cwd=folder, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
        currents[name] = [-float(re.search(rf"^i\({probe}\) = (\S+)\s*$", result.stdout, re.M).group(1))
                          for probe in ("vd1", "vd2")]
    plain, varied_currents = currents["plain"], currents["varied"]
    assert 1e-6 < plain[0] == pytest.approx(plain[1], rel=1e-9)
    assert varied_currents[0] > plain[0] > varied_currents[1]
    assert varied_currents[0] / varied_currents[1] > 1.1
