# ---------------------------------------------------------------------------------------------
# test_loop.py  the loop bench's own steps, without ngspice
# ---------------------------------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

from model import ctrl  # noqa: E402
from model.plant import LinearDco, Plant  # noqa: E402


# ---------------------------------------------------------------------------------------------
# the lock flag in the deck
# ---------------------------------------------------------------------------------------------
DECK = """title
xlogic vdd 0 rst_n refb ref q div en byp
+ band5 band4 band3 band2 band1 band0
+ n4 n3 n2 n1 n0 rst gear{extra} pll_logic
xblock lock 0 other
"""


def test_the_lock_node_is_read_from_the_logic_instance_only():
    assert bench.exports_lock(DECK.format(extra=" lock"))
    assert not bench.exports_lock(DECK.format(extra=""))
    assert not bench.exports_lock(DECK.format(extra=" lockb"))


def test_a_deck_without_the_logic_is_refused():
    with pytest.raises(bench.BenchError):
        bench.exports_lock("title\nxana vdd 0 lock pll_analog\n")


# ---------------------------------------------------------------------------------------------
# the filter's state at run S's step
# ---------------------------------------------------------------------------------------------
def test_state_at_step_reads_the_release_update_from_the_code():
    # DCO slow at the release: +4 LSB proportional, +1/2 LSB integral
    up = bench.state_at_step(914, 918)
    assert (up.last_bb, up.integ, up.fine) == (0, 914 * 256 + 128, 918)
    # DCO fast: the integrator drops 1/2 below 964, so its floor is 963, less 4
    down = bench.state_at_step(964, 959)
    assert (down.last_bb, down.integ, down.fine) == (1, 964 * 256 - 128, 959)


@pytest.mark.parametrize("code", [914, 916, 910, 960])
def test_state_at_step_refuses_a_code_no_update_gives(code):
    with pytest.raises(bench.BenchError):
        bench.state_at_step(914, code)


def logic_step(kdco, n, preset, release_bb, f_preset, step_ps, cycles):
    """Run S's step on the logic's own filter: the release update in the acquisition gear, the
    shift at the next, on a linear ring about the preset."""
    loop_filter = ctrl.LoopFilter(alpha1=bench.GAINS["ALPHA1"], rho1=bench.GAINS["RHO1"], alpha2=bench.GAINS["ALPHA2"],
                                  rho2=bench.GAINS["RHO2"], shift_at=1, fine=preset)
    fine = held = loop_filter.update(release_bb)
    plant = Plant(LinearDco(f_preset, kdco, preset), n)
    plant.preset(step_ps * 1e-12, 0, fine)
    errors = np.empty(cycles)
    for k in range(cycles):
        bb, _ = plant.cycle(0, fine, 0)
        errors[k] = plant.phase_error_s
        fine = loop_filter.update(bb)
    return errors, held


@pytest.mark.parametrize("release_bb, step_ps", [(0, 60.0), (1, 60.0), (0, -45.0), (1, -45.0)])
def test_model_step_follows_the_logic_filter_from_the_step(release_bb, step_ps):
    kdco, f_preset = 36.6e3, 1.00002e9
    want, held = logic_step(kdco, 20, 914, release_bb, f_preset, step_ps, 41)
    run = SimpleNamespace(errors=np.r_[step_ps * 1e-12, np.zeros(40)], code=np.full(41, float(held)))
    got = bench.model_step(kdco, 20, 914, run, f_preset)
    assert held == (918 if release_bb == 0 else 909)
    assert np.array_equal(got, want)


def test_model_step_reads_the_start_it_is_given():
    kdco = 36.6e3
    run = SimpleNamespace(errors=np.r_[60e-12, np.zeros(40)], code=np.full(41, 918.0))
    slow = bench.model_step(kdco, 20, 914, run, 1.0e9)
    fast = bench.model_step(kdco, 20, 914, run, 1.0e9 + 5 * kdco)
    # 5 LSB fast brings the next divided edge 5 x 36.6 ppm x 20 ns = 3.66 ps earlier
    assert slow[1] - fast[1] == pytest.approx(3.66e-12, rel=0.01)
    assert fast[0] == slow[0] == pytest.approx(60e-12, abs=1e-18)


# ---------------------------------------------------------------------------------------------
# model_match and the runs' error counts as printed
# ---------------------------------------------------------------------------------------------
STEP = np.array([60, 50, 38, 25, 12, 2, -6, -10, -8, -4, 1, 3, 2, 0.5, -1, -1]) * 1e-12


