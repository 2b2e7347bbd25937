import pathlib
import re
import shutil
import subprocess

import pytest

from pyrstep import cosim


def test_iverilog_present():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the logic bench")


def test_logic_bench_passes(tmp_path):
    log = cosim.check_logic(tmp_path)
    assert "PASS" in log.splitlines()


def test_garbled_sign_fails(tmp_path):
    with pytest.raises(cosim.BuildError, match="logic bench failed"):
        cosim.check_logic(tmp_path, plusargs=("+garble",))


def test_gains_known_answer():
    # G = Kp Kdco Tref^2 / (N step): 0.125 * 16 * 5 ps / (20 MHz * 16 ns^2) = 0.03125 LSB a step
    values = cosim.gains(20e6, 5e-12, 16, 0.125, 1 / 32)
    assert values["kp"] == pytest.approx(0.03125)
    assert values["kp_code"] == 4096
    assert values["ki_code"] == 128
    doubled = cosim.gains(20e6, 10e-12, 16, 0.125, 1 / 32)
    assert doubled["kp_code"] == 8192


def test_target_g_follows_latency():
    assert cosim.target_g(16) == pytest.approx(0.125 * 1.09)
    assert cosim.target_g(8) == pytest.approx(0.116 * 1.09)
    assert cosim.target_g(8) < cosim.target_g(12) < cosim.target_g(16)
    with pytest.raises(ValueError):
        cosim.target_g(7)
    with pytest.raises(ValueError):
        cosim.target_g(17)


def test_sequencer_gain_table_follows_cosim():
    text = (cosim.RTL / "pyrstep_sequencer.sv").read_text()
    table = re.search(r"function automatic logic \[23:0\] narrow_b.*?endfunction", text, re.S).group(0)
    codes = [int(code) for code in re.findall(r"return 24'd(\d+);", table)]
    assert codes == [round(cosim.target_g(n) * 2**17) for n in range(8, 17)]
    assert int(re.search(r"B_WIDE = 24'd(\d+)", text).group(1)) == round(cosim.WIDE[0] * 2**17)


def test_first_gains_follow_the_first_step_and_ckd():
    # Kp 2^17 = G 2^17 a N / (d spread), with spread counted over 256 cycles of ckd
    text = (cosim.RTL / "pyrstep_sequencer.sv").read_text()
    a = int(re.search(r"FIRST_A = 16'd(\d+)", text).group(1))
    d = int(re.search(r"FIRST_D = 24'd(\d+)", text).group(1))
    kdco, n = 12e6, 16
    spread = 28 * kdco * 256 * cosim.REFERENCE_PERIOD / cosim.CKD_RATIO
    kp = cosim.gains(kdco, cosim.FIRST_STEP_S, n, 0.2, 1 / 32)["kp"]
    assert 0.2 * a * n / (d * spread) == pytest.approx(kp, rel=1e-6)
    assert cosim.FIRST_STEP_S == pytest.approx(3.7e-12, rel=0.01)


def test_loop_gains_both_gears():
    loop = cosim.loop_gains(18.227e6, 5.05e-12, 16)
    assert loop["wide"]["kp_code"] / loop["narrow"]["kp_code"] == pytest.approx(0.20 / 0.13625, rel=0.01)
    assert loop["narrow"]["kp_code"] / loop["narrow"]["ki_code"] == pytest.approx(96, rel=0.02)
    assert loop["wide"]["kp_code"] / loop["wide"]["ki_code"] == pytest.approx(32, rel=0.02)
    parameters = cosim.gain_parameters(loop, skip_wide=True)
    assert parameters["SKIP_WIDE"] == 1
    assert parameters["KP_NARROW"] == loop["narrow"]["kp_code"]


def test_gains_refuse_bad_input():
    with pytest.raises(ValueError):
        cosim.gains(0, 5e-12, 16, 0.125, 1 / 48)
    with pytest.raises(ValueError):
        cosim.gains(18e6, -5e-12, 16, 0.125, 1 / 48)


def test_build_needs_gains(tmp_path):
    with pytest.raises(cosim.BuildError, match="gain registers not given"):
        cosim.build(tmp_path)


def test_bit_map_fills_ports():
    assert len(cosim.INPUT_BITS) == sum(cosim.INPUT_PORTS) == 56
    assert len(cosim.OUTPUT_BITS) == sum(cosim.OUTPUT_PORTS) == 84
    assert max(cosim.INPUT_PORTS + cosim.OUTPUT_PORTS) <= 32
    assert cosim.INPUT_POSITION["ckr"] == 0
    assert cosim.INPUT_POSITION["q15"] == 19
    assert cosim.INPUT_POSITION["n_div4"] == 55
    assert cosim.OUTPUT_POSITION["fine31"] == 31
    assert cosim.OUTPUT_POSITION["en"] == 62
    assert cosim.OUTPUT_POSITION["wide"] == 83


