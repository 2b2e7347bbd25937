import json

import numpy as np
import pytest

from pyrstep import profile, spice

LOG = """No. of Data Rows : 983
dco.vdd = 0.7
Total elapsed time (seconds) = 11.855
Stack = 0 bytes.
Number of lines in the deck = 4354
Total iterations = 5762
Transient iterations = 5759
Circuit Equations = 2118
Circuit original non-zeroes = 10662
Transient timepoints = 1651
Accepted timepoints = 1645
Rejected timepoints = 6
Total analysis time (seconds) = 11.8178
profile.points = 983
profile.start_s = 6.465E-09
profile.stop_s = 1.628E-08
profile.max_step_s = 1E-11
Note: Simulation executed from .control section
"""

RC = """rc ladder
V1 in 0 pwl(0 0 1n 0.7)
X1 in mid stage
X2 mid out stage
C2 out 0 1p
.subckt stage a b
R1 a b 1k
C1 b 0 0.5p
.ends
.options method=trap
.tran 1p 10n 0 10p
.control
run
set wr_singlescale
set numdgt=12
wrdata rc.txt v(out)
rusage all
.endc
.end
"""


def test_known_log():
    found = profile.statistics(LOG)
    assert found["accepted_points"] == 1645
    assert found["rejected_points"] == 6
    assert found["equations"] == 2118
    assert found["stored_points"] == 983
    assert found["simulated_ns"] == pytest.approx(16.28)
    assert found["stored_from_ns"] == pytest.approx(6.465)
    assert found["max_step_ps"] == pytest.approx(10.0)


def test_missing_statistic_is_none_not_zero():
    text = "\n".join(line for line in LOG.splitlines()
                     if not line.startswith(("Rejected", "profile.max_step")))
    found = profile.statistics(text)
    assert found["rejected_points"] is None
    assert found["max_step_ps"] is None
    assert found["accepted_points"] == 1645
    assert all(value is None for value in profile.statistics("dco.vdd = 0.7\n").values())


@pytest.mark.parametrize("line", ["Accepted timepoints = 16x5", "Circuit Equations = 21.5",
                                  "profile.stop_s = nan", "profile.max_step_s = $&profile_max_step"])
def test_garbled_number_fails(line):
    with pytest.raises(ValueError):
        profile.statistics(LOG + line + "\n")


def test_probe_goes_at_the_end_of_a_control_block_that_runs():
    probed = profile.probe(RC)
    lines = probed.splitlines()
    assert lines.index(profile.PROBE_MARK) == lines.index("rusage all") + 1
    assert lines.index(".endc") > lines.index('echo "profile.max_step_s = $&profile_max_step"')
    assert profile.probe(probed) == probed
    bare = "no control\nR1 a 0 1k\n.tran 1p 1n\n.end\n"
    assert profile.probe(bare) == bare
    no_run = "op only\nR1 a 0 1k\n.control\necho hello\n.endc\n.end\n"
    assert profile.probe(no_run) == no_run
    spectrum = RC.replace("rusage all", "fft v(out)")
    assert profile.probe(spectrum) == spectrum


def test_count_through_subcircuits_includes_and_globals(tmp_path):
    (tmp_path / "cells.spice").write_text("""* cells
.global vdd
.subckt inv a y vss
Mp y a vdd vdd pmos l=20n $x=1
Mn y a vss vss nmos l=20n
c1 y vss 1f
.ends
.subckt pair a y vss n=1
X1 a m vss inv
X2 m y vss inv
.ends pair
""")
    (tmp_path / "top.sp").write_text("""top
.include cells.spice
Vdd vdd 0 0.7
Vin in 0 pulse(0 0.7 0 10p 10p
+ 1n 2n)
Xp in out 0 pair n=2
Aadc [out] [d_out] bridge
Aq d_out q gate
Adac [q] [aout] dac
.model bridge adc_bridge(in_low=0.35 in_high=0.35)
.model gate d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model dac dac_bridge (out_high=0.7)
.control
R9 never counted 1
.endc
.end
""")
    found = profile.count(tmp_path / "top.sp")
    # 2 sources, 2 x (2 transistors + 1 capacitor) and 3 XSPICE devices
    assert found["devices"] == 11
    assert found["transistors"] == 4
    # vdd, in, out, aout (the bridge's analog side) and the node m inside the pair
    assert found["nodes"] == 5
    assert found["event_nodes"] == 2


