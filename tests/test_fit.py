# ---------------------------------------------------------------------------------------------
# test_fit.py  arithmetic of the model's block fits on synthetic waveforms
# ---------------------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import fit  # noqa: E402
from model.dco import DcoModel  # noqa: E402

VDD = 1.8


def clock(phase_of, t_stop, step=2e-12):
    """A clock whose rising crossings of VDD/2 come where phase_of(t) passes whole cycles."""
    t = np.arange(0, t_stop, step)
    return t, VDD / 2 + VDD / 2 * np.sin(2 * math.pi * phase_of(t))


# ------------------------------------------------------------------------------ dco points
def test_window_frequencies_read_each_code():
    windows = fit.point_schedule([(0, 1024), (16, 1024), (63, 1024)])
    freqs = [1.6e9, 1.0e9, 0.45e9]

    def phase(t):
        out = np.zeros_like(t)
        start_phase = 0.0
        for (_, _, start, end), f in zip(windows, freqs):
            inside = (t >= start) & (t < end)
            out[inside] = start_phase + (t[inside] - start) * f
            start_phase += (end - start) * f
        return out

    t, v = clock(phase, windows[-1][3])
    found = fit.window_frequencies(t, v, VDD, windows)
    assert found == pytest.approx(freqs, rel=1e-4)


def test_first_window_is_read_after_the_start_and_windows_follow_the_expected_period():
    windows = fit.point_schedule([(0, 0), (20, 2047), (40, 2047)], expected_hz=[1.6e9, 1.0e9, 0.5e9])
    assert windows[0][2] == pytest.approx(fit.START_NS * 1e-9)
    lengths = [end - start for _, _, start, end in windows]
    # the first window at fine 2047 waits FINE_SETTLE_PERIODS for the DAC, the next only for its band
    assert lengths == pytest.approx([fit.WINDOW_MIN_NS * 1e-9, 9.5e-9, 13e-9])
    assert all(a[3] == b[2] for a, b in zip(windows[:-1], windows[1:]))
    # the code of the first window is set from the start, so the sources never step at start_ns
    lines = fit.code_pwl(windows, VDD).split("\n")
    assert not any(f"{windows[0][2]:.6e}" in line for line in lines)


def test_the_fine_code_steps_once_and_upward():
    codes = [(33, 0), (33, 2047), (17, 2047), (16, 0), (16, 2047), (13, 0)]
    assert fit.fine_order(codes) == [(33, 0), (16, 0), (13, 0), (33, 2047), (17, 2047), (16, 2047)]


def test_the_window_after_the_fine_step_is_read_once_the_dac_has_settled():
    windows = fit.point_schedule([(0, 0), (0, 2047)], expected_hz=[1.5e9, 1.6e9])

    def phase(t):
        # after the step the ring runs 1 % slow, recovering with a 1.5 ns time constant
        start = windows[1][2]
        after = np.clip(t - start, 0, None)
        slow = 0.01 * 1.5e-9 * (1 - np.exp(-after / 1.5e-9))
        return np.where(t < start, t * 1.5e9, start * 1.5e9 + (after - slow) * 1.6e9)

    t, v = clock(phase, windows[-1][3], step=1e-12)
    found = fit.window_frequencies(t, v, VDD, windows)
    assert found[0] == pytest.approx(1.5e9, rel=1e-4)
    # read from six periods (3.75 ns) on, where the ring is within 0.1 % of 1.6 GHz
    assert found[1] == pytest.approx(1.6e9, rel=1e-3)
    assert found[1] < 1.6e9


def test_a_start_transient_is_not_read_into_the_first_window():
    windows = fit.point_schedule([(0, 0), (1, 0)])

    def phase(t):
        # 2 % slow for the first 6 ns, then 1.5 GHz
        return np.where(t < 6e-9, t * 1.47e9, 6e-9 * 1.47e9 + (t - 6e-9) * 1.5e9)

    t, v = clock(phase, windows[-1][3])
    assert fit.window_frequencies(t, v, VDD, windows)[0] == pytest.approx(1.5e9, rel=1e-4)


def test_window_frequencies_refuse_a_stopped_ring():
    windows = fit.point_schedule([(0, 1024)])
    t = np.linspace(0, windows[0][3], 1000)
    with pytest.raises(fit.FitError):
        fit.window_frequencies(t, np.zeros_like(t), VDD, windows)


