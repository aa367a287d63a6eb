# ---------------------------------------------------------------------------------------------
# test_loop_settle.py  the settling run's fit and choice, without ngspice
# ---------------------------------------------------------------------------------------------
import importlib.util
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


# ---------------------------------------------------------------------------------------------
# which run settles the loop
# ---------------------------------------------------------------------------------------------
def test_the_settling_run_stands_in_at_every_corner():
    for corner in ("tt_27C_1v80", "ss_125C_1v71", "ff_m40C_1v89"):
        assert bench.default_runs(corner) == ("S", "B", "L")


# ---------------------------------------------------------------------------------------------
# the divider's delay point
# ---------------------------------------------------------------------------------------------
def point(text):
    return SimpleNamespace(name="codes_b15_f917_div", text=text)


LOG = "fcode_ghz = 1.0001\nt_ckdiv_ps = 338.7\ndiv_edge_ps = 95.0\ntdco_ps = 999.9\n"


def test_the_delay_and_edge_are_read_in_seconds():
    delay, edge = bench.job_divider(point(LOG))
    assert delay == pytest.approx(338.7e-12)
    assert edge == pytest.approx(95e-12)


@pytest.mark.parametrize("text", [
    "fcode_ghz = 1.0001\n",                                             # divider never ran
    LOG.replace("t_ckdiv_ps = 338.7", "t_ckdiv_ps = 1200"),             # beyond a DCO period
    LOG.replace("t_ckdiv_ps = 338.7", "t_ckdiv_ps = -5"),
    LOG.replace("div_edge_ps = 95.0", "div_edge_ps = 700"),             # no usable edge
])
def test_a_delay_point_that_cannot_be_read_fails(text):
    with pytest.raises(bench.BenchError):
        bench.job_divider(point(text))


def test_the_fit_point_releases_its_divider_and_steps_the_fine_code(tmp_path):
    setup = SimpleNamespace(folder=tmp_path, vdd=1.8, deck=lambda title, body: f"{title}\n{body}\n.end\n")
    bench.code_job(setup, 15, 917, 20, "plain")
    job = bench.code_job(setup, 15, 917, 20, "fit", fit=True)
    plain = (tmp_path / "plain.sp").read_text()
    fit = (tmp_path / "fit.sp").read_text()
    release = "vdrst divrst 0 PWL(0 {vdd} 3.0000e-08 {vdd} 3.0100e-08 0)"
    assert release in plain and "t_ckdiv_ps" not in plain and "vd_fine6 d_fine6 0 {0}" in plain
    assert release in fit
    assert "print t_ckdiv_ps div_edge_ps tdco_ps" in fit
    # 917 + 64 = 981 moves bit 6 alone (0b01110010101 to 0b01111010101)
    assert job.moved == ["fine6"]
    assert "vd_fine6 d_fine6 0 PWL(0 0 8.0000e-08 0 8.0100e-08 {vdd})" in fit
    assert "integ i(vq_fine6)" in fit and "wrdata fit_wave.txt v(xana.ck) v(fine6)" in fit
    # both read the frequency the same way, before the fit's step; the plain point stops once
    # N + 1 edges at 0.8 of the target are in
    reads = [line for line in plain.split("\n") if line.startswith("meas tran t")]
    assert len(reads) == 2 and all(line in fit for line in reads) and "td=5.0000e-08" in reads[0]
    assert ".tran 2.0000e-11 7.6250e-08 0" in plain and ".tran 2.0000e-11 1.1200e-07 0" in fit


@pytest.mark.parametrize("fine, after", [(917, 981), (1024, 960), (1500, 1436), (0, 64), (2047, 1983)])
def test_the_fit_step_moves_toward_mid_code(fine, after):
    assert bench.fit_step(fine) == after


# ---------------------------------------------------------------------------------------------
# the block values
# ---------------------------------------------------------------------------------------------
def test_the_oscillator_is_fitted_about_the_preset():
    values = bench.settle_blocks(1.0e9, 35e3, 917, 20, 338e-12, 100e-12, 150e-12, 4e-15)
    assert values["t_dac"] == 150e-12 and values["c_pin"] == 4e-15
    assert values["f0"] == 1.0e9 and values["fine0"] == 917 and values["n_div"] == 20
    assert values["u"] == pytest.approx(35e-6)
    # the 50 % crossing of the ramp lands at the measured delay
    assert values["t_div_gate"] + values["t_div_edge"] / 2 + 2e-12 == pytest.approx(338e-12)


