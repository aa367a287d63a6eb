# ---------------------------------------------------------------------------------------------
# test_plate_deck.py  known-answer runs of the plate bench's readings
# ---------------------------------------------------------------------------------------------
import math
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from deck_stand_ins import BAND, FINE, VDD, dco, run_deck as run_with  # noqa: E402

DECK = Path(__file__).resolve().parent.parent / "benches" / "plate.sp"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def stand_ins(f0, band_step, fine_lsb, history):
    """Behavioural dco: a ring at f0 (1 - band_step band)(1 + fine_lsb (fine - 1024))(1 +
    history(t)), ck a sine about vdd/2 (so a linear interpolation finds its crossings); history
    is a B-source expression in time."""
    frequency = f"{f0}*(1 - {band_step}*({BAND}))*(1 + {fine_lsb}*({FINE} - 1024))*(1 + {history})*(time > 0)"
    return dco(frequency, f"""bck ck 0 v = {VDD / 2}*(1 + sin(2*pi*v(ph)))
bckb ckb 0 v = {VDD / 2}*(1 - sin(2*pi*v(ph)))""")


def run_deck(tmp_path, **law):
    return run_with(DECK, tmp_path, stand_ins(**law), timeout=600)


LSB = 35e-6
LAW = dict(f0=1.0e9, band_step=0.005, fine_lsb=LSB)


def test_an_offset_held_after_the_step_from_above(tmp_path):
    # 10 LSB fast for the whole of the segment reached from above, none from below: the mean of
    # the two 1 us readings sits 5 LSB from each
    history = f"{10 * LSB}*(time > 200.5n)*(time < 1250n)"
    figures, log = run_deck(tmp_path, history=history, **LAW)
    assert figures["plate_settle_lsb"] == pytest.approx(5, rel=0.02), log
    assert figures["plate_way_lsb"] == pytest.approx(10, rel=0.02)
    assert figures["plate_above_100ns_lsb"] == pytest.approx(0, abs=0.05)
    assert figures["plate_below_100ns_lsb"] == pytest.approx(0, abs=0.05)
    assert figures["plate_lsb_ppm"] == pytest.approx(35, rel=0.01)
    assert figures["plate_f_ghz"] == pytest.approx(1.0 * (1 - 0.005 * 15) * (1 + 5 * LSB), rel=1e-5)
    assert figures["cpu_min"] > 0


def test_a_decay_after_the_step_from_above(tmp_path):
    # 200 LSB decaying with 40 ns: over the read window 100-140 ns after the step it averages
    # 200 (e^-2.5 - e^-3.5) = 10.4 LSB (a least-squares slope weighs the window's middle more,
    # hence the tolerance), and nothing is left at 1 us
    tau = 40e-9
    history = f"{200 * LSB}*(time > 200n)*(time < 1200n)*exp(-(time - 200n)/{tau})"
    figures, log = run_deck(tmp_path, history=history, **LAW)
    expected = 200 * (math.exp(-2.5) - math.exp(-3.5))
    assert figures["plate_above_100ns_lsb"] == pytest.approx(expected, rel=0.1), log
    assert figures["plate_settle_lsb"] == pytest.approx(expected, rel=0.1)
    assert figures["plate_way_lsb"] == pytest.approx(0, abs=0.05)


def test_a_stopped_ring_prints_no_figure(tmp_path):
    figures, log = run_deck(tmp_path, history="0", f0=0.0, band_step=0.005, fine_lsb=LSB)
    assert "plate_settle_lsb" not in figures
    assert "plate: error" in log
