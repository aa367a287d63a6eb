# ---------------------------------------------------------------------------------------------
# test_plate_deck.py  known-answer runs of the plate bench's readings
# ---------------------------------------------------------------------------------------------
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "plate.sp"
VDD = 1.8

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def stand_ins(f0, band_step, fine_lsb, history):
    """Behavioural cells: a ring at f0 (1 - band_step band)(1 + fine_lsb (fine - 1024))(1 +
    history(t)), ck a sine about vdd/2 (so a linear interpolation finds its crossings); history
    is a B-source expression in time."""
    band = " + ".join(f"{2 ** k}*(v(b{k}) > {VDD / 2})" for k in range(6))
    fine = " + ".join(f"{2 ** k}*(v(f{k}) > {VDD / 2})" for k in range(11))
    ports = "vdd vss vbp vbn en " + " ".join(f"b{k}" for k in range(5, -1, -1)) + " " + \
            " ".join(f"f{k}" for k in range(10, -1, -1)) + " ck ckb"
    return f"""
.subckt bias vdd vss en byp vbp vbn
rp vbp vdd 1k
rn vbn vss 1k
.ends
.subckt dco {ports}
bf 0 ph i = {f0}*(1 - {band_step}*({band}))*(1 + {fine_lsb}*({fine} - 1024))*(1 + {history})*(time > 0)
cph ph 0 1
rph ph 0 1e12
bck ck 0 v = {VDD / 2}*(1 + sin(2*pi*v(ph)))
bckb ckb 0 v = {VDD / 2}*(1 - sin(2*pi*v(ph)))
.ends
.subckt div vdd vss ck rst n4 n3 n2 n1 n0 div divb
rl ck vss 1meg
.ends
.subckt obuf vdd vss in out
bo out 0 v = v(in)
.ends
"""


def run_deck(tmp_path, **law):
    lines = DECK.read_text().split("\n")
    text = "\n".join([lines[0], f".param vdd={VDD}", stand_ins(**law)] + lines[1:])
    (tmp_path / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    figures = {m[1]: float(m[2]) for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)", log, re.M)}
    return figures, log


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
