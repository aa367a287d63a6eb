# ---------------------------------------------------------------------------------------------
# test_make_args.py  bad corner and N refused before anything is built
# ---------------------------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def tree(tmp_path):
    for part in ("Makefile", "tools/header.py", "signoff/ashbang.limits.toml"):
        (tmp_path / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / part, tmp_path / part)
    return tmp_path


def make(tree, *args):
    done = subprocess.run(["make", "--no-print-directory", *args], cwd=tree, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def written(tree):
    return sorted(str(p.relative_to(tree)) for p in tree.rglob("*") if p.is_file() and "__pycache__" not in p.parts)


# octal-looking and zero-padded N were once read as other numbers by the shell's arithmetic
@pytest.mark.parametrize("n", ["08", "020", "23", "13", "abc", "", "20x", "-20"])
def test_bad_n_refused(tree, n):
    before = written(tree)
    code, out = make(tree, "loop", f"N={n}")
    assert code != 0
    assert f"N must be a whole number from 14 to 22 in plain decimal, not '{n}'" in out
    assert written(tree) == before
    assert not (tree / "build").exists()


@pytest.mark.parametrize("target", ["loop", "dco", "bias"])
def test_unknown_corner_refused(tree, target):
    before = written(tree)
    code, out = make(tree, target, "CORNER=nokit")
    assert code != 0
    assert "unknown corner 'nokit'" in out
    assert written(tree) == before
    assert not (tree / "build").exists()
