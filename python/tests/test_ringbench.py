import numpy as np
import pytest

from pyrstep import ringbench as rb
from pyrstep import spice
from pyrstep.ringbench import Point


def square(period, duty, stop, step=1e-12, vdd=0.7, start=0.0, edge=10e-12):
    """Trapezoid clock: a rise from the period's start and a fall from duty * period, each edge long, so
    the half-supply crossings lie exactly duty * period apart."""
    t = np.arange(0.0, stop, step)
    into = ((t - start) % period)
    shape = ([0.0, edge, duty * period, duty * period + edge, period], [0.0, vdd, vdd, 0.0, 0.0])
    return t, np.interp(into, *shape)


def test_snake_moves_band_or_fine_alone():
    points = rb.snake([5, 3, 4])
    assert points == [(3, 0), (3, 32), (4, 32), (4, 0), (5, 0), (5, 32)]
    for before, after in zip(points[:-1], points[1:]):
        assert (before.band != after.band) != (before.fine != after.fine)


def test_settle_follows_highest_band_bit():
    assert rb.settle_periods(None, Point(0, 0)) == rb.SETTLE_FIRST
    assert rb.settle_periods(Point(54, 0), Point(55, 0)) == rb.SETTLE_BAND[0]
    assert rb.settle_periods(Point(55, 0), Point(56, 0)) == rb.SETTLE_BAND[3]
    assert rb.settle_periods(Point(31, 32), Point(32, 32)) == rb.SETTLE_BAND[5]
    assert rb.settle_periods(Point(32, 32), Point(31, 32)) == rb.SETTLE_BAND[5]
    assert rb.settle_periods(Point(40, 0), Point(40, 32)) == rb.SETTLE_FINE
    with pytest.raises(ValueError):
        rb.settle_periods(Point(40, 0), Point(40, 0))


def test_point_limits():
    with pytest.raises(ValueError):
        rb.check_point((64, 0))
    with pytest.raises(ValueError):
        rb.check_point((0, 33))
    with pytest.raises(ValueError):
        rb.check_point((-1, 0))


def test_law_fit_known_answer():
    true = rb.Law(100e-12, 2e-12, 0.5e-12)
    anchors = {p: true.period(p) for p in rb.ANCHORS}
    law = rb.Law.fit(anchors)
    assert law.top == pytest.approx(100e-12)
    assert law.band == pytest.approx(2e-12)
    assert law.fine == pytest.approx(0.5e-12)
    assert law.period(Point(10, 16)) == pytest.approx(100e-12 + 2e-12 * 53 + 0.5e-12 * 16)
    buffer = rb.Law.fit({p: true.period(p) for p in rb.BUFFER_ANCHORS})
    assert buffer.band == pytest.approx(2e-12) and buffer.fine == pytest.approx(0.5e-12)
    anchors[Point(0, 0)] = anchors[Point(63, 0)] * 0.9
    with pytest.raises(spice.SimulationError):
        rb.Law.fit(anchors)
    with pytest.raises(ValueError):
        rb.Law.fit({Point(63, 32): 1e-10, Point(63, 0): 2e-10, Point(63, 16): 1.5e-10})


def test_check_law_refuses_a_period_far_from_its_hold():
    law = rb.Law(100e-12, 2e-12, 0.5e-12)
    point = Point(40, 0)
    rb.check_law({point: law.period(point) * 1.05}, law.period)
    with pytest.raises(spice.SimulationError, match="40/0"):
        rb.check_law({point: law.period(point) * 1.2}, law.period)
    with pytest.raises(spice.SimulationError):
        rb.check_law({point: law.period(point) * 0.8}, law.period)
    rb.check_law({point: law.period(point) * 0.6}, law.period, prior=True)
    with pytest.raises(spice.SimulationError):
        rb.check_law({point: law.period(point) * 1.2}, law.period, prior=True)


def test_window_brackets_both_decisions():
    # mid-code frequency 1 / (100 + 10 (63 - b) + 8) ps: 2.0 GHz between bands 23 and 24, 4.0 GHz at 48 and 49
    law = rb.Law(100e-12, 10e-12, 0.5e-12)
    bands = rb.window(law, 2.0e9, 4.0e9, margin=1)
    assert bands[0] == 23 - 1
    assert bands[-1] == 49 + 1
    mids = {b: 1 / law.period(Point(b, 16)) for b in bands}
    assert mids[bands[0]] < 2.0e9 and mids[bands[-1]] > 4.0e9


