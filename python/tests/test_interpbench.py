import numpy as np
import pytest

from pyrstep import interpbench as bench

PERIOD = 250e-12


def ideal(period=PERIOD, offset=60e-12):
    return (offset + np.arange(bench.CODES) * period / bench.CODES) % period


def test_decode_follows_the_coding_table():
    assert [bench.decode(c) for c in range(6)] == [(0, t) for t in (0, 3, 6, 9, 12, 15)]
    assert [bench.decode(c) for c in range(6, 11)] == [(1, t) for t in (2, 5, 8, 11, 14)]
    assert [bench.decode(c) for c in range(11, 16)] == [(2, t) for t in (1, 4, 7, 10, 13)]
    assert [bench.decode(c + 16) for c in range(16)] == [(k + 3, t) for k, t in map(bench.decode, range(16))]
    assert sorted(bench.decode(c)[1] for c in range(16)) == list(range(16))
    assert bench.code_at(4, 8) == 24
    with pytest.raises(ValueError):
        bench.decode(32)


def test_inl_of_ideal_codes_is_zero_even_wrapped():
    share, peak = bench.inl(ideal(), PERIOD)
    assert peak < 1e-12
    assert np.allclose(share, 0)


def test_inl_of_one_late_code_scales_with_it():
    delays = ideal()
    delays[7] += 2e-12
    share, peak = bench.inl(delays, PERIOD)
    assert peak == pytest.approx(2e-12 * (1 - 1 / 32) / PERIOD)
    assert np.argmax(np.abs(share)) == 7
    delays[7] += 2e-12
    assert bench.inl(delays, PERIOD)[1] == pytest.approx(2 * peak)


def test_inl_of_a_slope_error_peaks_at_the_ends():
    delays = ideal() + np.arange(bench.CODES) * 0.1e-12
    share, peak = bench.inl(delays, PERIOD)
    assert peak == pytest.approx(15.5 * 0.1e-12 / PERIOD)
    assert share[0] < 0 < share[-1]


def test_inl_rejects_a_short_or_broken_list():
    with pytest.raises(ValueError):
        bench.inl(ideal()[:31], PERIOD)
    delays = ideal()
    delays[3] = np.nan
    with pytest.raises(ValueError):
        bench.inl(delays, PERIOD)


def test_monotonic_catches_two_swapped_codes_and_a_half_period_jump():
    assert bench.monotonic(ideal(), PERIOD)[0]
    swapped = ideal()
    swapped[[9, 10]] = swapped[[10, 9]]
    assert not bench.monotonic(swapped, PERIOD)[0]
    flipped = ideal()
    flipped[20] = (flipped[20] + PERIOD / 2) % PERIOD
    assert not bench.monotonic(flipped, PERIOD)[0]
    assert bench.inl(flipped, PERIOD)[1] > 0.4


def test_read_delay_finds_the_rises_from_the_grid():
    grid = 200e-12
    rises = grid + 37e-12 + np.arange(10) * PERIOD
    delay, inside = bench.read_delay(rises, grid + 8.5 * PERIOD, 2, grid, PERIOD)
    assert delay == pytest.approx(37e-12)
    assert len(inside) == 2
    alternating = rises + np.where(np.arange(10) % 2, 0.5e-12, -0.5e-12)
    assert bench.read_delay(alternating, grid + 8.5 * PERIOD, 2, grid, PERIOD)[0] == pytest.approx(37e-12)


def test_read_delay_fails_on_a_lost_or_extra_edge_or_a_jump():
    grid = 0.0
    rises = 37e-12 + np.arange(10) * PERIOD
    with pytest.raises(ValueError):
        bench.read_delay(np.delete(rises, 7), 7.5 * PERIOD, 2, grid, PERIOD)
    with pytest.raises(ValueError):
        bench.read_delay(np.sort(np.append(rises, 6.9 * PERIOD)), 7.5 * PERIOD, 2, grid, PERIOD)
    jumped = rises.copy()
    jumped[7] += PERIOD / 2
    with pytest.raises(ValueError):
        bench.read_delay(jumped, 7.9 * PERIOD, 2, grid, PERIOD)


