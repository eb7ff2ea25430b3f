import numpy as np
import pytest

from model import noise
from model.loop import DESIGN, Loop

CARRIER = 8e9


def flat_loop():
    # a loop so wide that H is 1 and 1 + G is huge over the whole band
    return Loop(icp=1.0, kvco=1e12, r=1e3, c1=1e-9, c2=1e-15, fref=1e15, n=32)


def test_white_phase_integrates_to_its_jitter():
    loop = Loop(**DESIGN)
    frequency = noise.grid()
    density = np.full_like(frequency, 1e-12)
    # 1e-12 rad^2/Hz over 1e8 - 1e4 Hz is 1e-4 rad^2, 0.01 rad at 8 GHz
    expected = 0.01 / (2 * np.pi * CARRIER)
    assert noise.jitter_s(loop, frequency, density) == pytest.approx(expected, rel=1e-3)


def test_reference_edge_through_a_flat_loop_keeps_its_timing():
    loop = flat_loop()
    frequency = noise.grid()
    timing = np.full_like(frequency, 1e-30)
    phase = noise.output_phase(loop, frequency, "edge", timing)
    # unity transfer in timing: sqrt(1e-30 * (1e8 - 1e4)) s
    assert noise.jitter_s(loop, frequency, phase) == pytest.approx(np.sqrt(1e-30 * (1e8 - 1e4)), rel=1e-3)


def test_oscillator_passes_above_the_loop_and_is_held_below():
    loop = Loop(**DESIGN)
    frequency = np.array([1e4, 1e8])
    phase = noise.output_phase(loop, frequency, "oscillator", np.ones(2))
    assert phase[0] < 1e-4
    assert phase[1] == pytest.approx(1.0, rel=0.02)


def test_pump_noise_refers_to_the_input_by_two_pi_over_icp():
    loop = Loop(**DESIGN)
    frequency = np.array([1e4])
    current = noise.output_phase(loop, frequency, "pump", np.array([1e-24]))
    reference = noise.output_phase(loop, frequency, "reference", np.array([1e-24 * (2 * np.pi / DESIGN["icp"]) ** 2]))
    assert current[0] == pytest.approx(reference[0], rel=1e-9)


def test_filter_noise_far_inside_the_loop_is_held_by_the_loop_gain():
    loop = Loop(**DESIGN)
    frequency = np.array([1e8])
    phase = noise.output_phase(loop, frequency, "control", np.array([1e-16]))
    # far above the loop, a control voltage noise is plain frequency modulation
    assert phase[0] == pytest.approx(1e-16 * (DESIGN["kvco"] / 1e8) ** 2, rel=0.02)


@pytest.mark.parametrize("source", ["pump", "control", "edge", "oscillator"])
def test_twice_the_density_gives_root_two_the_jitter(source):
    loop = Loop(**DESIGN)
    frequency = noise.grid()
    density = np.full_like(frequency, 1e-20)
    once = noise.jitter_s(loop, frequency, noise.output_phase(loop, frequency, source, density))
    twice = noise.jitter_s(loop, frequency, noise.output_phase(loop, frequency, source, 2 * density))
    assert twice / once == pytest.approx(np.sqrt(2), rel=1e-9)


def test_twice_the_slew_halves_an_edge_jitter():
    frequency = noise.grid()
    measured = np.logspace(3, 11, 81)
    voltage = np.full_like(measured, 1e-16)
    slow = noise.sampled_edge_timing(frequency, measured, voltage / 1e10 ** 2, 250e6)
    fast = noise.sampled_edge_timing(frequency, measured, voltage / 2e10 ** 2, 250e6)
    assert np.sqrt(noise.integrate(frequency, slow) / noise.integrate(frequency, fast)) == pytest.approx(2.0, rel=1e-9)


def test_white_edge_noise_folds_into_the_band_below_half_the_reference():
    measured = np.logspace(3, 11, 801)
    timing = np.full_like(measured, 1e-40)
    frequency = np.array([1e4, 1e6])
    sampled = noise.sampled_edge_timing(frequency, measured, timing, 250e6)
    # everything from 125 MHz to 100 GHz lands evenly on 0 to 125 MHz
    expected = 1e-40 + 1e-40 * (1e11 - 125e6) * 2 / 250e6
    assert sampled == pytest.approx([expected, expected], rel=1e-3)