def test_model_match_prints_each_start_under_its_own_name():
    figures, notes = {}, []
    late = np.concatenate([STEP[:1], STEP[:-1]])
    bench.model_match(figures, notes, "model", STEP, STEP)
    bench.model_match(figures, notes, "borrowed", STEP, late)
    assert not notes
    assert figures["model_error_pct"] == 0.0
    assert figures["model_error_borrowed_pct"] == pytest.approx(100 / (3 + 5 / 13))
    assert figures["zero_cycles_s"] == figures["zero_cycles_model"] == pytest.approx(5.25)
    assert figures["zero_cycles_borrowed"] == pytest.approx(6.25)


def test_a_model_that_does_not_settle_prints_no_score():
    figures, notes = {}, []
    bench.model_match(figures, notes, "model", STEP, np.full(STEP.size, 60e-12))
    bench.model_match(figures, notes, "borrowed", STEP, STEP)
    assert "model_error_pct" not in figures and figures["model_error_borrowed_pct"] == 0.0
    assert len(notes) == 1 and "model_error_pct" in notes[0]


def test_run_b_count_and_sign_errors_are_its_own():
    figures, notes = {}, []
    run = SimpleNamespace(count_errors=2, sign_errors=1)
    assert bench.errors_of(run, "B", figures, notes) == 3
    assert figures == {"count_errors_b": 2, "sign_errors_b": 1} and not notes


def test_a_count_not_read_is_not_printed_as_none_found():
    figures, notes = {}, []
    assert bench.errors_of(SimpleNamespace(count_errors=None, sign_errors=0), "B", figures, notes) is None
    assert figures == {} and notes


# ---------------------------------------------------------------------------------------------
# runs: failures and arguments
# ---------------------------------------------------------------------------------------------
def earlier(folder):
    job = bench.Job(folder, "loop")
    job.reused = True
    return job


def test_an_error_line_in_a_finished_log_fails_the_job(tmp_path):
    (tmp_path / "loop.log").write_text("Circuit: loop\nError: no such vector lock\n")
    (tmp_path / "loop.cpu_min").write_text("1.5\n")
    with pytest.raises(bench.BenchError):
        bench.run_jobs([earlier(tmp_path)], 1)


def test_a_run_never_finished_is_not_measured(tmp_path):
    (tmp_path / "loop.log").write_text("Circuit: loop\n")
    with pytest.raises(bench.BenchError):
        bench.run_jobs([earlier(tmp_path)], 1)


def test_a_clean_earlier_run_gives_its_cpu_time(tmp_path):
    (tmp_path / "loop.log").write_text("Circuit: loop\ntdco = 1.0000500000e-09\n")
    (tmp_path / "loop.cpu_min").write_text("11.25\n")
    job = earlier(tmp_path)
    bench.run_jobs([job], 1)
    assert job.cpu_min == 11.25 and job.ok


@pytest.mark.parametrize("args", [["--runs", "A,X"], ["--runs", "S,S"], ["--runs", ""], ["--jobs", "0"],
                                  ["--reuse", "--codes", "15,914"], ["--n", "23"],
                                  ["--codes", "15"], ["--codes", "64,914"], ["--codes", "15,2048"],
                                  ["--codes", "15,-1"]])
def test_bad_arguments_stop_before_any_run(args, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["loop.py"])
    with pytest.raises(SystemExit):
        bench.main(args)


class Shell(bench.Job):
    """A job whose process is a shell line: exit status given, log written."""

    started = []

    def __init__(self, folder, name, code=0, after=()):
        super().__init__(folder, name, after)
        self.code = code

    def start(self):
        self.prepare()
        Shell.started.append(self.name)
        self.log = open(self.folder / f"{self.name}.log", "w")
        self.process = bench.subprocess.Popen(["sh", "-c", f"echo {self.name}; exit {self.code}"], stdout=self.log)


def test_a_job_starts_only_after_those_it_follows(tmp_path):
    Shell.started = []
    first = Shell(tmp_path, "first")
    second = Shell(tmp_path, "second", after=[first])
    other = Shell(tmp_path, "other")
    bench.run_jobs([second, first, other], 2)
    assert Shell.started.index("second") > Shell.started.index("first")
    assert all(job.ok and job.cpu_min is not None for job in (first, second, other))


def test_a_failed_job_stops_those_after_it(tmp_path):
    Shell.started = []
    first = Shell(tmp_path, "first", code=3)
    second = Shell(tmp_path, "second", after=[first])
    with pytest.raises(bench.BenchError):
        bench.run_jobs([first, second], 2)
    assert "second" not in Shell.started


