import numpy as np
import pytest

from pyrstep import lockrun, spice


def test_fine_preset_outside_bank_fails():
    presets = lockrun.Presets(0.7, 54, 33.0, 262e-12, 236e-12, 6, 5e-12, 0.0, 180e-12)
    with pytest.raises(spice.SimulationError):
        presets.fine_word


def period_law(ones, top=265e-12, per_code=1.14e-12):
    return top - per_code * ones


def test_fine_in_period_known_answer():
    fine = lockrun.fine_in_period(period_law(2), period_law(30), 1 / period_law(17.3))
    assert fine == pytest.approx(17.3, abs=1e-9)


def test_fine_in_period_differs_from_frequency_interpolation():
    # interpolating in frequency lands off the code whose period is the target's
    f2, f30 = 1 / period_law(2), 1 / period_law(30)
    target = 1 / period_law(16)
    in_frequency = 2 + 28 * (target - f2) / (f30 - f2)
    assert lockrun.fine_in_period(period_law(2), period_law(30), target) == pytest.approx(16)
    assert abs(in_frequency - 16) > 0.1


def test_fine_in_period_wrong_way_fails():
    with pytest.raises(spice.SimulationError):
        lockrun.fine_in_period(period_law(30), period_law(2))


def test_residual_reads_a_known_offset_with_sign():
    presets = lockrun.Presets(0.7, 54, 16.0, period_law(2), period_law(30), 6, 5e-12, 0.0, 180e-12)
    assert lockrun.residual_lsb(presets, period_law(16), 16) == pytest.approx(0.0, abs=1e-9)
    assert lockrun.residual_lsb(presets, period_law(16.2), 16) == pytest.approx(0.2)
    assert lockrun.residual_lsb(presets, period_law(15.9), 16) == pytest.approx(-0.1)


def test_counted_law_passes_through_the_residual_count():
    presets = lockrun.Presets(0.7, 54, 16.0, period_law(2), period_law(30), 6, 5e-12, 0.0, 180e-12)
    for code, count in ((16, period_law(16.2)), (16, period_law(15.9)), (20, period_law(20.05))):
        residual = lockrun.residual_lsb(presets, count, code)
        period2, period30 = lockrun.counted_law(presets, residual)
        assert period2 + (period30 - period2) * (code - 2) / 28 == pytest.approx(count, rel=1e-12)
        assert (period30 - period2) == pytest.approx(period_law(30) - period_law(2), rel=1e-12)
    assert lockrun.counted_law(presets, 0.0) == (period_law(2), period_law(30))
    faster, _ = lockrun.counted_law(presets, 0.1)
    slower, _ = lockrun.counted_law(presets, -0.1)
    assert faster < period_law(2) < slower


def test_kdco_grows_as_frequency_squared():
    presets = lockrun.Presets(0.7, 54, 16.0, period_law(2), period_law(30), 6, 5e-12, 0.0, 180e-12)
    expected = 1.14e-12 / period_law(16) ** 2
    assert presets.kdco_hz == pytest.approx(expected)


def test_reference_phase_step_moves_later_edges_only():
    edges = lockrun.reference_edges(8, 120e-12, 5)
    plain = lockrun.reference_edges(8)
    assert np.allclose(edges[:5], plain[:5])
    assert np.allclose(edges[5:] - plain[5:], 120e-12)


def test_wrapped_delay_error_across_the_period():
    assert lockrun.wrapped(248e-12 - 2e-12, 250e-12) == pytest.approx(-4e-12)
    assert lockrun.wrapped(125e-12 + 3e-12, 250e-12) == pytest.approx(-122e-12)


def test_slow_clock_edge_counts_once(tmp_path):
    """ckr and ckd with 50 ps edges through the lock decks' bridges: closed rises on the sixth ckr edge
    after the reset release and the sigma-delta dithers the preset 16.5 between 16 and 17 ones."""
    from pyrstep import cosim

    built = cosim.build(tmp_path, parameters=cosim.gain_parameters(cosim.loop_gains(**cosim.SMOKE_GAINS)),
                        name="loop_logic")
    vdd = 0.7
    presets = {"band": 21, "fine_preset": 4224, "trim": 9, "phase_code": 0, "n_div": 16, "crossing": 0}
    ones = " + ".join(f"v(fine{i})" for i in range(32))
    deck = f"""slow clock edges into the loop logic
Vckr ckr_src 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
Rckr ckr_src ckr 100
Vckd ckd_src 0 pulse(0 {vdd} 0.3n 50p 50p 0.45n 1n)
Rckd ckd_src ckd 100
Vrst rst_src 0 pwl(0 0 11n 0 11.03n {vdd})
{lockrun.logic_block(built["card"], presets, vdd)}
.options method=trap
.tran 1p 36n 0 1p
.control
run
let ones = ({ones}) / {vdd}
meas tran closed_at when v(mon_closed)={vdd / 2} rise=1
meas tran fine_mean avg ones from=24.3n to=32.3n
echo "edge.closed_at = $&closed_at"
echo "edge.fine_mean = $&fine_mean"
.endc
.end
"""
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    found = spice.run(tmp_path, "edge.sp", text=deck)
    closed_at, fine_mean = spice.require(found, "edge.closed_at", "edge.fine_mean")
    # ckr edges at 2 + 4k ns, the sixth after the release at 11 ns is at 34 ns
    assert 34.0e-9 < closed_at < 34.2e-9
    assert fine_mean == pytest.approx(16.5, abs=0.1)