def test_bit_map_matches_wrapper():
    wrapper = (cosim.RTL / cosim.COSIM_SOURCE).read_text()
    for port, width in zip(("in0", "in1"), cosim.INPUT_PORTS):
        assert f"input  logic [0:{width - 1}] {port}," in wrapper
    for port, width in zip(("out0", "out1", "out2"), cosim.OUTPUT_PORTS):
        assert f"output logic [0:{width - 1}] {port}" in wrapper
    assert f"inputs[{cosim.INPUT_POSITION['sign']}]" in wrapper
    assert f"fine_preset[i] = inputs[{cosim.INPUT_POSITION['fine_preset0']} + i]" in wrapper
    assert f"outputs[{cosim.OUTPUT_POSITION['restart']}] = restart" in wrapper
    assert f"outputs[{cosim.OUTPUT_POSITION['word0']} + i] = word[i]" in wrapper
    assert f"outputs[{cosim.OUTPUT_POSITION['wide']}] = wide" in wrapper


def test_cosim_model_builds(tmp_path):
    built = cosim.build(tmp_path, parameters=cosim.gain_parameters(cosim.loop_gains(**cosim.SMOKE_GAINS)))
    assert built["model"].is_file()
    assert 'simulation="ivlng"' in built["card"]


def test_smoke_deck_in_ngspice(tmp_path):
    found = cosim.run_smoke(tmp_path)
    assert found["cosim.falling_cycles"] == 20
    assert found["cosim.rising_cycles"] == 20
    assert found["cosim.tap"] == 5
    assert found["cosim.sel"] == 2


LOCK_BENCH = cosim.TESTS / "pyrstep_lock_detect_tb.sv"


def unit_bench(folder, top, bench, module, *plusargs):
    """Standard output of an Icarus bench of one RTL module; the build must be clean."""
    model = pathlib.Path(folder) / f"{top}.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o",
                            str(model), str(bench), str(cosim.RTL / module)], capture_output=True, text=True)
    assert built.returncode == 0 and not built.stderr, built.stdout + built.stderr
    ran = subprocess.run(["vvp", "-n", str(model), *plusargs], capture_output=True, text=True)
    return ran.stdout + ran.stderr


def lock_cycle(folder, *plusargs):
    """Cycle on which pyrstep_lock_detect raises lock in its bench, or -1."""
    output = unit_bench(folder, "lock_detect_tb", LOCK_BENCH, "pyrstep_lock_detect.sv", *plusargs)
    found = re.search(r"^lock_cycle (-?\d+) lost 0$", output, flags=re.MULTILINE)
    if found is None:
        raise RuntimeError("lock bench ended without a result: " + output[-300:])
    return int(found.group(1))


def test_lock_counts_64_cycles_within_one_step(tmp_path):
    clean = lock_cycle(tmp_path, "+bad=1")
    assert clean == 65
    assert lock_cycle(tmp_path, "+bad=-2") == clean
    assert lock_cycle(tmp_path, "+bad=2") == clean
    # a reading of one and a half steps at cycles 30 to 32 starts the count again, either sign
    assert lock_cycle(tmp_path, "+bad=3") == clean + 32
    assert lock_cycle(tmp_path, "+bad=-3") == clean + 32


def test_lock_bench_needs_its_reading(tmp_path):
    with pytest.raises(RuntimeError, match="without a result"):
        lock_cycle(tmp_path)


RAMP_BENCH = cosim.TESTS / "pyrstep_ramp_tb.sv"


def ramp_steps(folder, *plusargs):
    """Cycle, code and kick sign of every step of pyrstep_ramp in its bench, and its last code."""
    output = unit_bench(folder, "ramp_tb", RAMP_BENCH, "pyrstep_ramp.sv", *plusargs)
    done = re.search(r"^done code (\d+)$", output, flags=re.MULTILINE)
    if done is None:
        raise RuntimeError("ramp bench ended without a result: " + output[-300:])
    steps = [tuple(int(x) for x in found) for found in
             re.findall(r"^step (\d+) code (\d+) kick (-?1) crossing \d$", output, flags=re.MULTILINE)]
    return steps, int(done.group(1))


def test_ramp_after_calibration_steps_every_4_cycles_then_moves_every_8(tmp_path):
    steps, last = ramp_steps(tmp_path, "+target=22", "+later=26")
    assert last == 26
    codes = [code for _, code, _ in steps]
    assert codes == list(range(7, 27))
    gaps = [b[0] - a[0] for a, b in zip(steps, steps[1:])]
    assert gaps[:15] == [4] * 15
    assert gaps[16:] == [8] * 3
    assert all(sign == 1 for _, _, sign in steps)


def test_ramp_goes_down_the_shorter_way_with_falling_kicks(tmp_path):
    steps, last = ramp_steps(tmp_path, "+target=1", "+later=30")
    assert last == 30
    codes = [code for _, code, _ in steps]
    assert codes == [5, 4, 3, 2, 1, 0, 31, 30]
    assert [sign for _, _, sign in steps] == [-1] * 8
    gaps = [b[0] - a[0] for a, b in zip(steps, steps[1:])]
    assert gaps == [4] * 4 + [gaps[4]] + [8, 8]
    assert gaps[4] > 8


def test_ramp_bench_needs_its_target(tmp_path):
    with pytest.raises(RuntimeError, match="without a result"):
        ramp_steps(tmp_path)