def test_gated_white_source_passes_its_duty_and_slow_noise_its_square():
    measured = np.array([1e3, 1e9])
    white = noise.gated_current(np.array([1e4]), measured, np.array([1e-22, 1e-22]), 0.1)
    assert white[0] == pytest.approx(1e-23, rel=1e-9)
    flicker = noise.gated_current(np.array([1e4]), np.array([1e3, 1e4, 1e9]), np.array([1e-18, 1e-19, 0.0]), 0.1)
    assert flicker[0] == pytest.approx(0.01 * 1e-19, rel=1e-6)


def test_oscillator_white_noise_follows_the_sensitivity_squared():
    frequency = np.array([1e6])
    phases = 8
    gain = np.full((2, phases), 1e12)
    white = np.array([np.full(phases, 1e-22), np.full(phases, 1e-22), np.full(phases, 2e-22)])
    flicker = np.zeros((phases, 2))
    free = noise.oscillator_phase(frequency, gain, white, np.array([1e3, 1e9]), flicker, np.zeros(phases))
    # two uncorrelated nodes: (g^2 S + g^2 S) / (2 pi f)^2
    assert free[0] == pytest.approx(2 * 1e24 * 1e-22 / (2 * np.pi * 1e6) ** 2, rel=1e-9)
    doubled = noise.oscillator_phase(frequency, 2 * gain, white, np.array([1e3, 1e9]), flicker, np.zeros(phases))
    assert doubled[0] / free[0] == pytest.approx(4.0, rel=1e-9)


def test_opposite_sensitivities_cancel_a_shared_current():
    frequency = np.array([1e6])
    phases = 4
    gain = np.array([np.full(phases, 1e12), np.full(phases, -1e12)])
    # fully correlated equal currents: the sum carries four times one node's density
    white = np.array([np.full(phases, 1e-22), np.full(phases, 1e-22), np.full(phases, 4e-22)])
    free = noise.oscillator_phase(frequency, gain, white, np.array([1e3, 1e9]), np.zeros((phases, 2)), np.zeros(phases))
    assert free[0] < 1e-6 * 2 * 1e24 * 1e-22 / (2 * np.pi * 1e6) ** 2


def test_budget_adds_sources_in_power_and_keeps_the_reference_apart():
    loop = Loop(**DESIGN)
    frequency = noise.grid()
    phases = {name: np.full_like(frequency, 1e-14) for name in noise.SOURCES}
    phases["pump"] = np.full_like(frequency, 4e-14)
    result, total = noise.budget(loop, frequency, phases, np.full_like(frequency, 1e-10))
    assert result["jitter_pump_ps"] == pytest.approx(2 * result["jitter_filter_ps"], rel=1e-9)
    assert result["jitter_ps"] == pytest.approx(np.sqrt(8) * result["jitter_filter_ps"], rel=1e-9)
    assert result["reference_jitter_ps"] > result["jitter_ps"]


def test_missing_source_fails():
    loop = Loop(**DESIGN)
    frequency = noise.grid()
    phases = {name: np.full_like(frequency, 1e-14) for name in noise.SOURCES if name != "dividers"}
    with pytest.raises(noise.NoiseError, match="dividers"):
        noise.budget(loop, frequency, phases, np.zeros_like(frequency))


@pytest.mark.parametrize("bad", [np.nan, np.inf, -1e-20])
def test_garbled_density_fails(bad):
    loop = Loop(**DESIGN)
    frequency = noise.grid()
    density = np.full_like(frequency, 1e-20)
    density[10] = bad
    with pytest.raises(noise.NoiseError):
        noise.output_phase(loop, frequency, "pump", density)


def test_spectrum_that_does_not_cover_the_band_fails():
    with pytest.raises(noise.NoiseError, match="cover"):
        noise.spectrum_on(noise.grid(), np.array([1e5, 1e9]), np.array([1e-20, 1e-20]))


def test_edge_noise_measured_too_low_fails():
    with pytest.raises(noise.NoiseError):
        noise.sampled_edge_timing(noise.grid(), np.logspace(3, 8, 11), np.full(11, 1e-30), 250e6)


