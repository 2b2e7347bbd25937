import numpy as np
import pytest

from pyrstep import measure
from pyrstep.waveform import read_wrdata

VDD = 0.7


def clock(frequency, high=0.5, span=20e-9, edge=5e-12, delay=100e-12, seed=1):
    """Trapezoid clock on an uneven time grid, with rises centred at delay + k / frequency."""
    rng = np.random.default_rng(seed)
    t = np.cumsum(rng.uniform(0.3e-12, 1.7e-12, int(span / 0.5e-12)))
    t = t[t < span]
    period = 1 / frequency
    phase = np.mod(t - delay + edge / 2, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high * period) / edge, 0, 1)
    return t, VDD * (rise - fall)


def test_frequency_of_4ghz_clock():
    t, v = clock(4.0e9)
    rises = measure.edges(t, v, VDD / 2)
    assert measure.frequency(rises) == pytest.approx(4.0e9, rel=1e-6)
    assert len(rises) == 80


def test_frequency_of_2ghz_clock_is_not_doubled():
    t, v = clock(2.0e9)
    assert measure.frequency(measure.edges(t, v, VDD / 2)) == pytest.approx(2.0e9, rel=1e-6)
    assert measure.frequency(measure.edges(t, v, VDD / 2, "fall")) == pytest.approx(2.0e9, rel=1e-6)


def test_rise_and_fall_are_not_swapped():
    t, v = clock(4.0e9, high=0.4)
    rises = measure.edges(t, v, VDD / 2, "rise")
    falls = measure.edges(t, v, VDD / 2, "fall")
    assert rises[:3] == pytest.approx([100e-12, 350e-12, 600e-12], abs=1e-15)
    assert falls[:3] == pytest.approx([200e-12, 450e-12, 700e-12], abs=1e-15)


def test_duty_reads_high_fraction():
    t, v = clock(4.0e9, high=0.4)
    assert measure.duty(t, v, VDD / 2) == pytest.approx(40.0, abs=1e-3)
    assert measure.duty(t, VDD - v, VDD / 2) == pytest.approx(60.0, abs=1e-3)


def test_hysteresis_ignores_a_glitch():
    t = np.linspace(0, 4e-9, 4001)
    v = np.where(np.arange(len(t)) % 1000 < 500, 0.0, VDD)
    v[200:211] = 0.4
    assert len(measure.edges(t, v, VDD / 2)) == 5
    rises = measure.edges(t, v, VDD / 2, hysteresis=0.2)
    assert rises == pytest.approx([0.4995e-9, 1.4995e-9, 2.4995e-9, 3.4995e-9], abs=1e-15)
    falls = measure.edges(t, v, VDD / 2, "fall", hysteresis=0.2)
    assert falls[0] == pytest.approx(0.9995e-9, abs=1e-15)


def test_missing_edges_raise():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError, match="0 rise edges"):
        measure.edges(t, np.zeros_like(t), VDD / 2)
    with pytest.raises(ValueError, match="1 rise edges"):
        measure.edges(t, np.where(t > 0.5e-9, VDD, 0.0), VDD / 2)
    with pytest.raises(ValueError, match="at least two edges"):
        measure.frequency([1e-9])
    with pytest.raises(ValueError, match="direction"):
        measure.edges(t, t, 0.5, "rising")


@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0]),
    ([0.0], [0.0]),
])
def test_garbled_record_raises(t, v):
    with pytest.raises(ValueError):
        measure.edges(t, v, 0.5, minimum=0)
    with pytest.raises(ValueError):
        measure.power(t, v, VDD)


def test_early_feedback_gives_positive_error():
    ref = 4e-9 * np.arange(5)
    times, errors = measure.phase_error(ref, ref - 20e-12)
    assert errors == pytest.approx([20e-12] * 5)
    assert times == pytest.approx(ref)
    _, errors = measure.phase_error(ref, ref + 20e-12)
    assert errors == pytest.approx([-20e-12] * 5)


