import numpy as np
import pytest

from pyrstep import spice
from pyrstep.blocks import tdc

STEP = 5e-12


def ideal(offsets, step=STEP, zero=0.0, sign_late=False):
    """Readings of a TDC with a 16-tap chain centred on zero and an arbiter at zero."""
    offsets = np.asarray(offsets, dtype=float)
    ones = np.clip(np.floor(8 - (offsets - zero) / step), 0, 16)
    words = 2.0 ** ones - 1
    early = offsets < zero
    signs = np.where(early != sign_late, 1.0, 0.0)
    return np.column_stack([offsets, ones, words, signs, np.zeros_like(offsets)])


def test_range_offsets_cover_half_a_period_latest_first():
    offsets = tdc.range_offsets()
    assert np.all(np.diff(offsets) < 0)
    assert offsets[0] == pytest.approx(1.95e-9)
    assert offsets[-1] == pytest.approx(-1.95e-9)
    for side in (1, -1):
        coarse = offsets[side * offsets >= 100e-12]
        assert np.max(np.abs(np.diff(coarse))) == pytest.approx(100e-12)
    fine = offsets[np.abs(offsets) <= 60e-12]
    assert len(fine) == 13
    assert np.max(np.abs(np.diff(fine))) == pytest.approx(10e-12)


def test_ideal_readings_pass():
    offsets = tdc.range_offsets()
    ok, failures, bad, loose = tdc.classify(ideal(offsets), offsets)
    assert ok, failures
    rows = ideal(offsets)
    assert rows[0, 1] == 0 and rows[-1, 1] == 16
    assert rows[offsets == 0.0][0, 1] == 8


def test_swapped_sign_fails():
    offsets = tdc.range_offsets()
    ok, failures, bad, loose = tdc.classify(ideal(offsets, sign_late=True), offsets)
    assert not ok
    assert any("sign 0 on the early side" in line for line in failures)
    assert any("sign 1 on the late side" in line for line in failures)


def test_swapped_code_direction_fails():
    offsets = tdc.range_offsets()
    rows = ideal(offsets)
    rows[:, 1] = 16 - rows[:, 1]
    rows[:, 2] = 2.0 ** rows[:, 1] - 1
    ok, failures, bad, loose = tdc.classify(rows, offsets)
    assert not ok
    assert any("early fb reads 16" in line for line in failures)
    assert any("late fb reads 0" in line for line in failures)


@pytest.mark.parametrize("offset, ones", [(1.9e-9, 6), (-1.9e-9, 10), (1.95e-9, 1)])
def test_wrapped_reading_fails(offset, ones):
    offsets = tdc.range_offsets()
    rows = ideal(offsets)
    k = int(np.argmin(np.abs(offsets - offset)))
    rows[k, 1], rows[k, 2] = ones, 2 ** ones - 1
    ok, failures, bad, loose = tdc.classify(rows, offsets)
    assert not ok
    assert any(f"{offset * 1e12:+.0f} ps" in line for line in failures)


def test_reset_wave_word_fails_even_with_a_full_count():
    # taps reset from the start of the chain: q0..q5 low, q6..q15 high, 10 ones
    offsets = tdc.range_offsets()
    rows = ideal(offsets)
    k = int(np.argmin(np.abs(offsets - 50e-12)))
    rows[k, 1], rows[k, 2] = 10, float(0xFFC0)
    ok, failures, bad, loose = tdc.classify(rows, offsets)
    assert not ok
    assert any("not a thermometer code" in line for line in failures)


@pytest.mark.parametrize("reverse", [False, True])
def test_non_monotonic_codes_fail_in_either_row_order(reverse):
    offsets = np.array([40e-12, 20e-12, 10e-12, 0.0, -10e-12, -20e-12])
    rows = ideal(offsets)
    rows[2, 1], rows[2, 2] = 9, 2 ** 9 - 1
    rows[3, 1], rows[3, 2] = 7, 2 ** 7 - 1
    if reverse:
        rows, offsets = rows[::-1], offsets[::-1]
    ok, failures, bad, loose = tdc.classify(rows, offsets)
    assert not ok
    assert any("more than" in line for line in failures)


@pytest.mark.parametrize("column, value", [
    (1, np.nan), (1, 7.5), (1, 17.0), (2, 3.5), (2, -1.0), (3, np.inf), (3, -1.0 / 0.7), (4, -1.0), (4, 0.6),
])
def test_garbled_reading_raises(column, value):
    offsets = tdc.range_offsets()
    rows = ideal(offsets)
    rows[5, column] = value
    with pytest.raises(spice.SimulationError):
        tdc.classify(rows, offsets)