def test_model_difference_known_answer():
    measured = np.array([27e-12, 20e-12, 12e-12, 6e-12])
    model = measured + np.array([0.0, 1e-12, -2.7e-12, 0.5e-12])
    assert lockrun.model_difference_pct(model, measured, 27e-12) == pytest.approx(10.0)
    assert lockrun.model_difference_pct(measured, model, -27e-12) == pytest.approx(10.0)
    assert lockrun.model_difference_pct(model, measured, 13.5e-12) == pytest.approx(20.0)


def test_model_difference_garbled_fails():
    measured = np.array([27e-12, 20e-12, 12e-12])
    with pytest.raises(ValueError):
        lockrun.model_difference_pct(measured[:2], measured, 27e-12)
    with pytest.raises(ValueError):
        lockrun.model_difference_pct(np.array([27e-12, np.nan, 12e-12]), measured, 27e-12)
    with pytest.raises(ValueError):
        lockrun.model_difference_pct(measured, measured, 0.0)


def test_model_over_runs_the_model_at_the_runs_gain_codes(monkeypatch, tmp_path):
    from pyrstep import model

    presets = lockrun.Presets(0.7, 54, 18.0, period_law(2), period_law(30), 10, 5e-12, -2e-12, 180e-12)
    loop = {"narrow": {"kp_code": 4155, "ki_code": 87}, "wide": {"kp_code": 6650, "ki_code": 208}}
    measured = np.array([-32e-12, -20e-12, -9e-12, -3e-12])
    seen = {}

    def phase_step(parameters, start_error_s, cycles, binary, folder, **options):
        seen.update(options, start_error_s=start_error_s, cycles=cycles)
        return {"error_s": measured + np.array([0, 1e-12, -2e-12, 0]), "cpu_s": 1.0}

    monkeypatch.setattr(model, "fit", lambda figures, blocks: "fitted")
    monkeypatch.setattr(model, "build", lambda folder, jobs: {"binary": "model", "cpu_s": 2.0})
    monkeypatch.setattr(model, "phase_step", phase_step)
    compared = lockrun.model_over(tmp_path, presets, {}, measured, loop, log=lambda text: None)
    assert seen["gains"] == {"kp_narrow": 4155, "ki_narrow": 87, "kp_wide": 6650, "ki_wide": 208, "skip_wide": 1}
    assert seen["fine_word"] == presets.fine_word
    assert seen["start_error_s"] == pytest.approx(34e-12)
    assert compared["model_error_pct"] == pytest.approx(2 / 34 * 100)


def test_frequency_difference_known_answer():
    measured = np.array([0.0, 1e-12, 9e-12, 21e-12, 15e-12, 5e-12])
    model = measured + np.array([0.0, -0.5e-12, 1e-12, -2.1e-12, 0.3e-12, 0.0])
    assert lockrun.frequency_difference_pct(model, measured) == pytest.approx(10.0)
    # the swing is the transistors', so the order matters only through it
    assert lockrun.frequency_difference_pct(measured, model) == pytest.approx(2.1 / 18.9 * 100)
    assert lockrun.frequency_difference_pct(model, 2 * measured) == pytest.approx(100 * 23.1 / 42)


def test_frequency_difference_garbled_fails():
    measured = np.array([0.0, 8e-12, 20e-12])
    with pytest.raises(ValueError):
        lockrun.frequency_difference_pct(measured[:2], measured)
    with pytest.raises(ValueError):
        lockrun.frequency_difference_pct(np.array([0.0, np.nan, 20e-12]), measured)
    with pytest.raises(ValueError):
        lockrun.frequency_difference_pct(measured, np.full(3, 4e-12))


def test_model_over_moves_the_word_on_a_frequency_step(monkeypatch, tmp_path):
    from pyrstep import model

    presets = lockrun.Presets(0.7, 54, 18.0, period_law(2), period_law(30), 10, 5e-12, -2e-12, 180e-12)
    loop = {"narrow": {"kp_code": 4155, "ki_code": 87}, "wide": {"kp_code": 6650, "ki_code": 208}}
    measured = np.array([2e-12, 2e-12, 8e-12, 22e-12, 14e-12])
    seen = {}

    def phase_step(parameters, start_error_s, cycles, binary, folder, **options):
        seen.update(options, start_error_s=start_error_s, cycles=cycles)
        return {"error_s": measured + np.array([0, 0, 1e-12, -1e-12, 0]), "cpu_s": 1.0}

    monkeypatch.setattr(model, "fit", lambda figures, blocks: "fitted")
    monkeypatch.setattr(model, "build", lambda folder, jobs: {"binary": "model", "cpu_s": 2.0})
    monkeypatch.setattr(model, "phase_step", phase_step)
    compared = lockrun.model_over(tmp_path, presets, {}, measured, loop, log=lambda text: None, word_step=(8, 32))
    assert seen["word_step"] == (8, 32)
    assert seen["start_error_s"] == pytest.approx(0.0)
    assert compared["model_error_pct"] == pytest.approx(5.0)


def test_cosim_folder_with_capitals_fails(tmp_path):
    """ngspice lower-cases the deck, the model's path too: a folder with capitals is refused at the build."""
    from pyrstep import cosim

    with pytest.raises(cosim.BuildError, match="lower case"):
        cosim.build(tmp_path / "Loop", parameters=cosim.gain_parameters(cosim.loop_gains(**cosim.SMOKE_GAINS)))
    assert not (tmp_path / "Loop").exists()
