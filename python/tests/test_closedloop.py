import numpy as np
import pytest

from pyrstep import closedloop, spice


def test_reference_points_refuse_overlapping_edges():
    edges = closedloop.reference_edges(4, -3.0e-9, 2)
    with pytest.raises(spice.SimulationError):
        closedloop.reference_points(0.7, edges)


def test_fill_refuses_open_and_unknown_slots(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nV1 a 0 @LEVEL@\n.tran 1p @STOP@\n")
    assert closedloop.fill(deck, {"LEVEL": "0.7", "STOP": "1n"}).splitlines()[1] == "V1 a 0 0.7"
    with pytest.raises(spice.SimulationError):
        closedloop.fill(deck, {"LEVEL": "0.7"})
    with pytest.raises(spice.SimulationError):
        closedloop.fill(deck, {"LEVEL": "0.7", "STOP": "1n", "SPARE": "1"})


def decision(**change):
    case = dict(
        counts=[16] * 30,
        err_half=[15, 15, 11, 7, 5, 3, 1, 1, 1, -1, 1, -1] + [1, -1] * 9,
        word=[16.0, 15.5, 15.2, 15.1, 15.05] + [15.0] * 25,
        edge_steps=[7.9, 8.4, 6.1, 4.1, 2.9, 1.8, 1.1, 0.6, 0.3, 0.2, 0.1, 0.05],
        delay_error_s=2e-12,
        start_error_s=37e-12,
        settle={"settled": 1},
    )
    case.update(change)
    return closedloop.loop_decision(**case)


def test_loop_decision_passes_a_clean_run():
    assert all(decision().values())


def test_loop_decision_passes_a_run_from_the_late_side():
    checks = decision(err_half=[-17, -9, -5, -3, -1, 1, -1, -1] + [1, -1] * 11,
                      word=[15.0, 15.6] + [16.0] * 28,
                      edge_steps=[-8.6, -4.5, -2.4, -1.2, -0.6, 0.1, -0.2, 0.0], start_error_s=-41e-12)
    assert all(checks.values())


def test_loop_decision_passes_a_saturated_reading_while_the_edges_lie_past_the_chain():
    # ff in a development run: 34 ps is 8.8 steps of 3.86 ps, past the chain's +7.5
    checks = decision(err_half=[13, 13, 15, 13, 11, 9, 7, 7, 5, 5, 3, 1] + [1, -1] * 9,
                      edge_steps=[8.8, 8.45, 8.83, 7.79, 6.71, 5.67, 4.59, 4.31, 3.1, 2.2, 1.2, 0.4])
    assert all(checks.values())


@pytest.mark.parametrize("change, failed", [
    ({"edge_steps": [7.9, 6.4, 6.1, 4.1, 2.9, 1.8, 1.1, 0.6, 0.3, 0.2, 0.1, 0.05]}, "range_ok"),
    ({"counts": [16, 16, 15, 16]}, "count_ok"),
    ({"word": [16.0, 16.5] + [16.6] * 28}, "sign_ok"),
    ({"err_half": [15, 15, 11, 15, 5, 3, 1, 1, 1, -1, 1, -1] + [1, -1] * 9}, "range_ok"),
    ({"err_half": [15, 15, 11, 7, 5, 3, 1, 1, 1, -1, 1, -1] + [1, -1] * 8 + [1, -17]}, "range_ok"),
    ({"err_half": [15, -17, 11, 7, 5, 3, 1, 1, 1, -1, 1, -1] + [1, -1] * 9}, "range_ok"),
    ({"start_error_s": 29e-12}, "start_ok"),
    ({"start_error_s": -29e-12}, "start_ok"),
    ({"settle": {"settled": 0}}, "settle_ok"),
    ({"delay_error_s": 125e-12}, "delay_ok"),
    ({"delay_error_s": -11e-12}, "delay_ok"),
])
def test_loop_decision_catches_each_fault(change, failed):
    checks = decision(**change)
    assert checks[failed] == 0
    assert sum(1 for value in checks.values() if not value) == 1


def test_loop_decision_refuses_a_first_reading_against_the_edges():
    checks = decision(edge_steps=[-7.9, -8.4, -6.1, -4.1, -2.9, -1.8, -1.1, -0.6, -0.3, -0.2, -0.1, 0.0])
    assert checks["start_ok"] == 0 and checks["range_ok"] == 0


def test_loop_decision_garbled_input_fails():
    with pytest.raises(ValueError):
        decision(err_half=[11, float("nan"), 5])
    with pytest.raises(ValueError):
        decision(word=[16.0, 15.5])
    with pytest.raises(ValueError):
        decision(delay_error_s=float("nan"))
    with pytest.raises(ValueError):
        decision(start_error_s=float("nan"))


def test_settling_known_answer():
    assert closedloop.HOLD_CYCLES == 16
    times = 20e-9 + 4e-9 * np.arange(30)
    err = np.array([6.5, 4.5, 2.5, 1.5, 0.5, 1.5, 0.5] + [0.5, -0.5] * 11 + [0.5])
    fb = 20e-9 + 4e-9 * np.arange(31)
    settled = closedloop.settling(times, err, fb)
    assert settled["settled"] == 1
    assert settled["settled_s"] == pytest.approx(times[6])
    assert settled["hold_cycles"] == 23
    assert settled["hold_ppm"] == pytest.approx(0.0, abs=1e-6)


def test_settling_refuses_a_short_hold_and_a_late_reading():
    times = 20e-9 + 4e-9 * np.arange(20)
    fb = 20e-9 + 4e-9 * np.arange(21)
    short = np.array([6.5, 4.5, 2.5, 1.5, 0.5] + [0.5, -0.5] * 7 + [0.5])
    assert closedloop.settling(times[:len(short)], short, fb)["settled"] == 0
    late = np.array([0.5, -0.5] * 9 + [1.5, 0.5])
    assert closedloop.settling(times, late, fb)["settled"] == 0


def test_settling_takes_sixteen_cycles_with_edge_jitter_and_not_fifteen():
    times = 20e-9 + 4e-9 * np.arange(21)
    times[-1] -= 1e-12
    fb = 20e-9 + 4e-9 * np.arange(22)
    sixteen = np.array([6.5, 4.5, 2.5, 1.5] + [0.5, -0.5] * 8 + [0.5])
    assert len(sixteen) == len(times)
    assert closedloop.settling(times, sixteen, fb)["settled"] == 1
    assert closedloop.settling(times, sixteen, fb)["hold_cycles"] == 16
    fifteen = np.array([6.5, 4.5, 2.5, 2.5, 1.5] + [0.5, -0.5] * 8)
    assert len(fifteen) == len(times)
    assert closedloop.settling(times, fifteen, fb)["settled"] == 0


def test_settling_refuses_a_hold_off_frequency():
    times = 20e-9 + 4e-9 * np.arange(20)
    err = np.array([0.5, -0.5] * 10)
    fb = 20e-9 + 4e-9 * np.arange(21)
    assert closedloop.settling(times, err, fb)["settled"] == 1
    fb = 20e-9 + 4e-9 * (1 + 200e-6) * np.arange(21)
    assert closedloop.settling(times, err, fb)["settled"] == 0


def test_cpu_parts_sort_runs_by_folder(tmp_path):
    from pyrstep import profile

    runs = {"loop": ("loop.sp", 900.0), "count_b54_f2": ("count.sp", 40.0), "count_b54_f18": ("count.sp", 45.0),
            "tdc": ("tdc_tb.sp", 30.0), "interpolator/trim3": ("interpolator_tb.sp", 20.0),
            "tdc_range": ("tdc_range_tb.sp", 70.0), "arbiter/run0": ("arbiter_tb.sp", 7.0)}
    for folder, (deck, cpu) in runs.items():
        (tmp_path / folder).mkdir(parents=True)
        profile.write(tmp_path / folder, deck, {"deck": deck, "cpu_s": cpu})
    parts = closedloop.cpu_parts(tmp_path)
    assert parts == {"cpu_blocks_s": 50.0, "cpu_cases_s": 77.0, "cpu_counts_s": 85.0, "cpu_loop_s": 900.0}


def test_cpu_parts_without_runs_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        closedloop.cpu_parts(tmp_path / "missing")


def bank_record(ref_times, errors, delay_s, extra):
    """Fine bits of a bank at code 10, with bit 10 also set over the given (start, stop) spans."""
    t = np.linspace(ref_times[0] - 1e-9, ref_times[-1] + 1e-9, 200001)
    columns = {f"v(fine{i})": np.full(len(t), 0.7 if i < 10 else 0.0) for i in range(32)}
    for start, stop in extra:
        columns["v(fine10)"] = np.where((t >= start) & (t < stop), 0.7, columns["v(fine10)"])
    return t, columns


def test_held_codes_known_answer():
    ref = 21.4e-9 + 4e-9 * np.arange(4)
    errors = np.array([30e-12, 20e-12, 10e-12, 5e-12])
    delay = 158e-12
    fb = ref - errors
    # bit 10 set over all of the first interval and a quarter of the third
    t, columns = bank_record(ref, errors, delay, [(fb[0] - delay, fb[1] - delay),
                                                  (fb[2] - delay, fb[2] - delay + (fb[3] - fb[2]) / 4)])
    starts, codes = closedloop.held_codes(t, columns, 0.7, ref, errors, delay)
    assert starts == pytest.approx(fb[:-1] - delay)
    assert codes == pytest.approx([11.0, 10.0, 10.25], abs=1e-3)


def test_held_codes_refuse_a_missing_cycle_or_bit():
    ref = 21.4e-9 + 4e-9 * np.array([0, 1, 3])
    errors = np.zeros(3)
    t, columns = bank_record(ref, errors, 0.0, [])
    with pytest.raises(spice.SimulationError):
        closedloop.held_codes(t, columns, 0.7, ref, errors, 0.0)
    ref = ref[:2]
    del columns["v(fine31)"]
    with pytest.raises(KeyError):
        closedloop.held_codes(t, columns, 0.7, ref, errors[:2], 0.0)
