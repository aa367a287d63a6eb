#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# loop_swap.py  the behavioural loop with one transistor block swapped in
# ---------------------------------------------------------------------------------------------
#   benches/loop_swap.py {none,none_t50,bbpd,div,dco} [--corner C] [--cycles K] [--err0-ps E] [--set NAME=VALUE ...] [--tag TAG]
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "loop_behav.sp"
RUNNER = ROOT / "benches" / "loop_behav.sh"
T_REF = 20e-9
T_DEL = 5e-9           # the reference source's first edge
T_FIRST = 225e-9       # the first divided edge, near the reference edge after the release
TRIM_LIMIT = 15e-12    # first phase error within this of the aim ends the trim
TRIMS = 4
T_DCO = 1e-9           # the oscillator period near lock, for the trim

# ---------------------------------------------------------------- run settings
# acquisition 4 LSB and 1/8 LSB, tracking 2 LSB and 1/4 LSB, shift after 60 updates
COMMON = dict(alpha1=2, rho1=3, alpha2=1, rho2=2, shift_at=60)
TMAX_DCO_RATE = 1 / (50 * 1.1e9)        # 50 steps a cycle of the fastest DCO
# sections: the deck's block (.lib benches/loop_behav_blocks.spice BLOCK) and the file and
# section that take its place; none and none_t50 keep every block behavioural, at the steps of
# the swaps beside them
SWAPS = {
    "none": dict(sections={}, params=dict(tmax=200e-12)),
    "none_t50": dict(sections={}, params=dict(tmax=TMAX_DCO_RATE), fast=True),
    "bbpd": dict(sections={"detector": "loop_swap_blocks.spice detector",
                           "divider": "loop_behav_blocks.spice divider_drive"},
                 params=dict(tmax=200e-12)),
    "div": dict(sections={"divider": "loop_swap_blocks.spice divider"},
                params=dict(tmax=TMAX_DCO_RATE, t_ck_edge=40e-12), fast=True),
    # band 15, fine 917 is 1.0 GHz at tt on the loop's supply network (benches/loop.py's search);
    # the preset is 3 LSB slow of it, as the behavioural loop's 1021 is of 1024
    "dco": dict(sections={"osc": "loop_swap_blocks.spice osc"},
                params=dict(tmax=TMAX_DCO_RATE, preset_band=15, preset_fine=914, preset_int=914 << 8,
                            t_ring=2e-9), fast=True),
}


class SwapError(RuntimeError):
    pass


