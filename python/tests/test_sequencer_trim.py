"""Slope trim of pyrstep_sequencer alone: the search reads the TDC error at the two positions, then one more
alternation at the neighbour of its last trial decides between the two codes around the crossing."""
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
SOURCES = ("pyrstep_muldiv.sv", "pyrstep_sequencer.sv")

BENCH = ROOT / "tests" / "rtl" / "pyrstep_sequencer_trim_tb.sv"

# at 2.4 ps a code the plant's readings, 24 two-level readings a trial through a deterministic sawtooth,
# resolve about half a code, so the last decision's cases take a coarse bank
COARSE = "+code_ps=7.2"


def run_trim(folder, *plusargs, rtl=ROOT / "rtl"):
    """Build the trim bench against the sequencer and return trim, trim_done, fail, band and, when trim
    ended, the last decision's two codes and scores."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the trim bench")
    folder = pathlib.Path(folder)
    sources = [str(BENCH)] + [str(pathlib.Path(rtl) / name) for name in SOURCES]
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "trim_tb", "-o",
                            str(folder / "trim.vvp"), *sources], capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    ran = subprocess.run(["vvp", "-n", str(folder / "trim.vvp"), *plusargs], capture_output=True, text=True)
    found = re.search(r"^trim (\d+) trim_done (\d) fail (\d) cycle (\d+)$", ran.stdout, flags=re.MULTILINE)
    band = re.search(r"^band (\d+)$", ran.stdout, flags=re.MULTILINE)
    if ran.returncode != 0 or found is None or band is None:
        raise RuntimeError("trim bench ended without a result: " + (ran.stdout + ran.stderr)[-500:])
    result = {"trim": int(found.group(1)), "done": int(found.group(2)), "fail": int(found.group(3)),
              "band": int(band.group(1))}
    last = re.search(r"^last trial (\d+) score (-?\d+) neighbour (\d+) score (-?\d+)$", ran.stdout,
                     flags=re.MULTILINE)
    if last:
        result["last"] = {int(last.group(1)): int(last.group(2)), int(last.group(3)): int(last.group(4))}
        result["trial"] = int(last.group(1))
    return result


@pytest.mark.parametrize("ideal, cm", [(9.3, -5.0), (40.6, 5.0)])
def test_trim_found_with_fb_off_centre_at_both_positions(tmp_path, ideal, cm):
    # both positions read on one side of the riser: a sum of arbiter signs ended 2 to 3 codes off here
    result = run_trim(tmp_path, f"+ideal={ideal}", f"+cm={cm}")
    assert result["done"] == 1 and result["fail"] == 0
    assert abs(result["trim"] - ideal) < 1.0


def test_trim_follows_the_slope_both_ways(tmp_path):
    low = run_trim(tmp_path, "+ideal=20.5", "+cm=0")["trim"]
    high = run_trim(tmp_path, "+ideal=44.5", "+cm=0")["trim"]
    assert abs(low - 20.5) < 1.0 and abs(high - 44.5) < 1.0


def test_band_search_keeps_the_nearer_of_two_bands(tmp_path):
    # the last window counts 16 (band + 17) / 4 against 8 N = 128: band 14 counts 124 and band 15
    # counts 128, so the search's own result is 14 and the extra count keeps 15
    result = run_trim(tmp_path, "+ideal=20.5", "+cm=0", "+linear")
    assert result["band"] == 15
    assert result["done"] == 1 and result["fail"] == 0
    assert run_trim(tmp_path, "+ideal=20.5", "+cm=0")["band"] == 40


@pytest.mark.parametrize("ideal, kept", [(25.9, 26), (26.9, 27), (25.1, 25), (26.1, 26)])
def test_last_decision_keeps_the_code_nearer_the_crossing(tmp_path, ideal, kept):
    # 0.9 of a step above a code takes the code above, 0.1 keeps the code below, whichever of the two
    # the search tried last
    result = run_trim(tmp_path, f"+ideal={ideal}", "+cm=0", COARSE)
    assert result["done"] == 1 and result["fail"] == 0
    assert result["trim"] == kept
    low, high = sorted(result["last"])
    assert high == low + 1 and kept in (low, high)


def test_smaller_score_wins_on_either_side(tmp_path):
    # the search's last trial is the code below the crossing after an odd result and the code above after an
    # even one; with the crossing 0.3 and 0.7 of a step above each, the smaller |score| lies on the last
    # trial's side twice and on the neighbour's twice, once below the crossing and once above each time
    sides = set()
    for ideal in (25.3, 25.7, 26.3, 26.7):
        result = run_trim(tmp_path, f"+ideal={ideal}", "+cm=5", COARSE)
        scores = result["last"]
        kept, other = result["trim"], next(code for code in scores if code != result["trim"])
        assert abs(scores[kept]) < abs(scores[other]), (ideal, scores)
        sides.add((kept == result["trial"], kept > other))
    assert sides == {(True, True), (True, False), (False, True), (False, False)}


def test_tie_keeps_the_lower_code(tmp_path):
    # here the two scores come out equal and of opposite signs, so the search's own result stands
    result = run_trim(tmp_path, "+ideal=26.3", "+cm=0", COARSE)
    assert result["last"] == {27: -14, 26: 14}
    assert result["trim"] == 26


def test_last_decision_may_end_on_the_top_code(tmp_path):
    # the search ends at 62 with 63 tried last, so the top code is a decision, not a fail
    result = run_trim(tmp_path, "+ideal=62.7", "+cm=0", COARSE)
    assert result["done"] == 1 and result["fail"] == 0
    assert result["trim"] == 63 and result["trial"] == 63


@pytest.mark.parametrize("ideal, end", [(-2.0, 0), (70.0, 63)])
def test_crossing_beyond_the_bank_fails(tmp_path, ideal, end):
    # the search's own result at either end made no decision: no neighbour is tried and fail is set
    result = run_trim(tmp_path, f"+ideal={ideal}", "+cm=0", COARSE)
    assert result["fail"] == 1 and result["done"] == 0
    assert result["trim"] == end and "last" not in result


def test_inverted_tdc_fails(tmp_path):
    # every decision inverted: the search ends at the top of the bank and sets fail
    result = run_trim(tmp_path, "+ideal=9.3", "+cm=0", "+invert")
    assert result["fail"] == 1 and result["done"] == 0


def test_missing_plant_input_fails(tmp_path):
    with pytest.raises(RuntimeError, match="without a result"):
        run_trim(tmp_path, "+cm=0")
