# ---------------------------------------------------------------------------------------------
# test_model_dco.py  known answers of the oscillator model and its tables
# ---------------------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from model.dco import BANDS, FINE_MAX, DcoError, DcoModel, span_check
from model.tables import SOURCE

# t_fixed, t_cap, gain, power, w0..w5 at two temperatures
COLD = [60e-12, 600e-12, 4.0e-5, 1.05, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28]
HOT = [50e-12, 560e-12, 3.6e-5, 1.05, 0.041, 0.081, 0.16, 0.32, 0.64, 1.28]


def known():
    return DcoModel([-40.0, 125.0], [COLD, HOT])


def test_frequency_is_the_equation_at_a_node():
    model = known()
    t_fixed, t_cap, gain, power = COLD[:4]
    b = COLD[4 + 0] + COLD[4 + 2] + COLD[4 + 5]          # band 37 = bits 0, 2, 5
    expected = 1 / (t_fixed + t_cap * (1 + b) ** power / (1 + gain * 300))
    assert model.freq(37, 300, -40.0) == pytest.approx(expected, rel=1e-12)


def test_higher_band_is_slower_and_higher_fine_faster():
    model = known()
    assert model.freq(10, 1000) > model.freq(11, 1000)
    assert model.freq(10, 1001) > model.freq(10, 1000)


def test_log_period_interpolates_linearly_between_two_temperatures():
    model = known()
    cold, hot = model.period(20, 500, -40.0), model.period(20, 500, 125.0)
    middle = model.period(20, 500, 42.5)
    assert middle == pytest.approx(math.sqrt(cold * hot), rel=1e-12)


def test_array_and_scalar_paths_agree():
    model = known()
    bands, fines = np.array([0, 17, 63]), np.array([0, 1024, 2047])
    temps = np.array([-40.0, 27.0, 125.0])
    many = model.freq(bands, fines, temps)
    one = [model.freq(int(b), int(f), float(t)) for b, f, t in zip(bands, fines, temps)]
    assert np.allclose(many, one, rtol=1e-12)


def test_dac_step_at_a_carry_shows_in_the_step_there_alone():
    model = DcoModel([27.0], [COLD], dac_steps={1024: -6.0})
    lsb = model.freq(5, 1000) - model.freq(5, 999)
    step = model.freq(5, 1024) - model.freq(5, 1023)
    assert step / lsb == pytest.approx(1 - 6.0, rel=0.02)
    assert (model.freq(5, 1025) - model.freq(5, 1024)) / lsb == pytest.approx(1.0, rel=0.02)


def test_fit_recovers_the_model_from_the_fit_schedule():
    truth = known()
    points = []
    for temp in (-40.0, 27.0, 125.0):
        for band in (0, 1, 2, 4, 8, 16, 32, 63):
            points.append((band, 1024, temp, truth.freq(band, 1024, temp)))
        for fine in (0, 2047):
            points.append((16, fine, temp, truth.freq(16, fine, temp)))
    fitted = DcoModel.fit(points)
    grid = [(b, f, t) for b in range(0, BANDS, 3) for f in (0, 700, 2047) for t in (-40.0, 0.0, 27.0, 90.0, 125.0)]
    error = max(abs(fitted.freq(b, f, t) / truth.freq(b, f, t) - 1) for b, f, t in grid)
    assert error < 2e-3
    assert max(r["max_pct"] for r in fitted.residuals.values()) < 0.01


def test_fit_accepts_dict_points_and_a_thin_temperature():
    truth = known()
    points = [dict(band=b, fine=f, temp_c=27.0, f_hz=truth.freq(b, f, 27.0))
              for b in (0, 1, 2, 4, 8, 16, 32, 63) for f in (0, 1024, 2047)]
    points += [dict(band=b, fine=f, temp_c=125.0, f_hz=truth.freq(b, f, 125.0)) for b in (0, 40) for f in (0, 2047)]
    fitted = DcoModel.fit(points)
    assert fitted.freq(40, 1024, 125.0) == pytest.approx(truth.freq(40, 1024, 125.0), rel=3e-3)


def test_fit_refuses_missing_bits_and_bad_values():
    truth = known()
    thin = [(b, f, 27.0, truth.freq(b, f, 27.0)) for b in (0, 1, 2, 4, 8, 16, 63) for f in (0, 2047)]
    with pytest.raises(DcoError):
        DcoModel.fit(thin)
    good = [(b, f, 27.0, truth.freq(b, f, 27.0)) for b in (0, 1, 2, 4, 8, 16, 32, 63) for f in (0, 2047)]
    with pytest.raises(DcoError):
        DcoModel.fit(good[:-1] + [(63, 2047, 27.0, float("nan"))])
    with pytest.raises(DcoError):
        DcoModel.fit([])


def test_codes_outside_the_range_are_refused():
    model = known()
    with pytest.raises(DcoError):
        model.freq(64, 0)
    with pytest.raises(DcoError):
        model.freq(0, FINE_MAX + 1)


def test_mismatch_is_seeded_and_of_the_kit_size():
    model = known()
    assert np.array_equal(model.with_mismatch(3).params, model.with_mismatch(3).params)
    assert not np.array_equal(model.with_mismatch(3).params, model.with_mismatch(4).params)
    samples = np.array([model.with_mismatch(seed).mismatch for seed in range(2000)])
    # one unit (1 um2) on each of three nodes: 2.8 % / sqrt(3); the 32-unit bit sqrt(32) less
    assert samples[:, 0].std() == pytest.approx(0.028 / math.sqrt(3), rel=0.08)
    assert samples[:, 5].std() == pytest.approx(0.028 / math.sqrt(3 * 32), rel=0.08)
    # the mismatch moves the bank alone
    sample = model.with_mismatch(5)
    assert np.array_equal(sample.params[:, :4], model.params[:, :4])


def test_lock_code_finds_every_band_holding_the_target():
    model = known()
    target = model.freq(30, 1200, 27.0)
    found = dict(model.lock_code(target, 27.0))
    assert abs(found[30] - 1200) <= 1
    for band, fine in found.items():
        assert model.freq(band, 0, 27.0) <= target <= model.freq(band, FINE_MAX, 27.0)


def test_stored_tables_load_and_name_their_source():
    for name in ("slow", "typical", "fast"):
        model = DcoModel.table(name)
        assert SOURCE in model.source
        assert model.temps == [-40.0, 125.0]
    typical = DcoModel.table("typical")
    assert span_check(typical, 27.0)
    u_ppm = typical.lsb_hz(14, 1024, 27.0) / typical.freq(14, 1024, 27.0) * 1e6
    assert 30 < u_ppm < 45
    with pytest.raises(DcoError):
        DcoModel.table("nokit")


def test_tables_json_says_it_is_generated():
    import json
    from model.dco import TABLES
    data = json.loads(TABLES.read_text())
    assert "model/tables.py" in data["generated"]
    assert len(data["tables"]) == 12
