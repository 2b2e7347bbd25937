import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from pyrstep import cosim, model, quantum

PS = 1e-12


class Law:
    """A ring law with a fine step that can differ by band, and no bow."""

    def __init__(self, fine_step_s, band_step_s=10 * PS, tdc_step_s=4 * PS, top_s=230 * PS, by_band=None):
        self.fine_step_s = fine_step_s
        self.band_step_s = band_step_s
        self.tdc_step_s = tdc_step_s
        self.top_s = top_s
        self.by_band = by_band or {}

    def period(self, band, ones):
        step = self.by_band.get(band, self.fine_step_s)
        return self.top_s + self.band_step_s * (63 - band) + step * (32 - np.asarray(ones, dtype=float))


@pytest.fixture(scope="module")
def tt():
    return model.fit(model.TT_FIGURES)


def test_quantum_ratio_known_answer():
    law = Law(1 * PS)
    assert quantum.quantum_ratio(law, 2)["ratio"] == pytest.approx(0.5, rel=1e-9)
    assert quantum.quantum_ratio(law, 4)["ratio"] == pytest.approx(1.0, rel=1e-9)
    assert quantum.quantum_ratio(law, 2, ns=(8,))["quantum_s"] == pytest.approx(2 * PS, rel=1e-9)


def test_quantum_ratio_worst_in_either_order():
    bands = {n: quantum.search_band(Law(1 * PS), n) for n in (8, 16)}
    law = Law(1 * PS, by_band={bands[8]: 1.5 * PS})
    for ns in ((8, 16), (16, 8)):
        found = quantum.quantum_ratio(law, 2, ns=ns)
        assert found["n"] == 8
        assert found["ratio"] == pytest.approx(0.75, rel=1e-9)


def test_quantum_ratio_follows_the_fit_and_the_unit(tt):
    unit = (tt.dco_period_fine2_s - tt.dco_period_fine30_s) / 28
    assert quantum.quantum_ratio(tt)["ratio"] == pytest.approx(cosim.CKD_RATIO * unit / tt.tdc_step_s, rel=1e-6)
    smaller = quantum.quantum_ratio(tt, 2, unit=2 / 3)["ratio"]
    assert smaller == pytest.approx(2 / 3 * quantum.quantum_ratio(tt, 2)["ratio"], rel=1e-6)


def test_quantum_ratio_refuses_bad_input(tt):
    with pytest.raises(quantum.QuantumError, match="ckd ratio"):
        quantum.quantum_ratio(tt, 2.5)
    with pytest.raises(quantum.QuantumError, match="TDC step"):
        quantum.quantum_ratio(tt.replace(tdc_step_s=float("nan")))
    with pytest.raises(quantum.QuantumError, match="N"):
        quantum.quantum_ratio(tt, ns=(7, 8))
    with pytest.raises(quantum.QuantumError, match="unit"):
        quantum.quantum_ratio(tt, unit=0.0)
    with pytest.raises(quantum.QuantumError, match="fall with the fine code"):
        quantum.quantum_ratio(Law(-1 * PS))


def test_preset_codes_known_answer():
    law = Law(1 * PS, band_step_s=10 * PS)
    count_8 = 2 * 500**2 / (128 * 4000)
    count_16 = 2 * 250**2 / (128 * 4000)
    for ns in ((8, 16), (16, 8)):
        found = quantum.preset_codes(law, 2, ns=ns)
        assert found["n"] == 8
        assert found["codes"] == pytest.approx(5 + count_8, rel=1e-9)
    rows = {row["n"]: row for row in quantum.preset_codes(law, 2)["rows"]}
    assert rows[16]["codes"] == pytest.approx(5 + count_16, rel=1e-9)
    assert quantum.preset_codes(law, 4, window=64)["codes"] == pytest.approx(5 + 4 * count_8, rel=1e-9)


def test_preset_codes_refuse_bad_input(tt):
    with pytest.raises(quantum.QuantumError, match="fall with the band"):
        quantum.preset_codes(Law(1 * PS, band_step_s=-10 * PS))
    with pytest.raises(quantum.QuantumError, match="window"):
        quantum.preset_codes(tt, window=0)
    with pytest.raises(quantum.QuantumError, match="N"):
        quantum.preset_codes(tt, ns=())


def test_sequencer_window_is_the_last_decisions():
    text = (model.RTL / "pyrstep_sequencer.sv").read_text()
    found = re.search(r"parameter\s+int\s+LAST_WINDOW\s*=\s*(\d+)", text)
    assert found, "pyrstep_sequencer.sv gives no LAST_WINDOW"
    assert int(found.group(1)) == quantum.LAST_WINDOW_CYCLES


