# ---------------------------------------------------------------------------------------------
# test_model_plant.py  known answers of the phase-domain plant and the step response
# ---------------------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from model.loop import step_response
from model.plant import LinearDco, Plant

T = 20e-9


def test_restart_puts_the_first_edge_on_the_nth_ring_edge_after_the_release_flop():
    f, t_cq, t_ckdiv = 1.004e9, 200e-12, 300e-12
    plant = Plant(LinearDco(f, 0.0), 20, t_cq_ps=t_cq * 1e12, t_ckdiv_ps=t_ckdiv * 1e12)
    assert plant.cycle(0, 1024, 1) == (0, 0)
    assert plant.cycle(0, 1024, 0) == (0, 0)          # released at this comparison: divider still low
    assert math.isnan(plant.phase_error_s)
    bb, count = plant.cycle(0, 1024, 0)
    assert count == 1
    # the ring's phase is 0 at -T/2 and its rising edges at whole cycles; released at 1 T
    released = f * 1.5 * T
    edge = (math.ceil(released + f * t_cq) + 19 + f * t_ckdiv) / f - T / 2
    assert plant.phase_error_s == pytest.approx(edge - 2 * T, abs=1e-15)
    assert bb == (1 if edge <= 2 * T else 0)


@pytest.mark.parametrize("f", np.linspace(0.98e9, 1.02e9, 9))
def test_restart_lands_the_first_edge_within_a_ring_period(f):
    t_cq, t_ckdiv = 220e-12, 336e-12
    plant = Plant(LinearDco(f, 0.0), 20)
    plant.cycle(0, 1024, 1)
    plant.cycle(0, 1024, 0)
    plant.cycle(0, 1024, 0)
    late = plant.phase_error_s + 2 * T - T        # after the release at 1 T
    assert t_cq + 19 / f + t_ckdiv <= late + 1e-15
    assert late < t_cq + 20 / f + t_ckdiv


def test_slow_dco_makes_the_phase_error_grow_late_and_the_sign_zero():
    f = 0.998e9
    plant = Plant(LinearDco(f, 0.0), 20)
    plant.preset(0.0, 0, 1024)
    errors, signs = [], []
    for _ in range(4):
        bb, _ = plant.cycle(0, 1024, 0)
        errors.append(plant.phase_error_s)
        signs.append(bb)
    slip = 20 / f - T
    assert np.allclose(errors, [k * slip for k in range(4)], atol=1e-16)
    assert signs[1:] == [0, 0, 0]


def test_the_code_reaches_the_phase_half_a_period_after_the_decision():
    f0, kdco, step = 1.0e9, 50e3, 30e-12
    plant = Plant(LinearDco(f0, kdco, 1024), 20)
    plant.preset(step, 0, 1024)
    plant.cycle(0, 1024, 0)
    assert plant.phase_error_s == pytest.approx(step, abs=1e-16)
    plant.cycle(0, 1030, 0)                          # new code from half a period before this comparison
    f1 = f0 + 6 * kdco
    expected = step + (T / 2 - step) + (20 - f0 * (T / 2 - step)) / f1 - T
    assert plant.phase_error_s == pytest.approx(expected, abs=1e-16)


def test_hop_kick_delays_the_edges_at_a_band_change_only():
    plant = Plant(LinearDco(1.0e9, 0.0), 20, kick_ps=25.0)
    plant.preset(0.0, 3, 1024)
    plant.cycle(3, 1024, 0)
    plant.cycle(3, 1024, 0)
    assert plant.phase_error_s == pytest.approx(0.0, abs=1e-16)
    plant.cycle(4, 1024, 0)
    assert plant.phase_error_s == pytest.approx(25e-12, abs=1e-16)
    assert plant.hops == 1


def test_offset_moves_the_decision_threshold():
    for offset, expected in ((+10.0, 1), (-10.0, 0)):
        plant = Plant(LinearDco(1.0e9, 0.0), 20, offset_ps=offset)
        plant.preset(5e-12, 0, 1024)                 # divided edge 5 ps late
        bb, _ = plant.cycle(0, 1024, 0)
        assert bb == expected