@pytest.mark.parametrize("column, value, text", [
    (4, 0.3, "from its rail"), (4, 0.11, "from its rail"), (3, 0.5, "sign at 50%"), (3, 0.2, "sign at 20%"),
])
def test_bit_or_sign_between_levels_fails(column, value, text):
    offsets = tdc.range_offsets()
    rows = ideal(offsets)
    rows[5, column] = value
    ok, failures, bad, loose = tdc.classify(rows, offsets)
    assert not ok
    assert loose.sum() == 1 and loose[5] and not bad.any()
    assert any(text in line for line in failures)


def test_bits_near_their_rails_pass():
    offsets = tdc.range_offsets()
    rows = ideal(offsets)
    rows[:, 4] = 0.09
    rows[:, 1] += 1.4
    rows[rows[:, 1] > 16, 1] = 16
    ok, failures, _, _ = tdc.classify(rows, offsets)
    assert ok, failures


def test_sum_beyond_the_worst_bit_raises():
    offsets = tdc.range_offsets()
    rows = ideal(offsets)
    rows[5, 4] = 0.01
    rows[5, 1] += 0.3
    with pytest.raises(spice.SimulationError, match="sum"):
        tdc.classify(rows, offsets)


def test_missing_reading_raises():
    offsets = tdc.range_offsets()
    with pytest.raises(spice.SimulationError, match="readings"):
        tdc.classify(ideal(offsets)[:-1], offsets)
    with pytest.raises(spice.SimulationError):
        tdc.classify(np.empty((0, 5)), np.empty(0))
    with pytest.raises(spice.SimulationError, match="readings"):
        tdc.classify(ideal(offsets)[:, :4], offsets)


def test_misplaced_fb_raises():
    offsets = tdc.range_offsets()
    rows = ideal(offsets)
    rows[3, 0] += 20e-12
    with pytest.raises(spice.SimulationError, match="intended"):
        tdc.classify(rows, offsets)


def test_readings_need_every_printed_figure():
    offsets = [100e-12, 0.0]
    found = {"range.vsupply": 0.7}
    for k, offset in enumerate([offsets[0]] + offsets):
        found.update({f"range.offset{k}": offset, f"range.ones{k}": 0.0, f"range.word{k}": 0.0,
                      f"range.sign{k}": 0.7, f"range.worst{k}": 0.01})
    rows = tdc.readings(found, offsets)
    assert rows.shape == (2, 5)
    assert rows[:, 3] == pytest.approx([1.0, 1.0])
    del found["range.sign2"]
    with pytest.raises(spice.SimulationError, match="range.sign2"):
        tdc.readings(found, offsets)
    with pytest.raises(spice.SimulationError, match="range.vsupply"):
        tdc.readings({}, offsets)


def test_late_readings_get_a_warm_up_cycle():
    cycles, reads = tdc.range_cycles([1.9e-9, 1.8e-9, 1.0e-9, 0.0, -1.9e-9])
    assert cycles == pytest.approx([1.9e-9, 1.9e-9, 1.8e-9, 1.8e-9, 1.0e-9, 0.0, -1.9e-9])
    assert reads == [1, 3, 4, 5, 6]
    assert all(cycles[k - 1] == cycles[k] for k in reads[:2])


def test_range_deck_places_fb_edges():
    offsets = np.array([1.0e-9, -0.5e-9])
    text = tdc.range_deck(offsets)
    assert "@" not in text
    line = next(l for l in text.splitlines() if l.startswith("Vfb"))
    values = line[line.index("pwl(") + 4:line.rindex(")")].split()
    times = np.array([float(v) for v in values[::2]])
    levels = values[1::2]
    assert np.all(np.diff(times) > 0)
    rises = [(times[i] + times[i + 1]) / 2 for i in range(len(times) - 1) if levels[i] == "0" and levels[i + 1] == "{vdd}"]
    falls = [(times[i] + times[i + 1]) / 2 for i in range(len(times) - 1) if levels[i] == "{vdd}" and levels[i + 1] == "0"]
    ref = tdc.REF_DELAY + 15e-12 + tdc.PERIOD * np.arange(3)
    # the warm-up cycle repeats the first offset
    assert rises == pytest.approx(ref + np.array([1.0e-9, 1.0e-9, -0.5e-9]), abs=1e-15)
    assert np.array(falls) - np.array(rises) == pytest.approx([tdc.FB_HIGH_S] * 3, abs=1e-15)
    assert "CYCLES" not in text and "while k < 3" in text


def test_range_deck_refuses_offsets_beyond_half_a_period():
    with pytest.raises(spice.SimulationError):
        tdc.range_deck(np.array([2.0e-9]))
    with pytest.raises(spice.SimulationError):
        tdc.range_deck(np.array([0.0]), high=4e-9)


def test_wrapped_late_end_limits_the_clean_span():
    offsets = tdc.range_offsets()
    rows = ideal(offsets)
    for offset, ones in ((1.95e-9, 4), (1.9e-9, 1)):
        k = int(np.argmin(np.abs(offsets - offset)))
        rows[k, 1], rows[k, 2] = ones, 2 ** ones - 1
    ok, failures, bad, loose = tdc.classify(rows, offsets)
    assert not ok
    assert sorted(offsets[bad]) == pytest.approx([1.9e-9, 1.95e-9])
    assert tdc.clean_span(offsets, bad) == pytest.approx((-1.95e-9, 1.8e-9))


