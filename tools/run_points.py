#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# run_points.py  a deck bench at every range point
# ---------------------------------------------------------------------------------------------
#   tools/run_points.py dco CORNER [--jobs N]
import argparse
import itertools
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run_deck  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = {"dco": ("benches/dco.sp", "benches/dco_post.py", "range_low")}


def points(row):
    limits = tomllib.loads((ROOT / "signoff" / "ashbang.limits.toml").read_text())
    at = next(spec["at"] for spec in limits["spec"] if spec["name"] == row)
    return list(itertools.product(at["temp"], at["vdd"]))


def one(bench, corner, temp, vdd):
    deck, post, _ = BENCHES[bench]
    folder = ROOT / "build" / "runs" / f"{bench}_{corner}_{temp:g}C_{vdd:g}V"
    code, log = run_deck.run(ROOT / deck, corner, folder, temp, vdd)
    if code:
        return code, f"{temp:g} C {vdd:g} V: ngspice failed, see {folder}/run.log"
    done = subprocess.run([sys.executable, str(ROOT / post)], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})
    text = f"{temp:g} C {vdd:g} V ({folder}):\n{done.stdout}{done.stderr}"
    return done.returncode, text


def main(argv=None):
    parser = argparse.ArgumentParser(description="a deck bench at every temperature and supply point of one corner")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("corner")
    parser.add_argument("--jobs", type=int, default=0, help="points run at once (default: all of them)")
    args = parser.parse_args(argv)
    run_deck.corner_header.header(args.corner)  # refuses an unknown corner before anything runs
    todo = points(BENCHES[args.bench][2])
    jobs = args.jobs if args.jobs > 0 else len(todo)
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda p: one(args.bench, args.corner, *p), todo))
    for _, text in results:
        print(text)
    return max(code for code, _ in results)


if __name__ == "__main__":
    sys.exit(main())
