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

from model import loop as loop_model  # noqa: E402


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
    # DCO slow at the release: +4 LSB proportional, +1/8 LSB integral
    up = bench.state_at_step(914, 918)
    assert (up.last_bb, up.integ, up.fine) == (0, 914 * 256 + 32, 918)
    # DCO fast: the integrator drops 1/8 below 964, so its floor is 963, less 4
    down = bench.state_at_step(964, 959)
    assert (down.last_bb, down.integ, down.fine) == (1, 964 * 256 - 32, 959)


@pytest.mark.parametrize("code", [914, 916, 910, 960])
def test_state_at_step_refuses_a_code_no_update_gives(code):
    with pytest.raises(bench.BenchError):
        bench.state_at_step(914, code)


def test_model_step_starts_two_codes_from_the_preset_in_the_release_sign():
    errors = np.full(41, 60e-12)
    kdco = 36.6e3
    for code, start in ((918, 916), (909, 912)):
        run = SimpleNamespace(errors=errors, code=np.full(41, float(code)), f_start=1.0e9)
        got = bench.model_step(kdco, 20, 914, run)
        want = loop_model.step_response(1.0e9 + kdco * (start - 914), kdco, 20, 60.0, 41, fine0=start)
        assert np.array_equal(got, want)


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


def test_run_a_reference_jitter_is_seeded_and_on_rising_edges_only():
    plain = bench.source_edges(400e-9)
    first = bench.source_edges(400e-9, bench.JITTER_A, bench.SEED_A)
    again = bench.source_edges(400e-9, bench.JITTER_A, bench.SEED_A)
    assert first == again
    moved = [(a[0] - b[0], a[1]) for a, b in zip(first, plain)]
    assert all(shift == 0.0 for shift, to in moved if to == 0.0)
    rising = np.array([shift for shift, to in moved if to == 1.0])
    assert 0.0 < np.std(rising) < 3 * bench.JITTER_A
