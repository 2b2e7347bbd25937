"""Slope trim of pyrstep_sequencer alone: the search reads the TDC error at the two positions."""
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
SOURCES = ("pyrstep_muldiv.sv", "pyrstep_sequencer.sv")

# plant: fb at tap 16 against fb at tap 0 of phase k + 1 moves (trim - ideal) code_ps; a common offset cm_ps
# (positive late) with a linear drift and a sigma-delta-like sawtooth of 7.8 ps; TDC of step_ps with its riser at zero
BENCH = r"""
`timescale 1ps/1fs
module trim_tb;
  logic ckr = 1'b0;
  logic rst_n = 1'b0;
  logic [12:0] count = 13'd0;
  logic signed [5:0] err = -6'sd1;
  logic closed = 1'b0;
  logic md_start, md_done;
  logic [15:0] md_a;
  logic [23:0] md_b, md_d;
  logic [19:0] md_result;
  logic run, hold, sign_error, quarter, ramp_en, busy, band_done, trim_done, fail, load;
  logic signed [13:0] offset;
  logic [5:0] band, trim;
  logic [12:0] fine_preset, kick;
  logic [1:0] position;
  logic [19:0] kp_narrow_cal, ki_narrow_cal, kp_wide_cal, ki_wide_cal;
  logic [1:0] seen [2];
  real ideal, code_ps, step_ps, cm_ps, drift_ps, x;
  int cycle = 0;
  int ones;
  bit invert;

  pyrstep_sequencer #(.START_CYCLES(4), .BAND_WINDOW(8), .KDCO_WINDOW(8), .SETTLED_CYCLES(4)) dut (
    .ckr(ckr), .rst_n(rst_n), .n(5'd16), .restart_cal(1'b0), .ref_lost(1'b0), .count(count), .err(err),
    .arbiter(err > 0), .closed(closed), .wide(1'b0), .manual_gains(1'b0), .md_done(md_done),
    .md_result(md_result), .md_start(md_start), .md_a(md_a), .md_b(md_b), .md_d(md_d), .run(run), .hold(hold),
    .sign_error(sign_error), .quarter(quarter), .offset(offset), .band(band), .trim(trim),
    .fine_preset(fine_preset), .position(position), .ramp_en(ramp_en), .busy(busy), .band_done(band_done),
    .trim_done(trim_done), .fail(fail), .load(load), .kp_narrow_cal(kp_narrow_cal),
    .ki_narrow_cal(ki_narrow_cal), .kp_wide_cal(kp_wide_cal), .ki_wide_cal(ki_wide_cal), .kick(kick)
  );

  pyrstep_muldiv arithmetic (
    .clk(ckr), .rst_n(rst_n), .start(md_start), .a(md_a), .b(md_b), .d(md_d), .done(md_done), .result(md_result)
  );

  always #2000 ckr = !ckr;

  // a reading shows the position of two edges before
  always @(posedge ckr) begin
    #1;
    cycle++;
    closed = run;
    count  = count + (band > 6'd40 ? 13'd256 : 13'd0) + 13'(fine_preset[12:8]);
    x = cm_ps + drift_ps * real'(cycle % 64) + 7.8 * (real'(cycle) * 0.29 - $floor(real'(cycle) * 0.29)) - 3.9
        + (seen[1] == 2'd2 ? 0.5 : -0.5) * (real'(trim) - ideal) * code_ps;
    if (dut.state != 4'd5)
      x = 1.0;
    ones = 9 + $rtoi($floor(-x / step_ps));
    ones = ones < 0 ? 0 : ones > 16 ? 16 : ones;
    err = 6'(2 * ones - 17);
    if (invert)
      err = -err;
    seen[1] = seen[0];
    seen[0] = position;
  end

  initial begin
    if (!$value$plusargs("ideal=%f", ideal))
      $fatal(1, "no ideal trim");
    code_ps  = 2.4;
    step_ps  = 6.25;
    if (!$value$plusargs("cm=%f", cm_ps))
      $fatal(1, "no common offset");
    drift_ps = cm_ps > 0.0 ? 0.03 : -0.03;
    invert   = $test$plusargs("invert");
    seen[0]  = 2'd1;
    seen[1]  = 2'd1;
    #10000 rst_n = 1'b1;
    while (!trim_done && !fail && cycle < 4000)
      @(posedge ckr);
    $display("trim %0d trim_done %0d fail %0d cycle %0d", trim, trim_done, fail, cycle);
    $finish;
  end
endmodule
"""


def run_trim(folder, *plusargs, rtl=ROOT / "rtl"):
    """Build the trim bench against the sequencer and return trim, trim_done and fail."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the trim bench")
    folder = pathlib.Path(folder)
    (folder / "trim_tb.sv").write_text(BENCH)
    sources = [str(folder / "trim_tb.sv")] + [str(pathlib.Path(rtl) / name) for name in SOURCES]
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "trim_tb", "-o",
                            str(folder / "trim.vvp"), *sources], capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    ran = subprocess.run(["vvp", "-n", str(folder / "trim.vvp"), *plusargs], capture_output=True, text=True)
    found = re.search(r"^trim (\d+) trim_done (\d) fail (\d) cycle (\d+)$", ran.stdout, flags=re.MULTILINE)
    if ran.returncode != 0 or found is None:
        raise RuntimeError("trim bench ended without a result: " + (ran.stdout + ran.stderr)[-500:])
    return {"trim": int(found.group(1)), "done": int(found.group(2)), "fail": int(found.group(3))}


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


def test_inverted_tdc_fails(tmp_path):
    # every decision inverted: the search ends at the top of the bank and sets fail
    result = run_trim(tmp_path, "+ideal=9.3", "+cm=0", "+invert")
    assert result["fail"] == 1 and result["done"] == 0


def test_missing_plant_input_fails(tmp_path):
    with pytest.raises(RuntimeError, match="without a result"):
        run_trim(tmp_path, "+cm=0")
