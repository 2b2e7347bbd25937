import numpy as np
import pytest

from pyrstep.blocks import interpolator

VDD = 0.7
FREQ = 4.0e9
PERIOD = 1 / FREQ


def trace(t, rises, falls):
    """A 0 to VDD signal with 4 ps ramps at the given rise and fall times."""
    v = np.zeros_like(t)
    for time in sorted([(r, 1) for r in rises] + [(f, -1) for f in falls]):
        ramp = np.clip((t - time[0]) / 4e-12 + 0.5, 0, 1)
        v = v + time[1] * VDD * ramp
    return np.clip(v, 0, VDD)


def reset_record(release=1.0e-9, out_offset=130e-12, swap=False, early_out=False):
    """Waveforms of one reset run: a from 200 ps, A fires 60 ps after a, B half a period later.

    The toggle changes on A's fires after the first rise of br (300 degrees)
    past the release, the follower on B's fires after that, and out rises
    out_offset after each rise of a from the first A fire after the release.
    """
    t = np.arange(0, 3.2e-9, 0.5e-12)
    starts = 200e-12 + PERIOD * np.arange(12)
    starts = starts[starts < 3.0e-9]
    fire_a = starts + 60e-12
    fire_b = starts + PERIOD / 2 + 60e-12
    br = starts + PERIOD * 5 / 6
    free = br[br > release][0]
    toggles = fire_a[fire_a > free] + 10e-12
    follows = fire_b[fire_b > toggles[0]] + 10e-12
    outs = [s + out_offset for s in starts if s + 60e-12 > free]
    out_falls = [o + PERIOD / 2 for o in outs]
    if early_out:
        outs = [release - 100e-12] + outs
        out_falls = [release - 60e-12] + out_falls
    columns = {
        "v(a)": trace(t, starts, starts + PERIOD / 2),
        "v(rst_n)": trace(t, [release], []),
        "v(out)": trace(t, outs, out_falls),
        "v(xint.fire_a)": trace(t, fire_a, fire_a + 150e-12),
        "v(xint.fire_b)": trace(t, fire_b, fire_b + 150e-12),
        "v(xint.toggle_a)": trace(t, toggles[0::2], toggles[1::2]),
        "v(xint.follow_b)": trace(t, follows[0::2], follows[1::2]),
    }
    if swap:
        columns["v(xint.fire_a)"], columns["v(xint.fire_b)"] = columns["v(xint.fire_b)"], columns["v(xint.fire_a)"]
        columns["v(xint.toggle_a)"], columns["v(xint.follow_b)"] = (columns["v(xint.follow_b)"],
                                                                  columns["v(xint.toggle_a)"])
    return t, columns


def test_phase_delays_known_answer():
    phase = 200e-12 + PERIOD * np.arange(6)
    out = phase[1:] + 130e-12
    assert interpolator.phase_delays(phase, out, PERIOD) == pytest.approx(np.full(5, 130e-12), abs=1e-16)


def test_phase_delays_reads_a_long_delay_one_period_short():
    phase = 200e-12 + PERIOD * np.arange(6)
    out = phase[1:4] + PERIOD + 20e-12
    assert interpolator.phase_delays(phase, out, PERIOD) == pytest.approx(np.full(3, 20e-12), abs=1e-16)


def test_phase_delays_refuse_unsteady_or_garbled_edges():
    phase = 200e-12 + PERIOD * np.arange(6)
    with pytest.raises(ValueError, match="not steady"):
        interpolator.phase_delays(phase, phase[1:] + np.array([10, 130, 10, 130, 10]) * 1e-12, PERIOD)
    with pytest.raises(ValueError, match="before every phase edge"):
        interpolator.phase_delays(phase, np.array([100e-12, 350e-12]), PERIOD)
    with pytest.raises(ValueError, match="increasing"):
        interpolator.phase_delays(phase[::-1], phase[1:] + 130e-12, PERIOD)
    with pytest.raises(ValueError, match="at least 2"):
        interpolator.phase_delays(phase, phase[1:2] + 130e-12, PERIOD)


def test_fit_trim_known_answer():
    # span 20 ps at code 10 growing 1 ps a code: the sextant (41.67 ps) is at code 31.67
    lows = np.array([100e-12, 110e-12])
    highs = lows + np.array([20e-12, 40e-12])
    found = interpolator.fit_trim((10, 30), lows, highs, PERIOD)
    assert found["trim"] == 32
    assert found["trim_exact"] == pytest.approx(10 + (PERIOD / 6 - 20e-12) / 1e-12, rel=1e-9)
    assert found["span_per_code_s"] == pytest.approx(1e-12, rel=1e-9)
    assert found["delay_tap0_s"] == pytest.approx(111e-12, rel=1e-9)
    assert found["sextant_error_s"] == pytest.approx(42e-12 - PERIOD / 6, abs=1e-16)


