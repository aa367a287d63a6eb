# ---------------------------------------------------------------------------------------------
# test_dco_post.py  the dco bench's post script on made-up records
# ---------------------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

_spec = importlib.util.spec_from_file_location(
    "dco_post", Path(__file__).resolve().parent.parent / "benches" / "dco_post.py")
post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(post)


def ladder(f_top=1.5e9, step=0.03, span=0.07):
    """A band table whose band b runs from f_top/(1+step)^b up by span (fine 0 -> 2047)."""
    lo = f_top / (1 + step) ** np.arange(64)
    return np.column_stack([lo, lo * (1 + span)])


def deck_text(table, tc=((27.0, 1.0e9), (37.0, 1.0e9 * (1 - 0.0005))), power_w=2.0e-3, band_tc=20,
              settle=None, tc_settle=(12.6, 12.6), loop=None):
    """The text the deck writes for a table and two temperature runs: the fine-2047 sweep,
    then the fine-0 sweep, then the temperature records (settle: {(band, fine): periods}), then
    the three loop-code records (loop: a list of (band, fine, vdd, f_hz, settle, margin_n,
    margin_p))."""
    settle = settle or {}
    out = []
    for fine, col in ((2047, 1), (0, 0)):
        for band in range(len(table)):
            f = table[band, col]
            out += [f"band = {band:.10e}", f"fine = {fine:.10e}", f"f_hz = {f:.10e}",
                    f"settle = {settle.get((band, fine), 2.6):.10e}"]
    for (temp, f), ts in zip(tc, tc_settle):
        out += [f"tc_band = {band_tc:.10e}", "tc_fine = 1.0240000000e+03", f"tc_temp = {temp:.10e}",
                f"tc_f_hz = {f:.10e}", f"tc_settle = {ts:.10e}", f"dco_w = {power_w:.10e}"]
    if loop is None:
        loop = loop_records()
    for record in loop:
        out += [f"{name} = {value:.10e}" for name, value in zip(post.LOOP_FIELDS, record)]
    return "\n".join(out) + "\n"


def loop_records(band=20, fine=917, f=1.0e9, pushing=0.5, margin_n=0.21, margin_p=0.18,
                 full_margin_n=0.19, full_margin_p=0.16):
    """Loop-code records for a known pushing (%/V) over 20 mV and known margins (V)."""
    return [(band, fine, 1.71, f, 12.6, margin_n, margin_p),
            (band, fine, 1.73, f * (1 + pushing / 100 * 0.02), 12.6, 10.0, 10.0),
            (band, 2047, 1.71, f * 1.03, 12.6, full_margin_n, full_margin_p)]


def test_known_table_gives_its_range_overlap_and_lsb():
    table = ladder(1.5e9, 0.03, 0.07)
    values, read = post.figures(deck_text(table))
    assert np.allclose(read, table, rtol=1e-9)
    assert values["f_max_ghz"] == pytest.approx(1.5 * 1.07, rel=1e-6)
    assert values["f_min_ghz"] == pytest.approx(1.5 / 1.03 ** 63, rel=1e-6)
    # overlap: (1.07/1.03 - 1) / (0.07/1.03) = 4/7 of the span (equal spans in ratio)
    assert values["overlap_min_pct"] == pytest.approx((1.07 / 1.03 - 1) / (0.07 / 1.03) * 100, rel=1e-6)
    # LSB: 7 % over 2047 codes, as a share of the band's mid frequency
    assert values["u_ppm"] == pytest.approx(0.07 / 2047 / 1.035 * 1e6, rel=1e-6)
    assert values["dco_power_mw"] == pytest.approx(2.0)


def test_range_catches_a_factor_of_two():
    values, _ = post.figures(deck_text(ladder(3.0e9)))
    assert values["f_max_ghz"] == pytest.approx(3.21, rel=1e-3)


def test_temperature_coefficient_sign_and_size():
    falling = post.figures(deck_text(ladder(), tc=((27.0, 1.0e9), (37.0, 0.995e9))))[0]
    rising = post.figures(deck_text(ladder(), tc=((125.0, 1.0e9), (115.0, 0.995e9))))[0]
    # -0.5 % over +10 C is about -0.05 %/C; the same drop toward colder is +0.05 %/C
    assert falling["tc_pct_per_c"] == pytest.approx(-0.0501, rel=1e-2)
    assert rising["tc_pct_per_c"] == pytest.approx(+0.0501, rel=1e-2)


def test_gap_gives_negative_overlap():
    table = ladder(1.5e9, 0.09, 0.07)      # steps larger than the span: gaps
    assert post.figures(deck_text(table))[0]["overlap_min_pct"] < 0


def test_worst_overlap_is_the_least_in_either_order():
    table = ladder(1.5e9, 0.03, 0.07)
    # widen one step near the top, then the same near the bottom: the least overlap wins both times
    for band in (3, 60):
        t = table.copy()
        t[band:] /= 1.02
        values = post.figures(deck_text(t))[0]
        ov = post.overlaps_pct(t)
        assert values["overlap_min_pct"] == pytest.approx(ov[band - 1])
        assert ov[band - 1] < np.delete(ov, band - 1).min()
    # two unequal narrow spots in both orders
    t1, t2 = table.copy(), table.copy()
    t1[10:] /= 1.01
    t1[40:] /= 1.02
    t2[10:] /= 1.02
    t2[40:] /= 1.01
    o1, o2 = post.overlaps_pct(t1), post.overlaps_pct(t2)
    assert post.figures(deck_text(t1))[0]["overlap_min_pct"] == pytest.approx(o1[39])
    assert post.figures(deck_text(t2))[0]["overlap_min_pct"] == pytest.approx(o2[9])