# ---------------------------------------------------------------------------------------------
# the code deck's frequency
# ---------------------------------------------------------------------------------------------
def code_point(folder, text):
    job = bench.Job(folder, "codes")
    job.text, job.code = text, (15, 914)
    return job


def test_the_code_frequency_is_read_from_the_log(tmp_path):
    job = code_point(tmp_path, "t1 = 5.0e-08\nfcode_ghz = 9.9997937543e-01\n")
    assert bench.job_frequency(job) == pytest.approx(0.99997937543e9, rel=1e-12)


@pytest.mark.parametrize("text", ["", "fcode_ghz = \n", "Error: t2 failed\n"])
def test_a_code_point_without_a_frequency_fails(tmp_path, text):
    with pytest.raises(bench.BenchError):
        bench.job_frequency(code_point(tmp_path, text))


def test_the_bias_wait_clocks_run_fast_and_the_release_keeps_a_whole_period():
    edges = bench.source_edges(200e-9)
    r1 = bench.release_edge(bench.BIAS_WAIT)
    r0 = r1 - bench.T_REF
    falling = [t for t, to in edges if to == 0.0]
    rising = [t for t, to in edges if to == 1.0]
    # the logic's clocks (falling edges) after the chip reset and before R0: the bias wait's
    # BIAS_WAIT clocks and the one that ends it, as at 20 ns a period
    before = [t for t in falling if bench.RESET_END < t < r0]
    assert len(before) == bench.BIAS_WAIT + 1 and before[0] == pytest.approx(bench.FIRST_CLOCK, abs=1e-18)
    assert all(t > bench.RESET_END for t in rising)
    assert min(abs(np.array(rising) - r0)) < 1e-18 and min(abs(np.array(rising) - r1)) < 1e-18
    assert r0 - before[-1] >= 4e-9 - 1e-18
    # from R0 on, the reference period
    assert np.diff([t for t in rising if t >= r0]) == pytest.approx(bench.T_REF, abs=1e-18)
    assert r1 == pytest.approx(71e-9, abs=1e-18)


def test_the_time_step_is_a_share_of_the_loop_period():
    assert bench.time_step(20, 50) == pytest.approx(20e-12, abs=1e-20)
    assert bench.time_step(22, 100) == pytest.approx(1 / (100 * 1.1e9), abs=1e-20)


@pytest.mark.parametrize("corner", ["tt_27C_1v80", "ss_125C_1v71", "ff_m40C_1v89"])
def test_run_a_reference_jitter_is_seeded_and_on_rising_edges_only(corner):
    jitter = bench.reference_jitter(corner)
    plain = bench.source_edges(4000e-9)
    first = bench.source_edges(4000e-9, jitter, bench.SEED_A)
    again = bench.source_edges(4000e-9, jitter, bench.SEED_A)
    assert first == again
    moved = [(a[0] - b[0], a[1]) for a, b in zip(first, plain)]
    assert all(shift == 0.0 for shift, to in moved if to == 0.0)
    rising = np.array([shift for shift, to in moved if to == 1.0])
    assert 0.7 * jitter < np.std(rising) < 1.3 * jitter


def test_the_dither_is_the_ring_step_of_its_corner():
    # the ring's rms step a reference cycle is sqrt(L(f) f^2 T) / f_out for white frequency noise
    for corner, pn_dbc in (("tt_27C_1v80", -86.39), ("ss_125C_1v71", -87.05), ("ff_m40C_1v89", -85.80)):
        white = np.sqrt(10 ** (pn_dbc / 10) * 1e6 ** 2 * bench.T_REF) / 1e9
        assert 0.9 * white < bench.reference_jitter(corner) < 1.25 * white


def test_a_corner_without_a_ring_step_has_no_dither():
    with pytest.raises(bench.BenchError):
        bench.reference_jitter("nokit_27C_1v80")


# ---------------------------------------------------------------------------------------------
# the code search's band sweep
# ---------------------------------------------------------------------------------------------
def linear_bank(band, t0=0.62e-9, step=0.0235e-9):
    return 1 / (t0 + step * band)