def test_code_pwl_steps_only_the_bits_that_change():
    windows = [(15, 1024, 0.0, 1e-8), (16, 1024, 1e-8, 2e-8)]
    lines = {line.split()[0]: line for line in fit.code_pwl(windows, VDD).split("\n")}
    assert "1.000000e-08 1.8000 1.005000e-08 0.0000" in lines["vb0"]
    assert "1.000000e-08 0.0000 1.005000e-08 1.8000" in lines["vb4"]
    assert lines["vb5"].endswith("pwl(0.000000e+00 0.0000 1 0.0000)")
    assert lines["vf10"].endswith("pwl(0.000000e+00 1.8000 1 1.8000)")


def ring_period(band, fine, temp=27.0, t_fixed=120e-12, t_cap=480e-12, unit=0.045, gain=35e-6, drift=0.0):
    """A ring whose band capacitance is binary in `unit` steps; drift adds to t_fixed per degree."""
    return t_fixed * (1 + drift * (temp - 27.0)) + t_cap * (1 + unit * band) / (1 + gain * fine)


def points_of(codes, temp=27.0, **ring):
    return [dict(band=b, fine=f, temp_c=temp, f_hz=1 / ring_period(b, f, temp, **ring)) for b, f in codes]


def test_fine_lsb_is_the_span_over_the_mean_of_its_ends():
    points = points_of(fit.BANK) + points_of([(32, 0), (32, 2047)])
    low, high = 1 / ring_period(16, 0), 1 / ring_period(16, 2047)
    assert fit.fine_lsb(points, 27.0) == pytest.approx((high - low) / 2047 / ((high + low) / 2), rel=1e-12)
    # the fixed delay is a smaller share of a slower band's period, so its LSB is larger
    low, high = 1 / ring_period(32, 0), 1 / ring_period(32, 2047)
    assert fit.fine_lsb(points, 27.0, band=32) == pytest.approx((high - low) / 2047 / ((high + low) / 2), rel=1e-12)
    assert fit.fine_lsb(points, 27.0, band=32) > 1.03 * fit.fine_lsb(points, 27.0)


def test_fine_lsb_refuses_a_missing_span():
    points = [p for p in points_of(fit.BANK) if (p["band"], p["fine"]) != (16, 0)]
    with pytest.raises(fit.FitError):
        fit.fine_lsb(points, 27.0)


def test_code_for_one_gigahertz_from_the_fit():
    model = DcoModel.fit(points_of(fit.BANK))
    band, fine, period = fit.code_near(model, 27.0)
    assert 1 / period == pytest.approx(1e9, rel=1e-4)
    assert 1 / ring_period(band, fine) == pytest.approx(1e9, rel=1e-4)
    # the band whose span holds the target nearest its middle code
    for other in (band - 1, band + 1):
        held = [f for b, f in model.lock_code(1e9, 27.0) if b == other]
        assert not held or abs(held[0] - 1024) >= abs(fine - 1024)


# ------------------------------------------------------------------------------ time step of the points
def test_max_step_gives_the_steps_a_cycle_asked():
    assert fit.max_step(1.0e9) == pytest.approx(20e-12, rel=1e-12)
    assert fit.max_step(2.0e9, steps=25) == pytest.approx(20e-12, rel=1e-12)
    for bad in (0.0, -1e9, math.nan, math.inf):
        with pytest.raises(fit.FitError):
            fit.max_step(bad)


def test_probe_window_is_short_and_its_step_coarse(monkeypatch):
    seen = {}

    def simulate(runner, name, temp, windows, tmax):
        seen.update(name=name, windows=windows, tmax=tmax)
        return [1.5e9]

    monkeypatch.setattr(fit, "simulate_points", simulate)
    assert fit.probe_fastest(None, 27.0) == 1.5e9
    (band, fine, start, end), = seen["windows"]
    assert (band, fine) == (0, fit.FINE_MID)
    assert start == pytest.approx(fit.PROBE_START_NS * 1e-9)
    assert end == pytest.approx((fit.PROBE_START_NS + fit.WINDOW_NS) * 1e-9)
    assert seen["tmax"] == pytest.approx(1 / (fit.PROBE_STEPS * fit.F_FASTEST))


def fake_points(frequencies):
    """simulate_points that reads the given frequencies, run after run, and keeps each step."""
    steps = []

    def simulate(runner, name, temp, windows, tmax):
        steps.append(tmax)
        return frequencies[len(steps) - 1][:len(windows)]

    return simulate, steps