def test_select_band_keeps_nearer():
    mids = {10: 1.80e9, 11: 1.90e9, 12: 1.98e9, 13: 2.05e9, 14: 2.20e9}
    assert rb.select_band(mids, 2.0e9) == 12
    mids[12] = 1.94e9
    assert rb.select_band(mids, 2.0e9) == 13
    # a target exactly on a band's count is not under it
    assert rb.select_band(mids, 2.05e9) == 12 or rb.select_band(mids, 2.05e9) == 13
    assert rb.select_band({10: 1.80e9, 11: 1.90e9, 12: 2.00e9}, 2.0e9) == 12


def test_select_band_needs_a_bracketing_window():
    with pytest.raises(rb.Unbracketed, match="bands below"):
        rb.select_band({10: 2.1e9, 11: 2.2e9}, 2.0e9)
    with pytest.raises(rb.Unbracketed, match="bands above"):
        rb.select_band({10: 1.8e9, 11: 1.9e9}, 2.0e9)
    with pytest.raises(ValueError, match="consecutive"):
        rb.select_band({10: 1.8e9, 12: 2.2e9}, 2.0e9)
    with pytest.raises(ValueError, match="does not rise") as raised:
        rb.select_band({10: 1.8e9, 11: 1.7e9, 12: 2.2e9}, 2.0e9)
    assert not isinstance(raised.value, rb.Unbracketed)
    # the ends of the bank need nothing beyond them
    assert rb.select_band({0: 2.1e9, 1: 2.3e9}, 2.0e9) == 0
    assert rb.select_band({62: 3.7e9, 63: 3.8e9}, 4.0e9) == 63


def periods_from(frequencies):
    return {Point(*key): 1.0 / value for key, value in frequencies.items()}


def test_overlap_known_answer_and_sign():
    found = rb.overlaps(periods_from({(5, 0): 1.0e9, (5, 32): 1.3e9, (6, 0): 1.1e9, (6, 32): 1.4e9}), [5, 6])
    assert found[5] == pytest.approx(200.0)
    gap = rb.overlaps(periods_from({(5, 0): 1.0e9, (5, 32): 1.05e9, (6, 0): 1.1e9, (6, 32): 1.4e9}), [5, 6])
    assert gap[5] == pytest.approx(-50.0)
    with pytest.raises(ValueError):
        rb.overlaps(periods_from({(5, 0): 1.1e9, (5, 32): 1.3e9, (6, 0): 1.0e9, (6, 32): 1.4e9}), [5, 6])


def table(first, second):
    return periods_from({
        (0, 0): 1.0e9, (63, 32): 8.0e9,
        (5, 0): 2.0e9, (5, 32): 2.3e9,
        (6, 0): 2.1e9, (6, 32): 2.1e9 + first * 0.1e9 / 100 + 0.1e9,
        (7, 0): 2.2e9, (7, 32): 2.2e9 + second * 0.1e9 / 100 + 0.1e9,
        (8, 0): 2.3e9, (8, 32): 2.6e9,
    })


@pytest.mark.parametrize("first, second", [(30.0, 80.0), (80.0, 30.0)])
def test_range_figures_pick_the_least_overlap_in_either_order(first, second):
    # overlap of (6, 7) is first - 100 + 100 = first; of (7, 8) is second
    figures = rb.range_figures(table(first, second), [5, 6, 7, 8])
    assert figures["overlap_min_pct"] == pytest.approx(min(first, second))
    assert figures["overlap_min_band"] == (6 if first < second else 7)
    assert figures["fmin_ghz"] == pytest.approx(1.0)
    assert figures["fmax_ghz"] == pytest.approx(8.0)
    assert figures["band_2g"] == 5 and figures["band_4g"] == 8


def test_range_figures_judge_only_the_selectable_pairs():
    periods = table(30.0, 80.0)
    assert rb.range_figures(periods, [7, 8])["overlap_min_pct"] == pytest.approx(80.0)
    with pytest.raises(ValueError):
        rb.range_figures(periods, [7])


