# ---------------------------------------------------------------------------------------------
# test_loop_settle.py  the settling run's fit and choice, without ngspice
# ---------------------------------------------------------------------------------------------
import importlib.util
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


# ---------------------------------------------------------------------------------------------
# which run settles the loop
# ---------------------------------------------------------------------------------------------
def test_run_a_at_typical_and_run_l_elsewhere():
    assert bench.default_runs("tt_27C_1v80") == ("A", "B", "S")
    assert bench.default_runs("ss_125C_1v71") == ("L", "B", "S")
    assert bench.default_runs("ff_m40C_1v89") == ("L", "B", "S")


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


def test_the_delay_point_releases_its_divider_and_measures_it(tmp_path):
    setup = SimpleNamespace(folder=tmp_path, vdd=1.8, deck=lambda title, body: f"{title}\n{body}\n.end\n")
    bench.code_job(setup, 15, 917, 20, "plain")
    bench.code_job(setup, 15, 917, 20, "released", release=True)
    plain = (tmp_path / "plain.sp").read_text()
    released = (tmp_path / "released.sp").read_text()
    assert "vdrst divrst 0 {vdd}\n" in plain and "t_ckdiv_ps" not in plain
    assert "vdrst divrst 0 PWL(0 {vdd} 3.0000e-08 {vdd} 3.0100e-08 0)" in released
    assert "print t_ckdiv_ps div_edge_ps tdco_ps" in released


# ---------------------------------------------------------------------------------------------
# the block values
# ---------------------------------------------------------------------------------------------
def test_the_oscillator_is_fitted_about_the_preset():
    values = bench.settle_blocks(1.0e9, 35e3, 917, 20, 338e-12, 100e-12)
    assert values["f0"] == 1.0e9 and values["fine0"] == 917 and values["n_div"] == 20
    assert values["u"] == pytest.approx(35e-6)
    # the 50 % crossing of the ramp lands at the measured delay
    assert values["t_div_gate"] + values["t_div_edge"] / 2 + 2e-12 == pytest.approx(338e-12)


@pytest.mark.parametrize("f_preset, gain, delay, edge", [
    (1.0e9, 0.0, 338e-12, 100e-12),
    (0.0, 35e3, 338e-12, 100e-12),
    (1.0e9, 35e3, 40e-12, 100e-12),
])
def test_unusable_block_values_are_refused(f_preset, gain, delay, edge):
    with pytest.raises(bench.BenchError):
        bench.settle_blocks(f_preset, gain, 917, 20, delay, edge)


def test_the_fitted_period_reads_the_held_code():
    values = bench.settle_blocks(1.0e9, 35e3, 917, 20, 338e-12, 100e-12)
    lines = bench.PERIOD_FIT.format(**values)
    assert "find v(fcode)" in lines and "(fc - 917)" in lines and "1.000000000e+09" in lines