def test_phase_error_takes_the_nearer_feedback_edge():
    ref = 4e-9 * np.arange(1, 4)
    fb = np.sort(np.concatenate([ref - 10e-12, ref + 30e-12]))
    assert measure.phase_error(ref, fb)[1] == pytest.approx([10e-12] * 3)
    fb = np.sort(np.concatenate([ref - 30e-12, ref + 10e-12]))
    assert measure.phase_error(ref, fb)[1] == pytest.approx([-10e-12] * 3)


def test_phase_error_skips_unmatched_edges():
    ref = 4e-9 * np.arange(4)
    times, errors = measure.phase_error(ref, [5e-12, 8e-9 - 3e-12])
    assert times == pytest.approx([0.0, 8e-9])
    assert errors == pytest.approx([-5e-12, 3e-12])
    with pytest.raises(ValueError, match="no fb edge"):
        measure.phase_error(ref, [20e-9, 30e-9])
    with pytest.raises(ValueError, match="no ref or no fb"):
        measure.phase_error(ref, [])
    with pytest.raises(ValueError, match="fb edges must be"):
        measure.phase_error(ref, [4e-9, 0.0])
    with pytest.raises(ValueError, match="two ref edges or a period"):
        measure.phase_error([0.0], [0.0])
    assert measure.phase_error([0.0], [1e-12], period=4e-9)[1] == pytest.approx([-1e-12])


def test_settling_time():
    times = 4e-9 * np.arange(50)
    errors = 40 * np.exp(-times / 20e-9)
    assert measure.settling_time(times, errors, 1.0, 40e-9) == pytest.approx(76e-9)


def test_settling_time_follows_the_last_excursion():
    times = 4e-9 * np.arange(40)
    early = np.zeros(40)
    early[3] = 5
    late = np.zeros(40)
    late[30] = -5
    assert measure.settling_time(times, early, 1.0, 0.0) == pytest.approx(16e-9)
    assert measure.settling_time(times, late, 1.0, 0.0) == pytest.approx(124e-9)
    both = early + late
    assert measure.settling_time(times, both, 1.0, 0.0) == pytest.approx(124e-9)


def test_settling_failures_raise():
    times = 4e-9 * np.arange(40)
    errors = np.zeros(40)
    errors[-1] = 2
    with pytest.raises(ValueError, match="still outside"):
        measure.settling_time(times, errors, 1.0, 0.0)
    errors[-1] = 0
    errors[30] = 2
    with pytest.raises(ValueError, match="held only"):
        measure.settling_time(times, errors, 1.0, 60e-9)


def test_lock_decision():
    errors = [0, 1, -1, 0, 1, 0, -1, 0]
    locked, detail = measure.lock_decision(errors, 4.0e9 * (1 + 50e-6), 4.0e9)
    assert locked
    assert detail["frequency_ppm"] == pytest.approx(50.0)
    assert detail["cycles"] == 8


def test_lock_decision_reports_worst_error_in_either_order():
    locked, detail = measure.lock_decision([0, 1, -2, 0], 4.0e9, 4.0e9)
    assert not locked and detail["worst_steps"] == -2 and not detail["errors_held"]
    locked, detail = measure.lock_decision([0, -1, 2, 0], 4.0e9, 4.0e9)
    assert not locked and detail["worst_steps"] == 2 and detail["frequency_held"]


def test_lock_decision_rejects_wrong_frequency():
    assert not measure.lock_decision([0, 0], 4.0e9 * (1 + 150e-6), 4.0e9)[0]
    assert not measure.lock_decision([0, 0], 4.0e9 * (1 - 150e-6), 4.0e9)[0]
    assert not measure.lock_decision([0, 0], 2.0e9, 4.0e9)[0]
    assert measure.lock_decision([0, 0], 4.0e9 * (1 + 150e-6), 4.0e9, ppm=200)[0]
    assert measure.lock_decision([2, -2], 4.0e9, 4.0e9, steps=2)[0]