def test_points_run_once_when_the_estimate_holds(monkeypatch):
    freqs = [1.5e9, 1.0e9, 0.45e9]
    simulate, steps = fake_points([freqs])
    monkeypatch.setattr(fit, "simulate_points", simulate)
    rows = fit.run_points(None, 125.0, [(0, 1024), (16, 1024), (63, 1024)], fastest_hz=1.6e9)
    assert steps == [pytest.approx(1 / (50 * 1.6e9))]
    assert [r["f_hz"] for r in rows] == freqs
    assert rows[0]["steps_a_cycle"] == pytest.approx(50 * 1.6 / 1.5)
    assert rows[2]["steps_a_cycle"] == pytest.approx(50 * 1.6 / 0.45)


@pytest.mark.parametrize("fast", [0, 2])
def test_points_run_again_when_a_window_was_too_coarse(monkeypatch, fast):
    freqs = [1.0e9] * 3
    freqs[fast] = 1.7e9
    simulate, steps = fake_points([freqs, freqs])
    monkeypatch.setattr(fit, "simulate_points", simulate)
    rows = fit.run_points(None, -40.0, [(0, 0), (0, 2047), (32, 1024)], fastest_hz=1.6e9)
    assert steps[1] == pytest.approx(1 / (50 * fit.SAME_MARGIN * 1.7e9))
    assert min(r["steps_a_cycle"] for r in rows) == pytest.approx(50 * fit.SAME_MARGIN)


def test_points_fail_when_the_second_run_is_too_coarse_as_well(monkeypatch):
    simulate, _ = fake_points([[1.7e9] * 3, [2.0e9] * 3])
    monkeypatch.setattr(fit, "simulate_points", simulate)
    with pytest.raises(fit.FitError):
        fit.run_points(None, 27.0, [(0, 0), (0, 2047), (32, 1024)], fastest_hz=1.6e9)

# ------------------------------------------------------------------------------ DAC carries
def dac_rows(error_at_1024=0.0, temps=(-40.0, 27.0, 125.0)):
    rows = []
    for temp in temps:
        for code in fit.DAC_CODES:
            units = code + (error_at_1024 if code >= 1024 else 0.0)
            rows.append((temp, code, 500e-6 * (1 + 50e-6 * units), 450e-6 * (1 + 40e-6 * units), 2e-3))
    return rows


@pytest.mark.parametrize("error", [-1.0, 0.0, 3.0])
def test_carry_steps_in_lsb(error):
    steps, lsb = fit.carry_steps(dac_rows(error), 27.0)
    span = 2047 + error
    assert steps["1023/1024"] == pytest.approx((1 + error) * 2047 / span, rel=1e-3)
    assert steps["511/512"] == pytest.approx(2047 / span, rel=1e-3)
    mid = 1024 + error
    share = 0.5 * (50e-6 / (1 + 50e-6 * mid) + 40e-6 / (1 + 40e-6 * mid))
    assert lsb == pytest.approx(share * span / 2047, rel=1e-3)


def test_carry_steps_refuse_missing_codes_and_a_falling_dac():
    rows = [row for row in dac_rows() if row[1] != 512]
    with pytest.raises(fit.FitError):
        fit.carry_steps(rows, 27.0)
    falling = [(t, c, 1e-3 - i_n, 1e-3 - i_p, g) for t, c, i_n, i_p, g in dac_rows()]
    with pytest.raises(fit.FitError):
        fit.carry_steps(falling, 27.0)


# ------------------------------------------------------------------------------ ISF kicks
def test_kick_shifts_recover_shift_sign_and_phase():
    period = 1e-9
    times = [20.25e-9, 25.6e-9, 30.9e-9]
    shifts = [-1.5e-12, 2.0e-12, 0.0]

    def phase(t):
        moved = sum(np.where(t > tk + 0.3e-9, -s / period, 0.0) for tk, s in zip(times, shifts))
        return t / period + moved

    t, ck = clock(phase, 40e-9, 0.5e-12)
    n1 = ck.copy()
    n3 = VDD / 2 + VDD / 2 * np.sin(2 * math.pi * (phase(t) - 1 / 3))
    rows = fit.kick_shifts(t, ck, n1, n3, VDD, times, [1e-15, 1e-15, 0.0], period)
    assert [r[2] for r in rows] == pytest.approx(shifts, abs=2e-14)
    # phases after the rise of n1, which the earlier kicks have moved by their shifts
    assert [r[0] for r in rows] == pytest.approx([0.25, 0.6015, 0.8995], abs=2e-3)


# ------------------------------------------------------------------------------ hop kicks
def stepped_clock(switch, kick, t1=1.00e-9, t2=0.97e-9, t_stop=50e-9):
    """A clock of period t1 that jumps by kick (late: positive) at switch and runs at t2 after."""
    def phase(t):
        return np.where(t < switch, t / t1, switch / t1 + (t - switch) / t2 - kick / t2)

    return clock(phase, t_stop, 0.5e-12)


