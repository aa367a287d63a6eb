#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# loop.py  whole loop on transistors: presets, step, shift, lock
# ---------------------------------------------------------------------------------------------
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
SHIFT_AT = 80          # filter updates in the acquisition gear before the shift (run A)
TRACK = 45             # reference cycles in the tracking gear after the shift (run A)
JITTER_CYCLES = 10     # tracking cycles at T/200 (run B)
SETTLE_B = 3           # cycles of run B before its jitter window
# gains as shifts: acquisition 4 LSB and 1/8 LSB, tracking 2 LSB and 1/4 LSB
GAINS = dict(ALPHA1=2, RHO1=3, ALPHA2=1, RHO2=2)
FINE_MID = 1024
U_NOMINAL = 35e-6     # fine LSB as a share of the frequency, first guess of the code search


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
* node held low for it and released at t = 0, as the dco bench starts it. The ring needs about
* 40 ns to settle at ss 125 C (300 ppm in its first 30 periods), so 16 periods from 50 ns count.
.ic v(xana.xdco.n1)=0
.options method=trap klu
.tran {tmax} {tstop} 0 {tmax}
.control
run
meas tran t1 when v(xana.ck)={half} rise=1 td=50n
meas tran t2 when v(xana.ck)={half} rise=17 td=50n
let fcode_ghz = 16/((t2 - t1)*1e9)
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
                            tstop="90n", tmax=f"{1 / (50 * 1.1e9):.4e}", half=f"{setup.vdd / 2:.4f}")
    log = ngspice(setup.folder, name, setup.deck(f"loop codes: band {band} fine {fine}", body))
    found = re.search(r"fcode_ghz\s*=\s*([-+0-9.eE]+)", log)
    if not found:
        raise BenchError(f"no frequency in {name}.log: the ring did not oscillate at band {band} fine {fine}")
    return float(found[1]) * 1e9


def find_codes(setup, n):
    """Band and fine code for N x f_ref, each measured at the code itself.

    The ring's period grows about linearly with the band code (C0 + b Cu), so bands come from a
    secant on the period; the slowest band whose mid code is still at or above the target is
    taken. The fine code follows by secant steps from the nominal LSB, since the binary DAC's
    major transitions are not on a straight line.
    """
    target = n / T_REF
    f_at = {}

    def band_frequency(band):
        if band not in f_at:
            f_at[band] = code_frequency(setup, band, FINE_MID, n, f"codes_b{band}")
        return f_at[band]

    # band: secant on the period, then one band either way to bracket the target
    first, second = 32, 16
    for attempt in range(6):
        p1, p2 = 1 / band_frequency(first), 1 / band_frequency(second)
        guess = first + (1 / target - p1) * (second - first) / (p2 - p1) if p2 != p1 else first
        band = min(max(int(np.floor(guess)), 0), 63)
        if band_frequency(band) < target:
            band = max(band - 1, 0)
        elif band < 63 and band_frequency(band + 1) >= target:
            band += 1
        if band_frequency(band) >= target and (band == 63 or band_frequency(band + 1) < target):
            break
        first, second = band, band + 1 if band < 63 else band - 1
    else:
        raise BenchError(f"no band brackets {target / 1e9:.3f} GHz: {sorted(f_at.items())}")
    if band_frequency(band) < target:
        raise BenchError(f"even band 0 runs below {target / 1e9:.3f} GHz ({band_frequency(0) / 1e9:.4f})")

    # fine: secant steps from the nominal LSB (35 ppm of the frequency)
    fine, f_fine = FINE_MID, band_frequency(band)
    slope = U_NOMINAL * f_fine
    for step in range(5):
        nxt = int(round(fine + (target - f_fine) / slope))
        if not 0 <= nxt <= 2047:
            raise BenchError(f"no fine code reaches {target / 1e9:.3f} GHz at band {band} (needs {nxt})")
        if nxt == fine:
            break
        f_nxt = code_frequency(setup, band, nxt, n, f"codes_b{band}_f{nxt}")
        if abs(nxt - fine) >= 8:
            measured = (f_nxt - f_fine) / (nxt - fine)
            if measured <= 0:
                raise BenchError(f"the fine code does not raise the frequency at band {band} "
                                 f"({measured:.3g} Hz/LSB from {fine} to {nxt})")
            slope = max(measured, slope / 4)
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


def write_run(folder, t_stop, points, steps_per_cycle):
    # steps a cycle of the fastest output: 50 for frequency and phase, 200 for period jitter
    tmax = 1.0 / (steps_per_cycle * 1.1e9)
    lines = [f".param tstop={t_stop:.6e} tmax={tmax:.4e}"]
    lines.append("vref refsrc 0 PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")")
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
        write_run(self.folder, self.t_stop, points, 50 if jitter_cycles is None else 200)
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
        _, status, usage = os.wait4(self.process.pid, 0)
        code = os.waitstatus_to_exitcode(status)
        self.process.returncode = code
        self.cpu_min = (usage.ru_utime + usage.ru_stime) / 60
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
    parser = argparse.ArgumentParser(description="the whole loop on transistors at one corner")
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
        search = resource.getrusage(resource.RUSAGE_CHILDREN)
        figures["cpu_min_search"] = (search.ru_utime + search.ru_stime) / 60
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
            cpu_min_a=run_a.cpu_min,
            cpu_min_b=run_b.cpu_min,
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