def test_settled_vstart_reads_the_drift_of_the_two_period_mean():
    t = np.linspace(0, 4e-9, 4001)
    flat = np.full_like(t, 0.3)
    assert bench.settled_vstart(t, flat, 3e-9, PERIOD) == pytest.approx((0.3, 0.0))
    slope = 0.2e-3 / PERIOD
    ramp = 0.3 + slope * t
    mean, moved = bench.settled_vstart(t, ramp, 3e-9, PERIOD)
    assert moved == pytest.approx(0.2e-3, rel=1e-6)
    assert mean == pytest.approx(0.3 + slope * (3e-9 - PERIOD), rel=1e-9)
    assert bench.settled_vstart(t, 0.3 + 2 * slope * t, 3e-9, PERIOD)[1] == pytest.approx(0.4e-3, rel=1e-6)
    with pytest.raises(ValueError):
        bench.settled_vstart(t, flat, 0.3e-9, PERIOD)


def line(crossing, step=1e-12):
    return lambda code: (code - crossing) * step


def test_search_keeps_a_bit_while_tap_16_is_early():
    assert bench.sar(line(9.3)) == (9, [32, 16, 8, 12, 10, 9])
    assert bench.sar(line(40.6))[0] == 40
    assert bench.sar(line(0.5))[0] == 0


def test_last_decision_takes_the_nearer_code_both_ways():
    assert bench.last_decision(9, line(9.9)) == 10
    assert bench.last_decision(9, line(9.1)) == 9
    assert bench.last_decision(9, line(9.5)) == 9
    with pytest.raises(ValueError):
        bench.last_decision(63, line(70))
    with pytest.raises(ValueError):
        bench.last_decision(0, line(0.2))


def test_trim_decision_from_measured_candidates():
    measured = {code: line(9.9)(code) for code in bench.candidates(9.6)}
    found = bench.trim_decision(measured)
    assert (found["search"], found["trim"], found["nearest"]) == (9, 10, 10)
    assert found["residual_steps"] == pytest.approx(0.1)
    assert found["search_residual_steps"] == pytest.approx(-0.9)
    assert found["end_distance"] == 10
    below = bench.trim_decision({code: line(9.2)(code) for code in bench.candidates(9.6)})
    assert below["trim"] == 9 and below["residual_steps"] == pytest.approx(-0.2)


def test_trim_decision_asks_again_when_the_candidates_miss():
    with pytest.raises(bench.Unbracketed) as miss:
        bench.trim_decision({code: line(20.4)(code) for code in bench.candidates(9.6)})
    assert miss.value.args[0] == pytest.approx(20.4)
    with pytest.raises(ValueError):
        bench.trim_decision({code: -line(9.9)(code) for code in bench.candidates(9.6)})
    with pytest.raises(ValueError):
        bench.trim_decision({8: -1e-12})


def test_candidates_stay_inside_the_bank():
    assert bench.candidates(9.6) == [9, 10, 11]
    assert bench.candidates(9.4) == [8, 9, 10]
    assert bench.candidates(0.2) == [1, 2, 3]
    assert bench.candidates(80) == [60, 61, 62]


def move(before, after, shift, periods=3, alternation=0.5e-12):
    toggle = np.where(np.arange(14) % 2, alternation, -alternation)
    rises = np.concatenate([before + np.arange(11) * PERIOD, after + np.arange(11, 11 + periods) * PERIOD])
    rises = rises + toggle[:len(rises)]
    return rises, rises[9:11], rises[-2:]


def test_move_check_passes_a_clean_sextant_move_either_way():
    for shift in (PERIOD / 6, -PERIOD / 6):
        rises, before, after = move(50e-12, 50e-12 + shift, shift)
        ok, distance = bench.move_check(rises, before, after, PERIOD, shift)
        assert ok and distance < 1e-9