def test_detector_noise_is_seeded():
    def signs(seed):
        plant = Plant(LinearDco(1.0e9, 0.0), 20, sigma_ps=5.0, seed=seed)
        plant.preset(0.0, 0, 1024)
        return [plant.cycle(0, 1024, 0)[0] for _ in range(200)]
    assert signs(7) == signs(7)
    assert signs(7) != signs(8)
    assert 60 < sum(signs(7)) < 140


def test_metastable_window_makes_a_coin_of_a_small_error():
    plant = Plant(LinearDco(1.0e9, 0.0), 20, window_ps=4.0, seed=3)
    plant.preset(1e-12, 0, 1024)
    signs = [plant.cycle(0, 1024, 0)[0] for _ in range(400)]
    assert 150 < sum(signs) < 250
    assert plant.metastable >= 390


def test_step_response_first_values_by_hand():
    f0, kdco, step = 1.0e9, 36e3, 60e-12
    errors = step_response(f0, kdco, 20, step * 1e12, 3, alpha_shift=1, rho_shift=2)
    assert errors[0] == pytest.approx(step, abs=1e-16)
    # late: the word rises by 2 LSB (the integrator's quarter LSB stays below its integer part)
    f1 = f0 + 2 * kdco
    e1 = (20 / 2 + f0 * step) / f1 - T / 2
    assert errors[1] == pytest.approx(e1, abs=1e-16)
    assert errors[2] < errors[1] < errors[0]


def test_step_response_of_a_negative_step_moves_the_other_way():
    up = step_response(1.0e9, 36e3, 20, 60, 30)
    down = step_response(1.0e9, 36e3, 20, -60, 30)
    assert np.all(np.diff(up[:10]) < 0) and np.all(np.diff(down[:10]) > 0)
    # the integrator's floor takes the falling word one LSB further at the first update
    assert np.allclose(up[:3], -down[:3], atol=2e-12)


def test_step_response_settles_and_crosses_zero_as_the_linear_loop_does():
    from model import measure
    errors = step_response(1.0e9, 36.6e3, 20, 60, 60)
    figures = measure.step_figures(errors)
    # 1.46 ps a cycle of proportional slope plus the integral: the first zero near cycle 20
    assert 15 <= figures["zero"] <= 25


# ---------------------------------------------------------------------------------------------
# the ring's own noise sequence
# ---------------------------------------------------------------------------------------------
@pytest.mark.parametrize("step", [1.5e-12, -0.7e-12])
def test_ring_sequence_moves_the_divided_edge_by_its_steps(step):
    f = 1.0e9
    ring = np.r_[0.0, 0.0, step * np.arange(1, 8)]
    plant = Plant(LinearDco(f, 0.0), 20, ring_s=ring)
    plant.preset(0.0, 0, 1024)
    errors = []
    for _ in range(6):
        plant.cycle(0, 1024, 0)
        errors.append(plant.phase_error_s)
    # positive time deviation: later edges, so a positive error (divided edge late)
    assert np.allclose(errors, [0.0] + [k * step for k in range(1, 6)], atol=1e-17)


def test_ring_sequence_too_short_for_the_run_fails():
    plant = Plant(LinearDco(1e9, 0.0), 20, ring_s=np.zeros(3))
    plant.preset(0.0, 0, 1024)
    plant.cycle(0, 1024, 0)
    plant.cycle(0, 1024, 0)
    with pytest.raises(ValueError):
        plant.cycle(0, 1024, 0)


@pytest.mark.parametrize("ring", [np.zeros(1), np.array([0.0, float("nan")]), np.zeros((2, 2))])
def test_ring_sequence_garbled_fails(ring):
    with pytest.raises(ValueError):
        Plant(LinearDco(1e9, 0.0), 20, ring_s=ring)
