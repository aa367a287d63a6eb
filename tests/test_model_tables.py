# ---------------------------------------------------------------------------------------------
# test_model_tables.py  the band tables behind model/tables.json
# ---------------------------------------------------------------------------------------------
import math

import pytest

from model import tables
from model.dco import DcoError


def write_table(path, scale=1.0):
    lines = ["band,f_fine0_ghz,f_fine2047_ghz"]
    for band in range(64):
        low = scale * 1.5 / (1 + 0.04 * band)
        lines.append(f"{band},{low:.6f},{low * 1.075:.6f}")
    path.write_text("\n".join(lines) + "\n")


def folder_of_tables(tmp_path):
    for process in ("tt_27C_1v80", "ss_125C_1v71", "ff_m40C_1v89"):
        for temp in (-40, 125):
            for vdd, scale in ((1.71, 1.0), (1.89, 1.1)):
                write_table(tmp_path / f"{process}_temp_{temp}_vdd_{vdd}.csv", scale * (1 + 0.0005 * temp))
    return tmp_path


def test_typical_points_lie_between_the_two_supplies(tmp_path):
    found = tables.read_all(folder_of_tables(tmp_path))
    points = tables.points(found, "tt", 1.80)
    low = next(p for p in points if p[:3] == (10, 0, -40.0))
    at_171 = found[("tt_27C_1v80", -40.0, 1.71)][10][0]
    at_189 = found[("tt_27C_1v80", -40.0, 1.89)][10][0]
    assert low[3] == pytest.approx(math.sqrt(at_171 * at_189), rel=1e-12)


def test_build_names_its_source_and_fits_every_table(tmp_path):
    data = tables.build(folder_of_tables(tmp_path), "a stated source")
    assert data["source"] == "a stated source"
    assert set(data["models"]) == {"slow", "typical", "fast"}
    assert len(data["tables"]) == 12


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(DcoError):
        tables.build(tmp_path, "none")


def test_a_badly_named_or_garbled_table_fails(tmp_path):
    write_table(tmp_path / "tt_27C_1v80_at_hot.csv")
    with pytest.raises(DcoError):
        tables.read_all(tmp_path)
    (tmp_path / "tt_27C_1v80_at_hot.csv").unlink()
    (tmp_path / "tt_27C_1v80_temp_-40_vdd_1.71.csv").write_text("band,f_fine0_ghz,f_fine2047_ghz\n0,abc,1.0\n")
    with pytest.raises(DcoError):
        tables.read_all(tmp_path)


def test_a_table_with_a_missing_band_fails(tmp_path):
    path = tmp_path / "tt_27C_1v80_temp_-40_vdd_1.71.csv"
    write_table(path)
    path.write_text("\n".join(path.read_text().split("\n")[:-3]) + "\n")
    with pytest.raises(DcoError):
        tables.read_all(tmp_path)