@pytest.mark.parametrize("kick", [-30e-12, 12e-12])
def test_hop_kick_recovers_a_phase_jump_between_periods(kick):
    switch = 30.37e-9
    t, ck = stepped_clock(switch, kick)
    pins = {4: np.where(t < switch, 0.0, VDD), 0: np.where(t < switch - 40e-12, VDD, 0.0)}
    hops = [(switch - 60e-12, 15, 16, "high bit first")]
    found = fit.hop_kicks(t, ck, pins, VDD, hops, 1.00e-9)
    assert found[0]["kick_s"] == pytest.approx(kick, abs=0.2e-12)
    assert found[0]["level"] == 4


def test_hop_kick_reads_at_the_top_bit_of_the_level():
    # bit 0 falls 300 ps before bit 1 rises; read at bit 0 the period change would add 9 ps
    switch, kick = 30.37e-9, 20e-12
    t, ck = stepped_clock(switch, kick)
    pins = {1: np.where(t < switch, 0.0, VDD), 0: np.where(t < switch - 300e-12, VDD, 0.0)}
    found = fit.hop_kicks(t, ck, pins, VDD, [(switch - 320e-12, 1, 2, "high bit last")], 1.00e-9)
    assert found[0]["kick_s"] == pytest.approx(kick, abs=0.2e-12)
    assert found[0]["level"] == 1


def test_hop_kick_refuses_a_hop_that_never_switched():
    t, ck = clock(lambda t: t / 1e-9, 50e-9, 1e-12)
    with pytest.raises(fit.FitError):
        fit.hop_kicks(t, ck, {4: np.zeros_like(t)}, VDD, [(30e-9, 15, 16, "high bit first")], 1e-9)


def test_hop_kick_refuses_a_hop_without_its_top_bit():
    t, ck = clock(lambda t: t / 1e-9, 50e-9, 1e-12)
    pins = {0: np.where(t < 30e-9, VDD, 0.0)}
    with pytest.raises(fit.FitError):
        fit.hop_kicks(t, ck, pins, VDD, [(30e-9, 31, 32, "high bit first")], 1e-9)


@pytest.mark.parametrize("start, end, level", [(0, 1, 0), (2, 1, 1), (3, 4, 2), (8, 7, 3), (15, 16, 4),
                                               (32, 31, 5), (5, 6, 1), (1, 3, None), (15, 31, None)])
def test_carry_level_counts_the_low_bits_that_change(start, end, level):
    assert fit.carry_level(start, end) == level


def test_bit_skews_put_the_top_bit_first_or_last():
    assert fit.bit_delays(15, 16, "high bit first") == {4: 0, 3: 40, 2: 50, 1: 60, 0: 70}
    assert fit.bit_delays(16, 15, "high bit last") == {4: 70, 3: 0, 2: 10, 1: 20, 0: 30}
    assert fit.bit_delays(32, 31, "high bit first") == {5: 0, 4: 30, 3: 40, 2: 50, 1: 60, 0: 70}
    assert fit.bit_delays(0, 1, "high bit last") == {0: 70}
    with pytest.raises(fit.FitError):
        fit.bit_delays(15, 16, "no skew")
    with pytest.raises(fit.FitError):
        fit.bit_delays(7, 7, "high bit first")


def test_hop_schedule_walks_every_level_both_ways_in_every_round():
    period = 1e-9
    hops, tstop = fit.hop_schedule(period)
    for skew in fit.HOP_ROUNDS:
        rounds = fit.HOP_ROUNDS.count(skew)
        for level in range(fit.HOP_LEVELS):
            pair = (2 ** level - 1, 2 ** level)
            for start, end in (pair, pair[::-1]):
                assert sum(h[1:] == (start, end, skew) for h in hops) == rounds
    # every move changes a code the previous one left, and the moves between pairs change one bit
    assert all(a[2] == b[1] for a, b in zip(hops, hops[1:]))
    assert all(bin(h[1] ^ h[2]).count("1") == 1 for h in hops if fit.carry_level(h[1], h[2]) is None)
    times = np.array([h[0] for h in hops])
    assert np.diff(times).min() >= fit.HOP_SPACING * period
    # hop_kicks reads edges up to 7.5 periods after the top bit, which comes up to 170 ps after the move
    assert (fit.HOP_SETTLE + fit.HOP_WINDOW) * period + 170e-12 <= tstop - hops[-1][0] <= (fit.HOP_SPACING + 1e-6) * period


