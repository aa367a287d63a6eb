# ---------------------------------------------------------------------------------------------
# test_model_loop.py  the loop model's runs and their figures
# ---------------------------------------------------------------------------------------------

import numpy as np
import pytest

from model import ctrl, loop
from model.dco import DcoModel


def trace_of(**columns):
    trace = loop.Trace()
    length = len(next(iter(columns.values())))
    for name in loop.Trace.FIELDS:
        getattr(trace, name).extend(columns.get(name, [0] * length))
    return trace


class Flat:
    """Bands 400 LSB apart, 100 kHz a fine LSB, no temperature coefficient."""

    def freq(self, band, fine, temp_c=27.0):
        return 1.0e9 - 40e6 * band + 100e3 * fine

    def lsb_hz(self, band, fine, temp_c=27.0):
        return 100e3

    def lock_code(self, target_hz, temp_c=27.0):
        codes = [(band, round((target_hz - self.freq(band, 0)) / 100e3)) for band in range(64)]
        return [(band, fine) for band, fine in codes if 0 <= fine <= 2047]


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


def test_ramp_walk_steps_one_band_at_a_time_toward_the_slower_band_as_the_ring_speeds_up():
    typical = DcoModel.table("typical")
    target = 14 * loop.F_REF
    (band, fine), *_ = [c for c in typical.lock_code(target, loop.T_COLD) if c[1] < 600]
    walk = loop.ramp_walk(typical, 14, band, upward=True)
    assert walk and walk[0][1] == band
    assert all(to - start == 1 for _, start, to in walk)
    assert all(a[2] == b[1] and a[0] <= b[0] for a, b in zip(walk[:-1], walk[1:]))
    # a word that stays inside the outer eighths never hops
    assert loop.ramp_walk(Flat(), 14, 10, upward=True) == []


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
    # the flag can rise in the pull's gear, whose 16 LSB proportional step dithers the frequency
    assert abs(np.mean(trace.freq_hz[first - 10:first]) / (20 * loop.F_REF) - 1) < 5e-4


# ---------------------------------------------------------------------------------------------
# gear shifts and their causes
# ---------------------------------------------------------------------------------------------
def outputs(gear, band=20, lock=1, losses=0):
    return ctrl.Outputs(gear=gear, band=band, lock=lock, status=losses << 10)


def test_shift_causes():
    cause = loop.shift_cause
    assert cause(outputs(1), outputs(1), False, 0) == 0
    assert cause(outputs(0), outputs(1), False, 0) == loop.ACQUIRED
    assert cause(outputs(0), outputs(1), False, loop.HOP) == loop.HOP_END
    assert cause(outputs(0), outputs(1), False, loop.LOSS) == loop.ACQUIRED
    assert cause(outputs(1), outputs(0, band=21), False, 0) == loop.HOP
    assert cause(outputs(1), outputs(0, lock=0, losses=1), False, 0) == loop.LOSS
    assert cause(outputs(1, losses=63), outputs(0, lock=0, losses=63), False, 0) == loop.LOSS
    assert cause(outputs(1), outputs(0, band=21), True, 0) == loop.REGISTER
    assert cause(outputs(1), outputs(0), False, 0) == loop.UNEXPLAINED


def test_gear_shifts_carry_their_cause_and_the_worst_is_taken_in_either_order():
    target = 20 * loop.F_REF
    small, large = [target * 1.0005] * 8, [target * 0.996] * 8
    for first, second, worst_cause in ((small, large, loop.HOP), (large, small, loop.ACQUIRED)):
        freq = [target] * 4 + first + [target] * 20 + second + [target] * 4
        gear = [0] * 3 + [1] * 28 + [0] * 13
        shift = [0] * 44
        shift[3], shift[31] = loop.ACQUIRED, loop.HOP
        shifts = loop.gear_shifts(trace_of(gear=gear, freq_hz=freq, shift=shift), 20)
        assert [(s["cycle"], s["change"], s["cause"]) for s in shifts] == [(3, 1, loop.ACQUIRED), (31, -1, loop.HOP)]
        worst = loop.worst_shift(shifts)
        assert worst["cause"] == worst_cause and worst["excursion_pct"] == pytest.approx(0.4)


def test_a_shift_at_the_end_of_a_trace_has_no_excursion():
    shifts = loop.gear_shifts(trace_of(gear=[0] * 5 + [1] * 4, freq_hz=[1e9] * 9), 20)
    assert shifts[0]["excursion_pct"] is None
    assert loop.worst_shift(shifts) is None
    assert loop.gear_excursions(trace_of(gear=[0] * 5 + [1] * 4, freq_hz=[1e9] * 9), 20) == (None, 1)