@pytest.mark.parametrize("f_preset, gain, delay, edge, t_dac, c_pin", [
    (1.0e9, 0.0, 338e-12, 100e-12, 150e-12, 4e-15),
    (0.0, 35e3, 338e-12, 100e-12, 150e-12, 4e-15),
    (1.0e9, 35e3, 40e-12, 100e-12, 150e-12, 4e-15),
    (1.0e9, 35e3, 338e-12, 100e-12, 0.0, 4e-15),
    (1.0e9, 35e3, 338e-12, 100e-12, 150e-12, 0.0),
])
def test_unusable_block_values_are_refused(f_preset, gain, delay, edge, t_dac, c_pin):
    with pytest.raises(bench.BenchError):
        bench.settle_blocks(f_preset, gain, 917, 20, delay, edge, t_dac, c_pin)


def test_the_fitted_period_reads_the_held_code():
    values = bench.settle_blocks(1.0e9, 35e3, 917, 20, 338e-12, 100e-12, 150e-12, 4e-15)
    lines = bench.PERIOD_FIT.format(**values)
    assert "find v(fcode)" in lines and "(fc - 917)" in lines and "1.000000000e+09" in lines
    # the control block predicts d2 from that period, for the ring and the fit alike
    assert "{period}\nlet d2 = d1 + {n}*tdco\n" in bench.CONTROL


# ---------------------------------------------------------------------------------------------
# the fit point's oscillator
# ---------------------------------------------------------------------------------------------
def fit_wave(folder, f0, f1, tau, t_pin, vdd=1.8, pin_moves=True):
    t = np.arange(0, 135e-9, 5e-12)
    f = np.where(t < t_pin, f0, f1 - (f1 - f0) * np.exp(-np.clip(t - t_pin, 0, None) / tau))
    phase = np.concatenate(([0.0], np.cumsum((f[1:] + f[:-1]) / 2 * np.diff(t))))
    ck = vdd / 2 * (1 + np.sin(2 * np.pi * phase))
    pin = np.clip((t - t_pin) / 100e-12 + 0.5, 0, 1) * vdd if pin_moves else np.zeros_like(t)
    rows = np.column_stack([t, ck, t, pin])
    np.savetxt(folder / "fit_wave.txt", rows, fmt="%.12e")


def fit_job(folder, text="q_fine6 = 8.1e-15\n"):
    return SimpleNamespace(folder=folder, name="codes_b15_f917_fit", moved=["fine6"], code=(15, 917), text=text, n=20)


def test_the_fit_point_gives_gain_delay_and_pin_load(tmp_path):
    fit_wave(tmp_path, 1.0e9, 1.0e9 * (1 + 64 * 35e-6), 150e-12, 100.05e-9)
    ring = bench.fit_point(fit_job(tmp_path), 1.8)
    assert ring["f_before"] == pytest.approx(1.0e9, rel=1e-6)
    assert ring["gain"] == pytest.approx(35e3, rel=1e-3)
    assert ring["t_dac"] == pytest.approx(150e-12, abs=5e-12)
    assert ring["c_pin"] == pytest.approx(4.5e-15)


@pytest.mark.parametrize("case", ["pin still", "frequency falls", "no charge"])
def test_a_fit_point_that_cannot_be_read_fails(tmp_path, case):
    falls = case == "frequency falls"
    fit_wave(tmp_path, 1.0e9, 0.997e9 if falls else 1.002e9, 150e-12, 100.05e-9, pin_moves=case != "pin still")
    with pytest.raises(bench.BenchError):
        bench.fit_point(fit_job(tmp_path, "" if case == "no charge" else "q_fine6 = 8.1e-15\n"), 1.8)


# ---------------------------------------------------------------------------------------------
# where the settling deck's divider starts
# ---------------------------------------------------------------------------------------------
def logged_run(name, d1, r1):
    return SimpleNamespace(name=name, text=f"d1 = {d1:.10e}\nr1 = {r1:.10e}\n")


