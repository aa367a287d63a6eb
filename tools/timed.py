#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# timed.py  wall and CPU time of a command and its simulations
# ---------------------------------------------------------------------------------------------
#   tools/timed.py LOGDIR COMMAND ...
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

CPU_LINE = re.compile(r"^cpu_min\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def printed_cpu(folder):
    """The cpu_min figures that bench runs printed in their logs below folder, with the logs lacking one."""
    total, found, lacking = 0.0, 0, []
    for log in sorted(Path(folder).rglob("*.log")):
        if log.name not in ("command.log", "run.log"):
            continue
        values = CPU_LINE.findall(log.read_text(errors="replace"))
        if values:
            total += float(values[-1])
            found += 1
        else:
            lacking.append(str(log.parent.relative_to(folder)))
    return total, found, lacking


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        raise SystemExit("usage: timed.py LOGDIR COMMAND ...")
    folder, command = Path(argv[0]), argv[1:]
    start = time.time()
    status = subprocess.run(command).returncode
    wall = time.time() - start
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{' '.join(command[:2])}: wall time {wall:.0f} s ({wall / 60:.1f} min), "
          f"CPU {(used.ru_utime + used.ru_stime) / 60:.1f} min (the run and every simulation it waited for)")
    if folder.is_dir():
        total, found, lacking = printed_cpu(folder)
        print(f"{' '.join(command[:2])}: the benches' own printed cpu_min add to {total:.1f} min over {found} runs; "
              f"{len(lacking)} runs print none")
        for name in lacking:
            print(f"  no cpu_min printed: {name}")
    else:
        print(f"{' '.join(command[:2])}: no logs in {folder}, so no printed CPU times to add")
    return status


if __name__ == "__main__":
    sys.exit(main())
