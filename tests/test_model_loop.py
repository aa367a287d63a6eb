# ---------------------------------------------------------------------------------------------
# test_model_loop.py  the loop model's runs and their figures
# ---------------------------------------------------------------------------------------------

import numpy as np
import pytest

from model import loop
from model.dco import DcoModel


def trace_of(**columns):
    trace = loop.Trace()
    length = len(next(iter(columns.values())))
    for name in loop.Trace.FIELDS:
        getattr(trace, name).extend(columns.get(name, [0] * length))
    return trace


def test_gear_excursion_is_the_mean_of_eight_cycles_after_the_shift():
    target = 20 * loop.F_REF
    freq = [target] * 10 + [target * 1.001] * 8 + [target] * 10
    gear = [0] * 9 + [1] * 19                  # shift on cycle 9, its code from cycle 10
    worst, shifts = loop.gear_excursions(trace_of(gear=gear, freq_hz=freq), 20)
    assert shifts == 1
    assert worst == pytest.approx(0.1, rel=1e-9)


def test_gear_excursion_takes_the_worst_shift_in_either_order():
    target = 20 * loop.F_REF
    small, large = [target * 1.0005] * 8, [target * 0.997] * 8
    for first, second in ((small, large), (large, small)):
        freq = [target] * 4 + first + [target] * 20 + second + [target] * 4
        gear = [0] * 3 + [1] * 20 + [0] * 8 + [1] * 13
        worst, shifts = loop.gear_excursions(trace_of(gear=gear, freq_hz=freq), 20, direction=1)
        assert shifts == 2
        assert worst == pytest.approx(0.3, rel=1e-6)


def test_gear_excursion_sorts_shifts_by_direction():
    target = 20 * loop.F_REF
    freq = [target] * 4 + [target * 1.002] * 8 + [target] * 8 + [target * 0.9995] * 8 + [target] * 4
    gear = [1] * 3 + [0] * 16 + [1] * 13          # out of tracking on cycle 3, back on cycle 19
    trace = trace_of(gear=gear, freq_hz=freq)
    assert loop.gear_excursions(trace, 20) == (pytest.approx(0.2), 2)
    assert loop.gear_excursions(trace, 20, direction=-1) == (pytest.approx(0.2), 1)
    assert loop.gear_excursions(trace, 20, direction=1) == (pytest.approx(0.05), 1)


def test_ramp_figures_count_losses_peak_and_hops():
    lock = [1, 1, 0, 0, 1, 1, 0, 1]
    error = [1e-12, -30e-12, 80e-12, float("nan"), 5e-12, -140e-12, 2e-12, 0.0]
    band = [20, 20, 21, 21, 21, 22, 22, 21]
    figures = loop.ramp_figures(trace_of(lock=lock, error_s=error, band=band), 1)
    assert figures["ramp_unlocks"] == 2
    assert figures["ramp_phase_ps"] == pytest.approx(loop.T_REF / 2 * 1e12)      # the restart's missing edge
    assert figures["ramp_hops"] == 3
    clean = loop.ramp_figures(trace_of(lock=[1] * 5, error_s=[0, 1e-12, -90e-12, 3e-12, 0], band=[5] * 5), 1)
    assert clean == dict(ramp_unlocks=0, ramp_phase_ps=pytest.approx(90.0), ramp_hops=0, locked=True)


def test_ramp_figures_refuse_an_empty_ramp():
    with pytest.raises(ValueError):
        loop.ramp_figures(trace_of(lock=[1], error_s=[0.0], band=[3]), 1)


def test_carry_levels():
    assert loop.carry_level(30, 31) == 0
    assert loop.carry_level(31, 32) == 5
    assert loop.carry_level(16, 15) == 4
    assert loop.carry_level(34, 33) == 1


def test_predicted_bands_walk_toward_the_slower_band_as_the_ring_speeds_up():
    typical = DcoModel.table("typical")
    target = 14 * loop.F_REF
    (band, fine), *_ = [c for c in typical.lock_code(target, loop.T_COLD) if c[1] < 600]
    bands = loop.predicted_bands(typical, 14, band, upward=True)
    assert bands[0] == band and bands[-1] > band
    assert all(b - a == 1 for a, b in zip(bands[:-1], bands[1:]))


class WhiteRing:
    """A ring whose time deviation walks 3.6 ps rms a reference cycle, seeded."""

    def sequence(self, edges, seed):
        return np.cumsum(np.random.default_rng([7, seed]).normal(0.0, 3.6e-12, edges))


def test_cold_start_locks_on_the_typical_table_and_is_seeded():
    typical = DcoModel.table("typical")
    detector = loop.Detector(sigma_ps=3.0, ring=WhiteRing())
    first, trace, logic, plant = loop.cold_start(typical, 20, 27.0, detector, seed=5)
    again, *_ = loop.cold_start(typical, 20, 27.0, detector, seed=5)
    assert first == again
    assert first < loop.COLD_LIMIT
    assert trace.lock[first - 1] == 1 and not any(trace.lock[:first - 1])
    locked_at = np.asarray(trace.error_s[first - 10:first])
    assert np.all(np.abs(locked_at) < 100e-12)
    assert abs(trace.freq_hz[first - 1] / (20 * loop.F_REF) - 1) < 5e-4
