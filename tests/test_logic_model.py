# ---------------------------------------------------------------------------------------------
# test_logic_model.py  the logic's Python model, and the reset test's reach
# ---------------------------------------------------------------------------------------------
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))
import test_logic as cases  # noqa: E402
from model import ctrl  # noqa: E402
from model.ctrl import Controller, LoopFilter  # noqa: E402
from model.dco import DcoModel  # noqa: E402
from model.plant import LinearDco, Plant  # noqa: E402


# ---------------------------------------------------------------------------------------------
# filter
# ---------------------------------------------------------------------------------------------
def test_filter_steps_in_both_gears():
    f = LoopFilter(alpha1=2, rho1=1, alpha2=1, rho2=2, shift_at=4, integ=(1024 << 8) + 128, fine=1024)
    assert [f.update(b) for b in (0, 1, 0, 0)] == [1029, 1020, 1029, 1029]
    assert f.gear == 0
    assert f.update(0) == 1029 and f.gear == 1                    # equal signs: word kept
    assert f.integ == (1027 << 8) + 192                            # + 1/4 + (4 - 2) LSB
    assert [f.update(b) for b in (1, 1, 0)] == [1025, 1025, 1029]


@pytest.mark.parametrize("last, now, move", [(0, 0, 0), (1, 1, 0), (0, 1, -4), (1, 0, 4)])
def test_shift_continuity(last, now, move):
    f = LoopFilter(alpha1=2, rho1=3, alpha2=1, rho2=2, shift_at=3, integ=(1000 << 8) + 96, fine=1000)
    for b in (0, 1, last):
        f.update(b)
    before = f.fine
    assert f.update(now) - before == move and f.gear == 1


def test_filter_rails():
    f = LoopFilter(shift_at=0, integ=2 << 8, fine=2)
    for _ in range(40):
        f.update(1)
    assert f.fine == 0 and f.integ == 0
    f = LoopFilter(shift_at=0, integ=(2046 << 8) + 128, fine=2046)
    for _ in range(40):
        f.update(0)
    assert f.fine == 2047 and f.integ == ctrl.INTEG_MAX


# ---------------------------------------------------------------------------------------------
# controller
# ---------------------------------------------------------------------------------------------
def test_gray_round_trip():
    assert all(ctrl.gray_to_binary(ctrl.gray(v)) == v for v in range(256))
    assert all(bin(ctrl.gray(v) ^ ctrl.gray(v + 1)).count("1") == 1 for v in range(255))


def test_reset_outputs_and_registers():
    c = Controller()
    out = c.outputs()
    assert (out.band, out.fine, out.n, out.en, out.byp, out.div_rst, out.lock, out.gear) == (32, 1024, 20, 1, 1, 1, 0, 0)
    for addr, data in ((ctrl.GAIN, 0x0ABC & 0x0FFF), (ctrl.SHIFT, 321), (ctrl.SLIP, 0x4020), (ctrl.OFFSET, 250),
                       (ctrl.BAND, 0x5A25), (ctrl.FINE, 1500), (ctrl.BASE, 25000)):
        c.write(addr, data)
        c.clock(0, 0)
        assert c.read(addr) == data, addr


def test_preset_release_timing():
    c = Controller(bias_wait=64)
    for k, (addr, data) in enumerate(((ctrl.BAND, 15), (ctrl.FINE, 914), (ctrl.STEP, 7 << 13 | 1970))):
        c.write(addr, data)
        c.clock(0, 0)
    outs = {k: c.clock(0, 0) for k in range(4, 80)}                    # k: the clock's number
    assert [k for k, out in outs.items() if not out.div_rst][0] == 65
    assert outs[66].fine == 914 and outs[67].fine == 918 and outs[66].cal_done == 1


def test_cold_start_on_the_typical_table():
    plant = Plant(DcoModel.table("typical"), 20, sigma_ps=2.0, walk_ps=3.6, seed=3)
    c = Controller()
    out = c.outputs()
    freqs = []
    for k in range(1200):
        bb, count = plant.cycle(out.band, out.fine, out.div_rst)
        freqs.append(plant.freq_hz)
        out = c.clock(bb, count)
        if out.lock:
            break
    assert out.lock and not out.cal_fail
    # the flag can rise in the pull's gear, whose 16 LSB proportional step dithers the frequency
    assert abs(np.mean(freqs[-10:]) / 1e9 - 1.0) < 5e-4


