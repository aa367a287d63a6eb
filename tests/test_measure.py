# ---------------------------------------------------------------------------------------------
# test_measure.py  known answers for the waveform measurements
# ---------------------------------------------------------------------------------------------
"""Known-answer tests of the waveform measurements (model/measure.py)."""
import numpy as np
import pytest

from model import measure as m


def sine(f, t_end, step, phase=0.0, amp=0.9, offset=0.9):
    t = np.arange(0.0, t_end, step)
    return t, offset + amp * np.sin(2 * np.pi * f * t + phase)


def test_rising_crossings_of_a_sine_are_its_zero_phase_points():
    t, v = sine(1e9, 5.2e-9, 1e-12)
    rise = m.crossings(t, v, 0.9, "rise")
    # sin rises through its mid level at t = k/f; the first at t = 0 is not a crossing (it starts there).
    assert np.allclose(rise, np.arange(1, 6) * 1e-9, atol=1e-14)


def test_falling_crossings_are_half_a_period_later_not_swapped():
    t, v = sine(1e9, 5.2e-9, 1e-12)
    fall = m.crossings(t, v, 0.9, "fall")
    assert np.allclose(fall, (np.arange(0, 5) + 0.5) * 1e-9, atol=1e-14)
    both = m.crossings(t, v, 0.9, "both")
    assert both.size == 10


def test_crossing_interpolates_between_coarse_samples():
    # A ramp sampled every 10 ps crosses 0.9 V at 123.4 ps exactly.
    t = np.arange(0, 300e-12, 10e-12)
    v = 0.9 + (t - 123.4e-12) * 1e10
    assert m.crossings(t, v, 0.9)[0] == pytest.approx(123.4e-12, abs=1e-16)


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0]),
])
def test_crossings_refuse_garbled_waveforms(t, v):
    with pytest.raises(m.MeasureError):
        m.crossings(t, v, 0.5)


def test_crossings_refuse_an_unknown_edge_name():
    with pytest.raises(m.MeasureError):
        m.crossings([0, 1, 2], [0, 1, 0], 0.5, "up")


def test_phase_error_sign_and_size():
    period = 20e-9
    ref = np.arange(1, 6) * period
    # Divided edges 300 ps late (DCO slow): +300 ps; 120 ps early: -120 ps.
    assert np.allclose(m.phase_errors(ref, ref + 300e-12, period), 300e-12)
    assert np.allclose(m.phase_errors(ref, ref - 120e-12, period), -120e-12)


def test_phase_error_picks_the_nearest_divided_edge():
    period = 20e-9
    ref = np.array([20e-9, 40e-9])
    div = np.array([19.9e-9, 29e-9, 40.2e-9])
    assert np.allclose(m.phase_errors(ref, div, period), [-0.1e-9, 0.2e-9])


def test_phase_error_is_nan_where_no_divided_edge_is_near():
    period = 20e-9
    ref = np.array([20e-9, 40e-9, 60e-9])
    div = np.array([40.05e-9])
    e = m.phase_errors(ref, div, period)
    assert np.isnan(e[0]) and np.isnan(e[2]) and e[1] == pytest.approx(50e-12)


def test_phase_error_refuses_unsorted_edges():
    with pytest.raises(m.MeasureError):
        m.phase_errors([2e-8, 1e-8], [1e-8], 2e-8)
    with pytest.raises(m.MeasureError):
        m.phase_errors([1e-8], [1e-8], 0)


def test_lock_cycles_counts_back_from_the_end():
    e = np.array([300, 200, 60, 40, -30, 10, -49, 20]) * 1e-12
    assert m.lock_cycles(e) == 5
    # One miss at the very end leaves nothing.
    assert m.lock_cycles(np.append(e, 51e-12)) == 0
    # A NaN (no comparison) breaks the run.
    assert m.lock_cycles(np.array([1e-12, np.nan, 1e-12, 2e-12])) == 2


def test_lock_cycles_needs_the_flag_where_given():
    e = np.zeros(6)
    assert m.lock_cycles(e, flag=[1, 1, 0, 1, 1, 1]) == 3
    with pytest.raises(m.MeasureError):
        m.lock_cycles(e, flag=[1, 1])


def test_lock_cycles_refuses_nothing_to_judge():
    with pytest.raises(m.MeasureError):
        m.lock_cycles([])