# ---------------------------------------------------------------------------------------------
# calibration phases
# ---------------------------------------------------------------------------------------------
def sequence(*parts):
    state, phase = [], []
    for count, s, p in parts:
        state += [s] * count
        phase += [p] * count
    return trace_of(state=state, phase=phase)


CALIBRATION = ((65, ctrl.S_WAIT, ctrl.P_LOAD), (90, ctrl.S_TIME, ctrl.P_SEARCH), (20, ctrl.S_TIME, ctrl.P_END),
               (110, ctrl.S_TIME, ctrl.P_HOME), (105, ctrl.S_TIME, ctrl.P_HOME2), (120, ctrl.S_TIME, ctrl.P_NB1),
               (100, ctrl.S_TIME, ctrl.P_NB2), (300, ctrl.S_RUN, ctrl.P_RETURN))


def test_calibration_cycles_count_each_phase_to_the_lock_flag():
    counts = loop.calibration_cycles(sequence(*CALIBRATION), locked_at=800)
    assert counts == dict(bias_wait=65, search=90, end_check=20, home=215, neighbour=220, cal=610, **{"return": 190})
    assert "return" not in loop.calibration_cycles(sequence(*CALIBRATION))


def test_a_rail_hop_adds_its_rounds_and_moves_the_neighbour_end():
    parts = CALIBRATION[:-1] + ((50, ctrl.S_RUN, ctrl.P_RETURN), (40, ctrl.S_TIME, ctrl.P_HOME2),
                                (30, ctrl.S_TIME, ctrl.P_NB1), (100, ctrl.S_RUN, ctrl.P_RETURN))
    counts = loop.calibration_cycles(sequence(*parts), locked_at=800)
    assert counts["home"] == 255 and counts["neighbour"] == 250 and counts["cal"] == 730
    assert counts["return"] == 70


def test_calibration_cycles_refuse_a_start_with_no_neighbour_or_no_sequence():
    with pytest.raises(ValueError):
        loop.calibration_cycles(sequence(*CALIBRATION[:5]), locked_at=300)
    short = sequence(*CALIBRATION)
    short.phase = short.phase[:100]
    with pytest.raises(ValueError):
        loop.calibration_cycles(short, locked_at=800)


# ---------------------------------------------------------------------------------------------
# hop preload
# ---------------------------------------------------------------------------------------------
def hop(band, held, error, p_before, p_after):
    """Two cycles either side of a hop on Flat from `band` to the next slower one: the integrator
    holds `held`, whose frequency is code held + 400 there, and the hop loads that code plus
    `error`; a change of the proportional step p is a gear shift, with its continuity term."""
    loaded = held + 400 + error
    after = loaded - np.sign(p_before) * (abs(p_after) - abs(p_before))
    return dict(band=[band, band + 1], integ=[held, after], fine=[int(held) + p_before, int(after) + p_after])


def hop_trace(*hops):
    columns = dict(band=[], integ=[], fine=[])
    for one in hops:
        for name in columns:
            columns[name] += [one[name][0]] * 3 + [one[name][1]] * 3
    return trace_of(temp_c=[27.0] * len(columns["band"]), **columns)


@pytest.mark.parametrize("p_after", [4, -4])
@pytest.mark.parametrize("error", [3.0, -3.0])
def test_preload_error_is_the_loaded_code_against_the_held_frequency(error, p_after):
    found = loop.hops(Flat(), hop_trace(hop(10, 250.5, error, 2, p_after)), 1)
    assert len(found) == 1
    assert found[0]["error_lsb"] == pytest.approx(3.0, abs=1e-9)
    assert (found[0]["cycle"], found[0]["band_from"], found[0]["band_to"], found[0]["level"]) == (3, 10, 11, 0)


def test_preload_error_takes_the_worst_hop_in_either_order():
    for first, second in ((3.0, -5.0), (-5.0, 3.0)):
        trace = hop_trace(hop(10, 250.5, first, 2, 4), hop(11, 700.25, second, -2, -2))
        found = loop.hops(Flat(), trace, 1)
        assert [h["level"] for h in found] == [0, 2]
        assert [h["error_lsb"] for h in found] == pytest.approx([abs(first), abs(second)])
        assert loop.preload_error(Flat(), trace, 1) == pytest.approx(5.0)
    # hops before the ramp's first cycle are not the ramp's
    assert loop.preload_error(Flat(), trace, 6) == pytest.approx(3.0)