def test_the_sweep_picks_the_band_whose_mid_code_runs_nearest_the_target():
    swept = [linear_bank(b) for b in bench.SWEEP_BANDS]
    band, estimate = bench.sweep_band(swept, 1.0e9)
    # period 1 ns at band 16.17: band 16 runs 0.4 % fast, band 17 1.9 % slow
    assert band == 16
    assert estimate == pytest.approx(linear_bank(16), rel=1e-9)
    # 0.7 GHz at band 34.4: band 34 runs 0.6 % fast, band 35 1.7 % slow
    assert bench.sweep_band(swept, 0.7e9)[0] == 34
    # a target at band 16.8 is nearer band 17 (0.4 % fast of it) than band 16 (1.9 % slow of it)
    assert bench.sweep_band(swept, linear_bank(16.8))[0] == 17


@pytest.mark.parametrize("swept", [
    [0.8e9, 0.97e9, 1.25e9],                   # periods falling with the band
    [1.25e9, float("nan"), 0.8e9],
    [1.25e9, 0.97e9],
])
def test_a_sweep_that_cannot_be_read_fails(swept):
    with pytest.raises(bench.BenchError):
        bench.sweep_band(swept, 1.0e9)


def test_no_band_fast_enough_fails():
    with pytest.raises(bench.BenchError):
        bench.sweep_band([linear_bank(b, t0=1.2e-9) for b in bench.SWEEP_BANDS], 1.0e9)


def test_the_sweep_deck_steps_each_band_bit_at_its_window(tmp_path):
    setup = SimpleNamespace(folder=tmp_path, vdd=1.8, deck=lambda title, body: f"{title}\n{body}\n.end\n")
    bench.sweep_job(setup, 20, "sweep")
    deck = (tmp_path / "sweep.sp").read_text()
    # bands 2, 22, 42 (000010, 010110, 101010): bit 2 rises at the second window and falls again
    # at the third, bit 0 stays low
    assert "vd_band2 d_band2 0 PWL(0 {0} 6.6000e-08 0 6.6100e-08 {vdd} 9.6000e-08 {vdd} 9.6100e-08 0)" in deck
    assert "vd_band0 d_band0 0 {0}" in deck
    # 50 steps a period at N x 50 MHz = 1.0 GHz
    assert ".tran 2.0000e-11 1.2600e-07 0 2.0000e-11" in deck
    assert deck.count("print sweep") == len(bench.SWEEP_BANDS)


# ---------------------------------------------------------------------------------------------
# the code search's fine steps
# ---------------------------------------------------------------------------------------------
def stub_search(monkeypatch, ring):
    """find_codes on a ring given as frequency(band, fine); returns the names of the points run."""
    ran = []

    def sweep_job(setup, n, name):
        return SimpleNamespace(text="\n".join(f"sweep{k}_ghz = {ring(b, 1024) / 1e9:.9f}"
                                              for k, b in enumerate(bench.SWEEP_BANDS)))

    def code_job(setup, band, fine, n, name, fit=False):
        ran.append(name)
        return SimpleNamespace(code=(band, fine), text=f"fcode_ghz = {ring(band, fine) / 1e9:.12f}", ok=True)

    monkeypatch.setattr(bench, "sweep_job", sweep_job)
    monkeypatch.setattr(bench, "code_job", code_job)
    monkeypatch.setattr(bench, "run_jobs", lambda jobs, limit: None)
    return ran


def test_the_search_ends_on_the_fit_point_once_the_slope_is_measured(monkeypatch):
    # band 16 at mid code 0.4 % fast, 45 kHz a code: two points at the nominal slope (35 kHz)
    # fall short, the second measures the slope, and the third is the fit point
    ring = lambda band, fine: linear_bank(band) + 45e3 * (fine - 1024)  # noqa: E731
    ran = stub_search(monkeypatch, ring)
    band, fine, slope, f_fine, fit = bench.find_codes(None, 20)
    assert band == 16 and abs(ring(band, fine) - 1.0e9) <= slope
    assert ran[-1].endswith("_fit") and fit is not None and fit.code == (band, fine)
    assert not any(name.endswith("_fit") for name in ran[:-1]) and len(ran) == 3
    assert f_fine == pytest.approx(ring(band, fine), rel=1e-12)


def test_a_search_that_lands_on_its_first_point_leaves_the_fit_to_the_bench(monkeypatch):
    # the nominal slope is right and the band's mid code is 100 LSB off: one point lands
    ring = lambda band, fine: linear_bank(band) * (1 + bench.U_NOMINAL * (fine - 1024))  # noqa: E731
    ran = stub_search(monkeypatch, ring)
    *_, fit = bench.find_codes(None, 20)
    assert fit is None and len(ran) == 1 and not ran[0].endswith("_fit")
