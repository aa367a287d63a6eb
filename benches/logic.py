#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# logic.py  the logic bench: cocotb cases and the reset test
# ---------------------------------------------------------------------------------------------
#   python3 benches/logic.py [--dir DIR] [--case NAME ...]
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "pll_ctrl.sv"
TB = ROOT / "tb"


class BenchError(RuntimeError):
    pass


def cocotb_cases(folder, cases):
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed ({error}); pip install -r requirements.txt") from None
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} not found")
    runner = get_runner("icarus")
    build = folder / "sim_build"
    runner.build(sources=[RTL], hdl_toplevel="pll_ctrl", build_dir=build, timescale=("1ns", "1ps"),
                 build_args=["-g2012"], always=True, log_file=folder / "build.log")
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    runner.test(test_module="test_logic", hdl_toplevel="pll_ctrl", build_dir=build, test_dir=TB, seed=1,
                results_xml=str(results), testcase=cases or None, log_file=folder / "cases.log",
                extra_env={"PYTHONPATH": os.pathsep.join([str(TB), str(ROOT), os.environ.get("PYTHONPATH", "")])})
    if not results.is_file():
        raise BenchError(f"cocotb wrote no results ({folder / 'cases.log'})")
    ran, failed = [], []
    for case in ET.parse(results).getroot().iter("testcase"):
        name = case.get("name")
        ran.append(name)
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(name)
    expected = len(cases) if cases else (TB / "test_logic.py").read_text().count("@cocotb.test()")
    if len(ran) != expected:
        raise BenchError(f"cocotb ran {len(ran)} of {expected} cases ({folder / 'cases.log'})")
    return ran, failed


def reset_test(folder):
    sim = folder / "reset_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(sim), str(TB / "pll_ctrl_reset_tb.sv"), str(RTL)],
                           capture_output=True, text=True)
    if build.returncode:
        raise BenchError(f"the reset test did not compile: {build.stderr[-600:]}")
    done = subprocess.run(["vvp", "-n", str(sim)], capture_output=True, text=True, cwd=folder, timeout=120)
    (folder / "reset.log").write_text(done.stdout + done.stderr)
    found = re.search(r"^reset_unknown_bits = (\d+)$", done.stdout, re.M)
    if done.returncode or not found:
        raise BenchError(f"the reset test printed no count (exit {done.returncode}): {done.stdout[-600:]}")
    return int(found[1])


def main():
    parser = argparse.ArgumentParser(description="the logic bench: cocotb cases around the model and the Icarus reset test")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "logic"))
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    args = parser.parse_args()
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        unknown = reset_test(folder)
        ran, failed = cocotb_cases(folder, args.case)
    except (BenchError, subprocess.SubprocessError, OSError, ET.ParseError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 2

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name in ran:
        print(f"case {name}: {'MISS' if name in failed else 'pass'}")
    print(f"cpu_min = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    print(f"failures = {len(failed)}")
    print(f"cases = {len(ran)}")
    print(f"reset_unknown_bits = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