def test_period_jitter_is_longest_less_shortest_in_either_order():
    edges = np.cumsum([1.000e-9, 1.003e-9, 0.998e-9, 1.001e-9])
    assert m.period_jitter_pp(edges) == pytest.approx(5e-12, abs=1e-18)
    reversed_periods = np.cumsum([1.001e-9, 0.998e-9, 1.003e-9, 1.000e-9])
    assert m.period_jitter_pp(reversed_periods) == pytest.approx(5e-12, abs=1e-18)


def test_period_jitter_of_a_clean_clock_is_zero_not_a_factor_off():
    t, v = sine(1e9, 20.5e-9, 0.5e-12)
    edges = m.crossings(t, v, 0.9)
    assert m.period_jitter_pp(edges) < 1e-15
    assert np.mean(m.periods(edges)) == pytest.approx(1e-9, rel=1e-9)


def test_period_jitter_refuses_too_few_edges():
    with pytest.raises(m.MeasureError):
        m.period_jitter_pp([1e-9, 2e-9])


def test_step_response_zero_crossing_and_settling():
    e = np.array([300, 200, 100, 20, -40, -10, 15, 5, -3, 2]) * 1e-12
    assert m.first_zero_crossing(e) == 4
    assert m.settling_cycle(e, 20e-12) == 5
    assert m.first_zero_crossing(-e) == 4
    assert m.settling_cycle(np.append(e, 30e-12), 20e-12) is None


def test_read_wrdata(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" 0 0.1 0 1.0\n 1e-9 0.2 1e-9 1.1\n 2e-9 0.3 2e-9 1.2\n")
    t, (a, b) = m.read_wrdata(path, 2)
    assert np.allclose(t, [0, 1e-9, 2e-9]) and np.allclose(a, [0.1, 0.2, 0.3]) and np.allclose(b, [1.0, 1.1, 1.2])


@pytest.mark.parametrize("text", ["", " 0 0.1\n", " 0 0.1 0 1\n 1e-9 x 1e-9 2\n", " 0 0.1 0 1\n 1e-9 0.2\n",
                                  " 0 0.1 0 1\n 1e-9 0.2 2e-9 1\n"])
def test_read_wrdata_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(m.MeasureError):
        m.read_wrdata(path, 2)


def test_read_wrdata_refuses_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        m.read_wrdata(tmp_path / "none.txt", 1)


# ---------------------------------------------------------------------------------------------
# step response against the model
# ---------------------------------------------------------------------------------------------
STEP = np.array([60, 50, 38, 25, 12, 2, -6, -10, -8, -4, 1, 3, 2, 0.5, -1, -1]) * 1e-12


def test_step_figures_of_a_known_response():
    # crosses between 5 (+2 ps) and 6 (-6 ps), a quarter of the way; leaves +-20 ps between 3
    # (25 ps) and 4 (12 ps), 5 of its 13 ps on
    figures = m.step_figures(STEP)
    assert figures["zero"] == pytest.approx(5.25, abs=1e-12)
    assert figures["settle"] == pytest.approx(3 + 5 / 13, abs=1e-12)
    assert figures["settled"] == 4
    assert m.step_figures(-STEP) == pytest.approx(figures, abs=1e-12)
    # a narrower band moves the settling later, not the crossing: -8 ps to -4 ps crosses -5 ps
    # three quarters of the way
    narrow = m.step_figures(STEP, 5e-12)
    assert narrow["zero"] == pytest.approx(5.25, abs=1e-12)
    assert (narrow["settle"], narrow["settled"]) == (pytest.approx(8.75, abs=1e-12), 9)


def test_settling_interpolates_to_the_band_on_its_own_side():
    # from +30 ps to -10 ps the error leaves the +20 ps edge a quarter of the way
    assert m.settle_time(np.array([60, 30, -10, 5, -2]) * 1e-12)[0] == pytest.approx(1.25, abs=1e-12)
    assert m.settle_time(np.array([-60, -30, 10, -5, 2]) * 1e-12)[0] == pytest.approx(1.25, abs=1e-12)


def test_a_crossing_on_a_comparison_is_that_comparison():
    assert m.zero_time(np.array([60, 30, 0, -10]) * 1e-12) == pytest.approx(2.0, abs=1e-12)