def test_modulator_counts():
    counts = quantum.modulator_counts(19 * 256 + 8, 256)
    assert counts.sum() == 256 * 19 + 8
    assert list(np.flatnonzero(counts == 20)) == [31 + 32 * k for k in range(8)]
    assert set(quantum.modulator_counts(19 * 256 + 248, 64)) == {19, 20}
    assert np.count_nonzero(quantum.modulator_counts(19 * 256 + 248, 256) == 19) == 8
    for word in (-1, 8192, 3.5, True):
        with pytest.raises(quantum.QuantumError, match="word"):
            quantum.modulator_counts(word, 8)


def test_modulator_counts_match_the_rtl(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp are needed"
    word = 19 * 256 + 8
    bench = tmp_path / "sd_tb.sv"
    bench.write_text(f"""`timescale 1ns/1ps
module sd_tb;
  logic ckd = 0, rst_n = 0, toggle = 0;
  logic [31:0] fine;
  pyrstep_sigma_delta dut (.ckd, .rst_n, .toggle, .word_even(13'd{word}), .word_odd(13'd{word}), .fine);
  always #1 ckd = !ckd;
  initial begin
    #5 rst_n = 1;
    #4 toggle = 1;
    repeat (8) @(posedge ckd);
    repeat (300) begin
      @(posedge ckd);
      #0.1 $display("ONES %0d", $countones(fine));
    end
    $finish;
  end
endmodule
""")
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "sd.vvp"), str(bench),
                    str(model.RTL / "pyrstep_sigma_delta.sv")], check=True, capture_output=True)
    run = subprocess.run(["vvp", "-n", str(tmp_path / "sd.vvp")], check=True, capture_output=True, text=True)
    rtl = np.array([int(v) for v in re.findall(r"ONES (\d+)", run.stdout)])
    assert len(rtl) == 300
    counts = quantum.modulator_counts(word, 300)
    carries = np.flatnonzero(rtl == 20)
    assert set(rtl) == {19, 20} and np.all(np.diff(carries) == 32)
    assert any(np.array_equal(rtl[:256], counts[shift:shift + 256]) for shift in range(32))


def test_tone_of_a_sinusoidal_time_modulation():
    f0, count = 4.0e9, 4096
    k = np.arange(count)
    one_ps = 1 * PS * np.sin(2 * np.pi * 64 * k / count)
    found = quantum.tone_dbc(one_ps + 50 * PS, f0)
    assert found["dbc"] == pytest.approx(20 * math.log10(math.pi * f0 * 1 * PS), abs=0.01)
    assert found["frequency_hz"] == pytest.approx(64 * f0 / count)
    outside = 10 * PS * np.cos(2 * np.pi * 200 * k / count)
    assert quantum.tone_dbc(one_ps + outside, f0)["frequency_hz"] == pytest.approx(64 * f0 / count)
    half = 0.5 * PS * np.sin(2 * np.pi * 32 * k / count)
    for pair in ((one_ps, half), (half, one_ps)):
        assert quantum.tone_dbc(pair[0] + pair[1], f0)["frequency_hz"] == pytest.approx(64 * f0 / count)


def test_tone_refuses_bad_input():
    with pytest.raises(quantum.QuantumError, match="finite"):
        quantum.tone_dbc([0.0, 1e-12, float("nan"), 0.0, 1e-12], 4e9)
    with pytest.raises(quantum.QuantumError, match="flat|no tone"):
        quantum.tone_dbc(np.zeros(64), 4e9)
    with pytest.raises(quantum.QuantumError, match="resolves no tone"):
        quantum.tone_dbc(np.ones(8), 4e9)
    with pytest.raises(quantum.QuantumError, match="carrier"):
        quantum.tone_dbc(np.ones(64), -4e9)


def test_hold_tone_of_the_review_quantum():
    # one code held four DCO periods, 4.7 ps of fb: the review's -34.6 dBc at 4.0 GHz
    law = Law(4.7 * PS / 4, band_step_s=13 * PS, top_s=240 * PS)
    found = quantum.hold_tone(law, 4)
    rows = found["rows"]
    assert [row["word"] % 256 for row in rows] == [8, 248]
    carrier = 16 / model.TREF
    assert found["dbc"] == pytest.approx(20 * math.log10(carrier * 4.7 * PS), abs=0.15)
    assert found["dbc"] == pytest.approx(-34.6, abs=0.2)
    assert abs(rows[0]["dbc"] - rows[1]["dbc"]) < 0.2
    half = quantum.hold_tone(law, 2)
    assert found["dbc"] - half["dbc"] == pytest.approx(20 * math.log10(2), abs=0.1)
    assert half["frequency_hz"] == pytest.approx(2 * found["frequency_hz"], rel=0.01)


