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


def bench_runs(folder):
    """Each bench run's folder below folder, once: a command bench's folder (command.log), whose
    own simulations below it are its part, or a deck's folder (run.log, and post.log where the
    deck has a post script)."""
    folder = Path(folder)
    runs = set()
    for log in sorted(folder.rglob("*.log")):
        run = log.parent
        if log.name not in ("command.log", "run.log") or (run / "patch.log").is_file():
            continue                                  # a fault's folder logs its own sign-off run
        inside = run.relative_to(folder).parents
        if any((folder / parent / "command.log").is_file() for parent in inside if parent != Path(".")):
            continue                                  # a command bench's own simulation
        runs.add(run)
    return sorted(runs)


def printed_cpu(folder):
    """The cpu_min figures that bench runs printed, each run once, with the runs lacking one."""
    folder = Path(folder)
    total, found, lacking = 0.0, 0, []
    for run in bench_runs(folder):
        values = []
        for name in ("command.log", "post.log", "run.log"):
            if (run / name).is_file():
                values = CPU_LINE.findall((run / name).read_text(errors="replace"))
                if values:
                    break
        if values:
            total += float(values[-1])
            found += 1
        else:
            lacking.append(str(run.relative_to(folder)))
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
        benches = {}
        for name in lacking:
            bench = Path(name).parent.name or name
            benches[bench] = benches.get(bench, 0) + 1
        for bench, count in sorted(benches.items()):
            print(f"  no cpu_min printed: {bench} ({count} runs)")
    else:
        print(f"{' '.join(command[:2])}: no logs in {folder}, so no printed CPU times to add")
    return status


if __name__ == "__main__":
    sys.exit(main())
