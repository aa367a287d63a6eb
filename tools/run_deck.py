#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# run_deck.py  one bench deck at one corner
# ---------------------------------------------------------------------------------------------
#   tools/run_deck.py benches/dco.sp CORNER [--temp T] [--vdd V] [--dir RUNDIR]
import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import header as corner_header  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
ERROR = re.compile(r"^\s*(error\b(?!\s*=)|fatal\b)|simulation\(s\) aborted|Timestep too small|no such vector|"
                   r"Unable to open input file|^Too (few|many) parameters|could not find a valid modelname|"
                   r"failed to load|cannot open", re.I | re.M)


def compose(deck, corner, temp=None, vdd=None):
    """The whole deck text: title, header, cell netlists, then the bench's own lines."""
    lines = Path(deck).read_text().split("\n")
    title, body = lines[0], "\n".join(lines[1:])
    cells = sorted((ROOT / "build" / "cells").glob("*.spice"))
    include = "\n".join(f".include {path}" for path in cells)
    return f"{title}\n{corner_header.header(corner, temp, vdd)}{include}\n{body}\n"


def run(deck, corner, folder, temp=None, vdd=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    text = compose(deck, corner, temp, vdd)
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env={**__import__("os").environ, "SPICE_USERINIT_DIR": str(folder), "ROOT": str(ROOT)})
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.split("\n") if ERROR.search(line) and "measure" not in line.lower()]
    if done.returncode != 0 or bad:
        sys.stderr.write(f"run_deck: ngspice failed in {folder}:\n" + "\n".join(bad[:5]) + "\n")
        return 1, log
    return 0, log


def main(argv=None):
    parser = argparse.ArgumentParser(description="run one bench deck at one corner, outside sign-off")
    parser.add_argument("deck")
    parser.add_argument("corner")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--dir", default=None)
    args = parser.parse_args(argv)
    folder = args.dir or ROOT / "build" / "runs" / f"{Path(args.deck).stem}_{args.corner}"
    code, log = run(args.deck, args.corner, folder, args.temp, args.vdd)
    for line in log.split("\n"):
        if re.match(r"^\s*[A-Za-z_]\w*\s*=\s*[-+0-9.]", line):
            print(line.strip())
    return code


if __name__ == "__main__":
    sys.exit(main())
