import numpy as np
import pytest

from pyrstep.blocks import phase_mux

PERIOD = 250e-12
VDD = 0.7
EDGE = 10e-12
STEP = 1e-12
SPACING = 3.4167
FIRST = 6.07


def requests():
    return PERIOD * (FIRST + SPACING * np.arange(len(phase_mux.MOVES)))


def square(t, delay):
    """A ring phase: rises at delay plus whole periods, half a period high, linear edges."""
    phase = np.mod(t - delay, PERIOD)
    rise = np.clip(phase / EDGE, 0, 1)
    fall = np.clip((phase - PERIOD / 2) / EDGE, 0, 1)
    return VDD * (rise - fall)


def record(landings=None, drop=None):
    """Bench record with every move landing at the given degrees after the earlier phase.

    landings maps a move index to (old bit degrees, new bit degrees); the rest land at 270.
    drop blanks one period of a from that time, so a loses an edge.
    """
    landings = landings or {}
    stop = requests()[-1] + 4 * PERIOD
    t = np.arange(0, stop, STEP)
    phases = {j: square(t, j * PERIOD / 6) for j in range(6)}
    columns = {f"v(p{j})": phases[j] for j in range(6)}
    on = {j: np.zeros_like(t) for j in range(6)}
    on[0][:] = VDD
    selected = np.zeros(len(t), dtype=int)
    for index, ((old, new), request) in enumerate(zip(phase_mux.MOVES, requests())):
        first = phase_mux.earlier(old, new)
        rise = first * PERIOD / 6 + EDGE / 2
        base = rise + PERIOD * np.ceil((request - rise) / PERIOD)
        old_deg, new_deg = landings.get(index, (270.0, 270.0))
        clear = base + old_deg / 360 * PERIOD
        set_ = base + new_deg / 360 * PERIOD
        on[old] = np.where(t >= clear, 0.0, on[old])
        on[new] = np.where(t >= set_, VDD, on[new])
        selected = np.where(t >= (clear + set_) / 2, new, selected)
    for j in range(6):
        columns[f"v(xmux.on{j})"] = on[j]
    stack = np.array([phases[j] for j in range(6)])
    a = stack[selected, np.arange(len(t))]
    ar = stack[(selected + 2) % 6, np.arange(len(t))]
    if drop is not None:
        a = np.where((t > drop) & (t < drop + PERIOD), 0.0, a)
    columns.update({"v(a)": a, "v(ar)": ar, "v(b)": VDD - a, "v(br)": VDD - ar})
    return t, columns


def test_every_move_lands_where_placed():
    t, columns = record()
    result = phase_mux.analyse(t, columns, PERIOD, requests(), out=False)
    assert result["pass"]
    assert len(result["moves"]) == 12
    for move in result["moves"]:
        assert move["old_deg"] == pytest.approx(270, abs=1)
        assert move["new_deg"] == pytest.approx(270, abs=1)
        assert move["inside"]
    assert not result["edges_lost_or_added"]


def test_late_and_early_landings_fail_and_are_named():
    t, columns = record({1: (250.0, 320.0), 7: (230.0, 260.0)})
    result = phase_mux.analyse(t, columns, PERIOD, requests(), out=False)
    assert not result["pass"]
    assert result["moves"][1]["new_deg"] == pytest.approx(320, abs=1)
    assert result["moves"][1]["old_deg"] == pytest.approx(250, abs=1)
    assert result["moves"][7]["old_deg"] == pytest.approx(230, abs=1)
    assert not result["moves"][1]["inside"] and not result["moves"][7]["inside"]
    assert result["moves"][0]["inside"]
    assert result["earliest_deg"] == pytest.approx(230, abs=1)
    assert result["latest_deg"] == pytest.approx(320, abs=1)