def test_the_repeat_moves_its_first_edge_to_the_cells_side_of_the_reference():
    cells = logged_run("runS", 125.7858e-9, 125.2456e-9)       # first divided edge 0.54 ns late
    early = logged_run("runL_S", 124.9088e-9, 125.2444e-9)     # 0.34 ns early: one period on
    assert bench.release_periods(cells, early, 1.0e9) == 1
    assert bench.release_periods(cells, cells, 1.0e9) == 0
    # late by 54 ps against 362 ps early (ff): one period on, then 638 ps late
    assert bench.release_periods(logged_run("runS", 125.2798e-9, 125.2256e-9),
                                 logged_run("runL_S", 124.8628e-9, 125.2250e-9), 1.0e9) == 1
    # both late (ss): nothing to move
    assert bench.release_periods(logged_run("runS", 125.7232e-9, 125.2672e-9),
                                 logged_run("runL_S", 125.9838e-9, 125.2657e-9), 1.0e9) == 0
    # early in the cells, 1.2 ns late in the repeat: two edges ahead
    assert bench.release_periods(logged_run("runS", 125.0e-9, 125.2e-9),
                                 logged_run("runL_S", 126.4e-9, 125.2e-9), 1.0e9) == -2


def test_the_periods_become_a_delay_or_a_count_ahead():
    later = bench.settle_blocks(1.0e9, 35e3, 917, 20, 338e-12, 100e-12, 150e-12, 4e-15, periods=1)
    ahead = bench.settle_blocks(1.0e9, 35e3, 917, 20, 338e-12, 100e-12, 150e-12, 4e-15, periods=-2)
    assert (later["t_release"], later["count_ahead"]) == (pytest.approx(1e-9), 0)
    assert (ahead["t_release"], ahead["count_ahead"]) == (0, 2)


def test_a_run_without_its_first_edge_fails():
    cells = logged_run("runS", 124.9e-9, 125.2e-9)
    with pytest.raises(bench.BenchError):
        bench.release_periods(cells, SimpleNamespace(name="x", text="d1 = 1e-7\n"), 1.0e9)


# ---------------------------------------------------------------------------------------------
# run L's repeat against run S
# ---------------------------------------------------------------------------------------------
def test_the_repeat_is_judged_while_it_holds_run_s_codes():
    run = SimpleNamespace(code=np.array([907, 907, 908, 910, 906, 905]),
                          errors=np.array([59.8, 53.3, 41.4, 3.0, -10.2, -13.3]) * 1e-12)
    repeat = SimpleNamespace(code=np.array([907, 907, 908, 910, 905, 905]),
                             errors=np.array([58.9, 51.4, 40.0, -0.4, -7.7, -9.6]) * 1e-12)
    match = bench.repeat_match(run, repeat, 6, first=2)
    assert match["same"] == 4
    assert match["gap_first"] == pytest.approx(1.9e-12, abs=1e-18)
    assert match["gap_same"] == pytest.approx(3.4e-12, abs=1e-18)
    assert match["gap_all"] == pytest.approx(3.7e-12, abs=1e-18)
    assert match["gap_start"] == pytest.approx(-0.9e-12, abs=1e-18)
    # codes that part before the first cycles end cut the judged span there
    assert bench.repeat_match(run, repeat, 6, first=10)["gap_first"] == pytest.approx(3.4e-12, abs=1e-18)
    # the same comparison both ways round, the start's difference with its sign turned
    other = bench.repeat_match(repeat, run, 6, first=2)
    assert other.pop("gap_start") == pytest.approx(0.9e-12, abs=1e-18)
    assert other == {key: value for key, value in match.items() if key != "gap_start"}


def test_a_repeat_off_run_s_codes_from_the_start_fails():
    run = SimpleNamespace(code=np.array([907, 907]), errors=np.array([59.8, 53.3]) * 1e-12)
    repeat = SimpleNamespace(code=np.array([898, 903]), errors=np.array([62.2, 63.7]) * 1e-12)
    with pytest.raises(bench.BenchError):
        bench.repeat_match(run, repeat, 2)


def test_the_repeat_moves_its_step_by_what_it_missed():
    # one pass: one for one
    assert bench.next_step([(60e-12, 58.5e-12)], 2.0e-12) == pytest.approx(62e-12, abs=1e-18)
    # two passes: their secant (the error moved 0.8 ps for 1 ps of step)
    tried = [(60e-12, 58.5e-12), (62e-12, 60.1e-12)]
    assert bench.next_step(tried, 0.4e-12) == pytest.approx(62e-12 + 0.4e-12 * 2 / 1.6, abs=1e-18)
    # a secant far from one for one is held within a factor of two
    assert bench.next_step([(60e-12, 58e-12), (62e-12, 58.1e-12)], 1e-12) == pytest.approx(64e-12, abs=1e-18)
    assert bench.next_step([(60e-12, 58e-12), (62e-12, 66e-12)], 1e-12) == pytest.approx(62.5e-12, abs=1e-18)