def test_fine_for_interpolates_in_period():
    periods = {Point(20, 0): 250e-12, Point(20, 32): 230e-12}
    assert rb.fine_for(periods, 20, 4.0e9) == 0
    assert rb.fine_for(periods, 20, 1 / 240e-12) == 16
    assert rb.fine_for(periods, 20, 1 / 200e-12) == 32
    with pytest.raises(ValueError):
        rb.fine_for({Point(20, 0): 230e-12, Point(20, 32): 250e-12}, 20, 4.0e9)


def test_point_periods_reads_each_window():
    t1, v1 = square(250e-12, 0.5, 5e-9)
    t2, v2 = square(200e-12, 0.5, 5e-9, start=5e-9 - 0.1e-12)
    t = np.concatenate([t1, t2 + 5e-9])
    v = np.concatenate([v1, v2])
    rows = [(Point(1, 0), 0.0, 1.0e-9, 4.5e-9), (Point(1, 32), 5e-9, 6.0e-9, 9.5e-9)]
    periods = rb.point_periods(t, [v], 0.7, rows)
    assert periods[Point(1, 0)] == pytest.approx(250e-12, rel=1e-4)
    assert periods[Point(1, 32)] == pytest.approx(200e-12, rel=1e-4)
    short = [(Point(1, 0), 0.0, 1.0e-9, 1.2e-9)]
    with pytest.raises(spice.SimulationError):
        rb.point_periods(t, [v], 0.7, short)


def test_point_periods_use_the_phase_with_two_edges_in_a_short_window():
    period = 250e-12
    t = np.arange(0.0, 5e-9, 0.5e-12)
    phases = [square(period, 0.5, 5e-9, step=0.5e-12, start=k * period / 6)[1] for k in range(6)]
    # a window of 1.25 periods: p0's second edge falls outside it, another phase has two
    begin = 2e-9 + 0.1 * period
    rows = [(Point(1, 0), 0.0, begin, begin + 1.25 * period)]
    assert rb.point_periods(t, phases, 0.7, rows)[Point(1, 0)] == pytest.approx(period, rel=1e-4)
    with pytest.raises(spice.SimulationError):
        rb.point_periods(t, phases[:1], 0.7, rows)


@pytest.mark.parametrize("duty", [0.40, 0.60])
def test_duty_of_known_answer(duty):
    t, v = square(250e-12, duty, 5e-9, step=0.5e-12)
    found, hz = rb.duty_of(t, v, 0.7, 1.0e-9)
    assert found == pytest.approx(100 * duty, abs=0.05)
    assert hz == pytest.approx(4.0e9, rel=1e-4)


def test_duty_of_needs_enough_periods():
    t, v = square(250e-12, 0.5, 2.5e-9, step=0.5e-12)
    with pytest.raises(spice.SimulationError):
        rb.duty_of(t, v, 0.7, 1.0e-9)


def test_schedule_and_bits():
    points = [Point(31, 32), Point(32, 32), Point(32, 0)]
    rows, stop = rb.schedule(points, lambda p: 500e-12)
    held = rb.HOLD_MARGIN * 500e-12
    assert rows[0][1] == 0.0
    assert rows[0][2] == pytest.approx(rb.START + rb.RING_START + rb.SETTLE_FIRST * held)
    assert rows[1][1] == pytest.approx(rows[0][3])
    assert rows[1][2] - rows[1][1] == pytest.approx(rb.SETTLE_BAND[5] * held)
    assert rows[2][2] - rows[2][1] == pytest.approx(rb.SETTLE_FINE * held)
    assert stop == pytest.approx(rows[-1][3])
    bits = rb.bit_sources(rows).splitlines()
    band5 = next(line for line in bits if line.startswith("Vband5 "))
    band0 = next(line for line in bits if line.startswith("Vband0 "))
    fine31 = next(line for line in bits if line.startswith("Vfine31 "))
    assert band5.count("{vdd}") == 1 and "pwl(0 0 2e-10 0 " in band5
    assert band0.count("{vdd}") == 2 and "pwl(0 0 2e-10 {vdd} " in band0
    # fine bits fall once, at the third point's change
    assert f"{rows[2][1]:.6g} {{vdd}}" in fine31


def test_environment_must_come_from_signoff(tmp_path):
    with pytest.raises(spice.SimulationError, match="SIGNOFF_DIR"):
        rb.dco_bench({})
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                   "SIGNOFF_PROCESS": "nokit"}
    with pytest.raises(spice.SimulationError, match="step cap"):
        rb.buffer_bench(environment)