def test_lock_decision_garbled_raises():
    with pytest.raises(ValueError, match="no TDC errors"):
        measure.lock_decision([], 4.0e9, 4.0e9)
    with pytest.raises(ValueError, match="non-finite"):
        measure.lock_decision([0, np.nan], 4.0e9, 4.0e9)
    with pytest.raises(ValueError, match="positive"):
        measure.lock_decision([0], 0.0, 4.0e9)


def modulated(carrier, index, lower=0.0, upper=0.0, span=128e-9, tone=250e6, clipped=False, seed=2):
    rng = np.random.default_rng(seed)
    t = np.cumsum(rng.uniform(0.5e-12, 1.5e-12, int(span / 1e-12) + 1000))
    t = t[t < span]
    phase = 2 * np.pi * carrier * t + index * np.sin(2 * np.pi * tone * t)
    v = np.cos(phase)
    if clipped:
        v = VDD / 2 * (1 + np.tanh(8 * v))
    v = v + lower * np.cos(2 * np.pi * (carrier - tone) * t) + upper * np.cos(2 * np.pi * (carrier + tone) * t)
    return t, v


@pytest.mark.parametrize("carrier, clipped", [(4.0e9, False), (4.0e9, True), (4.0037e9, False)])
def test_phase_modulation_sidebands(carrier, clipped):
    index = 0.02
    t, v = modulated(carrier, index, clipped=clipped)
    level, detail = measure.spur_dbc(t, v, carrier, 250e6)
    expected = 20 * np.log10(index / 2)
    assert level == pytest.approx(expected, abs=0.5)
    assert detail["lower"] == pytest.approx(expected, abs=0.5)
    assert detail["upper"] == pytest.approx(expected, abs=0.5)
    amplitude = 2 / np.pi * VDD if clipped else 1.0
    assert detail["carrier_amplitude"] == pytest.approx(amplitude, rel=0.02)


def test_spur_and_power_from_ngspice(ngspice_case):
    folder = ngspice_case("sffm_spur.sp")
    t, columns = read_wrdata(folder / "sffm_spur.txt", ["v(out)", "i(Vdd)"])
    level, detail = measure.spur_dbc(t, columns["v(out)"], 4.0e9, 250e6)
    assert level == pytest.approx(-40.0, abs=0.5)
    assert detail["carrier_amplitude"] == pytest.approx(0.35, rel=0.02)
    assert measure.power(t, -columns["i(Vdd)"], VDD) == pytest.approx(0.7e-3, rel=1e-6)
    with pytest.raises(ValueError, match="negative"):
        measure.power(t, columns["i(Vdd)"], VDD)


def test_spur_index_doubled_reads_6db_higher():
    single, _ = measure.spur_dbc(*modulated(4.0e9, 0.01), 4.0e9, 250e6)
    double, _ = measure.spur_dbc(*modulated(4.0e9, 0.02), 4.0e9, 250e6)
    assert double - single == pytest.approx(6.02, abs=0.1)


def test_spur_picks_the_larger_sideband_in_either_order():
    level, detail = measure.spur_dbc(*modulated(4.0e9, 0.0, lower=0.005, upper=0.02), 4.0e9, 250e6)
    assert detail["side"] == "upper"
    assert level == pytest.approx(20 * np.log10(0.02), abs=0.2)
    assert detail["lower"] == pytest.approx(20 * np.log10(0.005), abs=0.2)

    level, detail = measure.spur_dbc(*modulated(4.0e9, 0.0, lower=0.02, upper=0.005), 4.0e9, 250e6)
    assert detail["side"] == "lower"
    assert level == pytest.approx(20 * np.log10(0.02), abs=0.2)
    assert detail["upper"] == pytest.approx(20 * np.log10(0.005), abs=0.2)


def test_spur_short_record_raises():
    t, v = modulated(4.0e9, 0.02, span=40e-9)
    with pytest.raises(ValueError, match="too short"):
        measure.spur_dbc(t, v, 4.0e9, 250e6)


def test_spur_without_carrier_raises():
    t, v = modulated(4.0e9, 0.02)
    with pytest.raises(ValueError, match="no carrier"):
        measure.spur_dbc(t, v, 3.0e9, 250e6)
    with pytest.raises(ValueError, match="offset"):
        measure.spur_dbc(t, v, 4.0e9, 0.0)