def window(t_rx, before=520e-12, after=200e-12, pitch=3e-12):
    """Breakpoints every pitch around each reference crossing, repeated every cycle.

    An adc_bridge passes a crossing on at the next time step, and at tmax the steps fall on a
    grid fixed to the reference's breakpoints, so a divided edge from a bridged transistor cell
    moves in whole steps. The window holds the edge that makes div (the div cell's output, or
    the ring edge that clocks the behavioural divider's last count) for phase errors from about
    -400 to +200 ps.
    """
    start = T_DEL + t_rx - before
    count = int(round((before + after) / pitch))
    points = [(0.0, 0)] + [(start + k * pitch, k % 2) for k in range(count + 1)] + [(T_REF, 0)]
    pairs = [f"{t:.6e} {v}" for t, v in points]
    lines = [" ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)]
    return ("* steps of 3 ps from 520 ps before to 200 ps after each ref crossing (benches/loop_swap.py)\n"
            "vwin win 0 PWL(" + "\n+ ".join(lines) + ") r=0\nrwin win 0 1meg\n")


def compose(sections, params, fast=False, t_rx=None):
    """The deck with the swap's library sections and the parameters set.
    fast: the truncation-error tolerance back at 7 (xtrtol), the step held by tmax.
    t_rx: the reference crossing after its source edge; with it, the breakpoint window."""
    text = DECK.read_text()
    if t_rx is not None:
        params = {**params, "t_rx": t_rx}
    if fast:
        if "\n.options method=trap klu\n" not in text:
            raise SwapError(f"no line '.options method=trap klu' in {DECK}")
        text = text.replace("\n.options method=trap klu\n", "\n.options method=trap klu xtrtol=7\n", 1)
    for block, section in sections.items():
        old = f".lib benches/loop_behav_blocks.spice {block}\n"
        if old not in text:
            raise SwapError(f"no line '{old.strip()}' in {DECK}")
        text = text.replace(old, f".lib benches/{section}\n")
    extra = []
    for name, value in params.items():
        word = f"{value:.6g}" if isinstance(value, float) else str(value)
        pattern = re.compile(rf"^(\.param\b.*?\s){name}=\S+", re.M)
        if pattern.search(text):
            text = pattern.sub(lambda m: f"{m[1]}{name}={word}", text, count=1)
        else:
            extra.append(f"{name}={word}")
    marker = "\n* ---------------------------------------------------------------- supply"
    if extra:
        text = text.replace(marker, f"\n.param {' '.join(extra)}\n{marker}", 1)
    if fast and t_rx is not None:
        text = text.replace(marker, f"\n{window(t_rx)}{marker}", 1)
    return text


def first_crossing(name):
    """The reference crossing after its source edge, from a run's first table row."""
    rows = (ROOT / "build" / "runs" / name / "loop_behav.txt").read_text().split("\n")[1:]
    t_ref = float(rows[0].split()[1])
    return (t_ref - T_DEL) % T_REF


def run(name, text, corner):
    """One ngspice run in build/runs/NAME (one folder a run); its figures by name."""
    folder = ROOT / "build" / "runs" / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "loop_swap.sp"
    deck.write_text(text)
    done = subprocess.run([str(RUNNER), corner, str(folder), str(deck)], capture_output=True, text=True)
    (folder / "loop_swap.out").write_text(done.stdout + done.stderr)
    figures = {m[1]: float(m[2]) for m in re.finditer(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", done.stdout, re.M)}
    if done.returncode or "err0_ps" not in figures:
        raise SwapError(f"{name}: run failed (exit {done.returncode}); see {folder}/run.log\n{done.stdout[-600:]}{done.stderr[-600:]}")
    return figures


def trim(swap, name, params, corner, aim):
    """Move the oscillator's start until the first phase error is within TRIM_LIMIT of aim.

    Each trial runs to the first comparisons only. A later start moves every DCO edge, and so
    the divided edge, by the same time, modulo a DCO period.
    """
    sections = SWAPS[swap]["sections"]
    knob = "t_ring" if "osc" in sections else "dco_ph0"
    value = float(params.get(knob, -108.0))
    cpu = 0.0
    for attempt in range(TRIMS):
        trial = {**params, knob: value, "tstop": T_FIRST + 3.5 * T_REF}
        figures = run(f"swap_{name}_trim{attempt}", compose(sections, trial, SWAPS[swap].get("fast", False)), corner)
        cpu += figures.get("cpu_s", 0.0)
        err0 = figures["err0_ps"] * 1e-12
        print(f"trim {attempt}: {knob} = {value:.6g}, err0_ps = {err0 * 1e12:.1f}", flush=True)
        if abs(err0 - aim) <= TRIM_LIMIT:
            return value, cpu, first_crossing(f"swap_{name}_trim{attempt}")
        delay = (aim - err0) % T_DCO         # move every DCO edge this much later
        if knob == "t_ring":
            value = value + delay
        else:
            value = (value - delay / T_DCO * 360 + 180) % 360 - 180
    raise SwapError(f"{swap}: first phase error not within {TRIM_LIMIT * 1e12:.0f} ps of {aim * 1e12:.0f} ps after {TRIMS} trims")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the behavioural loop with one block swapped for its transistor cells")
    parser.add_argument("swap", choices=SWAPS)
    parser.add_argument("--corner", default="tt_27C_1v80")
    parser.add_argument("--cycles", type=int, default=110, help="reference cycles in all")
    parser.add_argument("--err0-ps", type=float, default=-300.0, help="first phase error aimed at")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="a deck parameter for this swap's runs (number, SI suffixes as SPICE reads them)")
    parser.add_argument("--tag", help="run folders build/runs/swap_NAME_TAG instead of swap_NAME")
    args = parser.parse_args(argv)
    swap = SWAPS[args.swap]
    params = {**COMMON, **swap["params"]}
    for item in args.set:
        name, _, value = item.partition("=")
        if not re.fullmatch(r"[a-z_]\w*", name) or not re.fullmatch(r"[-+0-9.eE]+[a-zA-Z]*", value):
            print(f"loop_swap: --set wants NAME=VALUE, not '{item}'", file=sys.stderr)
            return 2
        params[name] = value
    name = f"{args.swap}_{args.tag}" if args.tag else args.swap
    try:
        value, trim_cpu, t_rx = trim(args.swap, name, params, args.corner, args.err0_ps * 1e-12)
        print(f"t_rx_ps = {t_rx * 1e12:.2f}", flush=True)
        params["t_ring" if "osc" in swap["sections"] else "dco_ph0"] = value
        params["tstop"] = args.cycles * T_REF
        figures = run(f"swap_{name}", compose(swap["sections"], params, swap.get("fast", False), t_rx), args.corner)
    except SwapError as error:
        print(f"loop_swap: {error}", file=sys.stderr)
        return 1
    figures["trim_cpu_s"] = trim_cpu
    for figure in ("err0_ps", "lock_cycles", "shift_cycle", "fine_pre_shift", "fine_post_shift", "count_errors",
                 "sign_errors", "fast_err_max_ps", "slow_err_min_ps", "err_end_ps", "err_pp_tail_ps", "fine_end", "cycles", "cpu_s", "trim_cpu_s"):
        if figure in figures:
            print(f"{figure} = {figures[figure]:.6g}")
    print(f"# per cycle: {ROOT}/build/runs/swap_{name}/loop_behav.txt")
    return 0


if __name__ == "__main__":
    sys.exit(main())