def test_step_match_is_relative_to_the_transistors_and_takes_the_worse_part():
    slow = np.concatenate([STEP[:1], STEP[:-1]])                   # everything one cycle later
    match = m.step_match(STEP, slow)
    assert match["zero_model"] == pytest.approx(6.25) and match["settle_model"] == pytest.approx(4 + 5 / 13)
    assert match["error_zero_pct"] == pytest.approx(100 / 5.25)
    assert match["error_settle_pct"] == pytest.approx(100 / (3 + 5 / 13))
    # over comparisons 0 to 5 (the slow one settles at 5): 0, 10, 12, 13, 13 and 10 ps apart
    rms = np.sqrt((0 + 100 + 144 + 169 + 169 + 100) / 6)
    assert match["window"] == 6
    assert match["error_rms_pct"] == pytest.approx(100 * rms / 60)
    assert match["error_pct"] == pytest.approx(100 / (3 + 5 / 13)) == match["error_settle_pct"]
    # the other way round the slow response is the reference: its own times and step
    back = m.step_match(slow, STEP)
    assert back["error_zero_pct"] == pytest.approx(100 / 6.25)
    assert back["error_settle_pct"] == pytest.approx(100 / (4 + 5 / 13))
    assert back["error_rms_pct"] == pytest.approx(match["error_rms_pct"])
    assert back["error_pct"] == pytest.approx(back["error_settle_pct"])


def test_step_match_worse_part_in_either_place():
    # the crossing four cycles late, the settling earlier: the crossing's error is the figure
    late = np.array([60, 50, 38, 18, 12, 9, 7, 5, 3, 1, -1, -2, -1, 0.5, -1, -1]) * 1e-12
    match = m.step_match(STEP, late)
    assert match["zero_model"] == pytest.approx(9.5) and match["settle_model"] == pytest.approx(2.9)
    assert match["error_pct"] == pytest.approx(100 * 4.25 / 5.25) == match["error_zero_pct"]
    back = m.step_match(late, STEP)
    assert back["error_pct"] == pytest.approx(100 * 4.25 / 9.5) == back["error_zero_pct"]


