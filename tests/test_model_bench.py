# ---------------------------------------------------------------------------------------------
# test_model_bench.py  the model bench's runs, figures and inputs
# ---------------------------------------------------------------------------------------------
import importlib.util
import sys
import threading
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import ctrl, fit  # noqa: E402
from model import loop as loop_model  # noqa: E402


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
        run_restart=lambda runner: log.run("restart", dict(t_cq_s=220e-12, t_ckdiv_s=336e-12)),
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
    assert counted.order == ["probe", "dac", "bbpd", "restart", "edges", "points_f0 27", "points_f2047 27", "points_f0 -40",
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
    assert sorted(counted.order) == sorted(["probe", "dac", "bbpd", "restart", "edges", "isf", "hop", "noise"]
                                           + [f"{kind}_f{fine} {temp}" for kind in ("points", "targets")
                                              for fine in (0, 2047) for temp in (-40, 27, 125)])


# ------------------------------------------------------------------------------ time-domain figures
def short_trace(cycles=12, band=20, shift_at=None, cause=0):
    trace = loop_model.Trace()
    for k in range(cycles):
        for name, value in dict(band=band, fine=1000, integ=1000.5, gear=int(shift_at is not None and k >= shift_at),
                                shift=cause if k == shift_at else 0, lock=1, bb=k % 2, error_s=1e-12,
                                freq_hz=1e9, temp_c=27.0, state=ctrl.S_RUN, phase=ctrl.P_RETURN).items():
            getattr(trace, name).append(value)
    return trace


def test_trace_names_the_cause_of_each_shift(bench, tmp_path):
    bench.write_trace(tmp_path / "t.csv", short_trace(shift_at=5, cause=loop_model.HOP), first=4)
    rows = (tmp_path / "t.csv").read_text().splitlines()
    header = rows[0].split(",")
    fields = [dict(zip(header, row.split(","))) for row in rows[1:]]
    assert [f["shift_cause"] for f in fields if f["shift"] != "0"] == ["shift_down_at_a_drift_hop"]
    assert [f["ramp"] for f in fields[3:6]] == ["0", "1", "1"]


def test_cold_start_is_the_worst_start_in_either_order(bench, tmp_path):
    for order in ((700, 14, 1), (900, 20, 2)), ((900, 20, 2), (700, 14, 1)):
        labels = {}
        figures = bench.cold_start_figures([(c, n, s, short_trace()) for c, n, s in order], tmp_path, labels)
        assert figures["cold_start_us"] == pytest.approx(18.0)
        assert (figures["cold_start_n"], figures["cold_start_seed"], figures["cold_start_locked"]) == (20, 2, 1)
        assert labels["cold"] == "worst cold start: N = 20, seed 2"


def test_a_start_without_the_lock_flag_prints_no_cold_start(bench, tmp_path, capsys):
    figures = bench.cold_start_figures([(700, 14, 1, short_trace()), (None, 22, 3, short_trace())], tmp_path, {})
    assert "cold_start_us" not in figures
    assert figures["cold_start_locked"] == 0 and figures["cold_start_n"] == 22
    assert "N = 22, seed 3" in capsys.readouterr().err


def counts(scale, locked=True):
    found = dict(bias_wait=65, search=90 * scale, end_check=0, home=200 * scale, neighbour=180 + scale,
                 cal=500 * scale)
    if locked:
        found["return"] = 300 - 100 * scale
    return found


def test_calibration_figures_take_each_phase_worst_in_either_order(bench):
    for order in ((counts(1), "a"), (counts(2), "b")), ((counts(2), "b"), (counts(1), "a")):
        figures = bench.calibration_figures(list(order))
        assert figures == dict(cal_bias_wait_cycles=65, cal_search_cycles=180, cal_end_check_cycles=0,
                               cal_home_cycles=400, cal_neighbour_cycles=182, cal_cycles=1000, cal_return_cycles=200)


def test_a_start_without_a_phase_leaves_that_phase_out(bench, capsys):
    figures = bench.calibration_figures([(counts(1), "a"), (counts(2, locked=False), "b")])
    assert "cal_return_cycles" not in figures and figures["cal_cycles"] == 1000
    assert bench.calibration_figures([(counts(1), "a"), (None, "b")]) == {}
    assert "no return cycles from b" in capsys.readouterr().err


def shift(excursion, cause, change=-1, run="r"):
    return dict(cycle=10, change=change, cause=cause, excursion_pct=excursion, run=run, n=20)


def test_gear_figures_name_the_cause_of_the_worst_shift_in_either_order(bench, capsys):
    shifts = [shift(0.03, loop_model.ACQUIRED, 1), shift(1.2, loop_model.HOP), shift(None, loop_model.LOSS)]
    for order in (shifts, shifts[::-1]):
        figures = bench.gear_figures(order)
        assert figures["gear_excursion_pct"] == pytest.approx(1.2)
        assert figures["gear_excursion_cause"] == loop_model.HOP
        assert figures["gear_excursion_into_tracking_pct"] == pytest.approx(0.03)
        assert figures["gear_shifts"] == 3
    assert "cause 2 (shift down at a drift hop)" in capsys.readouterr().err
    assert "gear_excursion_pct" not in bench.gear_figures([shift(None, loop_model.HOP)])
    assert bench.gear_figures([]) == {"gear_shifts": 0}


def test_hop_figures_keep_each_level_and_its_sign(bench):
    levels = [dict(level=k, kick_ps=-20.0 * k + 5.0, up_ps=0.0, down_ps=0.0) for k in range(6)]
    figures = bench.hop_figures(dict(levels=levels))
    assert figures["hop_kick_level0_ps"] == 5.0
    assert figures["hop_kick_level5_ps"] == -95.0
    assert len(figures) == 6


def test_hop_figures_refuse_a_missing_level(bench):
    levels = [dict(level=k, kick_ps=1.0) for k in (0, 1, 2, 4, 5)]
    with pytest.raises(ValueError):
        bench.hop_figures(dict(levels=levels))
    with pytest.raises(KeyError):
        bench.hop_figures(dict(hop_kick_ps=150.0))


# ------------------------------------------------------------------------------ ramps
class Bank:
    def with_mismatch(self, seed):
        return self


PLANS = [dict(n=15, upward=True, band=25, fine=373, kind="across level 0", cross=[0], cold_band=26),
         dict(n=14, upward=False, band=34, fine=1570, kind="across level 5", cross=[5], cold_band=34)]


def ramp_result(error, levels, hops=None, landed=1, unlocks=0, phase=80.0):
    return dict(ramp_unlocks=unlocks, ramp_phase_ps=phase, ramp_hops=len(levels) if hops is None else hops,
                locked=True, moved=1, start_band=25, start_fine=373, landed=landed, levels=levels, hop_list=[],
                preload_error_lsb=error)


@pytest.fixture
def ramps(bench, monkeypatch, tmp_path):
    """ramp_runs with planned ramps whose results come from a table by plan band and seed."""
    table = {}

    def ramp(dco, plan, detector, seed):
        result = table[plan["band"], seed]
        if result is None:
            return None, "no lock flag", short_trace(), 12
        return result, "", short_trace(), 2

    monkeypatch.setattr(bench.loop_model, "ramp_plans", lambda dco, detector, seed: [dict(p) for p in PLANS])
    monkeypatch.setattr(bench.loop_model, "ramp", ramp)
    for band, levels in ((25, [0, 1]), (34, [5])):
        for seed in bench.RAMP_SEEDS:
            table[band, seed] = ramp_result(2.0, levels)

    def go():
        (tmp_path / "runs").mkdir(exist_ok=True)
        return bench.ramp_runs(Bank(), None, tmp_path, tmp_path / "runs", {}, [])

    return table, go


def test_the_preload_error_is_the_worst_ramp_in_either_order(ramps):
    table, go = ramps
    for worse in ((25, 12), (34, 14)):
        for key in table:
            table[key]["preload_error_lsb"] = 2.0
        table[worse]["preload_error_lsb"] = 4.5
        table[(34, 11) if worse == (25, 12) else (25, 11)]["preload_error_lsb"] = 3.0
        figures = go()
        assert figures["ramp_preload_error_lsb"] == pytest.approx(4.5)
        assert (figures["ramp_unlocks"], figures["ramp_hops"], figures["ramp_carry_level"]) == (0, 1, 5)


def test_a_ramp_without_a_hop_prints_no_preload_error(ramps, capsys):
    table, go = ramps
    table[34, 13] = ramp_result(None, [])
    figures = go()
    assert "ramp_preload_error_lsb" not in figures and figures["ramp_hops"] == 0
    assert "seed 13 made no hop" in capsys.readouterr().err


def test_a_ramp_that_misses_its_level_or_its_band_prints_no_preload_error(ramps):
    table, go = ramps
    table[34, 12] = ramp_result(1.0, [0, 1])
    assert "ramp_preload_error_lsb" not in go()
    table[34, 12] = ramp_result(1.0, [5], landed=0)
    assert "ramp_preload_error_lsb" not in go()
    table[34, 12] = ramp_result(1.0, [5])
    assert go()["ramp_preload_error_lsb"] == pytest.approx(2.0)


def test_a_ramp_that_never_locks_prints_no_ramp_figures(ramps, capsys):
    table, go = ramps
    table[25, 14] = None
    figures = go()
    assert not {"ramp_unlocks", "ramp_phase_ps", "ramp_hops", "ramp_preload_error_lsb"} & set(figures)
    assert "no lock flag" in capsys.readouterr().err


def test_no_ramp_plan_prints_no_ramp_figures(bench, monkeypatch, tmp_path):
    monkeypatch.setattr(bench.loop_model, "ramp_plans", lambda dco, detector, seed: [])
    assert bench.ramp_runs(Bank(), None, tmp_path, tmp_path, {}, []) == {}


# ------------------------------------------------------------------------------ inputs
def test_a_missing_or_garbled_block_result_fails(bench, tmp_path):
    assert bench.main(["--dir", str(tmp_path), "--fit-json", str(tmp_path / "none.json")]) == 1
    (tmp_path / "garbled.json").write_text('{"dco_points": [')
    assert bench.main(["--dir", str(tmp_path), "--fit-json", str(tmp_path / "garbled.json")]) == 1
    (tmp_path / "short.json").write_text('{"dco_points": []}')
    assert bench.main(["--dir", str(tmp_path), "--fit-json", str(tmp_path / "short.json")]) == 1


def test_run_names_become_one_csv_field(bench):
    assert bench.run_key("ramp across level 0, N = 20, seed 11") == "ramp_across_level_0_N20_seed11"
    assert bench.run_key("cold start, N = 14, seed 1") == "cold_start_N14_seed1"


# ------------------------------------------------------------------------------ plots
def plot(kind, table, out, run="make model CORNER=tt_27C_1v80"):
    import subprocess
    return subprocess.run([sys.executable, str(ROOT / "tools" / "plots.py"), kind, str(table), "--run", run,
                           "-o", str(out)], capture_output=True, text=True)


def test_the_ramp_plot_draws_a_bench_trace_and_refuses_one_without_shift_causes(bench, tmp_path):
    trace = short_trace(cycles=40, shift_at=20, cause=loop_model.HOP)
    trace.band[20:] = [21] * 20
    bench.write_trace(tmp_path / "ramp.csv", trace, first=5)
    assert plot("ramp", tmp_path / "ramp.csv", tmp_path / "ramp.png").returncode == 0
    assert (tmp_path / "ramp.png").stat().st_size > 0
    lines = (tmp_path / "ramp.csv").read_text().splitlines()
    header = lines[0].split(",")
    keep = [i for i, name in enumerate(header) if name not in ("shift", "shift_cause")]
    (tmp_path / "old.csv").write_text("\n".join(",".join(row.split(",")[i] for i in keep) for row in lines) + "\n")
    refused = plot("ramp", tmp_path / "old.csv", tmp_path / "old.png")
    assert refused.returncode != 0 and not (tmp_path / "old.png").exists()