def test_clean_span_of_a_clean_sweep_is_the_sweep():
    offsets = tdc.range_offsets()
    ok, _, bad, _ = tdc.classify(ideal(offsets), offsets)
    assert ok
    assert tdc.clean_span(offsets, bad) == pytest.approx((-1.95e-9, 1.95e-9))
    early_bad = bad.copy()
    early_bad[np.argmin(np.abs(offsets + 1.0e-9))] = True
    assert tdc.clean_span(offsets, early_bad) == pytest.approx((-0.9e-9, 1.95e-9))


def sweep_rows(step=STEP, zero=-1e-12):
    """characterise's rows for an ideal chain: offset, ones, sign, held, ckr delay."""
    offsets = -33e-12 + 3e-12 * np.arange(23)
    ones = np.clip(np.floor(8 - (offsets - zero) / step) + 1, 0, 16)
    return np.column_stack([offsets, ones, offsets < zero, np.zeros(23), np.full(23, 41e-12)])


@pytest.mark.parametrize("step", [4e-12, 8e-12])
def test_transfer_gives_step_and_zero(step):
    found, zero, monotonic, _ = tdc.transfer(sweep_rows(step))
    assert found == pytest.approx(step, rel=0.1)
    assert -4e-12 < zero < 2e-12
    assert monotonic


def test_transfer_refuses_a_bit_between_levels():
    rows = sweep_rows()
    rows[11, 1] += 0.3
    with pytest.raises(spice.SimulationError, match="logic level"):
        tdc.transfer(rows)


def test_transfer_flags_a_reversed_code():
    rows = sweep_rows()
    rows[:, 1] = 16 - rows[:, 1]
    step, _, monotonic, _ = tdc.transfer(rows)
    assert step < 0 and not monotonic


def test_sweep_deck_keeps_small_steps_through_the_chain_reset():
    text = tdc.sweep_deck(-33e-12, 3e-12, 2)
    assert ".tran 50p" in text and " 10p uic" in text and "method=trap xmu=0.4" in text
    grid = text.split("Vgrid grid 0 pwl(")[1].split(")")[0].split()
    times = np.array([float(t[:-1]) for t in grid[::2]]) * 1e-15
    fall = tdc.REF_DELAY + 15e-12 + tdc.PERIOD / 2
    # the ss chain reset runs 16 stages of about 12 ps after fb falls
    for late in (250e-12, 350e-12):
        assert np.min(np.abs(times - (fall + late))) <= tdc.GRID_STEP


def grid_times(text):
    grid = text.split("Vgrid grid 0 pwl(")[1].split(")")[0].split()
    return np.array([float(t[:-1]) for t in grid[::2]]) * 1e-15


@pytest.mark.parametrize("deck, spacing", [("sweep", 2e-12), ("range", 4e-12)])
def test_decks_hold_breakpoints_through_each_reference_edge(deck, spacing):
    # 5 ps failed at ff -40 C, and 3 ps moved a sweep code at ff
    if deck == "sweep":
        times = grid_times(tdc.sweep_deck(9e-12, 3e-12, 2))
    else:
        times = grid_times(tdc.range_deck(np.array([9e-12, -1e-9])))
    for k in range(2):
        ref = tdc.REF_DELAY + 15e-12 + k * tdc.PERIOD
        inside = times[(times >= ref - 30e-12) & (times <= ref + 150e-12)]
        assert inside.min() - (ref - 30e-12) <= spacing + 1e-15
        assert np.max(np.diff(inside)) <= spacing + 1e-15
        assert ref + 150e-12 - inside.max() <= spacing + 1e-15


def test_range_deck_sets_trap_damping_and_longest_step():
    plain = tdc.range_deck(np.array([0.0, -1e-9]))
    assert "method=trap xmu=0.50" in plain and "0 5.000e-11 uic" in plain
    damped = tdc.range_deck(np.array([0.0, -1e-9]), max_step=tdc.RETRY_STEP_S, xmu=tdc.RETRY_XMU)
    assert "method=trap xmu=0.40" in damped and "0 1.000e-11 uic" in damped


@pytest.mark.parametrize("worst, passes", [(-1.7e-21, True), (-0.01, False)])
def test_worst_level_rounding_below_zero(worst, passes):
    offsets = tdc.range_offsets()
    rows = ideal(offsets)
    rows[5, 4] = worst
    if passes:
        ok, failures, _, _ = tdc.classify(rows, offsets)
        assert ok, failures
    else:
        with pytest.raises(spice.SimulationError, match="outside the supply"):
            tdc.classify(rows, offsets)
