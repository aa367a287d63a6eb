#!/usr/bin/env python3
"""The loop bench: the whole loop on transistors at one corner, from a 300 ps phase step
through the gear shift to lock.

Steps, each an ngspice run on one thread in the run folder:
  1. block measurement: the oscillator (bias + dco + its loads, codes held by the logic's
     drivers at DC) at a few codes, to find the band and fine code for N x 50 MHz;
  2. the logic's library (rtl/ through Verilator) built with those presets;
  3. a short run of the whole loop up to the divider's first edge, which fixes where that
     edge falls against the reference;
  4. the whole loop with the reference edges from that point on moved so that the first
     comparison sees the divided edge 300 ps late: acquisition gear, the gear shift at a set
     count, tracking; the last 20 reference cycles with a step of T/200 for the period jitter.
Figures (name = number): lock_cycles, pj_pp_ps, step_ps (the phase error at the first
comparison), shift_cycle, fine_shift_jump, preset_band, preset_fine, cpu_min. The phase error of
each reference cycle is written to loop_cycles.csv.

Under signoff (a command bench) it reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR and
$SIGNOFF_CORNER; outside it (`make loop CORNER=... N=...`) it makes the same two files itself.
It exits non-zero when any simulation or measurement fails.
"""
import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
from model import measure  # noqa: E402

T_REF = 20e-9          # 50 MHz reference
T_EDGE = 200e-12       # reference edges at the source
STEP = 300e-12         # phase step: divided edge late at the first comparison
BIAS_WAIT = 24         # reference cycles from en to the release (bias bypassed: settles in well under this)
SHIFT_AT = 110         # filter updates in the acquisition gear before the shift
TRACK = 100            # reference cycles in the tracking gear after the shift
JITTER_CYCLES = 20     # tracking cycles at T/200 at the end of the run
RST_RELEASE = 30e-9    # chip reset release in benches/loop.sp
GAINS = dict(ALPHA1=2, RHO1=1, ALPHA2=1, RHO2=2)   # acquisition 4 LSB, 1/2; tracking 2 LSB, 1/4
FINE_MID = 1024


class BenchError(RuntimeError):
    pass


ERROR = re.compile(r"^\s*(error\b(?!\s*=)|fatal\b)|simulation\(s\) aborted|Timestep too small|no such vector|"
                   r"Unable to open input file|^Too (few|many) parameters|could not find a valid modelname|"
                   r"failed to load|cannot open", re.I | re.M)


def ngspice(folder, name, text):
    """Run one deck in the folder; return its log, or raise on any error line."""
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line.strip() for line in log.split("\n") if ERROR.search(line)]
    if done.returncode or bad:
        raise BenchError(f"ngspice {name} failed (exit {done.returncode}): {'; '.join(bad[:3])}; see {folder}/{name}.log")
    return log


