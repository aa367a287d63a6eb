# ---------------------------------------------------------------------------------------------
# test_pll_ctrl.py  the filter's Icarus bench, and a wrong continuity term caught
# ---------------------------------------------------------------------------------------------
"""pll_ctrl's Icarus bench: it passes on the product RTL and catches a wrong continuity term.

The second test edits a copy of the RTL in a temporary folder (never the product file) so
that the gear shift adds a wrong term, and expects the bench to report failures.
"""
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "pll_ctrl.sv"
TB = ROOT / "tb" / "pll_ctrl_tb.sv"
CONTINUITY = "cont_lsb = ((IW+5)'(1) <<< a_prev) - ((IW+5)'(1) <<< a_sh);"


def run_bench(rtl, folder):
    """Compile and run the bench on one RTL file; return (exit code, passed, failed, log)."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog/vvp not found on PATH"
    sim = Path(folder) / "pll_ctrl_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(sim), str(TB), str(rtl)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    done = subprocess.run(["vvp", "-n", str(sim)], capture_output=True, text=True, cwd=folder, timeout=300)
    log = done.stdout + done.stderr
    match = re.search(r"(\d+) passed, (\d+) failed", log)
    assert match, "the bench printed no tally:\n" + log[-2000:]
    return done.returncode, int(match[1]), int(match[2]), log


def test_bench_passes(tmp_path):
    code, passed, failed, log = run_bench(RTL, tmp_path)
    assert failed == 0 and code == 0, log[-3000:]
    assert passed > 1000


def test_wrong_continuity_is_caught(tmp_path):
    text = RTL.read_text()
    assert CONTINUITY in text, "the continuity term is no longer written as this test expects"
    # two wrong terms: none at all, and the gears' steps the wrong way round
    wrong = {
        "none": "cont_lsb = '0;",
        "reversed": "cont_lsb = ((IW+5)'(1) <<< a_sh) - ((IW+5)'(1) <<< a_prev);",
    }
    for name, term in wrong.items():
        folder = tmp_path / name
        folder.mkdir()
        copy = folder / "pll_ctrl.sv"
        copy.write_text(text.replace(CONTINUITY, term))
        code, passed, failed, log = run_bench(copy, folder)
        assert failed > 0 and code != 0, f"wrong continuity term '{name}' was not caught"
        assert "fine unchanged" in log, f"term '{name}': the continuity check itself did not fire"
