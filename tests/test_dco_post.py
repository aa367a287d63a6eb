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

BANDS = 64
LIST_A = tuple(range(8))
LIST_B = (8, 15, 16, 31, 32)
# the band nearest 1.0 GHz in the default bank below (0.995 GHz mid span)
LOOP_BAND = 10
STEP_BANDS = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32)
LAND_BANDS = (0, 1, 2, 4, 8, 16, 32)


def bank(t0=0.7e-9, step=0.05, span=0.09, scales=(1.0, 1.0, 1.0)):
    """A band table (Hz) whose period rises by `step` of t0 a band over bands 0..8 and whose blocks
    8, 16 and 32 add the period of their lower bits in the bands below times `scales`; full fine
    runs (1 + span) faster. With unit scales the period rises linearly over all 64 bands."""
    period = np.zeros(BANDS)
    period[:9] = t0 * (1 + step * np.arange(9))
    period[16] = period[8] + (period[8] - period[0]) * scales[0]
    period[32] = period[16] + (period[16] - period[0]) * scales[1]
    for first, scale in zip((8, 16, 32), scales):
        for band in range(first + 1, 2 * first):
            period[band] = period[first] + (period[band - first] - period[0]) * scale
    lo = 1 / period
    return np.column_stack([lo, lo * (1 + span)])


def linear_overlap(b, step=0.05, span=0.09):
    """Overlap (%) of bands b and b+1 of the linear bank above."""
    return (1 - step / (span * (1 + step * b))) * 100


def linear_law(table, hot_span=0.075):
    """Band frequency (Hz) at a temperature end and fine code: the table's fine-0 frequency rising
    linearly with the code by the table's span at -40 C and by hot_span at 125 C."""
    span = table[0, 1] / table[0, 0] - 1

    def law(temp, band, code):
        return table[band, 0] * (1 + (span if temp < 0 else hot_span) * code / 2047)
    return law


def linear_step(table, level, span):
    """Hop step (LSB) of a level under the linear law: band b + 1 at fine 256 + step runs at band
    b's frequency at fine 256."""
    lower, upper = table[(1 << level) - 1, 0], table[1 << level, 0]
    return (lower / upper * (1 + span * 256 / 2047) - 1) * 2047 / span - 256


def step_lines(law, ends=(-40.0, 125.0), settle=None, skip=()):
    """The hop-step lists' records at both ends (settle: {(temp, band, fine): periods}; skip:
    records left out)."""
    settle = settle or {}
    out = []
    for temp in ends:
        for code, bands in ((256, STEP_BANDS), (1024, LAND_BANDS), (1792, LAND_BANDS)):
            for i, band in enumerate(bands):
                if (temp, band, code) in skip:
                    continue
                start = 1 if i == 0 else 0
                out += [f"st_band = {band:.10e}", f"st_fine = {code:.10e}", f"st_temp = {temp:.10e}",
                        f"st_f_hz = {law(temp, band, code):.10e}",
                        f"st_settle = {settle.get((temp, band, code), 12.6 if start else 2.6):.10e}",
                        f"st_start = {start:.10e}"]
    return out


