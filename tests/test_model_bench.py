# ---------------------------------------------------------------------------------------------
# test_model_bench.py  simulations at once in the model bench
# ---------------------------------------------------------------------------------------------
import importlib.util
import sys
import threading
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import fit  # noqa: E402


@pytest.fixture
def bench(monkeypatch, tmp_path):
    """benches/model.py with its block simulations replaced by a stub that keeps `jobs`."""
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.seen = []

    def measure(setup, jobs):
        module.seen.append(jobs)
        raise module.fit.FitError("stub: no simulation")

    monkeypatch.setattr(module.fit, "measure", measure)
    monkeypatch.setattr(module, "Setup", lambda corner, folder: None)
    monkeypatch.setattr(module, "setup_temperature", lambda corner: 27.0)
    for name in ("SIGNOFF_DIR", "MODEL_JOBS"):
        monkeypatch.delenv(name, raising=False)
    return module


def test_one_simulation_at_a_time_under_signoff(bench, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("MODEL_JOBS", "4")
    assert bench.main([]) == 1
    assert bench.seen == [1]
    with pytest.raises(SystemExit):
        bench.main(["--jobs", "2"])
    assert bench.seen == [1]


def test_four_at_once_at_the_desk(bench, tmp_path):
    assert bench.main(["--dir", str(tmp_path)]) == 1
    assert bench.main(["--dir", str(tmp_path), "--jobs", "2"]) == 1
    assert bench.seen == [4, 2]
    with pytest.raises(SystemExit):
        bench.main(["--dir", str(tmp_path), "--jobs", "5"])


# ------------------------------------------------------------------------------ block runs
class Counted:
    """Stand-ins for the block runs that log their order and the most that ran at once."""

    def __init__(self):
        self.lock = threading.Lock()
        self.running = self.most = 0
        self.order = []

    def run(self, name, result):
        if "_f" in name:
            # a point run holds one fine code, so its DAC never steps
            assert len({p["fine"] for p in result}) == 1, name
        with self.lock:
            self.running += 1
            self.most = max(self.most, self.running)
            self.order.append(name)
        time.sleep(0.02)
        with self.lock:
            self.running -= 1
        return result


def points(temp, codes):
    """A ring whose band capacitance is binary and whose fine LSB is about 35 ppm."""
    rows = []
    for band, fine in codes:
        period = 120e-12 + 480e-12 * (1 + 0.045 * band) / (1 + 35e-6 * fine)
        rows.append(dict(band=band, fine=fine, temp_c=temp, f_hz=1 / period, steps_a_cycle=55.0))
    return rows


def dac_rows():
    return [(temp, code, 5e-4 * (1 + 5e-5 * code), 4.5e-4 * (1 + 4e-5 * code), 2e-3)
            for temp in fit.TEMPS for code in fit.DAC_CODES]


@pytest.fixture
def counted(monkeypatch):
    log = Counted()
    stubs = dict(
        probe_fastest=lambda runner, temp: log.run("probe", 1.6e9),
        run_dac=lambda runner: log.run("dac", dac_rows()),
        run_bbpd=lambda runner: log.run("bbpd", dict(offset_ps=0.9, window_fs=110.0)),
        run_edges=lambda runner, temp: log.run("edges", {}),
        run_points=lambda runner, temp, codes, fastest, kind="points", expected=None:
            log.run(f"{kind} {temp:g}", points(temp, codes)),
        run_isf=lambda runner, band, fine, period, temp: log.run("isf", dict(band=band, fine=fine)),
        run_hop=lambda runner, period, temp: log.run("hop", dict(hop_kick_ps=150.0)),
        run_noise=lambda runner, band, fine, temp: log.run("noise", {}))
    for name, stub in stubs.items():
        monkeypatch.setattr(fit, name, stub)
    return log


class Corner:
    def __init__(self, folder):
        self.header, self.folder, self.vdd = ".temp 27\n", folder, 1.8


def test_measure_runs_one_block_at_a_time(counted, tmp_path):
    measured = fit.measure(Corner(tmp_path), jobs=1)
    assert counted.most == 1
    assert counted.order == ["probe", "dac", "bbpd", "edges", "points_f0 27", "points_f2047 27", "points_f0 -40",
                             "points_f2047 -40", "points_f0 125", "points_f2047 125", "isf", "hop", "noise",
                             "targets_f0 -40", "targets_f2047 -40", "targets_f0 27", "targets_f2047 27",
                             "targets_f0 125", "targets_f2047 125"]
    assert measured["points_steps_a_cycle"] == 55.0
    # the noise ran at the band that holds 1.0 GHz, whose measured LSB sets the sensitivity
    assert measured["code_1ghz"]["f_hz"] == pytest.approx(1e9, rel=1e-3)
    assert measured["sensitivity"] == pytest.approx(measured["u_noise_band"] / measured["u_current"])


def test_measure_at_the_desk_runs_no_more_than_its_jobs(counted, tmp_path):
    fit.measure(Corner(tmp_path), jobs=4)
    assert 1 < counted.most <= 4
    assert sorted(counted.order) == sorted(["probe", "dac", "bbpd", "edges", "isf", "hop", "noise"]
                                           + [f"{kind}_f{fine} {temp}" for kind in ("points", "targets")
                                              for fine in (0, 2047) for temp in (-40, 27, 125)])