def test_move_check_fails_an_extra_or_lost_edge_or_a_wrong_step():
    shift = PERIOD / 6
    rises, before, after = move(50e-12, 50e-12 + shift, shift)
    extra = np.sort(np.append(rises, rises[11] - PERIOD / 2))
    assert not bench.move_check(extra, before, after, PERIOD, shift)[0]
    assert not bench.move_check(np.delete(rises, 11), before, after, PERIOD, shift)[0]
    rises, before, after = move(50e-12, 50e-12 + shift + PERIOD / 2, shift)
    assert not bench.move_check(rises, before, after, PERIOD, shift)[0]
    with pytest.raises(ValueError):
        bench.move_check(rises, after, before, PERIOD, shift)


def test_move_check_reads_a_rise_between_the_grids_by_its_own_parity():
    shift = PERIOD / 6
    rises, before, after = move(50e-12, 50e-12 + shift, shift)
    assert bench.move_check(rises, before, after, PERIOD, shift)[1] < 1e-9
    rises[11] -= shift / 4
    ok, distance = bench.move_check(rises, before, after, PERIOD, shift)
    assert ok and distance == pytest.approx(shift / 4 / PERIOD)
    rises[11] -= shift / 4
    assert bench.move_check(rises, before, after, PERIOD, shift)[1] == pytest.approx(shift / 2 / PERIOD)
    rises[11] -= shift / 2
    assert bench.move_check(rises, before, after, PERIOD, shift)[1] < 1e-9


def trapezoid(t, rise, fall, edge, period):
    phase = (t - rise + period / 4) % period - period / 4
    high = (fall - rise) % period
    up = np.clip(phase / edge + 0.5, 0, 1)
    down = np.clip((phase - high) / edge + 0.5, 0, 1)
    return 0.7 * (up - down)


def test_ring_edges_recovers_the_crossings_and_edge_times():
    period = 250e-12
    t = np.arange(0, 2e-9, 0.5e-12)
    phases = [trapezoid(t, 300e-12 + k * period / 6, 300e-12 + k * period / 6 + period / 2, (20 + k) * 1e-12, period)
              for k in range(6)]
    edges, found = bench.ring_edges(t, phases, 0.7, 1.0e-9, 1.4e-9)
    assert found == pytest.approx(period, rel=1e-6)
    for k in range(6):
        rise, fall, rise_time, fall_time = edges[k]
        assert bench.wrap(rise - k * period / 6, period) == pytest.approx(0, abs=1e-14)
        assert bench.wrap(fall - rise - period / 2, period) == pytest.approx(0, abs=1e-14)
        assert rise_time == pytest.approx(0.6 * (20 + k) * 1e-12, rel=1e-3)
        assert fall_time == pytest.approx(0.6 * (20 + k) * 1e-12, rel=1e-3)


def source_wave(text, phase, t, vdd=0.7):
    line = next(x for x in text.splitlines() if x.startswith(f"Bring{phase} "))
    expression = line.split("v=", 1)[1].replace("{vdd}", repr(vdd))
    return np.array([eval(expression, {"tanh": np.tanh, "floor": np.floor, "time": x}) for x in t])


def test_replay_sources_place_each_phase_and_its_edge_times():
    edges = {k: (k * PERIOD / 6, k * PERIOD / 6 + PERIOD / 2, (12 + k) * 1e-12, 18e-12) for k in range(6)}
    text = bench.replay_sources(edges, PERIOD)
    assert text.count("Bring") == 6 and "Rring5 ring5 p5 300" in text
    t = np.arange(0, 2e-9, 0.05e-12)
    for k in (0, 2, 5):
        wave = source_wave(text, k, t)
        rises = bench.measure.edges(t, wave, 0.35, "rise", 0.14)
        falls = bench.measure.edges(t, wave, 0.35, "fall", 0.14)
        assert np.diff(rises) == pytest.approx(PERIOD, rel=1e-6)
        assert bench.wrap(rises[2] - bench.PHASE_START - k * PERIOD / 6, PERIOD) == pytest.approx(0, abs=1e-15)
        assert bench.wrap(falls[2] - rises[2] - PERIOD / 2, PERIOD) == pytest.approx(0, abs=1e-15)
        low = bench.measure.edges(t, wave, 0.14, "rise")
        high = bench.measure.edges(t, wave, 0.56, "rise")
        assert high[2] - low[2] == pytest.approx((12 + k) * 1e-12, rel=1e-3)