def deck_text(table, bands=None, tc=((27.0, 1.0e9), (37.0, 1.0e9 * (1 - 0.0005))), power_w=2.0e-3,
              settle=None, tc_settle=(12.6, 12.6), loop=None, loop_band=None, steps=None):
    """The text the deck writes for a table: the four lists (fine 2047, then fine 0 with band 63),
    the temperature records, the loop's band at full fine and then at fine 0 where no list holds
    it, then the loop's code at two supplies (settle: {(band, fine): periods}; bands: simulate
    these instead of the lists; loop: three records of (band, fine, vdd, f_hz, settle, margin_n,
    margin_p); loop_band: the deck's loop band, by default the table's band nearest 1.0 GHz; steps:
    the hop-step lists' lines, by default those of linear_law)."""
    settle = settle or {}
    if loop_band is None:
        loop_band = post.nearest_band(table)
    out = []

    def band_record(band, fine, start):
        f = table[band, 0 if fine == 0 else 1]
        default = {0: 2.6, 1: 12.6, 2: 6.1}[start]
        return [f"band = {band:.10e}", f"fine = {fine:.10e}", f"f_hz = {f:.10e}",
                f"settle = {settle.get((band, fine), default):.10e}", f"start = {start:.10e}"]

    listed = set()
    for fine in (2047, 0):
        lists = (LIST_A, LIST_B + ((63,) if fine == 0 else ())) if bands is None else (tuple(bands),)
        for group in lists:
            for i, band in enumerate(group):
                out += band_record(band, fine, 1 if i == 0 else 0)
                listed.add((band, fine))
    out += step_lines(linear_law(table)) if steps is None else steps
    for (temp, f), ts in zip(tc, tc_settle):
        out += [f"tc_band = {loop_band:.10e}", "tc_fine = 1.0240000000e+03", f"tc_temp = {temp:.10e}",
                f"tc_f_hz = {f:.10e}", f"tc_settle = {ts:.10e}", f"dco_w = {power_w:.10e}"]
    if loop is None:
        loop = loop_records(band=loop_band)
    out += band_record(loop_band, 2047, 1)
    out += [f"{name} = {value:.10e}" for name, value in zip(post.LOOP_FIELDS, loop[0])]
    if (loop_band, 0) not in listed:
        out += band_record(loop_band, 0, 2)
    for record in loop[1:]:
        out += [f"{name} = {value:.10e}" for name, value in zip(post.LOOP_FIELDS, record)]
    return "\n".join(out) + "\n"


def loop_records(band=LOOP_BAND, fine=917, f=1.0e9, pushing=0.5, margin_n=0.21, margin_p=0.18,
                 full_margin_n=0.19, full_margin_p=0.16):
    """Loop-code records (full fine, then the code at vdd and at vdd + 20 mV) for a known pushing
    (%/V) and known margins (V)."""
    return [(band, 2047, 1.71, f * 1.03, 12.6, full_margin_n, full_margin_p),
            (band, fine, 1.71, f, 12.6, margin_n, margin_p),
            (band, fine, 1.73, f * (1 + pushing / 100 * 0.02), 12.6, 10.0, 10.0)]


