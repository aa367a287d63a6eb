# ---------------------------------------------------------------------------------------------
# test_noise.py  ring noise, detector jitter and bandwidth arithmetic
# ---------------------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import noise  # noqa: E402

F_REF = 50e6


def flat_isf(h0=1000.0, kicks=40):
    """A ring whose every node has the same sensitivity h0 over the whole cycle."""
    phase = (np.arange(kicks) + 0.5) / kicks
    return dict(phase=phase.tolist(), h_s_per_c=[h0] * kicks, nmos_on=[k < kicks // 2 for k in range(kicks)])


def white_params(s_white=1e-22, h0=1000.0, u=35e-6):
    freq = np.logspace(1, 9, 81)
    zero = np.zeros_like(freq)
    return dict(u=u, sensitivity=1.0, isf=flat_isf(h0),
                noise=dict(freq_hz=freq, s_n=zero + s_white, s_p=zero + s_white, y_bias=zero, y_mirror=zero, y_dac=zero,
                           y_other=zero),
                edges=dict(rx_s=0.0, pd_s=0.0), bbpd=dict(window_fs=0.0))


# ------------------------------------------------------------------------------ ISF averages
def test_isf_terms_of_a_sine_split_by_device():
    phase = np.linspace(0, 1, 64, endpoint=False)
    h = 2000 * np.sin(2 * math.pi * phase)
    terms = noise.isf_terms(phase, h, phase < 0.5)
    assert terms["h2_n"] == pytest.approx(2000 ** 2 / 4, rel=1e-2)
    assert terms["h2_p"] == pytest.approx(2000 ** 2 / 4, rel=1e-2)
    assert terms["h_n"] == pytest.approx(2000 / math.pi, rel=1e-2)
    assert terms["h_p"] == pytest.approx(-2000 / math.pi, rel=1e-2)


def test_isf_terms_do_not_depend_on_the_order_of_the_kicks():
    phase = np.linspace(0, 1, 30, endpoint=False)
    h = 100 + 50 * np.cos(2 * math.pi * phase)
    on = phase > 0.3
    forward = noise.isf_terms(phase, h, on)
    backward = noise.isf_terms(phase[::-1], h[::-1], on[::-1])
    assert forward == pytest.approx(backward)


@pytest.mark.parametrize("phase, h", [
    (np.linspace(0, 1, 5, endpoint=False), np.ones(5)),
    (np.linspace(0, 0.5, 20), np.ones(20)),
    (np.linspace(0, 1, 20, endpoint=False), np.r_[np.ones(19), np.nan]),
    (np.linspace(0.1, 1.1, 20, endpoint=False), np.ones(20)),
])
def test_isf_terms_refuse_bad_kicks(phase, h):
    with pytest.raises(noise.NoiseError):
        noise.isf_terms(phase, h, np.ones(phase.size, bool))


def test_white_floor_is_found_under_flicker():
    freq = np.logspace(1, 9, 81)
    white, slow = noise.white_and_flicker(freq, 3e-23 + 3e-17 / freq)
    assert white == pytest.approx(3e-23, rel=0.01)
    assert slow[0] == pytest.approx(3e-18, rel=0.01)


def test_white_floor_refuses_a_garbled_spectrum():
    with pytest.raises(noise.NoiseError):
        noise.white_and_flicker([1, 2, 3], [1, 2, 3])
    with pytest.raises(noise.NoiseError):
        noise.white_and_flicker(np.logspace(1, 9, 10)[::-1], np.ones(10))


# ------------------------------------------------------------------------------ ring walk and L(f)
def test_white_ring_walk_is_the_diffusion_times_the_period():
    params = white_params()
    diffusion = 3 * 1e-22 / 2 * 1000.0 ** 2
    assert noise.white_walk(params, 1 / F_REF) == pytest.approx(math.sqrt(diffusion / F_REF), rel=1e-6)


def test_walk_and_phase_noise_agree_at_minus_92_dbc():
    # L(1 MHz) = -92 dBc/Hz at 1 GHz is 3.55 ps of walk in a 20 ns reference cycle
    diffusion = 10 ** (-9.2) * (1e6 / 1e9) ** 2
    s_white = 2 * diffusion / 3 / 1000.0 ** 2
    params = white_params(s_white)
    level = noise.l_dbc(sum(noise.ring_sources(params, np.array([1e6])).values()))[0]
    assert level == pytest.approx(-92.0, abs=0.05)
    assert noise.white_walk(params) * 1e12 == pytest.approx(3.55, abs=0.03)


def test_bias_noise_is_frequency_modulation_scaled_by_the_sensitivity():
    params = white_params(0.0)
    params["noise"]["y_bias"] = np.full(81, 1e-14)
    params["sensitivity"] = 0.5
    s_x = noise.ring_sources(params, np.array([1e5]))["bias"][0]
    assert s_x == pytest.approx(0.25e-14 / (2 * math.pi * 1e5) ** 2, rel=1e-6)


# ------------------------------------------------------------------------------ the loop
def test_bandwidth_of_the_plan_example():
    # sigma_det 8.8 ps, alpha 2, u 35 ppm: about 1.0 MHz
    k_bb = math.sqrt(2 / math.pi) / 8.8e-12
    assert k_bb * 2 * 35e-6 / F_REF * F_REF / (2 * math.pi) / 1e6 == pytest.approx(1.01, abs=0.01)


def test_the_loop_is_stable_at_the_plan_point_and_not_at_a_huge_gain():
    k_bb = math.sqrt(2 / math.pi) / 8.8e-12
    assert noise.stable(k_bb, 35e-6, 2, 0.25)
    assert not noise.stable(k_bb * 400, 35e-6, 2, 0.25)


def simulate(k_bb, u, alpha, rho, walk, own, cycles=200_000, seed=3):
    """The linearised loop cycle by cycle: phase error with half a cycle of latency."""
    rng = np.random.default_rng(seed)
    steps = rng.normal(0, walk, cycles)
    noise_in = rng.normal(0, own, cycles)
    quantised = rng.normal(0, math.sqrt(noise.QUANTISATION), cycles)
    phase, integral, word_old = 0.0, 0.0, 0.0
    seen = np.empty(cycles)
    for k in range(cycles):
        seen[k] = phase + noise_in[k]
        sign = k_bb * seen[k] + quantised[k]
        integral += rho * sign
        word = integral + alpha * sign
        phase += steps[k] - u / F_REF * (0.5 * word_old + 0.5 * word)
        word_old = word
    return float(np.var(seen[1000:]))


def test_detector_variance_matches_the_loop_run_cycle_by_cycle():
    walk, own, sigma = 3.0e-12, 1.0e-12, 9.0e-12
    k_bb = math.sqrt(2 / math.pi) / sigma
    f = np.logspace(2, math.log10(F_REF / 2), 4000)
    s_ring = 2 * (walk ** 2 * F_REF) / noise.phase_walk_rate(f, F_REF)
    s_input = np.full_like(f, 2 * own ** 2 / F_REF)
    predicted = noise.detector_variance(sigma, f, s_ring, s_input, 35e-6, 2, 0.25)
    assert simulate(k_bb, 35e-6, 2, 0.25, walk, own) == pytest.approx(predicted, rel=0.06)


def test_self_consistent_sigma_reproduces_itself_and_grows_with_the_walk():
    f = np.logspace(2, math.log10(F_REF / 2), 2000)
    sigmas = []
    for walk in (2e-12, 4e-12):
        s_ring = 2 * (walk ** 2 * F_REF) / noise.phase_walk_rate(f, F_REF)
        s_input = np.zeros_like(f)
        sigma = noise.solve_sigma(f, s_ring, s_input, 35e-6, 2, 0.25)
        assert noise.detector_variance(sigma, f, s_ring, s_input, 35e-6, 2, 0.25) == pytest.approx(sigma ** 2, rel=1e-6)
        sigmas.append(sigma)
    assert 1.5 < sigmas[1] / sigmas[0] < 4


def test_analyse_gives_every_figure_and_wider_acquisition():
    diffusion = 10 ** (-9.2) * (1e6 / 1e9) ** 2
    params = white_params(2 * diffusion / 3 / 1000.0 ** 2)
    params["edges"] = dict(rx_s=0.1e-12, pd_s=0.4e-12)
    params["bbpd"] = dict(window_fs=100.0)
    # the plan's first-cut gears: acquisition 4 LSB and 1/8 LSB, tracking 2 LSB and 1/4 LSB
    first_cut = {"acquisition": dict(alpha=4.0, rho=2.0 ** -3), "tracking": dict(alpha=2.0, rho=2.0 ** -2)}
    result = noise.analyse(params, gears=first_cut)
    for name in ("bw_acq_mhz", "bw_track_mhz", "rj_ps", "sigma_det_ps", "sigma_det_acq_ps", "l_ring_1mhz_dbc"):
        assert math.isfinite(result[name])
    assert result["l_ring_1mhz_dbc"] == pytest.approx(-92.0, abs=0.1)
    assert result["walk_white_ps"] == pytest.approx(3.55, abs=0.03)
    assert "walk_ps" not in result
    assert result["bw_acq_mhz"] > result["bw_track_mhz"] > 0
    # the plan's reference point: a ring at -92 dBc/Hz gives about 7.5 to 8.8 ps and 1.0 MHz
    assert 7.0 < result["sigma_det_ps"] < 9.0
    assert 0.9 < result["bw_track_mhz"] < 1.3
    parts = [result[f"rj_{key}_ps"] for key in ("ring", "bias", "mirror", "dac", "other", "detector_input",
                                                 "quantisation")]
    assert result["rj_ps"] == pytest.approx(math.sqrt(sum(p ** 2 for p in parts)))
    assert set(result["l_closed_dbc"]) == {"ring", "bias", "mirror", "dac", "other", "detector_input", "quantisation"}


@pytest.mark.parametrize("change", [dict(u=0.0), dict(u=float("nan")), dict(isf=dict(phase=[0.1], h_s_per_c=[1.0], nmos_on=[True]))])
def test_analyse_refuses_garbled_parameters(change):
    params = white_params()
    params.update(change)
    with pytest.raises(noise.NoiseError):
        noise.analyse(params)


def test_analyse_refuses_missing_parameters():
    params = white_params()
    del params["noise"]
    with pytest.raises(KeyError):
        noise.analyse(params)


def test_noise_sequence_has_the_spectrum_of_its_walk():
    params = white_params(2 * 10 ** (-9.2) * 1e-6 / 3 / 1000.0 ** 2)
    x = noise.dco_noise_sequence(params, 1 << 16, seed=5)
    assert np.std(np.diff(x)) * 1e12 == pytest.approx(3.55, rel=0.03)
    assert np.array_equal(x, noise.dco_noise_sequence(params, 1 << 16, seed=5))


def test_sign_loop_agrees_with_the_linear_loop_on_white_walk():
    params = white_params(2 * 10 ** (-9.2) * 1e-6 / 3 / 1000.0 ** 2)
    result = noise.analyse(params)
    assert result["sigma_det_track_sign_loop_ps"] == pytest.approx(result["sigma_det_track_ps"], rel=0.2)


def test_a_walk_the_linear_loop_cannot_follow_is_linearised_at_the_sign_loop():
    params = white_params(2 * 10 ** (-9.2) * 1e-6 / 3 / 1000.0 ** 2 * 1e6)
    with pytest.raises(noise.NoiseError):
        noise.solve_sigma(np.logspace(2, 7, 400), np.full(400, 1e-16), np.zeros(400), 35e-6, 2.0, 0.25)
    result = noise.analyse(params)
    assert result["sigma_solved_track"] == 0
    assert result["sigma_det_track_ps"] == pytest.approx(result["sigma_det_track_sign_loop_ps"])
    assert 0 < result["bw_track_mhz"] < 0.1


# ------------------------------------------------------------------------------ noise by group
@pytest.mark.parametrize("group, name", [("mirror", "mirror"), ("bias", "bias"), ("dac", "dac"), ("other", "rest")])
def test_each_group_at_one_megahertz_in_dbc(group, name):
    # y = 2e-12 /Hz at sensitivity 1: S_x = y / (2 pi f)^2, L = (2 pi f0)^2 S_x / 2 = 1e-6 at 1 MHz from 1 GHz
    params = white_params(0.0)
    params["noise"][f"y_{group}"] = np.full(81, 2e-12)
    found = noise.l_by_group(params)
    assert found[name] == pytest.approx(-60.0, abs=0.01)
    assert all(value < -1000 for key, value in found.items() if key != name)
    params["sensitivity"] = 0.5
    assert noise.l_by_group(params)[name] == pytest.approx(-66.02, abs=0.01)


def test_the_stages_group_is_the_ring_own_noise():
    diffusion = 10 ** (-9.2) * (1e6 / 1e9) ** 2
    found = noise.l_by_group(white_params(2 * diffusion / 3 / 1000.0 ** 2))
    assert found["stages"] == pytest.approx(-92.0, abs=0.05)
    assert set(found) == {"stages", "mirror", "bias", "dac", "rest"}


def test_a_missing_group_fails():
    params = white_params()
    del params["noise"]["y_other"]
    with pytest.raises(KeyError):
        noise.l_by_group(params)


# ------------------------------------------------------------------------------ the ring's own noise in time
def test_ring_noise_steps_of_a_white_ring_are_its_walk():
    params = white_params(2 * 10 ** (-9.2) * 1e-6 / 3 / 1000.0 ** 2)
    ring = noise.RingNoise(params)
    assert ring.step_rms(1 << 14) * 1e12 == pytest.approx(3.55, abs=0.03)
    x = ring.sequence(1 << 14, seed=4)
    assert np.std(np.diff(x)) * 1e12 == pytest.approx(3.55, rel=0.03)
    assert ring.l_dbc(1e6) == pytest.approx(-92.0, abs=0.05)


def test_ring_noise_is_seeded_and_apart_from_the_plant_stream():
    ring = noise.RingNoise(white_params())
    first = ring.sequence(5000, seed=2)
    assert first.size == 5000
    assert np.array_equal(first, ring.sequence(5000, seed=2))
    scale = np.std(first)
    assert np.std(first - ring.sequence(5000, seed=3)) > 0.5 * scale
    assert np.std(first - noise.dco_noise_sequence(white_params(), 5000, 2)) > 0.5 * scale


def test_ring_noise_carries_flicker_with_its_spectrum():
    # flicker FM on the mirror: S_x = A / f^3; the time deviation's periodogram follows it
    params = white_params(0.0)
    freq = np.asarray(params["noise"]["freq_hz"])
    params["noise"]["y_mirror"] = 1e-9 / freq
    ring = noise.RingNoise(params)
    count = 1 << 14
    runs = np.array([np.abs(np.fft.rfft(ring.sequence(count, seed)))[1:] ** 2 for seed in range(40)]).mean(axis=0)
    f = np.fft.rfftfreq(count, 1 / F_REF)[1:]
    measured = runs * 2 / (F_REF * count)
    expected = sum(noise.ring_sources(params, f, f_sample=F_REF).values())
    for low, high in ((2e4, 6e4), (2e5, 6e5), (2e6, 6e6)):
        inside = (f >= low) & (f < high)
        assert measured[inside].mean() / expected[inside].mean() == pytest.approx(1.0, rel=0.15)
    # the step's spectrum falls as 1/f, so a longer run steps further
    assert ring.step_rms(1 << 16) > 1.05 * ring.step_rms(1 << 10)


@pytest.mark.parametrize("garbled", [dict(h_s_per_c=[float("nan")] * 40), dict(phase=[0.1] * 3)])
def test_ring_noise_refuses_a_garbled_isf(garbled):
    params = white_params()
    params["isf"] = {**params["isf"], **garbled}
    with pytest.raises(noise.NoiseError):
        noise.RingNoise(params)
