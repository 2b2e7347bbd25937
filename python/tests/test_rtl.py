import re
import shutil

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


def test_gains_header_matches_generator(tmp_path):
    committed = (cosim.RTL / "pyrstep_gains.svh").read_text()
    found = re.search(r"kdco ([0-9.]+) MHz per lsb, step ([0-9.]+) ps", committed)
    assert found, "the gain include does not state the Kdco and step it came from"
    header = tmp_path / "gains.svh"
    values = cosim.write_gains(header, kdco_hz=float(found.group(1)) * 1e6, step_s=float(found.group(2)) * 1e-12)
    assert header.read_text() == committed
    assert abs(values["narrow"]["ki_error"]) < 0.01
    assert values["narrow"]["ki_code"] * 48 == pytest.approx(values["narrow"]["kp_code"], rel=0.01)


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
    built = cosim.build(tmp_path)
    assert built["model"].is_file()
    assert 'simulation="ivlng"' in built["card"]


def test_smoke_deck_in_ngspice(tmp_path):
    found = cosim.run_smoke(tmp_path)
    assert found["cosim.falling_cycles"] == 20
    assert found["cosim.rising_cycles"] == 20
    assert found["cosim.tap"] == 5
    assert found["cosim.sel"] == 2