def test_the_rms_part_of_a_known_difference():
    # 3 ps either way on every comparison after the step: crossing and settling nearly unmoved,
    # the RMS over comparisons 0 to 4 is 3 ps times sqrt(4/5), 4.47 % of the 60 ps step
    wobble = STEP + np.r_[0, np.tile([3, -3], STEP.size // 2)][:STEP.size] * 1e-12
    match = m.step_match(STEP, wobble)
    assert match["window"] == 5
    assert match["error_rms_pct"] == pytest.approx(100 * 3 * np.sqrt(4 / 5) / 60, rel=1e-9)
    assert match["error_pct"] == pytest.approx(max(match["error_zero_pct"], match["error_settle_pct"], 4.4721359))
    # the RMS is the figure where the trajectories part and rejoin within the same times
    bulge = STEP.copy()
    bulge[2] += 24e-12
    far = m.step_match(STEP, bulge)
    assert far["error_zero_pct"] == 0 and far["error_settle_pct"] == 0
    assert far["error_pct"] == far["error_rms_pct"] == pytest.approx(100 * np.sqrt(24 ** 2 / 5) / 60)


@pytest.mark.parametrize("errors", [
    np.full(10, 60e-12),                                    # never crosses
    np.concatenate([STEP, [30e-12]]),                       # leaves the band at the end
    np.array([10, 5, -3, 1]) * 1e-12,                       # inside the band from the start
    np.array([60e-12]),
    np.array([np.nan, 1e-12, -1e-12]),
    np.concatenate([STEP[:8], [np.nan], STEP[9:]]),         # a comparison missing
    np.array([[60e-12, -60e-12]]),
    np.array([0, 60, 30, 0, -10, 5]) * 1e-12,              # no step at the first comparison
])
def test_step_figures_refuse_what_cannot_be_timed(errors):
    with pytest.raises(m.MeasureError):
        m.step_figures(errors)


def test_step_match_fails_when_the_model_does_not_settle():
    with pytest.raises(m.MeasureError):
        m.step_match(STEP, np.full(STEP.size, 60e-12))


def test_step_match_refuses_responses_of_unequal_length():
    with pytest.raises(m.MeasureError):
        m.step_match(STEP, STEP[:-1])


# ---------------------------------------------------------------------------------------------
# lock flag
# ---------------------------------------------------------------------------------------------
def test_levels_at_reads_a_flag_between_its_edges():
    t = np.array([0, 10, 10.1, 20, 20.1, 30]) * 1e-9
    v = np.array([0, 0, 1.8, 1.8, 0, 0])
    high = m.levels_at(t, v, np.array([5, 15, 25]) * 1e-9, 0.9)
    assert high.tolist() == [False, True, False]


def test_levels_at_refuses_times_outside_the_waveform():
    with pytest.raises(m.MeasureError):
        m.levels_at([0, 1e-9], [0, 1], [2e-9], 0.5)
    with pytest.raises(m.MeasureError):
        m.levels_at([0, 1e-9], [0, 1], [float("nan")], 0.5)


def test_first_high_and_lock_with_the_flag():
    flag = np.array([0, 0, 0, 1, 1, 1, 1])
    errors = np.array([80, 60, 40, 30, 10, 5, 2]) * 1e-12
    assert m.first_high(flag) == 3
    assert m.first_high(np.zeros(5)) is None
    # within +-50 ps from cycle 2, but the flag holds the count to four
    assert m.lock_cycles(errors) == 5
    assert m.lock_cycles(errors, flag=flag) == 4
    # the flag dropping near the end cuts the count even with the phase inside
    assert m.lock_cycles(errors, flag=[1, 1, 1, 1, 1, 0, 1]) == 1
    with pytest.raises(m.MeasureError):
        m.first_high([])


# ---------------------------------------------------------------------------------------------
# frequency step, fixed-code frequency and drift
# ---------------------------------------------------------------------------------------------
def ring_edges(f0, f1, tau, t_step, t_stop=100e-9):
    """Rising edges of a clock whose frequency moves from f0 to f1 at t_step with a first-order lag."""
    t = np.linspace(0, t_stop, 2000001)
    f = np.where(t < t_step, f0, f1 - (f1 - f0) * np.exp(-np.clip(t - t_step, 0, None) / tau))
    phase = np.concatenate(([0.0], np.cumsum((f[1:] + f[:-1]) / 2 * np.diff(t))))
    return np.interp(np.arange(1, int(phase[-1])), phase, t)


def ring_steps(f0, f1, tau, t_step, ripple=0.0, cycle=20):
    edges = ring_edges(f0, f1, tau, t_step)
    # the divider's load: a pattern of period offsets repeating every cycle edges
    pattern = ripple * np.sin(2 * np.pi * np.arange(edges.size) / cycle) ** 3
    return edges + pattern


@pytest.mark.parametrize("f0, f1, tau, ripple", [
    (1.0e9, 1.002e9, 150e-12, 0.0),
    (1.002e9, 1.0e9, 400e-12, 0.0),
    (1.0e9, 1.002e9, 150e-12, 0.9e-12),
])
def test_frequency_step_gives_both_frequencies_and_the_lag(f0, f1, tau, ripple):
    t_step = 50.3e-9
    edges = ring_steps(f0, f1, tau, t_step, ripple)
    k = np.arange(edges.size)
    before = (edges > t_step - 25e-9) & (edges < t_step)
    after = (edges > t_step + 5e-9) & (edges < t_step + 30e-9)
    found = m.frequency_step(k[before], edges[before], k[after], edges[after], 20)
    assert found["f_before"] == pytest.approx(f0, rel=1e-7)
    assert found["f_after"] == pytest.approx(f1, rel=1e-7)
    assert found["t_cross"] - t_step == pytest.approx(tau, abs=2e-12)


def test_frequency_step_over_part_of_the_pattern_would_be_off():
    # the same ripple read over 15 edges instead of the pattern's 20 moves the lag by tens of ps
    t_step = 50.3e-9
    edges = ring_steps(1.0e9, 1.002e9, 150e-12, t_step, 0.9e-12)
    k = np.arange(edges.size)
    before = (edges > t_step - 25e-9) & (edges < t_step)
    after = (edges > t_step + 5e-9) & (edges < t_step + 30e-9)
    found = m.frequency_step(k[before], edges[before], k[after], edges[after], 15)
    assert abs(found["t_cross"] - t_step - 150e-12) > 10e-12


def test_frequency_step_refuses_what_it_cannot_read():
    k = np.arange(30)
    t = k * 1e-9
    with pytest.raises(m.MeasureError):
        m.frequency_step(k[:5], t[:5], k[10:], t[10:] * 1.001, 8)       # too few edges before
    with pytest.raises(m.MeasureError):
        m.frequency_step(k[15:], t[15:], k[:15], t[:15] * 1.001, 8)     # after before before
    with pytest.raises(m.MeasureError):
        m.frequency_step(k[:15], t[:15], k[15:], t[15:], 8)             # no change of frequency
    with pytest.raises(m.MeasureError):
        m.frequency_step(k[:15], t[:15], k[15:], t[15:][::-1], 8)       # time running back
    with pytest.raises(m.MeasureError):
        m.frequency_step(k[:15:2], t[:15:2], k[15:], t[15:] * 1.001, 3)  # edges missing
    with pytest.raises(m.MeasureError):
        m.frequency_step(k[:15], t[:15], k[15:], t[15:] * 1.001, 1.5)    # no whole cycle


def dithered_ring(codes, gain=35e3, n=20, f_free=1.0e9, drift=0.0):
    """Divided edges and the code waveform of a ring whose fixed-code period moves by drift a cycle."""
    div = [0.0]
    for j, code in enumerate(codes):
        period = 1 / f_free + drift * j
        div.append(div[-1] + n / (1 / period + gain * (code - 900)))
    t, level = [-1e-9], [codes[0]]
    for j, code in enumerate(codes):
        t += [div[j] + 1e-15, div[j + 1]]
        level += [code, code]
    t.append(div[-1] + 1e-9)
    level.append(codes[-1])
    return np.array(div), np.array(t), np.array(level, dtype=float)


def test_free_running_takes_the_code_off_the_divided_period():
    # 1 GHz at code 900 with 35 kHz a LSB, the code dithering 900/904/902 as the loop moves it
    codes = [900, 904, 902, 904, 900, 898, 902, 904]
    div, t, code = dithered_ring(codes)
    mid, freqs = m.free_running(div, t, code, 20, 35e3, 900)
    assert np.allclose(freqs, 1.0e9, rtol=1e-8)
    assert mid[1] == pytest.approx((div[1] + div[2]) / 2)
    # a gain twice too large leaves the code's moves in the fixed-code frequency
    _, wrong = m.free_running(div, t, code, 20, 70e3, 900)
    assert np.max(np.abs(wrong / 1.0e9 - 1)) > 20e-6


def test_free_running_follows_a_drifting_ring():
    # the fixed-code period grows 1 fs a cycle: the frequency falls 1 ppm a cycle
    codes = [900, 904, 902, 904, 900, 898, 902, 904, 900, 902]
    div, t, code = dithered_ring(codes, drift=1e-15)
    _, freqs = m.free_running(div, t, code, 20, 35e3, 900)
    want = 1 / (1e-9 + 1e-15 * np.arange(len(codes)))
    assert np.allclose(freqs, want, rtol=1e-8)


def test_free_running_refuses_edges_beyond_the_code():
    with pytest.raises(m.MeasureError):
        m.free_running([0, 20e-9, 40e-9], [5e-9, 50e-9], [900, 900], 20, 35e3, 900)
    with pytest.raises(m.MeasureError):
        m.free_running([0, 20e-9, 40e-9], [-1e-9, 50e-9], [900, 900], 20, -35e3, 900)


def test_drift_line_gives_start_slope_and_worst_end():
    times = np.arange(40) * 20e-9 + 150e-9
    rising = 1.0e9 * (1 + (3 + 12 * (times - times[0]) * 1e6) * 1e-6)
    line = m.drift_line(times, rising, 1.0e9)
    assert line["start_ppm"] == pytest.approx(3, abs=1e-6)
    assert line["drift_ppm_per_us"] == pytest.approx(12, rel=1e-6)
    assert line["worst_ppm"] == pytest.approx(3 + 12 * 0.78, rel=1e-6)
    # falling from +5 to about -4.4: the start is the worse end
    falling = 1.0e9 * (1 + (5 - 12 * (times - times[0]) * 1e6) * 1e-6)
    assert m.drift_line(times, falling, 1.0e9)["worst_ppm"] == pytest.approx(5, rel=1e-6)


def test_drift_line_refuses_garbled_input():
    with pytest.raises(m.MeasureError):
        m.drift_line([0, 1e-9], [1e9, 1e9], 1e9)
    with pytest.raises(m.MeasureError):
        m.drift_line([0, 1e-9, 2e-9], [1e9, float("nan"), 1e9], 1e9)
    with pytest.raises(m.MeasureError):
        m.drift_line([0, 1e-9, 2e-9], [1e9, 1e9, 1e9], 0)
