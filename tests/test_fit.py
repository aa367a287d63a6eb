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


def synthetic_points(temp=27.0, c0=26.0, scale=1.6e9 * 26, u=35e-6):
    points = []
    for band in fit.BANDS:
        points.append(dict(band=band, fine=1024, temp_c=temp, f_hz=scale / (c0 + band)))
    for fine in (0, 2047):
        points.append(dict(band=16, fine=fine, temp_c=temp, f_hz=scale / (c0 + 16) * (1 + u * (fine - 1024))))
    return points


def test_fine_lsb_and_the_code_for_one_gigahertz():
    points = synthetic_points()
    assert fit.fine_lsb(points, 27.0) == pytest.approx(35e-6, rel=1e-9)
    band, fine, period = fit.code_near(points, 27.0)
    f_band = 1.6e9 * 26 / (26 + band)
    assert f_band >= 1e9 > 1.6e9 * 26 / (26 + band + 1)
    assert f_band * (1 + 35e-6 * (fine - 1024)) == pytest.approx(1e9, rel=2e-5)
    assert 1 / period == pytest.approx(1e9, rel=2e-5)


def test_fine_lsb_refuses_a_missing_sweep():
    points = [p for p in synthetic_points() if p["fine"] != 0]
    with pytest.raises(fit.FitError):
        fit.fine_lsb(points, 27.0)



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
    assert (band, fine, start) == (0, fit.FINE_MID, 0.0)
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
    freqs = [1.5e9, 1.0e9, 0.45e9, 0.95e9, 1.05e9]
    simulate, steps = fake_points([freqs])
    monkeypatch.setattr(fit, "simulate_points", simulate)
    rows = fit.run_points(None, 125.0, list(fit.REDUCED), fastest_hz=1.6e9)
    assert steps == [pytest.approx(1 / (50 * 1.6e9))]
    assert [r["f_hz"] for r in rows] == freqs
    assert rows[0]["steps_a_cycle"] == pytest.approx(50 * 1.6 / 1.5)
    assert rows[2]["steps_a_cycle"] == pytest.approx(50 * 1.6 / 0.45)


@pytest.mark.parametrize("fast", [0, 4])
def test_points_run_again_when_a_window_was_too_coarse(monkeypatch, fast):
    freqs = [1.0e9] * 5
    freqs[fast] = 1.7e9
    simulate, steps = fake_points([freqs, freqs])
    monkeypatch.setattr(fit, "simulate_points", simulate)
    rows = fit.run_points(None, -40.0, list(fit.REDUCED), fastest_hz=1.6e9)
    assert steps[1] == pytest.approx(1 / (50 * fit.SAME_MARGIN * 1.7e9))
    assert min(r["steps_a_cycle"] for r in rows) == pytest.approx(50 * fit.SAME_MARGIN)


def test_points_fail_when_the_second_run_is_too_coarse_as_well(monkeypatch):
    simulate, _ = fake_points([[1.7e9] * 5, [2.0e9] * 5])
    monkeypatch.setattr(fit, "simulate_points", simulate)
    with pytest.raises(fit.FitError):
        fit.run_points(None, 27.0, list(fit.REDUCED), fastest_hz=1.6e9)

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
@pytest.mark.parametrize("kick", [-30e-12, 12e-12])
def test_hop_kick_recovers_a_phase_jump_between_periods(kick):
    t1, t2, switch = 1.00e-9, 0.97e-9, 30.37e-9

    def phase(t):
        before = t / t1
        at = switch / t1
        return np.where(t < switch, before, at + (t - switch) / t2 - kick / t2)

    t, ck = clock(phase, 50e-9, 0.5e-12)
    b4 = np.where(t < switch, 0.0, VDD)
    hops = [(switch - 60e-12, 15, 16, "high bit first")]
    found = fit.hop_kicks(t, ck, b4, VDD, hops, t1)
    assert found[0]["kick_s"] == pytest.approx(kick, abs=0.2e-12)


def test_hop_kick_refuses_a_hop_that_never_switched():
    t, ck = clock(lambda t: t / 1e-9, 50e-9, 1e-12)
    with pytest.raises(fit.FitError):
        fit.hop_kicks(t, ck, np.zeros_like(t), VDD, [(30e-9, 15, 16, "high bit first")], 1e-9)



def test_hop_run_stops_after_the_last_hop_has_been_read():
    period = 1e-9
    hops, tstop = fit.hop_schedule(period)
    assert len(hops) == 2 * len(fit.HOP_SKEWS) * fit.HOP_PHASES
    # hop_kicks reads edges up to 8.5 periods after the switch, which comes up to 170 ps after the hop
    assert tstop - hops[-1][0] >= 8.5 * period + 170e-12
    assert tstop - hops[-1][0] < fit.HOP_SPACING * period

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