class Setup:
    """Where the header, the cells and the run folder are, under signoff or outside it."""

    def __init__(self, corner, folder):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        if os.environ.get("SIGNOFF_HEADER"):
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        else:
            import header as corner_header
            self.header = corner_header.header(corner)
            self.vdd = corner_header.corners()[corner]["vdd"]
            parts = [(ROOT / "build" / "cells" / f"{cell}.spice") for cell in ("rx", "bbpd", "dco", "div", "bias", "obuf")]
            missing = [str(p) for p in parts if not p.is_file()]
            if missing:
                raise BenchError(f"cell netlists missing (make netlists): {', '.join(missing)}")
            self.cells = "\n".join(p.read_text() for p in parts)
        (self.folder / "header.spice").write_text(self.header)
        (self.folder / "cells.spice").write_text(self.cells)
        (self.folder / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
            f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")

    def deck(self, title, body):
        return f"{title}\n.include header.spice\n.include cells.spice\n{body}\n.end\n"


# ------------------------------------------------------------------------------ 1. codes
CODE_DECK = """
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/pll_analog.spice
* The oscillator as in the loop: bias, dco, divider and buffer loads, codes held at DC by
* sky130_fd_sc_hd__buf_2 drivers (as the logic holds them between updates).
vsup vdd 0 {{vdd}}
{drivers}
vref ref_in 0 0
vdrst divrst 0 {{vdd}}
xana vdd 0 ref_in en byp {bands} {fines} n4 n3 n2 n1 n0 divrst ref refb q qb div clk_out pll_analog
cload clk_out 0 100f
.options method=trap
.tran 10p {tstop}
.control
run
meas tran t1 when v(xana.ck)={half} rise=10
meas tran t2 when v(xana.ck)={half} rise=30
let fcode_ghz = 20/((t2 - t1)*1e9)
print fcode_ghz
.endc
"""


def bits(value, width):
    return [(value >> k) & 1 for k in range(width - 1, -1, -1)]


def code_frequency(setup, band, fine, n, name):
    """DCO frequency (Hz) at one band and fine code, with the loop's own loads."""
    nodes = [f"band{k}" for k in range(5, -1, -1)] + [f"fine{k}" for k in range(10, -1, -1)] + [f"n{k}" for k in range(4, -1, -1)]
    levels = bits(band, 6) + bits(fine, 11) + bits(n, 5)
    drivers = [f"vd_{node} d_{node} 0 {{{'vdd' if level else 0}}}\nxd_{node} d_{node} 0 0 vdd vdd {node} sky130_fd_sc_hd__buf_2"
               for node, level in zip(nodes, levels)]
    drivers += ["vd_en d_en 0 PWL(0 0 1n 0 1.1n {vdd})\nxd_en d_en 0 0 vdd vdd en sky130_fd_sc_hd__buf_2",
                "vd_byp d_byp 0 0\nxd_byp d_byp 0 0 vdd vdd byp sky130_fd_sc_hd__buf_2"]
    body = CODE_DECK.format(drivers="\n".join(drivers), bands=" ".join(nodes[:6]), fines=" ".join(nodes[6:17]),
                            tstop="60n", half=f"{setup.vdd / 2:.4f}")
    log = ngspice(setup.folder, name, setup.deck(f"loop codes: band {band} fine {fine}", body))
    found = re.search(r"fcode_ghz\s*=\s*([-+0-9.eE]+)", log)
    if not found:
        raise BenchError(f"no frequency in {name}.log: the ring did not oscillate at band {band} fine {fine}")
    return float(found[1]) * 1e9


def find_codes(setup, n):
    """Band whose mid-code frequency is nearest N x f_ref from above or below, then the fine code."""
    target = n / T_REF
    lo, hi = 0, 63                        # band up = frequency down
    f_at = {}
    while lo < hi:                        # the slowest band whose mid code is still at or above target
        mid = (lo + hi + 1) // 2
        f_at[mid] = code_frequency(setup, mid, FINE_MID, n, f"codes_b{mid}")
        if f_at[mid] >= target:
            lo = mid
        else:
            hi = mid - 1
    band = lo
    f_mid = f_at.get(band) or code_frequency(setup, band, FINE_MID, n, f"codes_b{band}")
    f_up = code_frequency(setup, band, FINE_MID + 256, n, f"codes_b{band}_up")
    slope = (f_up - f_mid) / 256          # Hz per LSB
    if slope <= 0:
        raise BenchError(f"the fine code does not raise the frequency at band {band} ({slope:.3g} Hz/LSB)")
    fine = int(round(FINE_MID + (target - f_mid) / slope))
    if not 0 <= fine <= 2047:
        raise BenchError(f"no fine code reaches {target / 1e9:.3f} GHz at band {band} (needs {fine})")
    return band, fine, slope, f_mid


# ------------------------------------------------------------------------------ 2. logic
def build_logic(setup, n, band, fine):
    params = dict(N_SET=n, PRESET_BAND=band, PRESET_FINE=fine, PRESET_INT=fine << 8, SHIFT_AT=SHIFT_AT,
                  BIAS_WAIT=BIAS_WAIT, **GAINS)
    out = setup.folder / "cosim"
    done = subprocess.run([str(ROOT / "tools" / "build_cosim.sh"), str(out), *(f"-G{k}={v}" for k, v in params.items())],
                          capture_output=True, text=True)
    if done.returncode or not (out / "pll_cosim.so").is_file():
        raise BenchError(f"the logic's library did not build: {done.stdout[-400:]}{done.stderr[-400:]}")
    link = setup.folder / "pll_cosim.so"
    link.unlink(missing_ok=True)
    link.symlink_to(out / "pll_cosim.so")


# ------------------------------------------------------------------------------ 3./4. loop runs
def reference_pwl(t_stop, shift_from=None, shift=0.0):
    """Source edges: rising at 5 ns + k T, falling half a period later; edges at or after
    shift_from move by shift (a phase step of the reference)."""
    points, k, level = [(0.0, 0.0)], 0, 0.0
    while True:
        for edge, to in ((5e-9 + k * T_REF, 1.0), (5e-9 + k * T_REF + T_REF / 2, 0.0)):
            t = edge + (shift if shift_from is not None and edge >= shift_from else 0.0)
            if t > t_stop:
                return points
            points += [(t, level), (t + T_EDGE, to)]
            level = to
        k += 1


def write_run(setup, t_stop, pwl, jitter_from=None):
    tmax = 1.0 / (50 * 1.1e9)          # 50 steps a cycle of the fastest output
    lines = [f".param tstop={t_stop:.6e} tmax={tmax:.4e}"]
    src = " ".join(f"{t:.6e} {{{v:g}*vdd}}" for t, v in pwl)
    lines.append(f"vref refsrc 0 PWL({src})")
    if jitter_from is not None:        # breakpoints every T/200 in the jitter window
        step = 1.0 / (200 * 1.0e9)
        times = np.arange(jitter_from, t_stop, step)
        pts = " ".join(f"{t:.6e} {k % 2}" for k, t in enumerate(times))
        lines.append(f"vbrk brk 0 PWL({pts})\nrbrk brk 0 1meg")
    (setup.folder / "loop_run.inc").write_text("\n".join(lines) + "\n")


def loop_deck(setup, title):
    body = (ROOT / "benches" / "loop.sp").read_text().split("\n", 1)[1]
    body = body.replace("\n.end\n", "\n")
    return setup.deck(title, body)


def waves(setup):
    t, (ref, div, out, gear, code, isup) = measure.read_wrdata(setup.folder / "loop_wave.txt", 6)
    return t, ref, div, out, gear, code, isup


def first_divided_edge(setup, t_stop):
    write_run(setup, t_stop, reference_pwl(t_stop))
    ngspice(setup.folder, "prerun", loop_deck(setup, "loop pre-run: up to the first divided edge"))
    t, ref, div, *_ = waves(setup)
    half = setup.vdd / 2
    div_edges = measure.crossings(t, div, half, "rise")
    ref_edges = measure.crossings(t, ref, half, "rise")
    if div_edges.size == 0:
        raise BenchError("the divider gave no edge in the pre-run")
    t_div = div_edges[0]
    t_ref = ref_edges[np.argmin(np.abs(ref_edges - t_div))]
    return t_div, t_div - t_ref


def analyse(setup, t_release_edge):
    t, ref, div, out, gear, code, isup = waves(setup)
    half = setup.vdd / 2
    ref_edges = measure.crossings(t, ref, half, "rise")
    div_edges = measure.crossings(t, div, half, "rise")
    first = np.argmin(np.abs(ref_edges - t_release_edge))
    ref_cmp = ref_edges[first:]
    errors = measure.phase_errors(ref_cmp, div_edges, T_REF)
    # the fine code and gear the cells hold at each comparison (sampled just before the edge)
    code_at = np.interp(ref_cmp - 0.5e-9, t, code)
    gear_at = np.interp(ref_cmp - 0.5e-9, t, gear) > half
    shift = int(np.argmax(gear_at)) if gear_at.any() else None
    out_edges = measure.crossings(t, out, half, "rise")
    window = out_edges[out_edges >= ref_cmp[-1] - JITTER_CYCLES * T_REF]
    pj = measure.period_jitter_pp(window)
    with open(setup.folder / "loop_cycles.csv", "w") as stream:
        stream.write("cycle,t_ref_s,phase_error_ps,fine_code,gear\n")
        for k, (tr, e, c, g) in enumerate(zip(ref_cmp, errors, code_at, gear_at)):
            stream.write(f"{k},{tr:.6e},{e * 1e12:.3f},{c:.0f},{int(g)}\n")
    tail = t >= ref_cmp[-1] - JITTER_CYCLES * T_REF
    power = setup.vdd * float(np.mean(-isup[tail]))
    figures = dict(
        step_ps=errors[0] * 1e12,
        lock_cycles=measure.lock_cycles(errors),
        pj_pp_ps=pj * 1e12,
        shift_cycle=shift if shift is not None else -1,
        fine_shift_jump=(code_at[shift] - code_at[shift - 1]) if shift else float("nan"),
        supply_power_mw=power * 1e3,
    )
    if shift is None:
        raise BenchError("the gear shift did not happen in the run")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_27C_1v80"))
    parser.add_argument("--n", type=int, default=20)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not 14 <= args.n <= 22:
        raise SystemExit("N must be from 14 to 22")
    setup = Setup(args.corner, args.dir or ROOT / "build" / "runs" / f"loop_{args.corner}_n{args.n}")
    try:
        band, fine, slope, f_mid = find_codes(setup, args.n)
        print(f"preset_band = {band}\npreset_fine = {fine}\nkdco_khz_per_lsb = {slope / 1e3:.3f}", flush=True)
        build_logic(setup, args.n, band, fine)
        t_pre = RST_RELEASE + (BIAS_WAIT + 4) * T_REF
        t_div1, e0 = first_divided_edge(setup, t_pre)
        shift = e0 - STEP
        cycles = BIAS_WAIT + 3 + SHIFT_AT + TRACK
        t_stop = RST_RELEASE + cycles * T_REF
        # the reference's source edges from half a period before the first divided edge move
        pwl = reference_pwl(t_stop, shift_from=t_div1 - T_REF / 2, shift=shift)
        write_run(setup, t_stop, pwl, jitter_from=t_stop - (JITTER_CYCLES + 1) * T_REF)
        ngspice(setup.folder, "loop", loop_deck(setup, "loop: the whole loop on transistors"))
        figures = analyse(setup, t_div1 + shift)
    except (BenchError, measure.MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_min"] = (cpu.ru_utime + cpu.ru_stime) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