def test_count_names_a_missing_subcircuit(tmp_path):
    (tmp_path / "top.sp").write_text("top\nX1 a b nowhere\n.end\n")
    with pytest.raises(profile.CountError, match="nowhere"):
        profile.count(tmp_path / "top.sp")


def test_rc_run_known_answer(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    spice.run(tmp_path, "rc.sp", text=RC)
    entry = json.loads((tmp_path / "rc.profile.json").read_text())
    data = np.loadtxt(tmp_path / "rc.txt")
    assert entry["deck"] == "rc.sp"
    assert entry["simulated_ns"] == pytest.approx(10.0)
    assert entry["accepted_points"] == len(data) == entry["stored_points"]
    # the ladder settles in a few ns, so the step grows to the 10 ps limit
    assert entry["max_step_ps"] == pytest.approx(np.max(np.diff(data[:, 0])) * 1e12, rel=1e-5)
    assert entry["max_step_ps"] == pytest.approx(10.0, rel=1e-5)
    assert entry["rejected_points"] == 0
    assert entry["devices"] == 6 and entry["nodes"] == 3
    # three nodes, the source's branch and the ground row
    assert entry["equations"] == 5
    assert entry["cpu_s"] >= 0 and entry["failure"] is None


def test_run_without_statistics_keeps_its_cpu(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    deck = RC.replace("rusage all\n", "")
    found = spice.run(tmp_path, "quiet.sp", text=deck)
    entry = json.loads((tmp_path / "quiet.profile.json").read_text())
    assert entry["cpu_s"] == found[spice.CPU]
    assert entry["accepted_points"] is None and entry["equations"] is None
    assert entry["simulated_ns"] == pytest.approx(10.0)
    assert not any(name.startswith("profile.") for name in found)


def test_failed_run_leaves_a_profile_and_keeps_the_earlier_one(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    spice.run(tmp_path, "rc.sp", text=RC)
    with pytest.raises(spice.SimulationError):
        spice.run(tmp_path, "rc.sp", text=RC.replace("X2 mid out stage", "X2 mid out nowhere"))
    earlier = json.loads((tmp_path / "rc.1.profile.json").read_text())
    last = json.loads((tmp_path / "rc.profile.json").read_text())
    assert earlier["failure"] is None and earlier["accepted_points"] > 0
    assert last["failure"] and last["accepted_points"] is None


def test_table_rows_and_totals(tmp_path):
    base = {field: None for field in profile.FIELDS}
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    (tmp_path / "a" / "x.profile.json").write_text(json.dumps(
        {**base, "deck": "x.sp", "cpu_s": 30.0, "simulated_ns": 10.0, "accepted_points": 100,
         "rejected_points": 2, "max_step_ps": 4.0, "equations": 50, "devices": 40, "nodes": 20}))
    (tmp_path / "b" / "y.profile.json").write_text(json.dumps({**base, "deck": "y.sp", "cpu_s": 12.0}))
    found = profile.rows(tmp_path)
    assert [row["run"] for row in found] == ["a/x.sp", "b/y.sp"]
    assert found[0]["cpu_per_ns"] == pytest.approx(3.0)
    assert found[1]["cpu_per_ns"] is None
    sums, lacking = profile.totals(found)
    assert sums["cpu_s"] == pytest.approx(42.0)
    assert sums["accepted_points"] == 100 and lacking["accepted_points"] == 1
    text = profile.table(found)
    assert "   * - ``b/y.sp``\n     - 12.0\n     - n/a" in text
    assert "     - 4.00\n" in text
    found[0]["stored_from_ns"] = 6.5
    assert "     - 4.00 (from 6.50 ns)\n" in profile.table(found)
    assert "   * - Total of 2 runs\n     - 42.0" in text


def test_table_refuses_a_profile_without_cpu(tmp_path):
    (tmp_path / "x.profile.json").write_text(json.dumps({"deck": "x.sp"}))
    with pytest.raises(ValueError, match="CPU"):
        profile.rows(tmp_path)


def test_main_prints_a_titled_table_and_refuses_a_missing_folder(tmp_path, capsys):
    profile.write(tmp_path, "deck.sp", {"deck": "deck.sp", "cpu_s": 12.5, "simulated_ns": 5.0})
    assert profile.main([str(tmp_path), "Lock bench at tt"]) == 0
    printed = capsys.readouterr().out
    assert printed.startswith(".. list-table:: Lock bench at tt")
    assert "12.5" in printed and "2.50" in printed
    assert profile.main([str(tmp_path / "missing")]) == 1
    assert profile.main([]) == 2