def test_power_of_known_current():
    t = np.linspace(0, 8e-9, 8001)
    current = np.where(np.mod(t, 1e-9) < 0.5e-9, 10e-3, 0.0)
    assert measure.power(t, current, VDD) == pytest.approx(3.5e-3, rel=1e-3)
    assert measure.power(t, current, np.full_like(t, VDD)) == pytest.approx(3.5e-3, rel=1e-3)


def test_power_with_swapped_sign_raises():
    t = np.linspace(0, 8e-9, 8001)
    with pytest.raises(ValueError, match="negative"):
        measure.power(t, np.full_like(t, -5e-3), VDD)
    with pytest.raises(ValueError, match="supply voltage"):
        measure.power(t, np.full_like(t, 5e-3), -VDD)


def modulated_edges(carrier, amplitude, offset=250e6, cycles=8, start=3e-9, drift=0.0):
    index = np.arange(int(carrier / offset * cycles) + 1)
    times = start + index / carrier
    return times + amplitude * np.sin(2 * np.pi * offset * (times - start) + 0.3) + drift * times**2


@pytest.mark.parametrize("amplitude", [0.1e-12, 0.2e-12])
def test_edge_spur_known_answer(amplitude):
    level, found = measure.edge_spur_dbc(modulated_edges(4.0e9, amplitude), 4.0e9, 250e6, 8)
    assert found == pytest.approx(amplitude, rel=0.03)
    assert level == pytest.approx(20 * np.log10(np.pi * 4.0e9 * amplitude), abs=0.3)


def test_edge_spur_doubled_reads_6db_higher():
    single, _ = measure.edge_spur_dbc(modulated_edges(4.0e9, 0.1e-12), 4.0e9, 250e6, 8)
    double, _ = measure.edge_spur_dbc(modulated_edges(4.0e9, 0.2e-12), 4.0e9, 250e6, 8)
    assert double - single == pytest.approx(6.02, abs=0.2)


def test_edge_spur_ignores_slow_drift():
    clean, _ = measure.edge_spur_dbc(modulated_edges(4.0e9, 0.0, drift=2e5), 4.0e9, 250e6, 8)
    assert clean < -100


def test_edge_spur_agrees_with_waveform_spur():
    carrier, beta = 4.0e9, 0.02
    amplitude = beta / (2 * np.pi * carrier)
    edges_level, _ = measure.edge_spur_dbc(modulated_edges(carrier, amplitude, cycles=8), carrier, 250e6, 8)
    wave_level, _ = measure.spur_dbc(*modulated(carrier, beta), carrier, 250e6)
    assert edges_level == pytest.approx(wave_level, abs=0.5)


def test_edge_spur_lost_edge_fails():
    times = modulated_edges(4.0e9, 0.1e-12, cycles=10)
    with pytest.raises(ValueError, match="lost or extra"):
        measure.edge_spur_dbc(np.delete(times, 100), 4.0e9, 250e6, 8)


def test_edge_spur_short_or_garbled_fails():
    times = modulated_edges(4.0e9, 0.1e-12)
    with pytest.raises(ValueError):
        measure.edge_spur_dbc(times[:100], 4.0e9, 250e6, 8)
    garbled = times.copy()
    garbled[10] = np.nan
    with pytest.raises(ValueError):
        measure.edge_spur_dbc(garbled, 4.0e9, 250e6, 8)


GAIN_S = 12.6e-12


def open_loop_gain_case(gain_s=GAIN_S, cycles=40, seed=3):
    """Edges of a ring whose word steps at random: each word read inside an interval acts 3/4 on it
    and 1/4 on the next, as the filter's handover places it, with an offset of 0.3 ps a cycle."""
    rng = np.random.default_rng(seed)
    words = 10.0 + rng.integers(-64, 65, cycles) / 256
    errors = [30e-12]
    for k in range(cycles):
        before = words[k - 1] if k else words[0]
        errors.append(errors[-1] + 0.3e-12 + gain_s * (0.75 * (words[k] - 10.0) + 0.25 * (before - 10.0)))
    ref = 21.4e-9 + 4e-9 * np.arange(cycles + 1)
    return ref, np.array(errors), ref[:-1] + 3.54e-9, words


