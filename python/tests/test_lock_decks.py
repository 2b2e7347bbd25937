import pathlib

import numpy as np
import pytest

from pyrstep import closedloop, lockrun, spice

ROOT = pathlib.Path(__file__).resolve().parents[2]
CARD = '.model loop_logic d_cosim simulation="ivlng" sim_args=["pyrstep_cosim.vvp"] delay=1e-12'


def presets():
    return lockrun.Presets(vdd=0.7, band=54, fine=17.785, period_fine2_s=1 / 3.7237e9,
                           period_fine30_s=1 / 4.2437e9, trim=10, tdc_step_s=4.77e-12, tdc_zero_s=-4.08e-12,
                           code0_delay_s=190e-12)


def decks():
    return {
        "count": closedloop.count_deck(0.7, 54, 2, 10, 4e-12),
        "loop": closedloop.loop_deck(presets(), CARD, 4e-12),
    }


@pytest.mark.parametrize("name", ["count", "loop"])
def test_lock_decks_hold_no_ideal_element(name):
    text = decks()[name]
    assert closedloop.ideal_elements(text) == []
    assert closedloop.checked_deck(text) == text
    assert ".include pyrstep.sp" in text


def test_every_block_file_holds_no_ideal_element():
    for path in sorted((ROOT / "spice").glob("*.sp")):
        assert closedloop.ideal_elements(path.read_text()) == [], path.name


def test_loop_deck_takes_fb_from_the_ip():
    text = decks()["loop"]
    driven = [line for line in text.splitlines() if line.split()[:2] and line.split()[1:2] == ["fb"]]
    assert driven == []
    assert "Xip ref clk_out" in text


@pytest.mark.parametrize("line", [
    "Bfb fb_src 0 V = 0.35 * (1 + tanh(60 * sin(2 * pi * 4e9 * time)))",
    "Eamp out 0 in 0 10",
    "Gmir out 0 in 0 1m",
    "Tdelay in 0 out 0 z0=50 td=120p",
    "Sswitch a b ctl 0 switchmodel",
    "Adelay [fb_in] [fb_out] fitted_delay",
])
def test_planted_ideal_element_is_found(line):
    text = decks()["loop"].replace("* clock spine", f"{line}\n+ extra=1\n* clock spine", 1)
    found = closedloop.ideal_elements(text)
    assert len(found) == 1 and found[0].startswith(line.split()[0])
    with pytest.raises(spice.SimulationError):
        closedloop.checked_deck(text)


def test_control_block_and_title_are_not_elements():
    text = "Bogus title line\nR1 a 0 1k\n.control\nbreak\nend\n.endc\n.end\n"
    assert closedloop.ideal_elements(text) == []


def test_count_and_loop_share_the_method_and_the_logic_bridge():
    found = decks()
    options = [[line for line in text.splitlines() if line.startswith(".options")] for text in found.values()]
    assert options[0] == options[1] == [".options method=trap klu"]
    bridge = [line for line in found["count"].splitlines() if line.startswith("Aadc")]
    assert len(bridge) == 1 and bridge[0].endswith("adc_logic")
    read = bridge[0].split("[")[1].split("]")[0].split()
    assert set(read) == {"ckd", "ckr", "sign"} | {f"q{i}" for i in range(16)}
    assert ".model adc_logic adc_bridge" in found["count"]


def test_loop_deck_holds_the_step_near_every_tail_edge():
    text = decks()["loop"]
    sources = [line for line in text.splitlines() if line.startswith("Vgrid")]
    alters = [line for line in text.splitlines() if line.startswith("alter @vgrid")]
    assert len(sources) == len(alters) == 12
    # corners every 4 ps from 30 ps before the edge to 154 ps after it, one period apart
    delays = [float(line.split("pulse(")[1].split()[2]) for line in sources]
    assert all(line.split("pulse(")[1].split()[3:6] == ["4p", "4p", "4p"] for line in sources)
    assert delays[0] == pytest.approx(closedloop.tail_start() - 30e-12)
    assert np.diff(delays) == pytest.approx(np.full(11, 16e-12))
    assert delays[-1] + 12e-12 >= closedloop.tail_start() + 154e-12
    assert "let grid_from = tail_delay + ref_lag" in text
    assert text.index("let grid_from") < text.index("alter @vgrid0")


def test_count_deck_holds_the_step_round_its_reference_edges():
    text = decks()["count"]
    sources = [line for line in text.splitlines() if line.startswith("Vgrid")]
    assert len(sources) == 12
    delays = [float(line.split("pulse(")[1].split()[2]) for line in sources]
    assert delays[0] == pytest.approx(0.5e-9 + 15e-12 - 30e-12)
    assert "alter" not in text
