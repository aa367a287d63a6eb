# ---------------------------------------------------------------------------------------------
# test_logic_cosim.py  the d_cosim wrapper against the model, in Icarus
# ---------------------------------------------------------------------------------------------
"""pll_cosim writes its presets through the register port and skips calibration: every output
bit of every clock must equal model/ctrl.py given the same writes, and the release and the first
filter update must come where the loop bench expects them."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import ctrl  # noqa: E402
from model.ctrl import Controller, LoopFilter  # noqa: E402

BIAS_WAIT = 4
WRITES = [(ctrl.BAND, 77 << 8 | 15), (ctrl.FINE, 914), (ctrl.STEP, 7 << 13 | 1970), (ctrl.CTRL, 0x0500 | 18),
          (ctrl.GAIN, 2 << 9 | 1 << 6 | 3 << 3 | 2), (ctrl.SHIFT, 20)]


PRESET_BAND, PRESET_FINE = 15, 914


def vector(out, loading=False):
    """The wrapper's output vector from the model's outputs, most significant bit first. While
    its writes are loading the wrapper holds the presets on the band and fine pins."""
    band, fine = (PRESET_BAND, PRESET_FINE) if loading else (out.band, out.fine)
    bits = (band << 21 | fine << 10 | out.n << 5 | out.div_rst << 4 | (1 - out.en) << 3
            | out.byp << 2 | out.gear << 1 | out.lock)
    return format(bits, "027b")


@pytest.fixture(scope="module")
def lines(tmp_path_factory):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog/vvp not found on PATH"
    folder = tmp_path_factory.mktemp("cosim")
    sim = folder / "tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(sim), str(ROOT / "tb" / "pll_cosim_tb.sv"),
                            str(ROOT / "rtl" / "pll_cosim.v"), str(ROOT / "rtl" / "pll_ctrl.sv")],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    done = subprocess.run(["vvp", "-n", str(sim)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    rows = re.findall(r"^edge (\d+) bb (\d) count (\d+) o ([01]{27})$", done.stdout, re.M)
    assert len(rows) == 200, done.stdout[-800:]
    reset = re.search(r"^reset ([01]{27})$", done.stdout, re.M)
    return reset[1], [(int(k), int(b), int(c), o) for k, b, c, o in rows]


def test_wrapper_matches_model(lines):
    reset, rows = lines
    model = Controller(bias_wait=BIAS_WAIT)
    assert reset == vector(model.outputs(), loading=True)
    for k, bb, count, out in rows:
        if k <= len(WRITES):
            model.write(*WRITES[k - 1])
        assert out == vector(model.clock(bb, count), loading=k < len(WRITES)), f"edge {k}"


def test_presets_on_the_pins_from_reset(lines):
    reset, rows = lines
    for k, out in [(0, reset)] + [(k, out) for k, _, _, out in rows if k < len(WRITES)]:
        assert int(out[0:6], 2) == PRESET_BAND and int(out[6:17], 2) == PRESET_FINE, f"edge {k}"


def test_release_and_first_updates(lines):
    _, rows = lines
    div_rst = {k: int(o[22]) for k, _, _, o in rows}
    fine = {k: int(o[6:17], 2) for k, _, _, o in rows}
    gear = {k: int(o[25]) for k, _, _, o in rows}
    assert [k for k in div_rst if not div_rst[k]][0] == BIAS_WAIT + 1
    assert fine[BIAS_WAIT + 2] == 914                     # the skipped decision
    loop_filter = LoopFilter(alpha1=2, rho1=3, alpha2=1, rho2=2, shift_at=20, integ=914 << 8 | 77, fine=914)
    for k, bb, _, _ in rows:
        if k >= BIAS_WAIT + 3:
            assert fine[k] == loop_filter.update(bb), f"edge {k}"
            assert gear[k] == loop_filter.gear, f"edge {k}"
    assert gear[BIAS_WAIT + 3 + 20] == 1 and gear[BIAS_WAIT + 2 + 20] == 0