def test_replay_sources_reject_garbled_edges():
    edges = {k: (k * PERIOD / 6, k * PERIOD / 6 + PERIOD / 2, 20e-12, 30e-12) for k in range(6)}
    with pytest.raises(ValueError):
        bench.replay_sources({k: edges[k] for k in range(5)}, PERIOD)
    with pytest.raises(ValueError):
        bench.replay_sources({**edges, 3: (0.0, PERIOD / 2, PERIOD / 2, 30e-12)}, PERIOD)
    with pytest.raises(ValueError):
        bench.replay_sources({**edges, 3: (0.0, PERIOD / 10, 20e-12, 30e-12)}, PERIOD)
    with pytest.raises(ValueError):
        bench.replay_sources(edges, 0.0)


def test_schedule_and_segments_fit_their_reads():
    segments = bench.code_segments(20, PERIOD, bench.LINE_HOLDS)
    labels = [s.label for s in segments]
    assert sorted(int(x.split()[1]) for x in labels if x.startswith("code ") and "again" not in x) == list(range(32))
    rows, stop = bench.schedule(segments, PERIOD)
    assert stop == pytest.approx(sum(s.hold for s in segments))
    for segment in segments:
        if segment.label.startswith("code ") and "again" not in segment.label:
            code = int(segment.label.split()[1])
            assert (segment.sel, segment.tap) == bench.decode(code)
    with pytest.raises(ValueError):
        bench.schedule([bench.Segment(0, 17, 0, 1e-9, 2, "bad")], PERIOD)
    with pytest.raises(ValueError):
        bench.schedule([bench.Segment(0, 0, 0, 0.3e-9, 2, "short")], PERIOD)


def test_settle_time_finds_where_the_mean_stops_moving_for_good():
    t = np.linspace(5e-15, 10e-9, 20001)
    change = 2e-9
    vstart = 0.3 + np.where(t > change, 15e-3 * (1 - np.exp(-(t - change) / 0.25e-9)), 0.0)
    settle = bench.settle_time(t, vstart, change, 9e-9, PERIOD)
    assert 1.0e-9 < settle < 1.8e-9
    slower = 0.3 + np.where(t > change, 15e-3 * (1 - np.exp(-(t - change) / 0.5e-9)), 0.0)
    assert bench.settle_time(t, slower, change, 9e-9, PERIOD) == pytest.approx(2 * settle, rel=0.25)
    ramp = 0.3 + 1e6 * t
    assert bench.settle_time(t, ramp, change, 9e-9, PERIOD) is None
    assert bench.settle_time(t, vstart, 0.0, 9e-9, PERIOD) > settle


def test_holds_take_the_slowest_settle_with_margin_and_fail_on_none():
    settles = {"next trim 4": 4e-9, "next trim 12": 1e-9, "tap16 trim 12": 5e-9, "tap16 trim 4": 2e-9,
               "probe tap 15": 1.5e-9, "probe tap 16": 1.8e-9, "probe tap 0": 6e-9, "probe select": 2.5e-9}
    holds = bench.holds_from(settles, PERIOD)
    reads = bench.READS * PERIOD
    assert holds.power_up == pytest.approx(1.3 * 4e-9 - reads)
    assert holds.window == pytest.approx(1.3 * 5e-9 - reads)
    assert holds.trim == pytest.approx(1.3 * 2e-9 - reads)
    assert holds.tap == pytest.approx(1.3 * 1.8e-9 - reads)
    assert holds.back == pytest.approx(1.3 * 6e-9 - reads)
    assert holds.select == pytest.approx(1.3 * 2.5e-9 - reads)
    with pytest.raises(bench.spice.SimulationError):
        bench.holds_from({**settles, "probe tap 16": None}, PERIOD)