def test_swapped_band_order_fails():
    table = ladder()[::-1]                 # band 0 slowest: the overlap formula would read 146 %
    with pytest.raises(post.BenchError, match="band order"):
        post.figures(deck_text(table))


def test_one_inverted_step_is_counted_not_refused():
    table = ladder()
    t = table.copy()
    t[31:33] = t[31:33][::-1]              # band 32 faster than band 31, all else in order
    values = post.figures(deck_text(t))[0]
    assert values["band_order_errors"] == 1
    assert post.figures(deck_text(table))[0]["band_order_errors"] == 0
    assert values["f_min_ghz"] == pytest.approx(table[:, 0].min() / 1e9)


def test_swapped_fine_sign_fails():
    table = ladder()[:, ::-1]              # frequency falling with the fine code
    with pytest.raises(post.BenchError):
        post.figures(deck_text(table))


def test_missing_band_fails():
    lines = deck_text(ladder()).splitlines()
    cut = [i for i, line in enumerate(lines) if line.startswith("band = 1.7")][0]
    del lines[cut:cut + 4]
    with pytest.raises(post.BenchError, match="missing"):
        post.figures("\n".join(lines))


def test_garbled_line_fails():
    text = deck_text(ladder()).replace("f_hz = ", "f_hz := ", 1)
    with pytest.raises(post.BenchError):
        post.figures(text)


def test_empty_file_fails():
    with pytest.raises(post.BenchError):
        post.figures("\n")


def test_dead_band_fails():
    table = ladder()
    table[5, 0] = 0.0
    with pytest.raises(post.BenchError, match="no oscillation"):
        post.figures(deck_text(table))


def test_main_writes_table_and_fails_on_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 1
    (tmp_path / "dco_runs.txt").write_text(deck_text(ladder()))
    assert post.main() == 1                # the deck's CPU file is missing
    (tmp_path / "dco_cpu.txt").write_text("    330\n")
    assert post.main() == 0
    lines = (tmp_path / "band_table.csv").read_text().splitlines()
    assert lines[0] == "band,f_fine0_ghz,f_fine2047_ghz" and len(lines) == 65
    out = capsys.readouterr().out
    assert "f_min_ghz = " in out and "cpu_min = 5.5" in out


def test_record_read_before_settling_fails():
    table = ladder()
    assert post.figures(deck_text(table, settle={(17, 0): 2.0}))[0]["f_min_ghz"] > 0
    with pytest.raises(post.BenchError, match="before settling"):
        post.figures(deck_text(table, settle={(17, 0): 1.9}))


def test_temperature_run_read_before_settling_fails():
    with pytest.raises(post.BenchError, match="tc_settle"):
        post.figures(deck_text(ladder(), tc_settle=(12.6, 9.0)))


def test_record_without_settle_fails():
    text = "\n".join(line for line in deck_text(ladder()).splitlines() if not line.startswith("settle"))
    with pytest.raises(post.BenchError):
        post.figures(text)


def test_pushing_and_margins_known_answer():
    values = post.figures(deck_text(ladder(), loop=loop_records(pushing=0.5)))[0]
    assert values["pushing_pct_per_v"] == pytest.approx(0.5, rel=1e-6)
    assert values["loop_band"] == 20 and values["loop_fine"] == 917
    # least of both runs and both sides: the full-fine PMOS, 160 mV
    assert values["sat_margin_mv"] == pytest.approx(160.0)
    assert values["sat_margin_n_mv"] == pytest.approx(190.0)
    assert values["sat_margin_p_mv"] == pytest.approx(160.0)


def test_pushing_sign_and_factor():
    falling = post.figures(deck_text(ladder(), loop=loop_records(pushing=-1.0)))[0]
    doubled = post.figures(deck_text(ladder(), loop=loop_records(pushing=1.0)))[0]
    assert falling["pushing_pct_per_v"] == pytest.approx(-1.0, rel=1e-6)
    assert doubled["pushing_pct_per_v"] == pytest.approx(1.0, rel=1e-6)


def test_least_margin_in_either_order():
    first = post.figures(deck_text(ladder(), loop=loop_records(margin_n=0.05, full_margin_p=0.12)))[0]
    second = post.figures(deck_text(ladder(), loop=loop_records(margin_n=0.12, full_margin_p=0.05)))[0]
    assert first["sat_margin_mv"] == pytest.approx(50.0)
    assert second["sat_margin_mv"] == pytest.approx(50.0)
    # a negative margin (triode) is reported as it is
    triode = post.figures(deck_text(ladder(), loop=loop_records(margin_p=-0.08)))[0]
    assert triode["sat_margin_mv"] == pytest.approx(-80.0)


def test_loop_code_without_margin_fails():
    with pytest.raises(post.BenchError, match="no saturation margin"):
        post.figures(deck_text(ladder(), loop=loop_records(full_margin_n=10.0)))


def test_loop_code_records_missing_or_swapped_fail():
    with pytest.raises(post.BenchError, match="3 loop-code"):
        post.figures(deck_text(ladder(), loop=loop_records()[:2]))
    swapped = loop_records()
    swapped[0], swapped[1] = swapped[1], swapped[0]
    with pytest.raises(post.BenchError, match="supply"):
        post.figures(deck_text(ladder(), loop=swapped))


def test_cpu_time_read_and_garbled_fails():
    assert post.cpu_seconds("    312\n") == 312
    for text in ("", "3:12", "312 s", "12 13"):
        with pytest.raises(post.BenchError):
            post.cpu_seconds(text)
