# ---------------------------------------------------------------------------------------------
# test_duty_deck.py  known-answer runs of the duty bench's search and reading
# ---------------------------------------------------------------------------------------------
import math
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from deck_stand_ins import BAND, FINE, VDD, dco, run_deck as run_with  # noqa: E402

DECK = Path(__file__).resolve().parent.parent / "benches" / "duty.sp"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def stand_ins(f0, band_step, fine_lsb, out_duty, ring_duty):
    """Behavioural dco: a ring whose frequency is f0 (1 - band_step band)(1 + fine_lsb (fine -
    1024)); its node n1 high ring_duty % of the period, ckb and out high out_duty %, ck the
    complement, each crossing vdd/2 where sin(2 pi phase) meets a level."""
    def square(duty):
        # sin(2 pi phase) > s for a share 1/2 - asin(s)/pi of each cycle
        level = math.sin(math.pi * (0.5 - duty / 100))
        return f"{VDD / 2}*(1 + tanh(6*(sin(2*pi*v(ph)) - {level:.9f})))"
    frequency = f"{f0}*(1 - {band_step}*({BAND}))*(1 + {fine_lsb}*({FINE} - 1024))*(v(en) > {VDD / 2})*(time > 0)"
    return dco(frequency, f"""bn n1s 0 v = {square(ring_duty)}
rn1 n1s n1 10
cn1 n1 0 1f
bck ck 0 v = {square(100 - out_duty)}
bckb ckb 0 v = {square(out_duty)}""")


def run_deck(tmp_path, **law):
    return run_with(DECK, tmp_path, stand_ins(**law), timeout=300)


LAW = dict(f0=1.30e9, band_step=0.01, fine_lsb=35e-6)


def test_known_duty_and_code(tmp_path):
    figures, log = run_deck(tmp_path, out_duty=40, ring_duty=45, **LAW)
    assert figures["duty_pct"] == pytest.approx(40, abs=0.3), log
    assert figures["ckb_pct"] == pytest.approx(40, abs=0.3)
    assert figures["ck_pct"] == pytest.approx(60, abs=0.3)
    assert figures["ring_pct"] == pytest.approx(45, abs=0.3)
    assert figures["f_ghz"] == pytest.approx(1.1, rel=0.01)
    # 1.30 (1 - 0.01 b) within the fine span of 1.1 GHz: band 15 or 16
    assert figures["code_band"] in (15, 16)
    assert figures["cpu_min"] > 0


def test_swapped_duty_reads_the_other_side(tmp_path):
    figures, log = run_deck(tmp_path, out_duty=60, ring_duty=55, **LAW)
    assert figures["duty_pct"] == pytest.approx(60, abs=0.3), log
    assert figures["ring_pct"] == pytest.approx(55, abs=0.3)


def test_a_ring_out_of_range_prints_no_duty(tmp_path):
    figures, log = run_deck(tmp_path, out_duty=40, ring_duty=45, f0=0.9e9, band_step=0.01, fine_lsb=35e-6)
    assert "duty_pct" not in figures
    assert "duty: error" in log


def test_a_stopped_ring_prints_no_duty(tmp_path):
    figures, log = run_deck(tmp_path, out_duty=40, ring_duty=45, f0=0.0, band_step=0.01, fine_lsb=35e-6)
    assert "duty_pct" not in figures
    assert "duty: error" in log


def test_the_rail_code_stands_within_one_percent(tmp_path):
    # band 0 at full fine code runs 0.45 % under 1.1 GHz
    f0 = 1.095e9 / (1 + 35e-6 * 1023)
    figures, log = run_deck(tmp_path, out_duty=40, ring_duty=45, f0=f0, band_step=0.01, fine_lsb=35e-6)
    assert figures["duty_pct"] == pytest.approx(40, abs=0.3), log
    assert (figures["code_band"], figures["code_fine"]) == (0, 2047)
    assert figures["f_ghz"] == pytest.approx(1.095, rel=1e-3)