def test_preload_error_of_a_ramp_without_a_hop_is_not_a_figure():
    assert loop.preload_error(Flat(), trace_of(band=[4] * 6, integ=[1000.0] * 6, fine=[1002] * 6,
                                               temp_c=[27.0] * 6), 1) is None


def test_preload_error_refuses_a_trace_with_no_integrator_or_a_garbled_one():
    trace = hop_trace(hop(11, 700.25, 1.0, 2, 2))
    trace.integ = trace.integ[:2]
    with pytest.raises(ValueError):
        loop.hops(Flat(), trace, 1)
    trace = hop_trace(hop(11, 700.25, 1.0, 2, 2))
    trace.integ[2] = float("nan")
    with pytest.raises(ValueError):
        loop.hops(Flat(), trace, 1)


# ---------------------------------------------------------------------------------------------
# ramp plans and the move to the plan's code
# ---------------------------------------------------------------------------------------------
def test_ramp_plans_cross_level_0_and_the_worst_carry_from_the_code_nearest_the_rail():
    typical = DcoModel.table("typical")
    plans = loop.ramp_plans(typical)
    assert plans
    assert any(0 in plan["cross"] for plan in plans)
    worst = max(max(plan["cross"]) for plan in plans)
    for plan in plans:
        assert set(plan["cross"]) <= set(plan["levels"])
        start = loop.ramp_ends(plan["upward"])[0]
        codes = [f for b, f in typical.lock_code(plan["n"] * loop.F_REF, start)
                 if loop.LOW_EDGE + loop.START_MARGIN <= f < loop.HIGH_EDGE - loop.START_MARGIN]
        assert plan["fine"] in codes
        falling = plan["walk"][0][2] > plan["band"]
        assert plan["fine"] == (min(codes) if falling else max(codes))
    assert worst == max(max(plan["levels"]) for plan in plans)
    assert loop.ramp_plans(Flat()) == []


class Overriding(ctrl.Controller):
    """The logic with the override the register map gives: BAND bit 7 holds the outputs at the
    registers and stops the updates, and its release reloads band and integrator from them into
    the acquisition gear."""

    def clock(self, bb, div_count):
        write = self._write
        release = write is not None and write[0] == ctrl.BAND and not write[1] >> 7 & 1 and self.r_override
        super().clock(bb, div_count)
        if write is not None and write[0] == ctrl.BAND:
            self.r_hold = write[1] >> 7 & 1
        if release:
            self.band_q, self.fine_q, self.integ = self.r_band, self.r_fine, self.r_fine << ctrl.FRACTION
            self.gear_q = self.upd_cnt = self.hop_timer = self.out_cnt = 0
        return self.outputs()


def test_a_ramp_moves_the_locked_loop_to_the_plan_band_through_the_override(monkeypatch):
    monkeypatch.setattr(loop.ctrl, "Controller", Overriding)
    typical = DcoModel.table("typical")
    detector = loop.Detector(sigma_ps=3.0, ring=WhiteRing())
    _, trace, logic, _ = loop.cold_start(typical, 14, loop.T_COLD, detector, seed=5, after=0)
    landed = logic.outputs().band
    band, fine = next((b, f) for b, f in typical.lock_code(14 * loop.F_REF, loop.T_COLD)
                      if b != landed and 300 < f < 1700)
    plan = dict(n=14, upward=True, band=band, fine=fine)
    figures, reason, trace, first = loop.ramp(typical, plan, detector, seed=5, cycles=200)
    assert reason == "" and figures["moved"] == 1 and figures["landed"] == 1
    assert figures["start_band"] == band and abs(figures["start_fine"] - fine) < 30
    assert trace.band[first] == band and trace.lock[first - 1] == 1 and trace.gear[first] == 1
    assert [cause for cause in trace.shift[:first + 1] if cause][-1] == loop.ACQUIRED


def test_a_ramp_from_a_cold_start_in_the_plan_band_writes_nothing():
    typical = DcoModel.table("typical")
    detector = loop.Detector(sigma_ps=3.0, ring=WhiteRing())
    _, _, logic, _ = loop.cold_start(typical, 14, loop.T_COLD, detector, seed=5, after=0)
    plan = dict(n=14, upward=True, band=logic.outputs().band, fine=logic.outputs().fine)
    figures, _, trace, first = loop.ramp(typical, plan, detector, seed=5, cycles=200)
    assert figures["moved"] == 0 and figures["landed"] == 1
    assert loop.REGISTER not in trace.shift
