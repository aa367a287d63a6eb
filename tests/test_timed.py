# ---------------------------------------------------------------------------------------------
# test_timed.py  the CPU times that bench runs print, each run counted once
# ---------------------------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import timed  # noqa: E402


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_each_bench_run_counts_once(tmp_path):
    # a command bench, whose own simulations below it print nothing of their own
    write(tmp_path / "spec/model/tt/command.log", "cpu_min = 16.5\n")
    write(tmp_path / "spec/model/tt/isf/run.log", "no figure\n")
    # a deck with a post script that prints the deck's time
    write(tmp_path / "spec/dco/tt_temp_-40/run.log", "no figure\n")
    write(tmp_path / "spec/dco/tt_temp_-40/post.log", "f_min_ghz = 0.6\ncpu_min = 4.5\n")
    # a deck that prints none
    write(tmp_path / "spec/div/tt_temp_-40/run.log", "skew_ps = -0.8\n")
    # a fault's folder logs its own sign-off run; the runs below it are bench runs
    write(tmp_path / "faults/fault_circuit_model/patch.log", "patched\n")
    write(tmp_path / "faults/fault_circuit_model/run.log", "SIGNOFF FAIL\n")
    write(tmp_path / "faults/fault_circuit_model/run/spec/model/tt/command.log", "cpu_min = 17.0\n")
    total, found, lacking = timed.printed_cpu(tmp_path)
    assert found == 3 and abs(total - 38.0) < 1e-9
    assert lacking == ["spec/div/tt_temp_-40"]


def test_the_last_printed_figure_of_a_log_counts(tmp_path):
    write(tmp_path / "spec/loop/tt/command.log", "cpu_min_search = 8.1\ncpu_min = 1.0\ncpu_min = 51.0\n")
    assert timed.printed_cpu(tmp_path)[:2] == (51.0, 1)
