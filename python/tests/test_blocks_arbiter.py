import re

import numpy as np
import pytest

from pyrstep import spice
from pyrstep.blocks import arbiter

VDD = 0.7
PS = 1e-12


def printed(offsets, after1, after0, skew=0.4 * PS, first=False, garble=None, delays=(50 * PS, 50 * PS)):
    """Figures as the bench prints them for an arbiter whose threshold follows its previous decision.

    delays: fz minus rz less fb minus ref, after a 0 and after a 1.
    """
    found = {"arbiter.vdd": VDD}
    previous = first
    for k, placed in enumerate(offsets):
        offset = placed + skew
        sign = offset < (after1 if previous else after0)
        level = VDD if sign else 0.0
        values = dict(offset=offset, ckrfall=2.04e-9, valid=level, sign=level, signnext=level, low=level, high=level, ones=8.0, lag=60e-12 if sign != previous else 0.0,
                      inputs=offset + delays[previous])
        for name, value in values.items():
            found[f"arbiter.{name}{k}"] = value
        previous = sign
    if garble:
        garble(found)
    return found


def fake(after1, after0, **options):
    calls = []

    def measure(offsets):
        calls.append(list(offsets))
        return arbiter.decisions(printed(offsets, after1, after0, **options), len(offsets))

    return measure, calls


def test_equal_thresholds_read_no_memory():
    measure, calls = fake(-1.1 * PS, -1.1 * PS)
    result = arbiter.bisect(measure)
    assert result["after1_s"] == pytest.approx(-1.1 * PS, abs=0.07 * PS)
    assert result["after0_s"] == pytest.approx(-1.1 * PS, abs=0.07 * PS)
    assert abs(result["difference_s"]) <= result["resolution_s"]
    assert result["resolution_s"] <= arbiter.RESOLUTION
    assert result["runs"] == len(calls) <= arbiter.RUNS
    assert result["lag_s"] == 60e-12


def test_threshold_after_a_one_lower():
    measure, _ = fake(-1.5 * PS, -0.7 * PS)
    result = arbiter.bisect(measure)
    assert result["after1_s"] == pytest.approx(-1.5 * PS, abs=0.07 * PS)
    assert result["after0_s"] == pytest.approx(-0.7 * PS, abs=0.07 * PS)
    assert result["difference_s"] == pytest.approx(-0.8 * PS, abs=0.14 * PS)


def test_threshold_after_a_one_higher():
    measure, _ = fake(-0.7 * PS, -1.5 * PS)
    result = arbiter.bisect(measure)
    assert result["after1_s"] == pytest.approx(-0.7 * PS, abs=0.07 * PS)
    assert result["after0_s"] == pytest.approx(-1.5 * PS, abs=0.07 * PS)
    assert result["difference_s"] == pytest.approx(0.8 * PS, abs=0.14 * PS)


def test_thresholds_at_the_arbiter_inputs_carry_the_tdc_delays():
    measure, _ = fake(-1.0 * PS, -1.0 * PS, delays=(50.3 * PS, 50.0 * PS))
    result = arbiter.bisect(measure)
    assert result["inputs_after1_s"] == pytest.approx(49.0 * PS, abs=0.07 * PS)
    assert result["inputs_after0_s"] == pytest.approx(49.3 * PS, abs=0.07 * PS)
    assert result["inputs_difference_s"] - result["difference_s"] == pytest.approx(-0.3 * PS, abs=1e-15)
    assert {previous for previous, _, _ in result["codes"]} == {True, False}


def test_thresholds_are_measured_offsets_not_placed_ones():
    measure, _ = fake(2.0 * PS, 1.0 * PS, skew=-0.6 * PS)
    result = arbiter.bisect(measure)
    assert result["after1_s"] == pytest.approx(2.0 * PS, abs=0.07 * PS)
    assert result["after0_s"] == pytest.approx(1.0 * PS, abs=0.07 * PS)


def test_first_run_reads_both_forcing_offsets_after_each_decision():
    measure, calls = fake(0.0, 0.0)
    arbiter.bisect(measure)
    assert calls[0] == [arbiter.FORCE, -arbiter.FORCE, -arbiter.FORCE, arbiter.FORCE, arbiter.FORCE]
    # later runs force a 1, test, force a 0, test
    assert calls[1][0] == -arbiter.FORCE and calls[1][2] == arbiter.FORCE
    assert abs(calls[1][1]) < arbiter.FORCE and abs(calls[1][3]) < arbiter.FORCE


def test_threshold_beyond_the_forcing_offset_fails():
    measure, _ = fake(-9 * PS, -9 * PS)
    with pytest.raises(spice.SimulationError, match="forcing offset"):
        arbiter.bisect(measure)