def test_csv_round_trip_and_garbled_csv(tmp_path):
    frequency = noise.grid(points_per_decade=5)
    phases = {"pump": np.full_like(frequency, 2e-12), "total": np.full_like(frequency, 4e-12)}
    noise.write_csv(tmp_path / "phase_noise.csv", frequency, phases)
    read_frequency, columns = noise.read_csv(tmp_path / "phase_noise.csv")
    assert read_frequency == pytest.approx(frequency)
    assert columns["pump"] == pytest.approx(np.full_like(frequency, -120.0))
    (tmp_path / "bad.csv").write_text("frequency_hz,pump_dbc\n1e4,nan\n1e5,-120\n")
    with pytest.raises(noise.NoiseError):
        noise.read_csv(tmp_path / "bad.csv")
    with pytest.raises(noise.NoiseError):
        noise.read_csv(tmp_path / "missing.csv")


def test_stage_timing_takes_the_input_side_where_the_stage_has_gain():
    output = np.array([1e-12, 1e-14])
    # gain 10 at the low frequency, 0.1 at the high one
    referred = output / np.array([100.0, 0.01])
    timing = noise.stage_timing(output, referred, 1e10, 2e10)
    assert timing[0] == pytest.approx(1e-14 / 1e20, rel=1e-9)
    assert timing[1] == pytest.approx(1e-14 / 4e20, rel=1e-9)
    swapped = noise.stage_timing(output, referred, 2e10, 1e10)
    assert swapped[0] == pytest.approx(1e-14 / 4e20, rel=1e-9)


def test_stage_timing_rejects_a_missing_slew():
    with pytest.raises(noise.NoiseError):
        noise.stage_timing(np.ones(2), np.ones(2), np.nan, 1e10)
    with pytest.raises(noise.NoiseError):
        noise.stage_timing(np.ones(2), np.ones(2), 1e10, 0.0)


def test_kick_steps_are_found_under_a_drifting_period():
    period = 125e-12
    index = np.arange(400)
    # the period drifts by 0.2 % over the run, and each kick moves every later edge
    edges = index * period * (1 + 0.002 * index / index[-1]) + 1e-9
    kicks = 1e-9 + np.arange(1, 19) * 20 * period + 7e-12
    steps = np.where(np.arange(18) % 2, -1.0, 1.0) * np.linspace(50e-15, 200e-15, 18)
    for kick, step in zip(kicks, steps):
        edges = edges + step * (edges > kick)
    found, error = noise.kick_steps(edges, kicks, 0.2e-9, 5)
    assert found == pytest.approx(steps, abs=0.5e-15)
    assert error < 1e-15
    swapped, _ = noise.kick_steps(edges, kicks[::-1], 0.2e-9, 5)
    assert swapped[::-1] == pytest.approx(steps, abs=0.5e-15)


def test_kick_steps_with_no_edge_between_kicks_fail():
    edges = np.arange(40) * 125e-12
    kicks = np.arange(1, 39) * 125e-12 + 10e-12
    with pytest.raises(noise.NoiseError):
        noise.kick_steps(edges, kicks, 0.2e-9, 3)


def test_kick_steps_reject_garbled_edges():
    with pytest.raises(noise.NoiseError):
        noise.kick_steps(np.array([0.0, np.nan, 2.0]), np.array([0.5]), 0.1, 1)


def test_harmonic_fit_recovers_a_known_sensitivity():
    phase = np.linspace(0, 2 * np.pi, 20, endpoint=False)[(np.arange(20) * 7) % 20]
    truth = lambda angle: 0.1 + np.cos(angle) - 0.3 * np.sin(2 * angle)
    at = np.array([0.0, np.pi / 2, np.pi])
    assert noise.harmonic_fit(phase, truth(phase), 3, at) == pytest.approx(truth(at), abs=1e-9)
    # a mean of 0.1 survives the sum of the two halves of the cycle
    both = noise.harmonic_fit(phase, truth(phase), 3, at) + noise.harmonic_fit(phase, truth(phase), 3, at + np.pi)
    assert both == pytest.approx(2 * (0.1 - 0.3 * np.sin(2 * at)), abs=1e-9)


def test_harmonic_fit_needs_samples_over_the_period():
    with pytest.raises(noise.NoiseError):
        noise.harmonic_fit(np.linspace(0, 1, 5), np.ones(5), 3, np.zeros(1))
    with pytest.raises(noise.NoiseError):
        noise.harmonic_fit(np.zeros(12), np.ones(12), 3, np.zeros(1))
