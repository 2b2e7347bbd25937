"""Slope trim of pyrstep_sequencer alone: the search reads the TDC error at the two positions."""
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
SOURCES = ("pyrstep_muldiv.sv", "pyrstep_sequencer.sv")

BENCH = ROOT / "tests" / "rtl" / "pyrstep_sequencer_trim_tb.sv"


def run_trim(folder, *plusargs, rtl=ROOT / "rtl"):
    """Build the trim bench against the sequencer and return trim, trim_done and fail."""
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
    return {"trim": int(found.group(1)), "done": int(found.group(2)), "fail": int(found.group(3)),
            "band": int(band.group(1))}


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


def test_inverted_tdc_fails(tmp_path):
    # every decision inverted: the search ends at the top of the bank and sets fail
    result = run_trim(tmp_path, "+ideal=9.3", "+cm=0", "+invert")
    assert result["fail"] == 1 and result["done"] == 0


def test_missing_plant_input_fails(tmp_path):
    with pytest.raises(RuntimeError, match="without a result"):
        run_trim(tmp_path, "+cm=0")