def closed_loop_gain_case(seed, gain_s=GAIN_S, cycles=40, step_s=4.77e-12, quantum_s=1.6e-12):
    """A narrow loop from 34 ps whose word reads the error a cycle old, with white phase noise of one
    quantum at the fb edges."""
    rng = np.random.default_rng(seed)
    noise = quantum_s * rng.uniform(-0.5, 0.5, cycles + 1)
    phase, integral = 34e-12, 0.0
    errors, words = [phase + noise[0]], []
    for k in range(cycles):
        reading = np.floor(errors[k - 1 if k else 0] / step_s) + 0.5
        integral += reading
        words.append(10.0 - 0.12 * reading - 0.12 / 96 * integral)
        before = words[k - 1] if k else 10.0
        phase += gain_s * (0.75 * (words[k] - 10.0) + 0.25 * (before - 10.0))
        errors.append(phase + noise[k + 1])
    ref = 21.4e-9 + 4e-9 * np.arange(cycles + 1)
    return ref, np.array(errors), ref[:-1] + 3.54e-9, np.array(words)


def test_loop_gain_known_answer():
    gain, rms = measure.loop_gain(*open_loop_gain_case())
    assert gain == pytest.approx(GAIN_S, rel=1e-9)
    assert rms < 1e-18


def test_loop_gain_doubles_and_turns_with_the_ring():
    assert measure.loop_gain(*open_loop_gain_case(2 * GAIN_S))[0] == pytest.approx(2 * GAIN_S, rel=1e-9)
    assert measure.loop_gain(*open_loop_gain_case(-GAIN_S))[0] == pytest.approx(-GAIN_S, rel=1e-9)


def test_loop_gain_of_a_word_read_a_cycle_late_is_wrong():
    ref, errors, word_times, words = open_loop_gain_case()
    late = measure.loop_gain(ref, errors, word_times + 4e-9, words)[0]
    assert abs(late / GAIN_S - 1) > 0.1


@pytest.mark.parametrize("seed", range(8))
def test_loop_gain_in_a_closed_loop_with_phase_noise(seed):
    gain, rms = measure.loop_gain(*closed_loop_gain_case(seed))
    assert gain == pytest.approx(GAIN_S, rel=0.1)
    assert 0.2e-12 < rms < 1.6e-12


def test_loop_gain_garbled_input_fails():
    ref, errors, word_times, words = open_loop_gain_case()
    with pytest.raises(ValueError):
        measure.loop_gain(ref, np.where(np.arange(len(errors)) == 5, np.nan, errors), word_times, words)
    with pytest.raises(ValueError):
        measure.loop_gain(ref, errors[:-1], word_times, words)
    with pytest.raises(ValueError):
        measure.loop_gain(ref, errors, word_times[::-1], words)
    with pytest.raises(ValueError):
        measure.loop_gain(ref, errors, word_times, np.full(len(words), 10.0))
    with pytest.raises(ValueError):
        measure.loop_gain(ref[:6], errors[:6], word_times[:5], words[:5])
    with pytest.raises(ValueError):
        measure.loop_gain(ref, errors, word_times, words, lags=0)


def test_share_high_known_answer():
    t = np.linspace(0.0, 10.0, 11)
    v = np.array([0, 0, 1, 1, 1, 0, 0, 1, 1, 0, 0], dtype=float)
    shares = measure.share_high(t, v, 0.5, [0.0, 0.5, 2.2, 5.0], [10.0, 2.5, 4.1, 6.0])
    assert shares == pytest.approx([0.5, 0.5, 1.0, 0.0], abs=1e-12)
    # the level cuts the ramps where it crosses them
    assert measure.share_high(t, v, 0.25, [0.0], [10.0])[0] == pytest.approx(0.6, abs=1e-12)
    assert measure.share_high(t, 1 - v, 0.5, [0.0, 0.5], [10.0, 2.5]) == pytest.approx([0.5, 0.5], abs=1e-12)