def test_hop_sources_switch_each_bit_at_its_skew():
    hops = [(10e-9, 15, 16, "high bit last"), (20e-9, 16, 15, "high bit first")]
    lines = fit.hop_pwl(hops, 1024, VDD).split("\n")
    bit0 = [float(x) for x in lines[0].split("pwl(")[1].rstrip(")").split()]
    bit4 = [float(x) for x in lines[4].split("pwl(")[1].rstrip(")").split()]
    assert bit0[:2] == [0.0, VDD]
    assert bit0[2] == pytest.approx(10e-9 + 30e-12) and bit0[6] == pytest.approx(20e-9 + 70e-12)
    assert bit4[2] == pytest.approx(10e-9 + 70e-12) and bit4[6] == pytest.approx(20e-9)
    assert bit4[1] == 0.0 and bit4[5] == VDD


def kick(start, end, kick_ps):
    return dict(start=start, end=end, level=fit.carry_level(start, end), kick_s=kick_ps * 1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_by_level_keeps_the_largest_kick_and_its_sign(order):
    kicks = [kick(a, b, k) for a, b, k in [(2 ** level - 1, 2 ** level, -10.0 - level) for level in range(6)]
             + [(2 ** level, 2 ** level - 1, 5.0) for level in range(6)]]
    kicks += [kick(15, 16, -80.0), kick(16, 15, 120.0), kick(1, 3, 500.0)][::order]
    rows = fit.worst_by_level(kicks[::order])
    assert [r["level"] for r in rows] == list(range(6))
    assert rows[4]["kick_ps"] == pytest.approx(120.0)
    assert (rows[4]["up_ps"], rows[4]["down_ps"]) == (pytest.approx(-80.0), pytest.approx(120.0))
    assert rows[5]["kick_ps"] == pytest.approx(-15.0)
    assert max(abs(r["kick_ps"]) for r in rows) < 500.0


def test_worst_by_level_refuses_a_level_missing_a_direction():
    kicks = [kick(2 ** level - 1, 2 ** level, 1.0) for level in range(6)]
    kicks += [kick(2 ** level, 2 ** level - 1, 1.0) for level in range(5)]
    with pytest.raises(fit.FitError):
        fit.worst_by_level(kicks)


# ------------------------------------------------------------------------------ raw files
RAW = """Title: noise
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_spectrum\tvoltage
\t2\tonoise.m.xrn.msky\tvoltage
Values:
 0\t1.000e+01
\t2.0e-06
\t1.0e-06
 1\t1.000e+02
\t3.0e-07
\t2.0e-07
"""


def test_read_raw_and_its_refusals(tmp_path):
    path = tmp_path / "n.raw"
    path.write_text(RAW)
    data = fit.read_raw(path)
    assert data["frequency"].tolist() == [10.0, 100.0]
    assert data["onoise.m.xrn.msky"].tolist() == [1e-6, 2e-7]
    path.write_text(RAW.replace("\t2.0e-07\n", ""))
    with pytest.raises(fit.FitError):
        fit.read_raw(path)
    path.write_text("garbage\n")
    with pytest.raises(fit.FitError):
        fit.read_raw(path)


def test_noise_groups():
    assert fit.group_of("onoise.m.xrn.msky130_fd_pr__nfet_01v8_lvt") == "starving_n"
    assert fit.group_of("onoise.m.xrp.msky130_fd_pr__pfet_01v8") == "starving_p"
    assert fit.group_of("onoise.m.xbias.xm1.msky130_fd_pr__nfet_01v8") == "bias"
    assert fit.group_of("onoise.m.xdco.xmc7.msky130_fd_pr__pfet_01v8") == "dac"
    assert fit.group_of("onoise.m.xdco.xmnd.msky130_fd_pr__nfet_01v8_lvt") == "mirror"


def test_kick_file_and_its_refusals(tmp_path):
    path = tmp_path / "kicks.txt"
    lines = [f"tk = {3e-8 + k * 5.03e-9:.9e}\nq = {0 if k in fit.ISF_EMPTY else 2e-15:.3e}" for k in range(fit.ISF_KICKS)]
    path.write_text("\n".join(lines) + "\n")
    times, charges = fit.read_kicks(path)
    assert len(times) == fit.ISF_KICKS and charges[fit.ISF_EMPTY[0]] == 0 and charges[0] == 2e-15
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(fit.FitError):
        fit.read_kicks(path)
    path.write_text("tk = 1e-8\nnonsense\n")
    with pytest.raises(fit.FitError):
        fit.read_kicks(path)


def test_kick_placeholder_has_room_for_every_kick():
    text = fit.kick_placeholder().split("\n")[0]
    assert len(text[text.index("(") + 1:-1].split()) == 2 * (1 + 2 * fit.ISF_KICKS)


# ------------------------------------------------------------------------------ the fit against its points
SPANS = [(b, f) for b in (0, 16, 40) for f in (0, 2047)] + [(17, 2047), (41, 2047)]


def test_fit_errors_are_zero_on_the_ring_itself_and_catch_a_doubled_lsb():
    points = points_of(SPANS)
    truth = DcoModel.fit(points_of(fit.BANK) + points)
    rows = fit.fit_errors(truth, points)
    assert {(r[0], r[1]) for r in rows} == {("u", 0), ("u", 16), ("u", 40), ("overlap", 16), ("overlap", 40)}
    assert max(abs(r[5]) for r in rows) < 0.5
    # a fit with twice the fine gain: every LSB about 100 % high, and the band step a smaller
    # share of the span, so every overlap higher
    doubled = DcoModel(truth.temps, truth.params * np.r_[1, 1, 2, np.ones(7)][None, :])
    rows = fit.fit_errors(doubled, points)
    for kind, band, _, measured, fitted, error in rows:
        if kind == "u":
            assert 85 < error < 105
        else:
            assert 0.3 < measured < 0.8 and error > 10
            assert error == pytest.approx((fitted - measured) * 100)


def test_fit_errors_read_the_overlap_in_points_of_the_span():
    points = [dict(band=5, fine=0, temp_c=27.0, f_hz=1.00e9), dict(band=5, fine=2047, temp_c=27.0, f_hz=1.08e9),
              dict(band=6, fine=2047, temp_c=27.0, f_hz=1.03e9)]

    class Shifted:
        """The measured points, but band 6 0.8 % slower: the overlap shrinks by 10 points of the span."""
        def freq(self, band, fine, temp):
            found = next(p["f_hz"] for p in points if (p["band"], p["fine"]) == (band, fine))
            return found - (0.008e9 if band == 6 else 0.0)

    rows = fit.fit_errors(Shifted(), points)
    overlap = next(r for r in rows if r[0] == "overlap")
    assert overlap[3] == pytest.approx(0.375) and overlap[4] == pytest.approx(0.275)
    assert overlap[5] == pytest.approx(-10.0)
    u = next(r for r in rows if r[0] == "u")
    assert u[3] == pytest.approx(0.08e9 / 2047 / 1.04e9) and u[5] == pytest.approx(0.0)


def test_fit_errors_refuse_points_with_no_span_or_no_pair():
    truth = DcoModel.fit(points_of(fit.BANK))
    with pytest.raises(fit.FitError):
        fit.fit_errors(truth, points_of([(12, 0), (13, 2047), (30, 1024)]))
    with pytest.raises(fit.FitError):
        fit.fit_errors(truth, points_of([(12, 0), (12, 2047)]))
    falling = points_of([(12, 0), (12, 2047), (13, 2047)])
    falling[1]["f_hz"] = falling[0]["f_hz"] * 0.99
    with pytest.raises(fit.FitError):
        fit.fit_errors(truth, falling)


@pytest.mark.parametrize("rows", [
    [("u", 1, 27.0, 0, 0, 5.0), ("overlap", 2, 27.0, 0, 0, -12.0), ("u", 3, 27.0, 0, 0, 11.0)],
    [("u", 3, 27.0, 0, 0, 11.0), ("overlap", 2, 27.0, 0, 0, -12.0), ("u", 1, 27.0, 0, 0, 5.0)],
])
def test_worst_fit_error_in_either_order(rows):
    assert fit.worst_fit_error(rows)[1] == 2


@pytest.mark.parametrize("gain, fails", [(1.05, False), (1.09, False), (1.12, True), (0.88, True)])
def test_check_fit_fails_beyond_ten_per_cent(gain, fails):
    points = points_of(SPANS)
    truth = DcoModel.fit(points_of(fit.BANK) + points)
    # gain scales the fine LSB of the fit by about the same factor
    off = DcoModel(truth.temps, truth.params * np.r_[1, 1, gain, np.ones(7)][None, :])
    if fails:
        with pytest.raises(fit.FitError):
            fit.check_fit(off, points)
    else:
        assert abs(fit.check_fit(off, points)[5]) <= 10.0


# ------------------------------------------------------------------------------ bands of the targets
def test_target_codes_hold_each_target_with_the_next_band_for_its_overlap():
    model = DcoModel.fit(points_of(fit.BANK))
    codes = fit.target_codes(model, 27.0)
    for target in fit.TARGETS:
        band = fit.holding_band(model, target, 27.0)
        assert 1 / ring_period(band, 0) <= target <= 1 / ring_period(band, 2047)
        assert {(band, 0), (band, 2047), (band + 1, 2047)} <= set(codes)
    assert len(codes) == len(set(codes))


class Pool:
    """Runs submitted jobs at once, in order."""

    class Done:
        def __init__(self, value):
            self.value = value

        def result(self):
            return self.value

    def submit(self, function, *args):
        return self.Done(function(*args))


def test_measure_targets_measures_every_target_band_at_every_temperature(monkeypatch):
    runs = []

    def run_points(runner, temp, codes, fastest, kind, expected=None):
        runs.append((temp, kind))
        return points_of(codes, temp, drift=2e-3)

    monkeypatch.setattr(fit, "run_points", run_points)
    start = points_of(fit.BANK, drift=2e-3) + sum((points_of(fit.ANCHORS, t, drift=2e-3) for t in (-40.0, 125.0)), [])
    points = fit.measure_targets(Pool(), None, start, [-40.0, 27.0, 125.0], 27.0)
    assert runs == [(t, f"targets_f{fine}") for t in (-40.0, 27.0, 125.0) for fine in (0, 2047)]
    for temp in (-40.0, 27.0, 125.0):
        assert fit.unheld_targets(points, temp) == []
    # every pair at the corner temperature, the pair of 1.0 GHz elsewhere
    pairs = {temp: [r[1] for r in fit.fit_errors(DcoModel.fit(points), points) if r[0] == "overlap" and r[2] == temp]
             for temp in (-40.0, 27.0, 125.0)}
    assert len(pairs[27.0]) >= 4
    for temp in (-40.0, 125.0):
        (band,) = pairs[temp]
        low, high = fit.span(points, band, temp)
        assert low <= 1.0e9 <= high


def test_measure_targets_runs_again_where_the_fit_placed_a_band_wrong(monkeypatch):
    runs, calls = [], []
    # the first placing at 125 C puts every band four too slow, beyond the spans' overlap
    original = fit.target_codes

    def misplaced(model, temp, *rest):
        calls.append(temp)
        codes = original(model, temp, *rest)
        return [(min(b + 4, 63), f) for b, f in codes] if len(calls) == 2 else codes

    def run_points(runner, temp, codes, fastest, kind, expected=None):
        runs.append((temp, kind))
        return points_of(codes, temp)

    monkeypatch.setattr(fit, "target_codes", misplaced)
    monkeypatch.setattr(fit, "run_points", run_points)
    start = points_of(fit.BANK) + points_of(fit.ANCHORS, 125.0)
    points = fit.measure_targets(Pool(), None, start, [27.0, 125.0], 27.0)
    assert runs == [(27.0, "targets_f0"), (27.0, "targets_f2047"), (125.0, "targets_f0"), (125.0, "targets_f2047"),
                    (125.0, "targets2_f0"), (125.0, "targets2_f2047")]
    assert fit.unheld_targets(points, 125.0) == []


def test_targets_are_placed_by_band_zero_where_nothing_else_is_measured():
    # t_fixed 10 % longer at 125 C: every band slower than the corner's fit says
    start = points_of(fit.BANK) + points_of(fit.ANCHORS, 125.0, drift=1e-3)
    model, read_at, ratio = fit.placing_model(start, 125.0, 27.0)
    assert read_at == 27.0
    assert ratio == pytest.approx(ring_period(0, 1024, 125.0, drift=1e-3) / ring_period(0, 1024), rel=2e-3)
    for target in fit.TARGETS:
        band = fit.holding_band(model, target * ratio, 27.0)
        assert 1 / ring_period(band, 0, 125.0, drift=1e-3) <= target <= 1 / ring_period(band, 2047, 125.0, drift=1e-3)
    with pytest.raises(fit.FitError):
        fit.placing_model(points_of(fit.BANK) + points_of([(5, 0)], 125.0), 125.0, 27.0)


def test_measure_targets_fails_when_no_span_holds_a_target(monkeypatch):
    def run_points(runner, temp, codes, fastest, kind, expected=None):
        return points_of([(b, f) for b, f in codes if b > 40], temp)

    monkeypatch.setattr(fit, "run_points", run_points)
    with pytest.raises(fit.FitError):
        fit.measure_targets(Pool(), None, points_of(fit.BANK), [27.0], 27.0)


# ------------------------------------------------------------------------------ noise bookkeeping
def noise_table(scale=1.0):
    """Vectors of a noise run in V/sqrt(Hz) at three frequencies: a mirror MOSFET with two
    generators, a bias resistor with its thermal and flicker parts, and a starving replica each side."""
    f = np.array([1e3, 1e6, 1e9])
    mos = "onoise.m.xdco.xmnd.msky130_fd_pr__nfet_01v8_lvt"
    res = "onoise_r.xbias.xrf.rbody"
    power = {mos + ".id": np.array([1e-16, 2e-17, 1e-17]), mos + ".1overf": np.array([3e-15, 3e-18, 3e-21]),
             res + "_thermal": np.array([4e-18, 4e-18, 4e-18]), res + "_1overf": np.array([1e-17, 1e-20, 1e-23]),
             "onoise.m.xrn.msky130_fd_pr__nfet_01v8_lvt": np.array([5e-17, 1e-18, 1e-18]),
             "onoise.m.xrp.msky130_fd_pr__pfet_01v8": np.array([6e-17, 2e-18, 2e-18])}
    power[mos] = power[mos + ".id"] + power[mos + ".1overf"]
    power[res] = power[res + "_thermal"] + power[res + "_1overf"]
    devices = (mos, res, "onoise.m.xrn.msky130_fd_pr__nfet_01v8_lvt", "onoise.m.xrp.msky130_fd_pr__pfet_01v8")
    total = sum(power[name] for name in devices) * scale
    spectra = {name: np.sqrt(value) for name, value in power.items()}
    return spectra, np.sqrt(total), power, devices


def test_device_noise_counts_each_device_once():
    spectra, total, power, devices = noise_table()
    found = fit.device_noise(spectra, total)
    assert set(found) == set(devices)
    for name in devices:
        assert found[name] == pytest.approx(power[name], rel=1e-12)
    # the resistor's total, not its total and its two parts
    assert found["onoise_r.xbias.xrf.rbody"][1] == pytest.approx(4e-18 + 1e-20, rel=1e-12)


@pytest.mark.parametrize("scale", [1.15, 0.85, 1.002])
def test_device_noise_fires_when_the_devices_miss_the_total(scale):
    # near 1e-15 V^2/Hz, where an absolute tolerance of 1e-8 could never fire
    spectra, total, _, _ = noise_table(scale)
    with pytest.raises(fit.FitError):
        fit.device_noise(spectra, total)


def test_device_noise_fires_on_a_garbled_table():
    spectra, total, _, _ = noise_table()
    doubled = dict(spectra)
    doubled["onoise_r.xbias.xrf.rbody_thermal"] = spectra["onoise_r.xbias.xrf.rbody_thermal"] * math.sqrt(2)
    with pytest.raises(fit.FitError):
        fit.device_noise(doubled, total)
    missing = {k: v for k, v in spectra.items() if not k.startswith("onoise.m.xrp.")}
    with pytest.raises(fit.FitError):
        fit.device_noise(missing, total)
    with pytest.raises(fit.FitError):
        fit.device_noise(spectra, total * 0.0)


def test_noise_groups_split_the_table_and_refuse_a_missing_group():
    spectra, total, power, _ = noise_table()
    spectra = dict(spectra, frequency=np.array([1e3, 1e6, 1e9]), onoise_spectrum=total)
    with pytest.raises(fit.FitError):
        fit.noise_groups(spectra, 5e-4, 4e-4)       # no DAC device
    dac = "onoise.m.xdco.xmc7.msky130_fd_pr__pfet_01v8"
    spectra[dac] = np.array([1e-9, 1e-9, 1e-9])
    spectra["onoise_spectrum"] = np.sqrt(total ** 2 + 1e-18)
    groups = fit.noise_groups(spectra, 5e-4, 4e-4)
    assert groups["y_mirror"] == pytest.approx(power["onoise.m.xdco.xmnd.msky130_fd_pr__nfet_01v8_lvt"].tolist())
    assert groups["y_bias"] == pytest.approx(power["onoise_r.xbias.xrf.rbody"].tolist())
    assert groups["y_dac"] == pytest.approx([1e-18] * 3)
    assert groups["y_other"] == [0.0, 0.0, 0.0]
    assert groups["s_n"] == pytest.approx((power["onoise.m.xrn.msky130_fd_pr__nfet_01v8_lvt"] * 1e-6).tolist())