def test_known_bank_gives_its_range_overlap_and_lsb():
    table = bank()
    values, read, fitted = post.figures(deck_text(table))
    assert np.allclose(read, table, rtol=1e-9)
    assert values["f_max_ghz"] == pytest.approx(1.09 / 0.7, rel=1e-6)
    assert values["f_min_ghz"] == pytest.approx(1 / (0.7 * (1 + 0.05 * 63)), rel=1e-6)
    # the least overlap is the fastest pair's: 1 - step/span of the first band
    assert values["overlap_min_pct"] == pytest.approx(linear_overlap(0), rel=1e-6)
    assert values["overlap_pair"] == 0
    assert values["overlap_fitted_min_pct"] == pytest.approx(linear_overlap(8), rel=1e-6)
    # LSB: 9 % over 2047 codes, as a share of the band's mid frequency
    assert values["u_ppm"] == pytest.approx(0.09 / 2047 / 1.045 * 1e6, rel=1e-6)
    assert values["dco_power_mw"] == pytest.approx(2.0)
    assert values["fit_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert values["loop_band"] == LOOP_BAND and values["loop_fine"] == 917


def test_fit_fills_the_bands_between_exactly():
    table = bank(scales=(1.03, 1.05, 1.02))
    values, read, fitted = post.figures(deck_text(table))
    assert np.allclose(read, table, rtol=1e-9)
    simulated = set(LIST_A + LIST_B + (values["loop_band"],))
    assert [b for b in range(BANDS) if not fitted[b, 1]] == sorted(simulated)
    assert [b for b in range(BANDS) if not fitted[b, 0]] == sorted(simulated | {63})
    assert values["fit_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_every_band_simulated_checks_every_band():
    table = bank()
    values, read, fitted = post.figures(deck_text(table, bands=range(BANDS)))
    assert not fitted.any() and "overlap_fitted_min_pct" not in values
    assert values["overlap_min_pct"] == pytest.approx(linear_overlap(0), rel=1e-6)
    off = table.copy()
    off[45] *= 1.010
    with pytest.raises(post.BenchError, match="simulated band 45"):
        post.figures(deck_text(off, bands=range(BANDS)))


@pytest.mark.parametrize("band", [16, 32, LOOP_BAND])
@pytest.mark.parametrize("factor", [1.01, 1 / 1.01])
def test_fit_off_a_simulated_band_fails(band, factor):
    table = bank()
    table[band] *= factor
    with pytest.raises(post.BenchError, match=f"off simulated band {band}"):
        post.figures(deck_text(table))
    # within the tolerance it passes, and says how far off it is
    table = bank()
    table[band] *= 1 + (factor - 1) * 0.3
    assert abs(post.figures(deck_text(table))[0]["fit_error_pct"]) == pytest.approx(0.3, rel=0.05)


def test_band_faster_than_band_0_fails():
    table = bank()
    table[1:8] = table[0]                  # bands 0..7 alike: no lower bits to scale
    with pytest.raises(post.BenchError, match="band order"):
        post.figures(deck_text(table))


def test_range_catches_a_factor_of_two():
    values, _, _ = post.figures(deck_text(bank(t0=0.35e-9)))
    assert values["f_max_ghz"] == pytest.approx(2 * 1.09 / 0.7, rel=1e-3)


def test_temperature_coefficient_sign_and_size():
    falling = post.figures(deck_text(bank(), tc=((27.0, 1.0e9), (37.0, 0.995e9))))[0]
    rising = post.figures(deck_text(bank(), tc=((125.0, 1.0e9), (115.0, 0.995e9))))[0]
    # -0.5 % over +10 C is about -0.05 %/C; the same drop toward colder is +0.05 %/C
    assert falling["tc_pct_per_c"] == pytest.approx(-0.0501, rel=1e-2)
    assert rising["tc_pct_per_c"] == pytest.approx(+0.0501, rel=1e-2)


def test_gap_gives_negative_overlap():
    table = bank(step=0.12, span=0.07)     # steps larger than the span: gaps at the fast end
    values = post.figures(deck_text(table))[0]
    assert values["overlap_min_pct"] == pytest.approx(linear_overlap(0, 0.12, 0.07), rel=1e-6)
    assert values["overlap_min_pct"] < 0


def test_worst_overlap_is_the_least_in_either_order():
    # band 3 slower narrows pair 2/3, band 6 slower narrows pair 5/6: the least wins both times
    for slow3, slow6, pair in ((1.003, 1.012, 5), (1.012, 1.003, 2)):
        table = bank()
        table[3] /= slow3
        table[6] /= slow6
        values = post.figures(deck_text(table))[0]
        overlaps = post.overlaps_pct(table)
        assert values["overlap_pair"] == pair
        assert values["overlap_min_pct"] == pytest.approx(overlaps[pair])
        assert overlaps[pair] < np.delete(overlaps, pair).min()


def test_least_overlap_at_a_fitted_pair_is_its_bound():
    # block 16 steps 2.2 times as far as bands 0..15: its fitted pairs overlap less than any
    # simulated pair, and the figure is the least of them less the fit's guard
    table = bank(scales=(1.0, 2.2, 1.0))
    values, fitted_table, fitted = post.figures(deck_text(table))
    overlaps = post.overlaps_pct(fitted_table)
    measured = ~(fitted[:-1].any(axis=1) | fitted[1:].any(axis=1))
    pair = values["overlap_pair"]
    assert values["overlap_pair_fitted"] == 1 and not measured[pair]
    spans = (fitted_table[:, 1] - fitted_table[:, 0]) / fitted_table.mean(axis=1)
    guard = abs(values["fit_error_pct"]) / spans.min()
    assert values["overlap_min_pct"] == pytest.approx(overlaps[pair] - guard)
    assert values["overlap_min_pct"] < overlaps[measured].min()


def test_swapped_band_order_fails():
    table = bank()[::-1]                   # band 0 slowest
    with pytest.raises(post.BenchError, match="band order"):
        post.figures(deck_text(table))


def test_one_inverted_step_is_counted_not_refused():
    table = bank()
    t = table.copy()
    t[5:7] = t[5:7][::-1]                  # band 6 faster than band 5, all else in order
    values = post.figures(deck_text(t))[0]
    assert values["band_order_errors"] == 1
    assert post.figures(deck_text(table))[0]["band_order_errors"] == 0
    assert values["f_min_ghz"] == pytest.approx(table[:, 0].min() / 1e9)


def test_swapped_fine_sign_fails():
    table = bank()[:, ::-1]                # frequency falling with the fine code
    with pytest.raises(post.BenchError):
        post.figures(deck_text(table))


@pytest.mark.parametrize("band", [3, 8, 31, 63])
def test_missing_band_fails(band):
    lines = deck_text(bank()).splitlines()
    cut = [i for i, line in enumerate(lines) if line == f"band = {band:.10e}"][-1]
    del lines[cut:cut + 5]
    with pytest.raises(post.BenchError, match="missing"):
        post.figures("\n".join(lines))


def test_garbled_line_fails():
    text = deck_text(bank()).replace("f_hz = ", "f_hz := ", 1)
    with pytest.raises(post.BenchError):
        post.figures(text)


def test_empty_file_fails():
    with pytest.raises(post.BenchError):
        post.figures("\n")


def test_dead_band_fails():
    table = bank()
    table[5, 0] = 0.0
    with pytest.raises(post.BenchError, match="no oscillation"):
        post.figures(deck_text(table))


def test_loop_band_not_nearest_fails():
    # 1.0 GHz lies in band 10 of this bank; band 8's span is centred 66 MHz above it
    table = bank()
    text = deck_text(table, loop=loop_records(band=8), loop_band=8)
    with pytest.raises(post.BenchError, match="nearest"):
        post.figures(text)


def test_main_writes_table_and_fails_on_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 1
    (tmp_path / "dco_runs.txt").write_text(deck_text(bank()))
    assert post.main() == 1                # the deck's CPU file is missing
    (tmp_path / "dco_cpu.txt").write_text("    330\n")
    assert post.main() == 0
    lines = (tmp_path / "band_table.csv").read_text().splitlines()
    assert lines[0] == "band,f_fine0_ghz,f_fine2047_ghz,fitted_fine0,fitted_fine2047" and len(lines) == 65
    assert lines[1].endswith(",0,0") and lines[10].endswith(",1,1") and lines[64].endswith(",0,1")
    out = capsys.readouterr().out
    assert "f_min_ghz = " in out and "cpu_min = 5.5" in out


@pytest.mark.parametrize("key, value, fails", [((15, 0), 2.0, False), ((15, 0), 1.9, True),
                                               ((0, 2047), 9.9, True), ((8, 0), 10.0, False),
                                               ((LOOP_BAND, 0), 4.9, True), ((LOOP_BAND, 0), 5.0, False)])
def test_record_read_before_settling_fails(key, value, fails):
    # band steps need 2 periods, starts from the operating point 10, fine-code steps 5
    text = deck_text(bank(), settle={key: value})
    if fails:
        with pytest.raises(post.BenchError, match="before settling"):
            post.figures(text)
    else:
        assert post.figures(text)[0]["f_min_ghz"] > 0


def test_unknown_kind_of_step_fails():
    text = deck_text(bank()).replace("start = 0.0000000000e+00", "start = 3.0000000000e+00", 1)
    with pytest.raises(post.BenchError, match="kind of step"):
        post.figures(text)


def test_temperature_run_read_before_settling_fails():
    with pytest.raises(post.BenchError, match="tc_settle"):
        post.figures(deck_text(bank(), tc_settle=(12.6, 9.0)))


def test_record_without_settle_fails():
    text = "\n".join(line for line in deck_text(bank()).splitlines() if not line.startswith("settle"))
    with pytest.raises(post.BenchError):
        post.figures(text)


def test_pushing_and_margins_known_answer():
    values = post.figures(deck_text(bank(), loop=loop_records(pushing=0.5)))[0]
    assert values["pushing_pct_per_v"] == pytest.approx(0.5, rel=1e-6)
    assert values["loop_band"] == LOOP_BAND and values["loop_fine"] == 917
    # least of both runs and both sides: the full-fine PMOS, 160 mV
    assert values["sat_margin_mv"] == pytest.approx(160.0)
    assert values["sat_margin_n_mv"] == pytest.approx(190.0)
    assert values["sat_margin_p_mv"] == pytest.approx(160.0)


def test_pushing_sign_and_factor():
    falling = post.figures(deck_text(bank(), loop=loop_records(pushing=-1.0)))[0]
    doubled = post.figures(deck_text(bank(), loop=loop_records(pushing=1.0)))[0]
    assert falling["pushing_pct_per_v"] == pytest.approx(-1.0, rel=1e-6)
    assert doubled["pushing_pct_per_v"] == pytest.approx(1.0, rel=1e-6)


def test_least_margin_in_either_order():
    first = post.figures(deck_text(bank(), loop=loop_records(margin_n=0.05, full_margin_p=0.12)))[0]
    second = post.figures(deck_text(bank(), loop=loop_records(margin_n=0.12, full_margin_p=0.05)))[0]
    assert first["sat_margin_mv"] == pytest.approx(50.0)
    assert second["sat_margin_mv"] == pytest.approx(50.0)
    # a negative margin (triode) is reported as it is
    triode = post.figures(deck_text(bank(), loop=loop_records(margin_p=-0.08)))[0]
    assert triode["sat_margin_mv"] == pytest.approx(-80.0)


def test_loop_code_without_margin_fails():
    with pytest.raises(post.BenchError, match="no saturation margin"):
        post.figures(deck_text(bank(), loop=loop_records(full_margin_n=10.0)))


def test_loop_code_records_missing_or_swapped_fail():
    with pytest.raises(post.BenchError, match="3 loop-code"):
        post.figures(deck_text(bank(), loop=loop_records()[:2]))
    swapped = loop_records()
    swapped[1], swapped[2] = swapped[2], swapped[1]
    with pytest.raises(post.BenchError, match="supply"):
        post.figures(deck_text(bank(), loop=swapped))
    wrong = loop_records()
    wrong[0] = (LOOP_BAND, 1024) + wrong[0][2:]
    with pytest.raises(post.BenchError, match="full-fine"):
        post.figures(deck_text(bank(), loop=wrong))


def test_cpu_time_read_and_garbled_fails():
    assert post.cpu_seconds("    312\n") == 312
    for text in ("", "3:12", "312 s", "12 13"):
        with pytest.raises(post.BenchError):
            post.cpu_seconds(text)


def test_hop_steps_known_answer_and_change():
    table = bank()
    values = post.figures(deck_text(table))[0]
    # the fine span shrinks from 9 % cold to 7.5 % hot, so every step grows by about 9/7.5
    for level in range(6):
        cold, hot = linear_step(table, level, 0.09), linear_step(table, level, 0.075)
        assert values[f"step_l{level}_cold_lsb"] == pytest.approx(cold, abs=1e-3)
        assert values[f"step_l{level}_hot_lsb"] == pytest.approx(hot, abs=1e-3)
        assert values[f"step_l{level}_change_pct"] == pytest.approx((hot / cold - 1) * 100, abs=1e-4)
    # by hand: level 0, (1.05 * (1 + 0.09 * 256/2047) - 1) * 2047/0.09 - 256; level 5 the same
    # with 2.60/2.55 for the ratio of bands 31 and 32
    assert values["step_l0_cold_lsb"] == pytest.approx(1150.0, abs=0.1)
    assert values["step_l5_cold_lsb"] == pytest.approx(451.0, abs=0.1)
    assert values["step_change_max_pct"] > 0


def test_hop_step_halves_with_twice_the_lsb_and_change_keeps_its_sign():
    table = bank()
    wide = post.figures(deck_text(table, steps=step_lines(linear_law(table, hot_span=0.18))))[0]
    assert wide["step_l0_hot_lsb"] == pytest.approx(linear_step(table, 0, 0.18), abs=1e-3)
    # twice the cold span halves the step's share of it: roughly half the step, and a fall
    assert wide["step_l0_hot_lsb"] < 0.6 * wide["step_l0_cold_lsb"]
    assert wide["step_l0_change_pct"] < -40
    narrow = post.figures(deck_text(table, steps=step_lines(linear_law(table, hot_span=0.06))))[0]
    assert narrow["step_l0_change_pct"] > 40


def test_hop_step_follows_a_curved_fine_law():
    # the frequency bends over the fine code by 3 % of the span: a line through 256 and 1792
    # would be several LSB off; the quadratic through the three codes is within a fraction of one
    table = bank()

    def curved(temp, band, code):
        x = code / 2047
        return table[band, 0] * (1 + 0.09 * (1.03 * x - 0.03 * x * x))

    def exact(level):
        held = curved(-40.0, (1 << level) - 1, 256)
        low, high = 0.0, 2047.0
        for _ in range(60):
            middle = (low + high) / 2
            low, high = (middle, high) if curved(-40.0, 1 << level, middle) < held else (low, middle)
        return low - 256

    values = post.figures(deck_text(table, steps=step_lines(curved)))[0]
    for level in range(6):
        assert values[f"step_l{level}_cold_lsb"] == pytest.approx(exact(level), abs=0.3)


@pytest.mark.parametrize("first, second, worst", [(-0.12, -0.18, 3), (-0.18, -0.12, 1)])
def test_largest_step_change_in_either_order(first, second, worst):
    # levels 1 and 3 move by unequal amounts at 125 C; the larger |change| wins in both orders
    table = bank()
    law = linear_law(table, hot_span=0.09)
    base = post.hop_steps(post.step_readings(post.records(post.parse("\n".join(step_lines(law))),
                                                          post.STEP_FIELDS)))
    steps = {-40.0: list(base[-40.0]), 125.0: list(base[125.0])}
    steps[125.0][1] *= 1 + first
    steps[125.0][3] *= 1 + second
    values = post.step_figures(steps)
    assert values["step_change_max_level"] == worst
    assert values["step_change_max_pct"] == pytest.approx(18.0, abs=1e-6)
    assert values[f"step_l{worst}_change_pct"] == pytest.approx(-18.0, abs=1e-6)
    assert values["step_l0_change_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("skip", [(-40.0, 0, 256), (125.0, 31, 256), (125.0, 32, 1792), (-40.0, 16, 1024)])
def test_missing_hop_step_record_fails(skip):
    table = bank()
    with pytest.raises(post.BenchError, match="missing hop-step"):
        post.figures(deck_text(table, steps=step_lines(linear_law(table), skip=[skip])))


def test_hop_step_records_garbled_fail():
    table = bank()
    law = linear_law(table)
    # a temperature that is not an end, a dead band, a record twice, one read early, a code
    # whose frequency falls, an unknown kind of step, a record cut short
    cases = {
        "not what": step_lines(law, ends=(-40.0, 27.0)),
        "no oscillation": step_lines(lambda t, b, c: 0.0 if (b, c) == (8, 1024) else law(t, b, c)),
        "twice": step_lines(law) + step_lines(law)[:6],
        "before settling": step_lines(law, settle={(125.0, 4, 1792): 1.5}),
        "does not rise": step_lines(lambda t, b, c: law(t, b, 1024 if c == 1792 else c)),
        "kind of step": [line.replace("st_start = 0.0", "st_start = 2.0") for line in step_lines(law)],
        "incomplete": step_lines(law)[:-1],
    }
    for message, lines in cases.items():
        match = "unexpected hop-step" if message == "not what" else message
        with pytest.raises(post.BenchError, match=match):
            post.figures(deck_text(table, steps=lines))


def test_hop_step_not_positive_cold_fails():
    table = bank()
    law = linear_law(table)
    # band 31 runs slower than band 32 at -40 C: the level 5 step is negative, so no per cent
    lines = step_lines(lambda t, b, c: law(t, 32, c) * 0.99 if (t, b) == (-40.0, 31) else law(t, b, c))
    with pytest.raises(post.BenchError, match="level 5's step"):
        post.figures(deck_text(table, steps=lines))


def test_main_prints_hop_steps(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "dco_runs.txt").write_text(deck_text(bank()))
    (tmp_path / "dco_cpu.txt").write_text("    90\n")
    assert post.main() == 0
    out = capsys.readouterr().out
    for name in ("step_l0_cold_lsb", "step_l5_hot_lsb", "step_l3_change_pct", "step_change_max_pct"):
        assert f"{name} = " in out


def test_landing_code_past_the_outer_codes_is_linear_from_the_nearest_two():
    # 1 MHz a code from 256 to 1024 and 2 MHz a code from 1024 to 1792
    freqs = [1.0e9, 1.0e9 + 768e6, 1.0e9 + 768e6 + 1536e6]
    assert post.landing_code(freqs, 1.0e9 - 100e6) == pytest.approx(156.0)
    assert post.landing_code(freqs, freqs[2] + 200e6) == pytest.approx(1892.0)
    assert post.landing_code(freqs, freqs[1]) == pytest.approx(1024.0)
    with pytest.raises(post.BenchError, match="does not rise"):
        post.landing_code(freqs[::-1], 1.5e9)
