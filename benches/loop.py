#!/usr/bin/env python3
"""The loop bench: the whole loop on transistors at one corner, from a 300 ps phase step
through the gear shift to lock.

Steps, each an ngspice run on one thread in its own folder:
  1. block measurement: the oscillator (bias + dco + its loads, codes held by the logic's
     drivers at DC) at a few codes, to find the band and fine code for N x 50 MHz;
  2. the logic's library (rtl/ through Verilator) built with those presets, once for each run;
  3. run A, the whole loop from a phase step through the gear shift to lock, at T/50: one
     ngspice session that stops just after the divider's first edge, moves the reference's
     later edges so that the next comparison sees the divided edge 300 ps late (the phase
     step), and runs on: acquisition gear, the gear shift at a set count, tracking;
  4. run B, beside run A: the whole loop started in lock (the same presets, the reference moved
     so the first comparison sees no error, the tracking gear from the first update), 20
     reference cycles at T/200 for the period jitter.
Figures (name = number), each from the run it names:
  lock_cycles        run A: consecutive cycles at the end within +-50 ps (the lock flag is not built yet)
  step_ps            run A: the phase error at the first comparison (the step)
  shift_cycle        run A: the comparison at which the gear is tracking
  fine_shift_jump    run A: the fine code's change across the shift (LSB)
  count_errors       runs A and B: divided periods that are not N DCO periods
  sign_errors        runs A and B: code changes against the detector's sign (|error| > 10 ps)
  pj_pp_ps           run B: peak-to-peak period of clk_out over the last 20 reference cycles
  supply_power_mw    run B: the supply's power over the same window (analog cells and the
                     logic's interface cells; the logic itself is not in it)
  preset_band, preset_fine, kdco_khz_per_lsb   step 1;  cpu_min  all runs, one thread each
Each run writes its phase errors to loop_cycles.csv in its folder (runA/, runB/).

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
BIAS_WAIT = 4          # reference cycles of bias wait: the bias starts settled (operating point, en high)
SHIFT_AT = 90          # filter updates in the acquisition gear before the shift (run A)
TRACK = 60             # reference cycles in the tracking gear after the shift (run A)
JITTER_CYCLES = 20     # tracking cycles at T/200 (run B)
SETTLE_B = 3           # cycles of run B before its jitter window
# Gains as shifts (registers of the logic): acquisition alpha 4 LSB, rho 1/4; tracking 2 LSB, 1/4.
GAINS = dict(ALPHA1=2, RHO1=2, ALPHA2=1, RHO2=2)
FINE_MID = 1024


class BenchError(RuntimeError):
    pass


from run_deck import ERROR  # noqa: E402  (the error lines of an ngspice log, shared with the deck runner)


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
* sky130_fd_sc_hd__buf_2 drivers (as the logic holds them between updates), and the loop
* bench's supply network (0.5 ohm, 1 nH, 1 nF on the die), whose drop moves the frequency.
vsup vsrc 0 {{vdd}}
rsup vsrc vl 0.5
lsup vl vdd 1n
cdec vdd vd 1n
rdec vd 0 0.2
{drivers}
vref ref_in 0 0
vdrst divrst 0 {{vdd}}
xana vdd 0 ref_in en byp {bands} {fines} n4 n3 n2 n1 n0 divrst ref refb q qb div clk_out pll_analog
cload clk_out 0 100f
* start: the operating point with en high (bias settled, its filter charged), the ring's first
* node held low for it and released at t = 0, as the dco bench starts it
.ic v(xana.xdco.n1)=0
.options method=trap klu
.tran {tmax} {tstop} 0 {tmax}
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
    drivers += ["vd_en d_en 0 {vdd}\nxd_en d_en 0 0 vdd vdd en sky130_fd_sc_hd__buf_2",
                "vd_byp d_byp 0 0\nxd_byp d_byp 0 0 vdd vdd byp sky130_fd_sc_hd__buf_2"]
    body = CODE_DECK.format(drivers="\n".join(drivers), bands=" ".join(nodes[:6]), fines=" ".join(nodes[6:17]),
                            tstop="70n", tmax=f"{1 / (50 * 1.1e9):.4e}", half=f"{setup.vdd / 2:.4f}")
    log = ngspice(setup.folder, name, setup.deck(f"loop codes: band {band} fine {fine}", body))
    found = re.search(r"fcode_ghz\s*=\s*([-+0-9.eE]+)", log)
    if not found:
        raise BenchError(f"no frequency in {name}.log: the ring did not oscillate at band {band} fine {fine}")
    return float(found[1]) * 1e9


def find_codes(setup, n):
    """The band whose mid code is nearest above N x f_ref, then the fine code for it, refined by
    measuring at the code itself (the binary DAC's major transitions are not on a straight line)."""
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
    fine, f_fine = FINE_MID, f_mid
    for step in range(4):                 # secant steps toward the target, measured at each code
        nxt = int(round(fine + (target - f_fine) / slope))
        if not 0 <= nxt <= 2047:
            raise BenchError(f"no fine code reaches {target / 1e9:.3f} GHz at band {band} (needs {nxt})")
        if nxt == fine:
            break
        f_nxt = code_frequency(setup, band, nxt, n, f"codes_b{band}_f{nxt}")
        if f_nxt != f_fine and abs(nxt - fine) >= 8:
            slope = max((f_nxt - f_fine) / (nxt - fine), slope / 4)
        fine, f_fine = nxt, f_nxt
        if abs(target - f_fine) <= slope:
            break
    return band, fine, slope, f_fine


def build_logic(folder, n, band, fine, shift_at):
    params = dict(N_SET=n, PRESET_BAND=band, PRESET_FINE=fine, PRESET_INT=fine << 8, SHIFT_AT=shift_at,
                  BIAS_WAIT=BIAS_WAIT, **GAINS)
    out = folder / "cosim"
    done = subprocess.run([str(ROOT / "tools" / "build_cosim.sh"), str(out), *(f"-G{k}={v}" for k, v in params.items())],
                          capture_output=True, text=True)
    if done.returncode or not (out / "pll_cosim.so").is_file():
        raise BenchError(f"the logic's library did not build: {done.stdout[-400:]}{done.stderr[-400:]}")
    link = folder / "pll_cosim.so"
    link.unlink(missing_ok=True)
    link.symlink_to(out / "pll_cosim.so")


# ------------------------------------------------------------------------------ 3. the loop run
def source_edges(t_stop):
    """Source edge starts: rising at 5 ns + k T, falling half a period later."""
    edges, k = [], 0
    while True:
        for t, to in ((5e-9 + k * T_REF, 1.0), (5e-9 + k * T_REF + T_REF / 2, 0.0)):
            if t > t_stop:
                return edges
            edges.append((t, to))
        k += 1


def reference_pwl(edges, vdd, shift_from):
    """The PWL as (time, volts) pairs, and a mask that is 1 on the times of edges at or after shift_from."""
    points, mask, level = [(0.0, 0.0)], [0], 0.0
    for t, to in edges:
        moved = 1 if t >= shift_from else 0
        points += [(t, level * vdd), (t + T_EDGE, to * vdd)]
        mask += [moved, moved]
        level = to
    return points, mask


def release_edge(bias_wait):
    """Source time of the reference edge R1 near which the divider's first edge falls.

    The chip reset ends at 30 ns; the logic's clock (refb) first rises on the reference's falling
    edge at 35 ns; the bias wait ends bias_wait clocks later (div_rst falls); the release flop
    passes that on the next rising reference R0 = 45 ns + 20 ns * bias_wait; the divider's first
    edge comes N DCO periods later, near R1 = R0 + T.
    """
    return 45e-9 + bias_wait * T_REF + T_REF


def write_run(folder, t_stop, points, jitter_from=None):
    tmax = 1.0 / (50 * 1.1e9)          # 50 steps a cycle of the fastest output
    lines = [f".param tstop={t_stop:.6e} tmax={tmax:.4e}"]
    lines.append("vref refsrc 0 PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")")
    if jitter_from is not None:        # breakpoints every T/200 (of a 1 GHz output) in the jitter window
        times = np.arange(jitter_from, t_stop, 1.0 / (200 * 1.0e9))
        lines.append("vbrk brk 0 PWL(" + " ".join(f"{t:.6e} {k % 2}" for k, t in enumerate(times)) + ")\nrbrk brk 0 1meg")
    (folder / "loop_run.inc").write_text("\n".join(lines) + "\n")


CONTROL = """
.control
{vectors}
stop when time > {t_check:.6e}
run
meas tran d1 when v(div)={half} rise=1 td={t_r1:.6e}
meas tran r1 when v(ref)={half} rise=1 td={t_r1:.6e}
let tda = d1 - 12n
meas tran ka when v(xana.ck)={half} rise=1 td=$&tda
meas tran kb when v(xana.ck)={half} rise=11 td=$&tda
let tdco = (kb - ka)/10
let d2 = d1 + {n}*tdco
let delta = d2 - {step:.6e} - (r1 + {tref:.6e})
print d1 r1 tdco delta
let pw1 = pw0 + mk*delta
alter @vref[pwl] = pw1
delete all
resume
wrdata loop_wave.txt v(ref) v(div) v(clk_out) v(gear) v(fcode) i(vsup) v(xana.ck)
.endc
"""


class Run:
    """One whole-loop run in its own folder: presets, a phase step at the first comparison, a length."""

    def __init__(self, setup, name, n, band, fine, shift_at, cycles, step, jitter_cycles=None):
        self.setup, self.n, self.step = setup, n, step
        self.folder = setup.folder / name
        self.folder.mkdir(exist_ok=True)
        for part in ("header.spice", "cells.spice", ".spiceinit"):
            (self.folder / part).write_text((setup.folder / part).read_text())
        build_logic(self.folder, n, band, fine, shift_at)
        self.t_r1 = release_edge(BIAS_WAIT)
        self.t_check = self.t_r1 + 3e-9
        self.t_stop = 45e-9 + (BIAS_WAIT + 2 + cycles) * T_REF + 2e-9
        points, mask = reference_pwl(source_edges(self.t_stop), setup.vdd, shift_from=self.t_r1 + 5e-9)
        self.jitter_from = None if jitter_cycles is None else self.t_stop - (jitter_cycles + 0.5) * T_REF
        write_run(self.folder, self.t_stop, points, self.jitter_from)
        body = (ROOT / "benches" / "loop.sp").read_text().split("\n", 1)[1].replace("\n.end\n", "\n")
        # the PWL as a vector, one element a line (compose takes too few arguments for it)
        flat = [x for pair in points for x in pair]
        vectors = [f"let pw0 = vector({len(flat)})*0", f"let mk = vector({len(flat)})*0"]
        vectors += [f"let pw0[{i}] = {x:.6e}" for i, x in enumerate(flat) if x]
        vectors += [f"let mk[{2 * k}] = 1" for k, m in enumerate(mask) if m]
        control = CONTROL.format(vectors="\n".join(vectors), t_check=self.t_check,
                                 t_r1=self.t_r1 - 5e-9, half=f"{setup.vdd / 2:.4f}", n=n, step=step, tref=T_REF)
        (self.folder / "loop.sp").write_text(setup.deck(f"loop {name}: the whole loop on transistors", body + control))

    def start(self):
        self.log = open(self.folder / "loop.log", "w")
        self.process = subprocess.Popen(["ngspice", "-b", "loop.sp"], cwd=self.folder, stdout=self.log,
                                        stderr=subprocess.STDOUT)

    def finish(self):
        code = self.process.wait()
        self.log.close()
        text = (self.folder / "loop.log").read_text()
        bad = [line.strip() for line in text.split("\n") if ERROR.search(line)]
        if code or bad:
            raise BenchError(f"ngspice failed in {self.folder} (exit {code}): {'; '.join(bad[:3])}")

    def measure(self):
        """Per comparison from the first after the step: phase error, code, gear; and checks."""
        t, (ref, div, out, gear, code, isup, ck) = measure.read_wrdata(self.folder / "loop_wave.txt", 7)
        half = self.setup.vdd / 2
        ref_edges = measure.crossings(t, ref, half, "rise")
        div_edges = measure.crossings(t, div, half, "rise")
        ck_edges = measure.crossings(t, ck, half, "rise")
        self.ref = ref_edges[ref_edges > self.t_check]          # R2 on: the first comparison after the step
        self.errors = measure.phase_errors(self.ref, div_edges, T_REF)
        self.code = np.interp(self.ref - 0.5e-9, t, code)       # what the cells hold at each comparison
        self.gear = np.interp(self.ref - 0.5e-9, t, gear) > half
        with open(self.folder / "loop_cycles.csv", "w") as stream:
            stream.write("cycle,t_ref_s,phase_error_ps,fine_code,gear\n")
            for k, (tr, e, c, g) in enumerate(zip(self.ref, self.errors, self.code, self.gear)):
                stream.write(f"{k},{tr:.9e},{e * 1e12:.3f},{c:.0f},{int(g)}\n")
        # the divider's count: DCO edges between successive divided edges, after the first
        used = div_edges[div_edges > self.t_check - T_REF]
        counts = [np.count_nonzero((ck_edges > a) & (ck_edges <= b)) for a, b in zip(used[:-1], used[1:])]
        self.count_errors = sum(1 for c in counts if c != self.n)
        # the correction's sign: a code change after comparison k follows the sign of its error
        moves = np.diff(self.code)
        clear = np.abs(self.errors[:-1]) > 10e-12
        self.sign_errors = int(np.count_nonzero(clear & (moves != 0) & (np.sign(moves) != np.sign(self.errors[:-1]))))
        return t, out, isup


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_27C_1v80"))
    parser.add_argument("--n", type=int, default=20)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--codes", help="BAND,FINE: skip the code search (design runs only)")
    parser.add_argument("--shift-at", type=int, default=SHIFT_AT)
    parser.add_argument("--track", type=int, default=TRACK)
    args = parser.parse_args(argv)
    if not 14 <= args.n <= 22:
        raise SystemExit("N must be from 14 to 22")
    setup = Setup(args.corner, args.dir or ROOT / "build" / "runs" / f"loop_{args.corner}_n{args.n}")
    figures = {}
    try:
        if args.codes:
            band, fine = (int(x) for x in args.codes.split(","))
        else:
            band, fine, slope, f_mid = find_codes(setup, args.n)
            figures["kdco_khz_per_lsb"] = slope / 1e3
        figures.update(preset_band=band, preset_fine=fine)
        run_a = Run(setup, "runA", args.n, band, fine, args.shift_at, args.shift_at + args.track, STEP)
        run_b = Run(setup, "runB", args.n, band, fine, 1, SETTLE_B + JITTER_CYCLES, 0.0, JITTER_CYCLES)
        run_a.start()
        run_b.start()
        run_b.finish()
        run_a.finish()
        run_a.measure()
        t, out, isup = run_b.measure()
        if not run_a.gear.any():
            raise BenchError("run A: the gear shift did not happen")
        shift = int(np.argmax(run_a.gear))
        window = measure.crossings(t, out, setup.vdd / 2, "rise")
        window = window[window >= run_b.jitter_from]
        inside = t >= run_b.jitter_from
        figures.update(
            lock_cycles=measure.lock_cycles(run_a.errors),
            step_ps=run_a.errors[0] * 1e12,
            shift_cycle=shift,
            fine_shift_jump=run_a.code[shift] - run_a.code[shift - 1],
            count_errors=run_a.count_errors + run_b.count_errors,
            sign_errors=run_a.sign_errors + run_b.sign_errors,
            pj_pp_ps=measure.period_jitter_pp(window) * 1e12,
            supply_power_mw=setup.vdd * float(np.mean(-isup[inside])) * 1e3,
        )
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
