# ---------------------------------------------------------------------------------------------
# test_dac_post.py  known-answer tests of the dac bench's figures
# ---------------------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

_spec = importlib.util.spec_from_file_location(
    "dac_post", Path(__file__).resolve().parent.parent / "benches" / "dac_post.py")
post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(post)

BASE = 80e-6
LSB = 5e-9


def deck_text(steps=None, order=(0, 2047, 511, 512, 1023, 1024, 1535, 1536), margin_v=0.31):
    """The deck's records for an ideal DAC (BASE + code * LSB) whose step at each carry in
    `steps` (LSB) replaces the ideal one; the codes above a carry move with it."""
    steps = steps or {}
    def current(code):
        extra = sum(steps[c] - 1 for c in steps if code > c)
        return BASE + (code + extra) * LSB
    span = current(2047) - current(0)
    out = []
    for code in order:
        out += [f"code = {code:.12e}", f"i_start_a = {current(code):.12e}"]
        if code == 2047 and margin_v is not None:
            out.append(f"sat_margin_v = {margin_v:.12e}")
    return "\n".join(out) + "\n", span / 2047


def test_ideal_dac_gives_unit_steps():
    text, _ = deck_text()
    values = post.figures(post.currents(text))
    assert values["dac_lsb_na"] == pytest.approx(5.0, rel=1e-9)
    for carry in post.CARRIES:
        assert values[f"step_{carry}_lsb"] == pytest.approx(1.0, rel=1e-9)
    assert values["carry_step_lsb"] == pytest.approx(0.0, abs=1e-6)
    # 5 nA of 80 uA + 1024 x 5 nA at mid code
    assert values["lsb_share_ppm"] == pytest.approx(5e-9 / (80e-6 + 1024 * 5e-9) * 1e6, rel=1e-9)


def test_fold_at_the_major_carry():
    text, lsb = deck_text({1023: -24.7})
    values = post.figures(post.currents(text))
    assert values["step_1023_lsb"] == pytest.approx(-24.7 * LSB / lsb, rel=1e-9)
    assert values["carry_step_lsb"] == pytest.approx(abs(values["step_1023_lsb"] - 1), rel=1e-9)
    # the LSB is the mean over the whole span, so a fold shrinks it a little, not by half
    assert values["dac_lsb_na"] == pytest.approx(5.0 * (2047 - 25.7) / 2047, rel=1e-9)


def test_worst_carry_in_either_order():
    first = post.figures(post.currents(deck_text({511: 4.0, 1535: -2.0})[0]))
    second = post.figures(post.currents(deck_text({511: -2.0, 1535: 4.0})[0]))
    for values, worst in ((first, 511), (second, 1535)):
        assert values["carry_step_lsb"] == pytest.approx(abs(values[f"step_{worst}_lsb"] - 1), rel=1e-9)
        assert values["carry_step_lsb"] == pytest.approx(3.0, rel=2e-3)


def test_record_order_does_not_matter():
    text, _ = deck_text({1023: 3.0}, order=(1536, 1535, 1024, 1023, 512, 511, 2047, 0))
    assert post.figures(post.currents(text))["carry_step_lsb"] == pytest.approx(2.0, rel=2e-3)


def test_missing_code_fails():
    text, _ = deck_text()
    lines = text.splitlines()
    cut = lines.index("code = 1.024000000000e+03")
    del lines[cut:cut + 2]
    with pytest.raises(post.BenchError, match="1024"):
        post.currents("\n".join(lines))


def test_garbled_or_empty_fails():
    text, _ = deck_text()
    with pytest.raises(post.BenchError):
        post.currents(text.replace("i_start_a = ", "i_start_a := ", 1))
    with pytest.raises(post.BenchError):
        post.currents(text.replace("i_start_a", "i_stop_a", 1))
    with pytest.raises(post.BenchError):
        post.currents("\n")


def test_falling_dac_fails():
    text, _ = deck_text()
    lines = text.splitlines()
    lines[1], lines[3] = lines[3], lines[1]   # I(0) and I(2047) swapped
    with pytest.raises(post.BenchError, match="does not rise"):
        post.figures(post.currents("\n".join(lines)))


def test_main_fails_on_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 1
    (tmp_path / "dac_runs.txt").write_text(deck_text({1023: -1.0})[0])
    assert post.main() == 0
    out = capsys.readouterr().out
    assert "carry_step_lsb = 2" in out and "dac_sat_margin_mv = 310" in out


def test_margin_read_and_missing_or_unmeasured_fails():
    assert post.margin(deck_text(margin_v=-0.05)[0]) == pytest.approx(-0.05)
    with pytest.raises(post.BenchError, match="one sat_margin_v"):
        post.margin(deck_text(margin_v=None)[0])
    with pytest.raises(post.BenchError, match="no saturation margin"):
        post.margin(deck_text(margin_v=10.0)[0])