def test_hold_tone_refuses_bad_input(tt):
    with pytest.raises(quantum.QuantumError, match="fractions"):
        quantum.hold_tone(tt, fractions=(0,))
    with pytest.raises(quantum.QuantumError, match="whole ckd periods"):
        quantum.hold_tone(tt, ckd_ratio=3, n=16, cycles=1)
    with pytest.raises(quantum.QuantumError, match="reference cycles"):
        quantum.hold_tone(tt, cycles=0)


def test_grid_deviation():
    edges = np.cumsum([0.0] + [250 * PS] * 7 + [240 * PS])
    deviation = quantum.grid_deviation(edges)
    assert deviation[0] == 0.0
    assert deviation[7] == pytest.approx(7 * 250 * PS - 7 * (7 * 250 + 240) / 8 * PS)
    with pytest.raises(quantum.QuantumError, match="rise"):
        quantum.grid_deviation([0.0, 1.0, 0.5])


def test_options_from_one_fit(tt):
    table = quantum.options(tt)
    first, half, both = table
    assert (first["ckd_ratio"], half["ckd_ratio"], both["ckd_ratio"]) == (4, 2, 2)
    assert first["quantum_ratio"] == pytest.approx(2 * half["quantum_ratio"], rel=1e-9)
    assert both["quantum_ratio"] == pytest.approx(2 / 3 * half["quantum_ratio"], rel=1e-6)
    assert first["tone_dbc"] - half["tone_dbc"] == pytest.approx(6.02, abs=0.1)
    assert half["tone_dbc"] - both["tone_dbc"] == pytest.approx(-20 * math.log10(2 / 3), abs=0.1)
    assert both["preset_codes"] > half["preset_codes"]


def test_settle_cycles_at_a_known_cycle():
    readings = [-7, -5.5, -3, -1.5, 1.5, 0.5, 1, -1, 0, 0] + [0.5] * 40
    assert quantum.settle_cycles(readings, hold=32) == 5
    late = list(readings)
    late[20] = -1.5
    assert quantum.settle_cycles(late, hold=16) == 21
    assert quantum.settle_cycles([0.5] * 40, hold=32) == 0


def test_settle_cycles_never_settles():
    with pytest.raises(quantum.QuantumError, match="never settles"):
        quantum.settle_cycles([-7, -3, 0, 0, 2], hold=1)
    with pytest.raises(quantum.QuantumError, match="never settles"):
        quantum.settle_cycles([-7] + [0] * 20, hold=32)
    with pytest.raises(quantum.QuantumError, match="not a number"):
        quantum.settle_cycles([-7, float("nan")] + [0] * 40)
    with pytest.raises(quantum.QuantumError, match="no readings"):
        quantum.settle_cycles([])
    with pytest.raises(quantum.QuantumError, match="tolerance"):
        quantum.settle_cycles([0] * 40, tolerance=0)


def test_settle_worst_in_either_order():
    fast = [-7, -2] + [0] * 40
    slow = [-7] * 12 + [0] * 40
    for records in ({8: fast, 16: slow}, {16: slow, 8: fast}):
        found = quantum.settle_worst(records)
        assert (found["n"], found["cycles"]) == (16, 12)
    with pytest.raises(quantum.QuantumError, match="never settles"):
        quantum.settle_worst({8: fast, 16: [-7] * 40})
    with pytest.raises(quantum.QuantumError, match="no settling"):
        quantum.settle_worst({})


def test_first_gains_take_the_first_step(tt):
    assert quantum.first_scale(tt) == pytest.approx(cosim.FIRST_STEP_S / tt.tdc_step_s)
    for n in (8, 16):
        wanted = quantum.first_gains(tt, n)
        loaded = model.gear_gains(tt, n, "wide", g_scale=quantum.first_scale(tt))
        assert (loaded["kp_wide"], loaded["ki_wide"]) == (wanted["kp_code"], wanted["ki_code"])
        nominal = model.gear_gains(tt, n, "wide")
        assert loaded["kp_wide"] / nominal["kp_wide"] == pytest.approx(cosim.FIRST_STEP_S / tt.tdc_step_s, rel=0.01)
    with pytest.raises(quantum.QuantumError, match="TDC step"):
        quantum.first_scale(tt.replace(tdc_step_s=0.0))