def time_one_point(eps, theta0, limit=250):
    """The first point of a home round on a ring eps off N f_ref, released at ring phase theta0:
    its (cycles, direction)."""
    plant = Plant(LinearDco(20 * 50e6 * (1 + eps), 0.0), 20)
    plant.theta = theta0
    c = Controller()
    c.state, c.phase, c.cnt, c.div_rst_q = ctrl.S_HOLD, ctrl.P_HOME, 0, 1
    c.w1, c.w2, c.point, c.r_limit = 0, 2047, 0, limit
    out = c.outputs()
    for _ in range(3 * limit):
        bb, count = plant.cycle(out.band, out.fine, out.div_rst)
        out = c.clock(bb, count)
        if c.point:
            return c.p1, c.s1
    raise AssertionError("the point was never timed")


@pytest.mark.parametrize("eps", [0.01, -0.01, 0.02, -0.02, 0.04])
def test_a_two_point_time_does_not_hang_on_the_restart_phase(eps):
    """Half a period, 1 / (2 |eps|) cycles, within a cycle whatever the ring's phase at the
    release, though the first divided edge lands anywhere within a ring period."""
    rng = np.random.default_rng(7)
    found = [time_one_point(eps, 1000 * rng.random()) for _ in range(60)]
    assert {s for _, s in found} == {ctrl.SLOW if eps < 0 else ctrl.FAST}
    times = np.array([p for p, _ in found], dtype=float)
    assert np.all(np.abs(times - 1 / (2 * abs(eps))) <= 1.0)


def test_a_late_first_slip_keeps_its_time_from_the_release():
    """A point whose first slip comes in the second half of its bound is taken there: its time,
    about 83 cycles, then moves with the restart's phase by up to the ring period's share."""
    rng = np.random.default_rng(8)
    found = [time_one_point(0.006, 1000 * rng.random(), limit=100) for _ in range(40)]
    assert {s for _, s in found} == {ctrl.FAST}
    times = [p for p, _ in found]
    assert 78 <= min(times) and max(times) <= 90 and max(times) - min(times) >= 4


def test_after_a_calibration_the_boosted_gear_holds_to_the_lock_flag():
    """The gear shifts on the 32nd update after the lock flag rises, the first 15 boosted."""
    plant = Plant(DcoModel.table("typical"), 20, sigma_ps=2.0, walk_ps=3.6, seed=3)
    c = Controller()
    out = c.outputs()
    lock_at = shift_at = None
    for k in range(1500):
        bb, count = plant.cycle(out.band, out.fine, out.div_rst)
        before = c.hop_timer
        out = c.clock(bb, count)
        if c.state == ctrl.S_RUN and lock_at is None:
            assert c.gear_q == 0 and (c.hop_timer == ctrl.HOP_TIMER or c.lock_q)
            assert before in (0, ctrl.HOP_TIMER)
        if out.lock and lock_at is None:
            lock_at = k
        if out.gear and shift_at is None:
            shift_at = k
            break
    assert lock_at is not None and shift_at == lock_at + ctrl.HOP_TIMER


def preset(c, band, fine, *steps):
    """Skip calibration: presets and steps in the bias wait, clocked until the loop runs."""
    for addr, data in ((ctrl.BAND, band), (ctrl.FINE, fine)) + tuple((ctrl.STEP, word) for word in steps):
        c.write(addr, data)
        c.clock(0, 0)
    for _ in range(80):
        c.clock(0, 0)
    assert c.state == ctrl.S_RUN


def test_drift_hop_down_subtracts_the_step():
    c = Controller()
    preset(c, 17, 1850, cases.step_word(0, False, 600))
    for k in range(60):
        c.clock(k & 1, 0)
        if c.band_q != 17:
            break
    assert c.band_q == 16
    assert abs((c.integ >> ctrl.FRACTION) - 1250) <= 8


def test_override_freezes_the_loop_and_its_release_reloads_it():
    c = Controller()
    preset(c, 14, 838, cases.step_word(7, True, 600))
    c.write(ctrl.FINE, 900)
    c.clock(0, 0)
    c.write(ctrl.BAND, 0x80 | 14)
    c.clock(0, 0)
    inside = (c.band_q, c.integ)
    for _ in range(300):
        out = c.clock(0, 0)
        assert (out.band, out.fine) == (14, 900)
    assert (c.band_q, c.integ) == inside

    c.write(ctrl.BAND, 0x40 << 8 | 14)
    c.clock(0, 0)
    assert c.band_q == 14 and c.gear_q == 0
    assert abs(c.integ - ((900 << ctrl.FRACTION) | 0x40)) <= 1 << ctrl.FRACTION