def test_nominal_monotonic_needs_the_nominal_circuit_judged_at_every_target():
    good, bad = {"monotonic": True}, {"monotonic": False}
    assert bench.nominal_monotonic({("nominal", 4e9): good, ("nominal", 2e9): good}, (4e9, 2e9)) == 1
    assert bench.nominal_monotonic({("nominal", 4e9): good, ("nominal", 2e9): bad}, (4e9, 2e9)) == 0
    assert bench.nominal_monotonic({("nominal", 4e9): bad, ("nominal", 2e9): good}, (4e9, 2e9)) == 0
    assert bench.nominal_monotonic({("nominal", 4e9): {"failed": "x"}, ("seed1", 4e9): good}, (4e9,)) is None
    assert bench.nominal_monotonic({("nominal", 4e9): good}, (4e9, 2e9)) is None


def test_read_delay_keeps_both_rises_of_a_slowly_drifting_delay():
    grid = 0.0
    # out's delay grows 0.05 ps a period, so two rises span a little more than two periods
    rises = 37e-12 + np.arange(10) * (PERIOD + 0.05e-12)
    end = rises[9] - 0.01e-12
    delay, inside = bench.read_delay(rises, end, 2, grid, PERIOD)
    assert list(inside) == list(rises[7:9])
    assert delay == pytest.approx(37e-12 + 7.5 * 0.05e-12, abs=1e-15)


def test_read_delay_fails_when_the_last_rise_is_missing_at_the_end():
    rises = 37e-12 + np.arange(10) * PERIOD
    with pytest.raises(ValueError):
        bench.read_delay(rises[:8], rises[8] + 0.3 * PERIOD, 2, 0.0, PERIOD)


def _segments(period):
    return [bench.Segment(1, 0, 9, 3e-9 + 2 * period, 2, "first"),
            bench.Segment(1, 0, 10, 1e-9 + 2 * period, 2, "second")]


def test_stretched_doubles_only_the_named_settle_and_keeps_the_reads():
    period = PERIOD
    first, second = bench.stretched(_segments(period), ["second"], period)
    assert first.hold == pytest.approx(3e-9 + 2 * period)
    assert second.hold == pytest.approx(2e-9 + 2 * period)
    assert second.reads == 2 and second.label == "second"
    with pytest.raises(ValueError):
        bench.stretched(_segments(period), ["third"], period)
    with pytest.raises(ValueError):
        bench.stretched(_segments(period), ["first"], period, factor=1.0)


def _read(segment, moved):
    return bench.Read(segment, 0.0, 1e-9, 40e-12, 0.3, moved, np.array([1e-9]))


def test_run_segments_runs_again_with_the_moving_settle_longer(monkeypatch, tmp_path):
    calls = []

    def once(folder, header, netlist, segments, period, phases, process, log=print, line=False):
        calls.append((folder.name, [segment.hold for segment in segments]))
        moved = 0.5e-3 if len(calls) == 1 else 0.02e-3
        return [_read(segments[0], 0.0), _read(segments[1], moved)], np.array([]), 10.0

    monkeypatch.setattr(bench, "_run_once", once)
    reads, _, cpu = bench.run_segments(tmp_path / "trim", "h", "n", _segments(PERIOD), PERIOD, "", "tt",
                                       log=lambda text: None)
    assert [name for name, _ in calls] == ["trim", "trim_hold1"]
    assert calls[1][1][0] == pytest.approx(calls[0][1][0])
    assert calls[1][1][1] == pytest.approx(2e-9 + 2 * PERIOD)
    assert cpu == pytest.approx(20.0)
    assert reads[1].moved < bench.VSTART_MOVED_V


def test_run_segments_fails_when_vstart_never_settles(monkeypatch, tmp_path):
    calls = []

    def once(folder, header, netlist, segments, period, phases, process, log=print, line=False):
        calls.append(folder.name)
        return [_read(segments[0], 0.3e-3), _read(segments[1], 0.0)], np.array([]), 10.0

    monkeypatch.setattr(bench, "_run_once", once)
    with pytest.raises(bench.spice.SimulationError, match="still moving"):
        bench.run_segments(tmp_path / "codes", "h", "n", _segments(PERIOD), PERIOD, "", "tt", log=lambda text: None)
    assert calls == ["codes", "codes_hold1", "codes_hold2"]