def test_run_count_bounds_the_search():
    measure, calls = fake(-1.0 * PS, -1.0 * PS)
    with pytest.raises(spice.SimulationError, match="not resolved in 3 runs"):
        arbiter.bisect(measure, runs=3)
    assert len(calls) == 3


def test_sign_that_does_not_follow_the_offset_fails():
    bracket = arbiter.Bracket(True)
    bracket.add(-2 * PS, True)
    bracket.add(1 * PS, False)
    bracket.add(0.5 * PS, True)
    assert bracket.limits() == (0.5 * PS, 1 * PS)
    with pytest.raises(spice.SimulationError, match="after a 1: sign 1 at 1.500 ps is later than sign 0"):
        bracket.add(1.5 * PS, True)
    with pytest.raises(spice.SimulationError, match="not bracketed"):
        arbiter.Bracket(False).limits()


def test_offset_read_away_from_its_placement_fails():
    def measure(offsets):
        found = printed(offsets, 0.0, 0.0)
        found["arbiter.offset2"] += 1 * PS
        return arbiter.decisions(found, len(offsets))

    with pytest.raises(spice.SimulationError, match="spread"):
        arbiter.bisect(measure)


def garbled(name, value):
    def change(found):
        found[f"arbiter.{name}1"] = value
    return change


@pytest.mark.parametrize(
    "change, message",
    [
        (garbled("sign", 0.35), "logic level"),
        (garbled("low", 0.05), "changed"),
        (garbled("signnext", 0.0), "changed"),
        (garbled("offset", 1.5e-9), "offset read"),
        (garbled("lag", 0.5e-9), "settled"),
        (garbled("lag", -1e-12), "settled"),
        (garbled("inputs", 2e-9), "fz minus rz"),
        (lambda found: found.pop("arbiter.ones1"), "not printed"),
        (lambda found: found.pop("arbiter.vdd"), "not printed"),
        (lambda found: found.update({"arbiter.vdd": 0.0}), "supply"),
    ],
)
def test_garbled_or_missing_reading_fails(change, message):
    offsets = [arbiter.FORCE, -arbiter.FORCE, -arbiter.FORCE]
    found = printed(offsets, 0.0, 0.0, garble=change)
    with pytest.raises(spice.SimulationError, match=message):
        arbiter.decisions(found, len(offsets))


def test_short_read_fails():
    def measure(offsets):
        return arbiter.decisions(printed(offsets, 0.0, 0.0), len(offsets))[:-1]

    with pytest.raises(spice.SimulationError, match="cycles read"):
        arbiter.bisect(measure)


def test_deck_places_fb_mid_edge_at_the_offset(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("@REF_DELAY@ @PERIOD@ @CYCLES@ @STOP@ @VALID@\nVfb fbsource 0 pwl(@FB_PWL@)\nVgrid g 0 pwl(@GRID@)\n")
    text = arbiter.deck([-3 * PS, 5 * PS], VDD, bench=bench)
    assert "@" not in text
    pwl = [float(x) for x in re.search(r"pwl\(([^)]*)\)", text).group(1).split()]
    times, values = pwl[0::2], pwl[1::2]
    assert values == [0, 0, VDD, VDD, 0, 0, VDD, VDD, 0]
    ref_mid = arbiter.REF_DELAY + arbiter.REF_EDGE / 2
    assert 0.5 * (times[1] + times[2]) == pytest.approx(ref_mid - 3 * PS, abs=1e-16)
    assert 0.5 * (times[5] + times[6]) == pytest.approx(ref_mid + arbiter.PERIOD + 5 * PS, abs=1e-16)
    assert times[3] - times[2] == pytest.approx(arbiter.PERIOD / 2 - arbiter.FB_EDGE, abs=1e-16)
    assert text.split()[2] == "2"


def test_deck_holds_breakpoints_2_ps_apart_through_each_reference_edge():
    # 5 ps failed at ff -40 C
    text = arbiter.deck([-3 * PS, 5 * PS], VDD)
    grid = re.search(r"Vgrid grid 0 pwl\(([^)]*)\)", text).group(1).split()
    times = np.array([float(t[:-1]) for t in grid[::2]]) * 1e-15
    for k in range(2):
        ref = arbiter.REF_DELAY + arbiter.REF_EDGE / 2 + k * arbiter.PERIOD
        inside = times[(times >= ref - 30e-12) & (times <= ref + 150e-12)]
        assert inside.min() - (ref - 30e-12) <= 2.001e-12
        assert np.max(np.diff(inside)) <= 2.001e-12
        assert ref + 150e-12 - inside.max() <= 2.001e-12


def test_supply_from_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.temp 125\n.param vdd=0.665\n.param rfac=1.15\n")
    assert arbiter._supply(header) == 0.665
    header.write_text("* no supply\n.temp 25\n")
    with pytest.raises(spice.SimulationError, match="no vdd"):
        arbiter._supply(header)