def test_share_high_of_a_square_wave_follows_its_duty():
    t = np.linspace(0.0, 8e-9, 8001)
    for duty in (0.25, 0.5):
        v = np.where(np.mod(t, 1e-9) < duty * 1e-9, 0.7, 0.0)
        assert measure.share_high(t, v, 0.35, [1e-9, 3e-9], [5e-9, 4e-9]) == pytest.approx([duty, duty], abs=2e-3)


def test_share_high_garbled_input_fails():
    t = np.linspace(0.0, 10.0, 11)
    v = np.ones(11)
    with pytest.raises(ValueError):
        measure.share_high(t, v, 0.5, [1.0], [11.0])
    with pytest.raises(ValueError):
        measure.share_high(t, v, 0.5, [3.0], [3.0])
    with pytest.raises(ValueError):
        measure.share_high(t, v, 0.5, [1.0, 2.0], [3.0])
    with pytest.raises(ValueError):
        measure.share_high(t, v[:-1], 0.5, [1.0], [3.0])
    with pytest.raises(ValueError):
        measure.share_high(t, np.where(t == 4.0, np.nan, v), 0.5, [1.0], [3.0])


def modulated_gain_case(gain_s=GAIN_S, cycles=40, ckd_per_cycle=8):
    """A narrow loop from 34 ps through a first-order modulator: each reference cycle's word is
    quantized to whole codes over ckd_per_cycle ckd cycles, and the error steps by the gain times the
    mean code held. Returns the edges, the filter's words and the codes held."""
    step_s = 4.77e-12
    phase, integral, residue = 34e-12, 0.0, 0.0
    errors, words, codes = [phase], [], []
    for k in range(cycles):
        reading = np.floor(errors[k - 1 if k else 0] / step_s) + 0.5
        integral += reading
        word = 10.3 - 0.12 * reading - 0.12 / 96 * integral
        held = []
        for _ in range(ckd_per_cycle):
            residue += word - np.floor(word)
            carry = np.floor(residue)
            residue -= carry
            held.append(np.floor(word) + carry)
        words.append(word)
        codes.append(np.mean(held))
        phase += gain_s * (codes[-1] - 10.3)
        errors.append(phase)
    ref = 21.4e-9 + 4e-9 * np.arange(cycles + 1)
    return ref, np.array(errors), ref[:-1] + 3.54e-9, np.array(words), np.array(codes)


def test_code_gain_known_answer_through_the_modulator():
    ref, errors, word_times, words, codes = modulated_gain_case()
    gain, rms = measure.code_gain(errors, codes)
    assert gain == pytest.approx(GAIN_S, rel=1e-9)
    assert rms < 1e-18
    # the same run fitted on the filter's word keeps the quantization in its residual
    assert measure.loop_gain(ref, errors, word_times, words)[1] > 0.1e-12


def test_code_gain_doubles_and_turns_with_the_ring():
    for gain_s in (2 * GAIN_S, -GAIN_S):
        _, errors, _, _, codes = modulated_gain_case(gain_s)
        assert measure.code_gain(errors, codes)[0] == pytest.approx(gain_s, rel=1e-9)


def test_code_gain_of_a_code_a_cycle_late_is_wrong():
    _, errors, _, _, codes = modulated_gain_case()
    late = measure.code_gain(errors[1:], codes[:-1])[0]
    assert abs(late / GAIN_S - 1) > 0.1


def test_code_gain_garbled_input_fails():
    _, errors, _, _, codes = modulated_gain_case()
    with pytest.raises(ValueError):
        measure.code_gain(errors, codes[:-1])
    with pytest.raises(ValueError):
        measure.code_gain(np.where(np.arange(len(errors)) == 5, np.nan, errors), codes)
    with pytest.raises(ValueError):
        measure.code_gain(errors, np.full(len(codes), 10.0))
    with pytest.raises(ValueError):
        measure.code_gain(errors[:5], codes[:4])