def test_fit_trim_refuses_a_swapped_tap_or_the_bank_end():
    lows = np.array([100e-12, 110e-12])
    highs = lows + np.array([20e-12, 40e-12])
    with pytest.raises(ValueError, match="does not grow"):
        interpolator.fit_trim((10, 30), highs, lows, PERIOD)
    with pytest.raises(ValueError, match="end of the bank"):
        interpolator.fit_trim((10, 30), lows, lows + np.array([2e-12, 3e-12]), PERIOD)
    with pytest.raises(ValueError):
        interpolator.fit_trim((10, 10), lows, highs, PERIOD)
    with pytest.raises(ValueError):
        interpolator.fit_trim((10, 30), [100e-12, np.nan], highs, PERIOD)


def test_reset_result_known_answer():
    t, columns = reset_record()
    result = interpolator.reset_result(t, columns, FREQ)
    assert result["release_s"] == pytest.approx(1.0e-9, abs=0.2e-12)
    assert result["held"] and result["follows_a"] and result["toggle_first"]
    assert result["phase_s"] == pytest.approx(130e-12, abs=0.2e-12)
    assert result["first_after_fire_a_s"] == pytest.approx(70e-12, abs=0.5e-12)


def test_reset_result_catches_b_first():
    t, columns = reset_record(swap=True)
    result = interpolator.reset_result(t, columns, FREQ)
    assert not result["follows_a"]
    assert not result["toggle_first"]


def test_reset_result_catches_out_moving_in_reset():
    t, columns = reset_record(early_out=True)
    assert not interpolator.reset_result(t, columns, FREQ)["held"]


def test_reset_result_refuses_missing_or_garbled_input():
    t, columns = reset_record()
    del columns["v(xint.fire_b)"]
    with pytest.raises(ValueError, match="fire_b"):
        interpolator.reset_result(t, columns, FREQ)
    t, columns = reset_record()
    with pytest.raises(ValueError, match="time does not increase"):
        interpolator.reset_result(t[::-1], {k: v[::-1] for k, v in columns.items()}, FREQ)
    t, columns = reset_record()
    columns["v(rst_n)"] = np.zeros_like(t)
    with pytest.raises(ValueError, match="rst_n"):
        interpolator.reset_result(t, columns, FREQ)
    t, columns = reset_record()
    columns["v(out)"] = np.zeros_like(t)
    with pytest.raises(ValueError, match="rises of out"):
        interpolator.reset_result(t, columns, FREQ)


def results(phases, **flags):
    base = {"held": True, "follows_a": True, "toggle_first": True}
    base.update(flags)
    return [dict(base, phase_s=phase) for phase in phases]


def test_reset_verdict_passes_equal_phases_and_wraps_the_period():
    verdict = interpolator.reset_verdict(results([130e-12] * 5 + [130.5e-12]), FREQ)
    assert verdict["pass"] and verdict["phase_spread_s"] == pytest.approx(0.5e-12, abs=1e-16)
    wrapped = interpolator.reset_verdict(results([0.2e-12, PERIOD - 0.3e-12]), FREQ)
    assert wrapped["pass"] and wrapped["phase_spread_s"] == pytest.approx(0.5e-12, abs=1e-16)


def test_reset_verdict_fails_a_flipped_parity_in_either_order():
    flipped = [130e-12, 130e-12 + PERIOD / 2]
    for phases in (flipped, flipped[::-1]):
        verdict = interpolator.reset_verdict(results(phases), FREQ)
        assert not verdict["pass"]
        assert verdict["phase_spread_s"] == pytest.approx(PERIOD / 2, abs=1e-16)


def test_reset_verdict_fails_any_failed_release_and_no_input():
    for flag in ("held", "follows_a", "toggle_first"):
        bad = results([130e-12] * 6)
        bad[3][flag] = False
        assert not interpolator.reset_verdict(bad, FREQ)["pass"]
    with pytest.raises(ValueError):
        interpolator.reset_verdict([], FREQ)
    with pytest.raises(ValueError):
        interpolator.reset_verdict(results([130e-12, np.nan]), FREQ)


def test_reset_deck_parameters_are_each_found_once():
    text = interpolator._set(interpolator.RESET_BENCH, {"freq": "2e9", "offset": "0.25", "tap_fraction": "0.5",
                                                       **interpolator._trim_values(9)})
    assert ".param freq=2e9 offset=0.25 tap_fraction=0.5 trim0=1 trim1=0 trim2=0 trim3=1" in text
    with pytest.raises(Exception, match="not found once"):
        interpolator._set(interpolator.RESET_BENCH, {"nonsense": "1"})
    with pytest.raises(Exception, match="trim code"):
        interpolator._trim_values(64)