@pytest.mark.parametrize("first, second", [(250.0, 290.0), (290.0, 250.0)])
def test_earliest_and_latest_in_both_orders(first, second):
    t, columns = record({2: (first, first), 9: (second, second)})
    result = phase_mux.analyse(t, columns, PERIOD, requests(), out=False)
    assert result["earliest_deg"] == pytest.approx(250, abs=1)
    assert result["latest_deg"] == pytest.approx(290, abs=1)
    assert result["pass"]


def test_lost_edge_is_found():
    t, columns = record(drop=requests()[3] + 2 * PERIOD)
    result = phase_mux.analyse(t, columns, PERIOD, requests(), out=False)
    assert result["edges_lost_or_added"]
    assert not result["pass"]


def test_landing_wraps_past_360_degrees():
    rises = PERIOD * np.arange(4)
    assert phase_mux.landing_deg(PERIOD * 10 / 360, rises, PERIOD) == pytest.approx(10)
    # 370 degrees after the first rise is 10 degrees after the second
    assert phase_mux.landing_deg(PERIOD * 370 / 360, rises, PERIOD) == pytest.approx(10)
    assert phase_mux.landing_deg(PERIOD * (2 + 275 / 360), rises, PERIOD) == pytest.approx(275)


def test_landing_needs_a_rise_within_the_period():
    with pytest.raises(ValueError, match="did not rise"):
        phase_mux.landing_deg(PERIOD * 1.5, np.array([0.0]), PERIOD)
    with pytest.raises(ValueError, match="no rise"):
        phase_mux.landing_deg(-1e-12, np.array([0.0]), PERIOD)


def test_earlier_phase_of_each_direction():
    assert phase_mux.earlier(2, 3) == 2
    assert phase_mux.earlier(3, 2) == 2
    assert phase_mux.earlier(5, 0) == 5
    assert phase_mux.earlier(0, 5) == 5
    with pytest.raises(ValueError, match="not one step"):
        phase_mux.earlier(0, 2)
    with pytest.raises(ValueError):
        phase_mux.earlier(0, 6)


def test_missing_column_fails():
    t, columns = record()
    del columns["v(xmux.on3)"]
    with pytest.raises(ValueError, match="on3"):
        phase_mux.analyse(t, columns, PERIOD, requests(), out=False)
    t, columns = record()
    with pytest.raises(ValueError, match="out"):
        phase_mux.analyse(t, columns, PERIOD, requests(), out=True)


def test_garbled_record_fails():
    t, columns = record()
    columns["v(p2)"] = columns["v(p2)"].copy()
    columns["v(p2)"][5000] = np.nan
    with pytest.raises(ValueError):
        phase_mux.analyse(t, columns, PERIOD, requests(), out=False)


def test_bit_that_never_moves_fails():
    t, columns = record()
    columns["v(xmux.on1)"] = np.zeros_like(t)
    with pytest.raises(ValueError, match="did not set|did not clear"):
        phase_mux.analyse(t, columns, PERIOD, requests(), out=False)


def test_wrong_request_count_fails():
    t, columns = record()
    with pytest.raises(ValueError, match="request times"):
        phase_mux.analyse(t, columns, PERIOD, requests()[:-1], out=False)


def test_deck_fills_frequency_step_and_grid():
    text = phase_mux.deck(2e9, 4e-12, interpolator=False)
    assert "freq=2e+09" in text and "tmax=4p" in text and "full_load=0" in text
    assert "@GRID@" not in text
    with pytest.raises(Exception, match="maximum step"):
        phase_mux.deck(4e9, 0)
    with pytest.raises(Exception, match="outside"):
        phase_mux.deck(40e9)


def test_stretches_with_no_bit_and_two_bits():
    # old bit clears at 250, new sets at 290: 40 degrees with no bit on
    t, columns = record({4: (250.0, 290.0), 10: (290.0, 250.0)})
    result = phase_mux.analyse(t, columns, PERIOD, requests(), out=False)
    assert result["no_bit_s"] == pytest.approx(40 / 360 * PERIOD, abs=3e-12)
    assert result["two_bits_s"] == pytest.approx(40 / 360 * PERIOD, abs=3e-12)
    assert result["pass"]