# ---------------------------------------------------------------------------------------------
# the logic bench's plants hold what its cases claim of them
# ---------------------------------------------------------------------------------------------
def test_step_register_words():
    assert cases.step_word(7, True, 1970) == 7 << 13 | 1970
    assert cases.step_word(2, False, 600) == 2 << 13 | 1 << 12 | 600


def test_word_of_inverts_freq_at():
    dco = DcoModel.table("typical")
    for band, word in ((14, 300.25), (15, 1791.5), (40, 17.75)):
        assert cases.word_of(dco, band, cases.freq_at(dco, band, word)) == pytest.approx(word, abs=1e-6)


def test_hop_steps_follow_the_drift_law():
    law = cases.LawDco(26200, 14, 300, 1e9)
    for band, up in ((14, True), (15, True), (17, False), (16, False)):
        here = cases.HOP_UP_WORD if up else cases.HOP_DOWN_WORD
        other = band + 1 if up else band - 1
        exact = (law.base + here) * (law.cap(other) / law.cap(band) - 1.0)
        assert cases.hop_step(law, band, up) == round(exact if up else -exact)


def test_zero_near_rail_plant():
    n, band, dco = cases.zero_near_rail_dco()
    target = n * cases.F_REF
    zero = cases.word_of(dco, band, target)
    assert 0 < zero < 100 and 0 < band < 63
    # fine 0 slips less than half a divided period in the two-point's longer window of 200
    assert (1 - dco.freq(band, 0) / target) * 200 < 0.5
    # band + 1 at its mid code slips within the search's 32 cycles, band at mid code too
    assert (1 - dco.freq(band + 1, 1024) / target) * 32 > 0.5
    assert (dco.freq(band, 1024) / target - 1) * 32 > 0.5


def test_every_band_rails_plant():
    n, dco = cases.every_band_rails_dco()
    target = n * cases.F_REF
    assert not any(dco.freq(b, 0) <= target <= dco.freq(b, 2047) for b in range(64))


def test_rail_hop_plant():
    n, band, base, dco = cases.rail_hop_dco()
    target = n * cases.F_REF
    assert dco.freq(band, 0) > target > dco.freq(band + 1, 1024)
    assert 1024 < cases.word_of(dco, band + 1, target) < cases.HOP_DOWN_WORD
    # heating takes band + 1 to the outer eighth, where band + 2 holds the frequency mid-span
    assert 512 < cases.word_of(dco, band + 2, dco.freq(band + 1, cases.HOP_UP_WORD)) < 1536


@pytest.mark.parametrize("band, fine, start_c, seed", [(18, 650, -40.0, 73), (18, 1400, 125.0, 74)])
def test_moving_steps_plant(band, fine, start_c, seed):
    dco = cases.MovingStepDco(band, fine, 1e9, start_c, seed)
    assert dco.freq(band, fine, start_c) == pytest.approx(1e9)
    for up in (True, False):
        moved = cases.hop_step(dco, band, up, 125.0) / cases.hop_step(dco, band, up, -40.0) - 1
        assert 0.13 < moved < 0.17
    drift = (dco.freq(band, 1024, 125.0) / dco.freq(band, 1024, -40.0)) ** (1 / 165) - 1
    assert drift == pytest.approx(1e-3, rel=0.15)
    assert any(dco.weights != DcoModel.table("typical").weights(27.0))


# ---------------------------------------------------------------------------------------------
# the reset test sees an unreset register
# ---------------------------------------------------------------------------------------------
def unknown_bits(rtl, folder):
    sim = folder / "reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(sim), str(ROOT / "tb" / "pll_ctrl_reset_tb.sv"), str(rtl)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    done = subprocess.run(["vvp", "-n", str(sim)], capture_output=True, text=True, timeout=60)
    found = re.search(r"^reset_unknown_bits = (\d+)$", done.stdout, re.M)
    assert found, done.stdout
    return int(found[1])


def test_reset_test_catches_an_unreset_register(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog/vvp not found on PATH"
    rtl = ROOT / "rtl" / "pll_ctrl.sv"
    assert unknown_bits(rtl, tmp_path) == 0
    text = rtl.read_text()
    line = "      r_frac     <= 8'd0;\n"
    assert line in text
    copy = tmp_path / "pll_ctrl.sv"
    copy.write_text(text.replace(line, ""))
    assert unknown_bits(copy, tmp_path) >= 8
