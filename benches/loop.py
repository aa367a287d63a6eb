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
from model import ctrl, measure  # noqa: E402

T_REF = 20e-9          # 50 MHz reference
T_EDGE = 200e-12       # reference edges at the source
RESET_END = 10e-9      # chip reset released 5 ns before the logic's first clock edge (15 ns)
FIRST_CLOCK = 15e-9    # the logic's first clock, a falling reference edge
# The logic counts the bias wait in clocks, so until the release the reference runs at 8 ns a
# period: the first comparison (R1) comes at 71 ns (125 ns at 20 ns a period), a lead-in that
# runs S and B pay on transistors. The last falling edge comes 4 ns before R0, time enough for
# div_rst to pass the logic's output cell to the release flop.
T_LEAD = 8e-9
STEPS_A_CYCLE = 50     # time steps a cycle of the loop's frequency N x 50 MHz, for frequency and phase

# The bias starts released and settled (operating point, en high, byp low); four cycles are the
# least in which the logic's wrapper writes its presets.
BIAS_WAIT = 4

# run A (make loop): 300 ps step, acquisition, shift, tracking, every block on transistors
STEP_A = 300e-12       # divided edge late at the first comparison
SHIFT_AT = 80          # filter updates in the acquisition gear before the shift
TRACK = 95             # reference cycles in the tracking gear after the shift
# Devices are silent in a transient run, so without noise the detector's sign changes a few
# times in 50 cycles and the lock detector (e still for 64 cycles with eight sign changes) never
# fires. The reference edges of runs A and L carry seeded white jitter of the ring's rms step a
# reference cycle at that corner, so the detector dithers as the loop's own noise makes it.
# ring_step_ps and pn_total_dbc of the model bench at each corner (schematic)
JITTER = {
    "tt_27C_1v80":  7.17e-12,    # pn_total_dbc -86.4
    "ss_125C_1v71": 6.48e-12,    # pn_total_dbc -87.0
    "ff_m40C_1v89": 7.91e-12,    # pn_total_dbc -85.8
}
SEED_A = 1

# runs S and B start in lock and shift at the second update
STEP_S = 60e-12        # run S: step in the tracking gear
CYCLES_S = 40
JITTER_CYCLES = 10     # run B: tracking cycles read for the period jitter
SETTLE_B = 1           # run B: cycles before its jitter window
# Run B's steps a DCO period. At tt the same run B gave 0.99 ps of period jitter at T/100 and
# 0.94 ps at T/200 (design runs, band 15 fine 903), at half the CPU time (15.5 against 29 min).
STEPS_B = 100
SETTLE_BAND = 20e-12   # settling of run S and its model

# run L, the settling run: run A's step, shift and jitter with the oscillator and divider
# behavioural and fitted in this bench. At about 0.012 CPU-min a cycle it runs on well past the
# lock flag, which needs 64 cycles without a slip and eight sign changes after the phase is in.
TRACK_L = 150          # reference cycles in the tracking gear after the shift
# Run L stands in only if its repeat of run S holds run S's codes through the first MATCH_CYCLES
# cycles after the step and follows run S's phase error within MATCH_L there. Once one decision
# differs the two bang-bang loops take their own code paths, and where the ring drifts at fixed
# code (ss) the gap grows with it, so the gaps after that are printed, not judged.
MATCH_L = 5e-12
START_MATCH = 0.1e-12  # the repeat starts this close to run S's first phase error
# The repeat's start is found by short probes (PROBE_CYCLES comparisons each, about a tenth of a
# whole repeat): the deck is deterministic, so the whole repeat run on the last probe's step and
# release starts where that probe started.
REPEAT_PASSES = 6
PROBE_CYCLES = 2
MATCH_CYCLES = 10
LOCK_WINDOW = 50e-12   # a cycle counts as locked within +-50 ps with the flag high
LIMIT_CYCLES = 64      # the limit cycle is read over the lock detector's window at the end

# gains as shifts, the logic's reset values (model/ctrl.py)
GAINS = dict(zip(("ALPHA1", "RHO1", "ALPHA2", "RHO2"), ctrl.RESET_GAINS))
FINE_MID = 1024
U_NOMINAL = 35e-6      # fine LSB as a share of the frequency, first guess of the code search
STALE_LSB = 8          # given codes may run this far from the target at most
RUNS = ("A", "L", "B", "S")
SETTLED_PPM = 10       # at fixed code the ring stays this close to the search's figure

# the fit point: the divider released, then a fine code step, read for the oscillator's gain,
# the DAC's delay and the pins' load
RELEASE_DIV = 30e-9
READ_FROM = 50e-9      # a code point reads N ring periods from here, once the ring has settled
FIT_STEP_AT = 80e-9    # after those N periods and the divider's second edge (near 70 ns)
FIT_STEP_LSB = 64
FIT_STOP = 112e-9      # the step, the pin's edge, 5 ns, then N + 1 edges read at 0.9 GHz or more
C_ROUTE = 15e-15       # estimated route from the logic to each cell pin, as c_route in logic_if.spice
TYPICAL = "tt_27C_1v80"


class BenchError(RuntimeError):
    pass


from run_deck import ERROR  # noqa: E402  (the error lines of an ngspice log, shared with the deck runner)


# ------------------------------------------------------------------------------ ngspice processes
class Job:
    """One ngspice deck in its own folder, as a process; its CPU time comes from os.wait4."""

    def __init__(self, folder, name, after=()):
        self.folder, self.name, self.after = Path(folder), name, list(after)
        self.cpu_min, self.ok, self.reused = None, False, False

    def prepare(self):
        """Write what the deck needs, just before it starts."""

    def start(self):
        self.prepare()
        self.log = open(self.folder / f"{self.name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-b", f"{self.name}.sp"], cwd=self.folder,
                                        stdout=self.log, stderr=subprocess.STDOUT)

    def done(self, status, usage):
        code = os.waitstatus_to_exitcode(status)
        self.cpu_min = (usage.ru_utime + usage.ru_stime) / 60
        self.log.close()
        (self.folder / f"{self.name}.cpu_min").write_text(f"{self.cpu_min:.6g}\n")
        self.check(code)

    def reload(self):
        """Take the log and CPU time of an earlier run of the same deck."""
        cpu = self.folder / f"{self.name}.cpu_min"
        if not cpu.is_file():
            raise BenchError(f"{self.folder}/{self.name}.sp has no finished earlier run to measure")
        self.cpu_min = float(cpu.read_text())
        self.check(0)

    def check(self, code):
        self.text = (self.folder / f"{self.name}.log").read_text()
        bad = [line.strip() for line in self.text.split("\n") if ERROR.search(line)]
        if code or bad:
            raise BenchError(f"ngspice failed in {self.folder}/{self.name}.sp (exit {code}): {'; '.join(bad[:3])}")
        self.ok = True


def run_jobs(jobs, limit):
    """Run the jobs, at most limit at a time, each in the order given once the jobs it follows are done.

    A failure starts nothing more and is raised when the running jobs end. A job marked reused takes
    the log of an earlier call instead; a job already run in this call is not run again.
    """
    for job in jobs:
        if job.reused:
            job.reload()
    waiting, running, failures = [job for job in jobs if not (job.reused or job.ok)], {}, []
    while waiting or running:
        while len(running) < limit and not failures:
            ready = [job for job in waiting if all(first.ok for first in job.after)]
            if not ready:
                break
            waiting.remove(ready[0])
            try:
                ready[0].start()
            except BenchError as error:
                failures.append(str(error))
                break
            running[ready[0].process.pid] = ready[0]
        if not running:
            break
        pid, status, usage = os.wait4(-1, 0)
        job = running.pop(pid, None)
        if job is None:
            continue
        try:
            job.done(status, usage)
        except BenchError as error:
            failures.append(str(error))
    if failures:
        raise BenchError("; ".join(failures))


class Setup:
    """Where the header, the cells and the run folder are, under signoff or outside it."""

    def __init__(self, corner, folder, keep=False):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        written = [self.folder / "header.spice", self.folder / "cells.spice"]
        if keep and all(path.is_file() for path in written):
            # an earlier call's runs are measured again: its header and cells stay theirs
            import header as corner_header
            self.header, self.cells = (path.read_text() for path in written)
            self.vdd = corner_header.corners()[corner]["vdd"]
        elif os.environ.get("SIGNOFF_HEADER"):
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


# ------------------------------------------------------------------------------ codes
CODE_DECK = """
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/pll_analog.spice
* The oscillator as in the loop: bias, dco, divider and buffer loads, codes held at DC by
* sky130_fd_sc_hd__buf_2 drivers (as the logic holds them between updates) through the
* estimated route to each pin, and the loop bench's supply network (0.5 ohm, 1 nH, 1 nF on the
* die), whose drop moves the frequency. byp is low: the bias is released and settled.
vsup vsrc 0 {{vdd}}
rsup vsrc vl 0.5
lsup vl vdd 1n
cdec vdd vd 1n
rdec vd 0 0.2
{drivers}
* the reference as in the loop (50 MHz through 50 ohm and 1 pF): the receiver and the detector
* switch, and their current through the supply network moves the ring
vrefs refsrc 0 PULSE(0 {{vdd}} 5n 200p 200p 9.8n 20n)
rref refsrc ref_in 50
cpin ref_in 0 1p
{divider_reset}
xana vdd 0 ref_in en byp {bands} {fines} n4 n3 n2 n1 n0 divrst ref refb q qb div clk_out pll_analog
cload clk_out 0 100f
* start: the operating point with en high (bias settled, its filter charged) and the ring's
* three nodes held low for it, released at t = 0. Each node then rises to its mean, so every off
* band plate starts above its keeper's level and stays there; with one node held, the plates of
* the node that fell crept up for microseconds and the ring drifted +0.1 % in 1.3 us (tt). The
* ring needs about 40 ns to settle at ss 125 C, so the periods from 50 ns count. The running
* divider's load repeats every N periods and moves single periods by up to 0.05 %, so the
* frequency is read over N of them.
.ic v(xana.xdco.n1)=0 v(xana.xdco.n2)=0 v(xana.xdco.n3)=0
.options method=trap klu
.tran {tmax} {tstop} 0 {tmax}
.control
save {saved}
run
meas tran t1 when v(xana.ck)={half} rise=1 td={read_from}
meas tran t2 when v(xana.ck)={half} rise={n_last} td={read_from}
let fcode_ghz = {n}/((t2 - t1)*1e9)
print fcode_ghz
{fit_meas}.endc
"""

# The divider released at RELEASE_DIV: its second divided edge, well after the ring has settled,
# against the ck edge just before it (the div cell's delay is under a DCO period at every corner),
# and the 20-80 % time of that edge as a full ramp. Then the fine step's charge into each pin it
# moves, and the ring's clock and the first moved pin for the gain and the DAC's delay.
FIT_MEAS = """meas tran dv when v(div)={half} rise=2 td={release}
let tck0 = dv - (t2 - t1)/{n}
meas tran ck0 when v(xana.ck)={half} rise=1 td=$&tck0
meas tran dv20 when v(div)={low} rise=2 td={release}
meas tran dv80 when v(div)={high} rise=2 td={release}
let t_ckdiv_ps = (dv - ck0)*1e12
let div_edge_ps = (dv80 - dv20)/0.6*1e12
let tdco_ps = (t2 - t1)/{n}*1e12
print t_ckdiv_ps div_edge_ps tdco_ps
{charges}
wrdata fit_wave.txt v(xana.ck) v({pin})
"""


def bits(value, width):
    return [(value >> k) & 1 for k in range(width - 1, -1, -1)]


def code_nodes():
    return ([f"band{k}" for k in range(5, -1, -1)] + [f"fine{k}" for k in range(10, -1, -1)]
            + [f"n{k}" for k in range(4, -1, -1)])


def fit_step(fine):
    """The fine code after the fit point's step: 64 LSB toward mid code."""
    return fine + FIT_STEP_LSB if fine < FINE_MID else fine - FIT_STEP_LSB


def code_job(setup, band, fine, n, name, fit=False):
    """The deck for the DCO frequency at one band and fine code, with the loop's own loads.

    fit: the fit point, which also releases the divider and steps the fine code (fit_point).
    """
    nodes = code_nodes()
    levels = bits(band, 6) + bits(fine, 11) + bits(n, 5)
    after = bits(band, 6) + bits(fit_step(fine), 11) + bits(n, 5) if fit else levels
    drivers, moved = [], []
    for node, level, new in zip(nodes, levels, after):
        if level == new:
            source = f"{{{'vdd' if level else 0}}}"
        else:
            moved.append(node)
            start, end = ("{vdd}", "0") if level else ("0", "{vdd}")
            source = f"PWL(0 {start} {FIT_STEP_AT:.4e} {start} {FIT_STEP_AT + 100e-12:.4e} {end})"
        # 0 V between the route and the pin: the pin's own charge is read there
        drivers.append(f"vd_{node} d_{node} 0 {source}\nxd_{node} d_{node} 0 0 vdd vdd {node}_w sky130_fd_sc_hd__buf_2\n"
                       f"cw_{node} {node}_w 0 {C_ROUTE:.3e}\nvq_{node} {node}_w {node} 0")
    drivers += [f"vd_en d_en 0 {{vdd}}\nxd_en d_en 0 0 vdd vdd en sky130_fd_sc_hd__buf_2\ncw_en en 0 {C_ROUTE:.3e}",
                f"vd_byp d_byp 0 0\nxd_byp d_byp 0 0 vdd vdd byp sky130_fd_sc_hd__buf_2\ncw_byp byp 0 {C_ROUTE:.3e}"]
    saved = "v(xana.ck)"
    # the divider runs, as in the loop: its current through the supply network moves the ring 10 ppm
    reset = f"vdrst divrst 0 PWL(0 {{vdd}} {RELEASE_DIV:.4e} {{vdd}} {RELEASE_DIV + 100e-12:.4e} 0)"
    if fit:
        charges = "\n".join(f"meas tran q_{node} integ i(vq_{node}) from={FIT_STEP_AT:.4e} to={FIT_STEP_AT + 2e-9:.4e}"
                            for node in moved)
        charges += "\nprint " + " ".join(f"q_{node}" for node in moved)
        meas = FIT_MEAS.format(half=f"{setup.vdd / 2:.4f}", low=f"{0.2 * setup.vdd:.4f}",
                               high=f"{0.8 * setup.vdd:.4f}", release=f"{RELEASE_DIV:.4e}", charges=charges,
                               pin=moved[0], n=n)
        saved += " v(div) " + " ".join(f"i(vq_{node})" for node in moved) + f" v({moved[0]})"
        stop = FIT_STOP
    else:
        # N + 1 edges from READ_FROM at 0.8 of the target or faster
        meas, stop = "", READ_FROM + (n + 1) * T_REF / n / 0.8
    body = CODE_DECK.format(drivers="\n".join(drivers), bands=" ".join(nodes[:6]), fines=" ".join(nodes[6:17]),
                            tstop=f"{stop:.4e}", tmax=f"{time_step(n, STEPS_A_CYCLE):.4e}", half=f"{setup.vdd / 2:.4f}",
                            divider_reset=reset, fit_meas=meas, saved=saved, n=n, n_last=n + 1,
                            read_from=f"{READ_FROM:.4e}")
    (setup.folder / f"{name}.sp").write_text(setup.deck(f"loop codes: band {band} fine {fine}", body))
    job = Job(setup.folder, name)
    job.code, job.moved, job.n = (band, fine), moved, n
    return job


def job_frequency(job):
    found = re.search(r"fcode_ghz\s*=\s*([-+0-9.eE]+)", job.text)
    if not found:
        raise BenchError(f"no frequency in {job.name}.log: the ring did not oscillate at band {job.code[0]} fine {job.code[1]}")
    return float(found[1]) * 1e9


def logged(job, key):
    match = re.search(rf"^{key}\s*=\s*([-+0-9.eE]+)", job.text, re.M)
    if not match:
        raise BenchError(f"no {key} in {job.name}.log")
    return float(match[1])


def job_divider(job):
    """The divider's ck-to-div delay and its div edge (full ramp), in seconds, from the fit point's log."""
    found = {key: logged(job, key) * 1e-12 for key in ("t_ckdiv_ps", "div_edge_ps", "tdco_ps")}
    if not 0 < found["t_ckdiv_ps"] < found["tdco_ps"]:
        raise BenchError(f"{job.name}: ck to div {found['t_ckdiv_ps'] * 1e12:.1f} ps is not within one DCO period "
                         f"({found['tdco_ps'] * 1e12:.1f} ps)")
    if not 0 < found["div_edge_ps"] < found["tdco_ps"] / 2:
        raise BenchError(f"{job.name}: div edge {found['div_edge_ps'] * 1e12:.1f} ps is not a usable edge")
    return found["t_ckdiv_ps"], found["div_edge_ps"]


def fit_point(job, vdd):
    """The fit point's oscillator: frequency before the step, gain, DAC delay and pin load.

    The ring's edges before the step and well after it lie on two lines whose crossing comes
    later than the pin's edge by the DAC's first-order delay (phase of a first-order step).
    """
    t, (ck, pin) = measure.read_wrdata(job.folder / "fit_wave.txt", 2)
    edges = measure.crossings(t, ck, vdd / 2, "rise")
    step = measure.crossings(t, pin, vdd / 2, "both")
    if step.size != 1:
        raise BenchError(f"{job.name}: the fine pin {job.moved[0]} crossed mid-rail {step.size} times, not once")
    t_pin = float(step[0])
    index = np.arange(edges.size)
    before = (edges > t_pin - 25e-9) & (edges < t_pin)
    after = (edges > t_pin + 5e-9) & (edges < t_pin + 30e-9)
    try:
        line = measure.frequency_step(index[before], edges[before], index[after], edges[after], job.n)
    except measure.MeasureError as error:
        raise BenchError(f"{job.name}: {error}") from None
    charges = [logged(job, f"q_{node}") for node in job.moved]
    if not charges or min(abs(q) for q in charges) <= 0:
        raise BenchError(f"{job.name}: no charge into the moved pins")
    delay = line["t_cross"] - t_pin
    gain = (line["f_after"] - line["f_before"]) / (fit_step(job.code[1]) - job.code[1])
    if gain <= 0:
        raise BenchError(f"{job.name}: the fine code does not raise the frequency ({gain:.4g} Hz/LSB)")
    if not 0 < delay < 2e-9:
        raise BenchError(f"{job.name}: DAC delay {delay * 1e12:.0f} ps is not between 0 and 2 ns")
    return dict(f_before=line["f_before"], gain=gain, t_dac=delay,
                c_pin=float(np.mean(np.abs(charges))) / vdd)


def settle_blocks(f_preset, gain, fine, n, t_ckdiv, div_edge, t_dac, c_pin, periods=0):
    """Run L's block values: d_osc about the preset, the DAC's delay, the pins' load, the divider.

    The divider's last gate carries the ck-to-div delay less the two 1 ps gates before it and the
    half ramp to the 50 % crossing.
    """
    if not (f_preset > 0 and gain > 0):
        raise BenchError(f"run L: no oscillator fit from {f_preset:.6g} Hz and {gain:.6g} Hz/LSB")
    if not (t_dac > 0 and c_pin > 0):
        raise BenchError(f"run L: no DAC delay or pin load ({t_dac:.3g} s, {c_pin:.3g} F)")
    gate = t_ckdiv - div_edge / 2 - 2e-12
    if gate <= 0:
        raise BenchError(f"run L: ck to div {t_ckdiv * 1e12:.1f} ps is shorter than half its edge")
    return dict(f0=f_preset, fine0=fine, u=gain / f_preset, t_dac=t_dac, dco_ph0=0.0, c_pin=c_pin,
                n_div=n, t_div_gate=gate, t_div_edge=div_edge, t_release=max(periods, 0) / f_preset,
                count_ahead=max(-periods, 0))


def release_periods(run, model_run, f_ring):
    """Whole ring periods to move the settling deck's first divided edge by (later if positive).

    Both runs log d1 (the first divided edge) and r1 (its reference edge, R1), from the same
    start. The release comparison at R1 is a sign, so the repeat's first edge is moved the fewest
    whole periods that put it on the side of R1 on which the div cell's came.
    """
    cells, model = (logged(job, "d1") - logged(job, "r1") for job in (run, model_run))
    if cells * model > 0:
        return 0
    if cells > 0:
        return int(np.floor(-model * f_ring)) + 1
    return -(int(np.floor(model * f_ring)) + 1)


def default_runs(corner):
    """The specification's two runs at every corner (the settling run L and run B), and run S."""
    return ("S", "B", "L")


def code_frequency(setup, band, fine, n, name):
    """DCO frequency (Hz) at one band and fine code, with the loop's own loads."""
    job = code_job(setup, band, fine, n, name)
    run_jobs([job], 1)
    return job_frequency(job)


SWEEP_BANDS = (2, 22, 42)
SWEEP_FIRST = 50e-9    # the first window is read from here, once the ring has started
SWEEP_WINDOW = 30e-9   # each later band: 3 ns to settle, then 8 periods read (0.3 GHz and up)
SWEEP_PERIODS = 8


def sweep_job(setup, n, name):
    """One transient through SWEEP_BANDS at mid code: the band estimate of the code search."""
    job = code_job(setup, SWEEP_BANDS[0], FINE_MID, n, name)
    starts = [0.0] + [SWEEP_FIRST + 16e-9 + k * SWEEP_WINDOW for k in range(len(SWEEP_BANDS) - 1)]
    text = (setup.folder / f"{name}.sp").read_text()
    for bit in range(6):
        levels = [(band >> bit) & 1 for band in SWEEP_BANDS]
        points = [f"0 {{{'vdd' if levels[0] else 0}}}"]
        for k in range(1, len(SWEEP_BANDS)):
            if levels[k] != levels[k - 1]:
                old, new = ("{vdd}", "0") if levels[k - 1] else ("0", "{vdd}")
                points.append(f"{starts[k]:.4e} {old} {starts[k] + 100e-12:.4e} {new}")
        source = "PWL(" + " ".join(points) + ")" if len(points) > 1 else points[0].split()[1]
        text = re.sub(rf"^vd_band{bit} d_band{bit} 0 .*$", f"vd_band{bit} d_band{bit} 0 {source}", text, flags=re.M)
    reads = []
    for k, start in enumerate(starts):
        first = SWEEP_FIRST if k == 0 else start + 3e-9
        reads += [f"meas tran w{k}a when v(xana.ck)={setup.vdd / 2:.4f} rise=1 td={first:.4e}",
                  f"meas tran w{k}b when v(xana.ck)={setup.vdd / 2:.4f} rise={SWEEP_PERIODS + 1} td={first:.4e}",
                  f"let sweep{k}_ghz = {SWEEP_PERIODS}/((w{k}b - w{k}a)*1e9)", f"print sweep{k}_ghz"]
    text = re.sub(r"^\.tran (\S+) \S+ 0 (\S+)$", lambda m: f".tran {m[1]} {starts[-1] + SWEEP_WINDOW:.4e} 0 {m[2]}",
                  text, flags=re.M)
    text = text.replace("run\n", "run\n" + "\n".join(reads) + "\n", 1)
    (setup.folder / f"{name}.sp").write_text(text)
    return job


def sweep_band(frequencies, target):
    """The band whose mid code runs nearest target, and its estimated frequency.

    The ring's period grows about linearly with the band code (C0 + b Cu): a quadratic through the
    swept bands' periods gives every band's.
    """
    bands = np.array(SWEEP_BANDS, dtype=float)
    periods = 1 / np.asarray(frequencies, dtype=float)
    if periods.shape != bands.shape or not np.all(np.isfinite(periods)) or np.any(np.diff(periods) <= 0):
        raise BenchError(f"the band sweep's periods do not grow with the band: {list(frequencies)}")
    fit = np.polyfit(bands, periods, 2)
    estimate = 1 / np.polyval(fit, np.arange(64))
    if not estimate[-1] < target < estimate[0]:
        raise BenchError(f"{target / 1e9:.3f} GHz lies outside the bands' estimated range "
                         f"({estimate[-1] / 1e9:.4f} to {estimate[0] / 1e9:.4f} GHz)")
    band = int(np.argmin(np.abs(estimate / target - 1)))
    return band, float(estimate[band])


def find_codes(setup, n):
    """Band and fine code for N x f_ref, the fine code measured at the code itself, and the fit
    point at that code where the search ended on one (else None).

    One sweep through three bands estimates every band; the fine code follows by secant steps from
    the nominal LSB, each a code point of its own, since the binary DAC's major transitions are not
    on a straight line. Once two points have measured the slope, the next code is run as the fit
    point, which reads the same frequency before its step (the same deck up to then), so the last
    code point is not run twice. A fine code beyond the rails moves the band by one.
    """
    target = n / T_REF
    sweep = sweep_job(setup, n, "codes_sweep")
    run_jobs([sweep], 1)
    frequencies = []
    for k in range(len(SWEEP_BANDS)):
        found = re.search(rf"^sweep{k}_ghz\s*=\s*([-+0-9.eE]+)", sweep.text, re.M)
        if not found:
            raise BenchError(f"no frequency for band {SWEEP_BANDS[k]} in codes_sweep.log")
        frequencies.append(float(found[1]) * 1e9)
    band, f_mid = sweep_band(frequencies, target)
    slope = U_NOMINAL * target
    fine, f_fine, measured_slope, fit = FINE_MID, f_mid, False, None
    for step in range(6):
        nxt = int(round(fine + (target - f_fine) / slope))
        if not 0 <= nxt <= 2047:
            if step > 1 or not 0 < band < 63:
                raise BenchError(f"no fine code reaches {target / 1e9:.3f} GHz at band {band} (needs {nxt})")
            # the sweep's estimate put the band one off: the next band the other way, from mid code
            band += 1 if nxt < 0 else -1
            fine, f_fine, measured_slope = FINE_MID, code_frequency(setup, band, FINE_MID, n, f"codes_b{band}"), False
            continue
        if nxt == fine and step:
            break
        if measured_slope:
            fit = code_job(setup, band, nxt, n, f"codes_b{band}_f{nxt}_fit", fit=True)
            run_jobs([fit], 1)
            f_nxt = job_frequency(fit)
        else:
            fit, f_nxt = None, code_frequency(setup, band, nxt, n, f"codes_b{band}_f{nxt}")
        if step and abs(nxt - fine) >= 8:
            measured = (f_nxt - f_fine) / (nxt - fine)
            if measured <= 0:
                raise BenchError(f"the fine code does not raise the frequency at band {band} "
                                 f"({measured:.3g} Hz/LSB from {fine} to {nxt})")
            slope, measured_slope = max(measured, slope / 4), True
        fine, f_fine = nxt, f_nxt
        if abs(target - f_fine) <= slope:
            break
    else:
        raise BenchError(f"the fine code search at band {band} did not converge ({fine}: {f_fine / 1e9:.6f} GHz)")
    if fit is not None and fit.code != (band, fine):
        fit = None
    return band, fine, slope, f_fine, fit


# ------------------------------------------------------------------------------ the logic
BUILT = {}  # the logic's libraries built by this process, by their parameters


def build_logic(folder, n, band, fine, shift_at, bias_wait):
    """The logic's d_cosim library with these presets, linked into the run's folder. Runs with the
    same presets share one build (13 s of CPU each) within a call of the bench."""
    params = dict(N_SET=n, PRESET_BAND=band, PRESET_FINE=fine, PRESET_INT=fine << 8, SHIFT_AT=shift_at,
                  BIAS_WAIT=bias_wait, BIAS_SETTLED=1, **GAINS)
    key = tuple(sorted(params.items()))
    out = BUILT.get(key)
    if out is None:
        out = folder / "cosim"
        done = subprocess.run([str(ROOT / "tools" / "build_cosim.sh"), str(out), *(f"-G{k}={v}" for k, v in params.items())],
                              capture_output=True, text=True)
        if done.returncode or not (out / "pll_cosim.so").is_file():
            raise BenchError(f"the logic's library did not build: {done.stdout[-400:]}{done.stderr[-400:]}")
        BUILT[key] = out
    link = folder / "pll_cosim.so"
    link.unlink(missing_ok=True)
    link.symlink_to(out / "pll_cosim.so")


def exports_lock(deck_text):
    """True when the deck's logic instance has a node named lock (the logic's lock flag)."""
    text = re.sub(r"\n\+", " ", deck_text)
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() == "xlogic":
            return "lock" in (word.lower() for word in words[1:])
    raise BenchError("the loop deck has no logic instance (xlogic)")


# ------------------------------------------------------------------------------ the loop run
def release_reference(bias_wait):
    """R0, the rising reference edge after the bias wait's last clock (bias_wait + 1 clocks from
    FIRST_CLOCK at T_LEAD)."""
    return FIRST_CLOCK + (bias_wait + 0.5) * T_LEAD


def source_edges(t_stop, jitter=0.0, seed=1, bias_wait=BIAS_WAIT):
    """Source edge starts: the bias wait's clocks at T_LEAD, then from R0 rising edges at R0 + k T
    (plus seeded white jitter) and falling edges half a period later."""
    edges = []
    for k in range(bias_wait + 1):
        edges += [(FIRST_CLOCK - T_LEAD / 2 + k * T_LEAD, 1.0), (FIRST_CLOCK + k * T_LEAD, 0.0)]
    r0, k = release_reference(bias_wait), 0
    draw = np.random.default_rng(seed)
    while True:
        rise = r0 + k * T_REF + (draw.normal(0.0, jitter) if jitter else 0.0)
        for t, to in ((rise, 1.0), (r0 + k * T_REF + T_REF / 2, 0.0)):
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

    The chip reset ends at 10 ns; the logic's clock (refb) first rises on the reference's falling
    edge at 15 ns; the bias wait ends bias_wait clocks later (div_rst falls); the release flop
    passes that on the next rising reference R0; the divider's first edge comes N DCO periods
    later, near R1 = R0 + T.
    """
    return release_reference(bias_wait) + T_REF


def time_step(n, steps_per_cycle):
    """The largest time step: steps_per_cycle a period of the loop's frequency N x f_ref."""
    return T_REF / (n * steps_per_cycle)


def write_run(folder, t_stop, points, tmax, values=None):
    lines = [f".param tstop={t_stop:.6e} tmax={tmax:.4e}"]
    lines += [f".param {name}={value:.9g}" for name, value in (values or {}).items()]
    lines.append("vref refsrc 0 PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")")
    (folder / "loop_run.inc").write_text("\n".join(lines) + "\n")


CONTROL = """
.control
{vectors}
save {saved}
stop when time > {t_check:.6e}
run
meas tran d1 when v(div)={half} rise=1 td={t_r1:.6e}
meas tran r1 when v(ref)={half} rise=1 td={t_r1:.6e}
{period}
let d2 = d1 + {n}*tdco
let delta = d2 - {step:.6e} - (r1 + {tref:.6e})
let stretch = {stretch}
print d1 r1 tdco delta stretch
let pw1 = pw0 + mk*(delta + (pw0 - {anchor:.6e})*stretch)
alter @vref[pwl] = pw1
delete all
resume
wrdata loop_wave.txt {signals}
.endc
"""
SIGNALS = ["v(ref)", "v(div)", "v(clk_out)", "v(gear)", "v(fcode)", "i(vsup)", "v(xana.ck)"]

# The DCO period before the step: N ring periods from 1 ns after the divider's release at R0, as
# the code points read them (the running divider's load moves single periods by up to 0.05 % in
# a pattern of N), or the fit at the code the cells hold.
PERIOD_RING = """let tda = r1 - {tref:.6e} + 1n
meas tran ka when v(xana.ck)={half} rise=1 td=$&tda
meas tran kb when v(xana.ck)={half} rise={n_last} td=$&tda
let tdco = (kb - ka)/{n}"""
PERIOD_FIT = """let tfc = d1 - 1n
meas tran fc find v(fcode) at=$&tfc
let tdco = 1/({f0:.9e}*(1 + {u:.9e}*(fc - {fine0})))"""


class Run(Job):
    """One whole-loop run in its own folder: presets, a phase step at the first comparison, a length."""

    DECK = "loop.sp"
    TITLE = "the whole loop on transistors"
    SIGNALS = SIGNALS
    MEASURED = ["v(ref)", "v(div)", "v(xana.ck)"]

    def __init__(self, setup, name, n, band, fine, shift_at, cycles, step, bias_wait, steps_per_cycle=STEPS_A_CYCLE,
                 jitter_cycles=None, lock_flag=False, reuse=False, after=(), ref_jitter=0.0, on_ring=False):
        super().__init__(setup.folder / name, "loop", after)
        self.setup, self.n, self.step = setup, n, step
        self.t_r1 = release_edge(bias_wait)
        self.t_check = self.t_r1 + 3e-9
        self.t_stop = self.t_r1 + (1 + cycles) * T_REF + 2e-9
        # on_ring: from the step on the reference period is N ring periods as measured before it
        self.on_ring = on_ring
        self.jitter_from = None if jitter_cycles is None else self.t_stop - (jitter_cycles + 0.5) * T_REF
        self.reused = reuse
        self.ref_jitter = ref_jitter
        if reuse:
            written = re.search(r"^wrdata loop_wave.txt (.*)$", (self.folder / "loop.sp").read_text(), re.M)
            if not written:
                raise BenchError(f"{self.folder}/loop.sp writes no waveforms")
            self.signals = written[1].split()
            self.lock_flag = "v(lock)" in self.signals
            return
        self.lock_flag = lock_flag
        self.signals = self.SIGNALS + (["v(lock)"] if lock_flag else [])
        self.band, self.fine, self.shift_at, self.bias_wait = band, fine, shift_at, bias_wait
        self.steps_per_cycle = steps_per_cycle

    def prepare(self):
        """The run's folder, logic and deck. The fine preset may be a function, for a preset that a
        job before this one measures."""
        setup = self.setup
        if callable(self.fine):
            self.fine = self.fine()
        self.folder.mkdir(exist_ok=True)
        for part in ("header.spice", "cells.spice", ".spiceinit"):
            (self.folder / part).write_text((setup.folder / part).read_text())
        build_logic(self.folder, self.n, self.band, self.fine, self.shift_at, self.bias_wait)
        edges = source_edges(self.t_stop, self.ref_jitter, SEED_A, self.bias_wait)
        points, mask = reference_pwl(edges, setup.vdd, shift_from=self.t_r1 + 5e-9)
        self.write_inputs(points)
        body = (ROOT / "benches" / self.DECK).read_text().split("\n", 1)[1].replace("\n.end\n", "\n")
        # the PWL as a vector, one element a line (compose takes too few arguments for it)
        flat = [x for pair in points for x in pair]
        vectors = [f"let pw0 = vector({len(flat)})*0", f"let mk = vector({len(flat)})*0"]
        vectors += [f"let pw0[{i}] = {x:.6e}" for i, x in enumerate(flat) if x]
        vectors += [f"let mk[{2 * k}] = 1" for k, m in enumerate(mask) if m]
        half = f"{setup.vdd / 2:.4f}"
        stretch = f"{self.n}*tdco/{T_REF:.6e} - 1" if self.on_ring else "0"
        control = CONTROL.format(vectors="\n".join(vectors), t_check=self.t_check, t_r1=self.t_r1 - 5e-9,
                                 half=half, period=self.period(half), n=self.n, step=self.step, tref=T_REF,
                                 stretch=stretch, anchor=self.t_r1 + T_REF, signals=" ".join(self.signals),
                                 saved=" ".join(dict.fromkeys(self.signals + self.MEASURED)))
        (self.folder / "loop.sp").write_text(setup.deck(f"loop {self.folder.name}: {self.TITLE}", body + control))

    def write_inputs(self, points):
        write_run(self.folder, self.t_stop, points, time_step(self.n, self.steps_per_cycle))

    def period(self, half):
        return PERIOD_RING.format(half=half, tref=T_REF, n=self.n, n_last=self.n + 1)

    def measure(self):
        """Per comparison from the first after the step: phase error, code, gear, lock flag; and checks."""
        t, columns = measure.read_wrdata(self.folder / "loop_wave.txt", len(self.signals))
        waves = dict(zip(self.signals, columns))
        ref, div, gear, code = (waves[name] for name in ("v(ref)", "v(div)", "v(gear)", "v(fcode)"))
        period = re.search(r"^tdco\s*=\s*([-+0-9.eE]+)", (self.folder / "loop.log").read_text(), re.M)
        if not period:
            raise BenchError(f"{self.folder}/loop.log: no DCO period before the step")
        self.f_start = 1.0 / float(period[1])
        half = self.setup.vdd / 2
        ref_edges = measure.crossings(t, ref, half, "rise")
        div_edges = measure.crossings(t, div, half, "rise")
        self.ref = ref_edges[ref_edges > self.t_check]          # R2 on: the first comparison after the step
        self.errors = measure.phase_errors(self.ref, div_edges, T_REF)
        held = self.ref - 0.5e-9                                 # what the cells hold at each comparison
        self.code = np.interp(held, t, code)
        self.wave = (t, code)
        self.gear = measure.levels_at(t, gear, held, half)
        self.flag = measure.levels_at(t, waves["v(lock)"], held, half) if self.lock_flag else None
        with open(self.folder / "loop_cycles.csv", "w") as stream:
            stream.write("cycle,t_ref_s,phase_error_ps,fine_code,gear" + (",lock\n" if self.lock_flag else "\n"))
            for k, (tr, e, c, g) in enumerate(zip(self.ref, self.errors, self.code, self.gear)):
                flag = f",{int(self.flag[k])}" if self.lock_flag else ""
                stream.write(f"{k},{tr:.9e},{e * 1e12:.3f},{c:.0f},{int(g)}{flag}\n")
        # the divider's count: DCO edges between successive divided edges, after the first (where
        # the ring's clock is saved)
        self.count_errors = None
        if "v(xana.ck)" in waves:
            ck_edges = measure.crossings(t, waves["v(xana.ck)"], half, "rise")
            used = div_edges[div_edges > self.t_check - T_REF]
            counts = [np.count_nonzero((ck_edges > a) & (ck_edges <= b)) for a, b in zip(used[:-1], used[1:])]
            self.count_errors = sum(1 for c in counts if c != self.n)
        # the correction's sign: a code change after comparison k follows the sign of its error
        moves = np.diff(self.code)
        clear = np.abs(self.errors[:-1]) > 10e-12
        self.sign_errors = int(np.count_nonzero(clear & (moves != 0) & (np.sign(moves) != np.sign(self.errors[:-1]))))
        return t, waves.get("v(clk_out)"), waves["i(vsup)"]


class SettleRun(Run):
    """Run L: run A's presets, step, shift, length and reference jitter on benches/loop_settle.sp.

    The oscillator and divider there are behavioural; blocks gives their values (settle_blocks),
    called just before the run, once the code points it needs have run.
    """

    DECK = "loop_settle.sp"
    TITLE = "the settling run, oscillator and divider behavioural"
    SIGNALS = ["v(ref)", "v(div)", "v(gear)", "v(fcode)", "i(vsup)"]
    MEASURED = ["v(ref)", "v(div)", "v(fcode)"]
    TMAX = 200e-12     # no ring: the transistor cells' edges set the step, as in loop_behav.sp

    def __init__(self, *args, blocks=None, **options):
        super().__init__(*args, **options)
        self.blocks = blocks

    def fit(self):
        if getattr(self, "values", None) is None:
            self.values = self.blocks() if callable(self.blocks) else self.blocks
        return self.values

    def write_inputs(self, points):
        write_run(self.folder, self.t_stop, points, self.TMAX, values=self.fit())

    def period(self, half):
        return PERIOD_FIT.format(**self.fit())


def fixed_code(run, gain, fine0, reference):
    """The ring's frequency at fixed code through a run, as a line in ppm of reference.

    Each divided period is the reference period plus the phase error's step in that cycle; the
    fine code's part of it is taken off with the gain (measure.free_running).
    """
    kept = np.isfinite(run.errors)
    divided = (run.ref + run.errors)[kept]
    try:
        times, freqs = measure.free_running(divided, *run.wave, run.n, gain, fine0)
        return measure.drift_line(times, freqs, reference), float(np.mean(freqs))
    except measure.MeasureError as error:
        raise BenchError(f"{run.folder.name}: no frequency at fixed code: {error}") from None


def settling_figures(run, label, suffix, figures, notes):
    """Lock, settling, limit cycle, shift and lock flag of a run from the 300 ps step (A or L)."""
    run.measure()
    if not run.gear.any():
        raise BenchError(f"run {label}: the gear shift did not happen")
    shift = int(np.argmax(run.gear))
    tail = run.errors[-LIMIT_CYCLES:]
    figures.update({
        f"lock_cycles{suffix}": measure.lock_cycles(run.errors, LOCK_WINDOW, flag=run.flag),
        f"step_ps{suffix}": run.errors[0] * 1e12,
        f"shift_cycle{suffix}": shift,
        f"fine_shift_jump{suffix}": run.code[shift] - run.code[shift - 1],
        f"limit_cycle_pp_ps{suffix}": float(np.nanmax(tail) - np.nanmin(tail)) * 1e12,
    })
    settle = measure.settling_cycle(run.errors, LOCK_WINDOW)
    if settle is None:
        notes.append(f"run {label}: the phase error does not stay within +-{LOCK_WINDOW * 1e12:.0f} ps to the end")
    else:
        figures[f"settle_cycle{suffix}"] = settle
    if not run.lock_flag:
        notes.append(f"run {label}: lock_cycles{suffix} counts the phase error alone: the loop deck exports no lock flag yet")
        return
    rise = measure.first_high(run.flag)
    if rise is None:
        notes.append(f"run {label}: the lock flag stayed low for all {run.flag.size} cycles")
    else:
        figures[f"lock_flag_cycle{suffix}"] = rise


# ------------------------------------------------------------------------------ the model on run S
def state_at_step(preset, code_first):
    """The logic's filter as run S leaves it before the step: one acquisition update from the preset.

    The release comparison (R1) is an update in the acquisition gear, whose sign only the held code
    shows: the fine code at the step is the preset moved by 4 LSB in that sign. The shift at the
    next update moves its 2 LSB of proportional difference into the integrator.
    """
    for bb in (0, 1):
        loop_filter = ctrl.LoopFilter(alpha1=GAINS["ALPHA1"], rho1=GAINS["RHO1"], alpha2=GAINS["ALPHA2"],
                                      rho2=GAINS["RHO2"], shift_at=1, fine=preset)
        if loop_filter.update(bb) == round(code_first):
            return loop_filter
    raise BenchError(f"run S: the code at the step ({code_first:.0f}) is not one acquisition update from the "
                     f"preset {preset}")


def model_step(kdco, n, preset, run_s, f_preset):
    """The model's phase errors for run S, from the logic's filter as run S leaves it at the step.

    f_preset is the ring's frequency at the preset code. The model holds the code the cells hold
    at the step, and its integrator starts where the shift at the next update puts the logic's:
    the release update's integrator plus the proportional difference of the two gears.
    """
    from model import loop as loop_model
    state = state_at_step(preset, run_s.code[0])
    continuity = ((1 << GAINS["ALPHA1"]) - (1 << GAINS["ALPHA2"])) * (1 - 2 * state.last_bb)
    f_held = f_preset + kdco * (state.fine - preset)
    return loop_model.step_response(f_held, kdco, n, run_s.errors[0] * 1e12, len(run_s.errors),
                                    alpha_shift=GAINS["ALPHA2"], rho_shift=GAINS["RHO2"], fine0=state.fine,
                                    integ0=state.integ + (continuity << ctrl.FRACTION))


def model_match(figures, notes, name, errors, model):
    """One model start's score against run S, its figures named after it; a note where it can't be scored."""
    score = "model_error" + ("" if name == "model" else f"_{name}")
    try:
        match = measure.step_match(errors, model, SETTLE_BAND)
    except measure.MeasureError as error:
        notes.append(f"run S: no {score}_pct: {error}")
        return
    figures.update({"zero_cycles_s": match["zero"], "settle_cycles_s": match["settle"],
                    f"zero_cycles_{name}": match["zero_model"], f"settle_cycles_{name}": match["settle_model"],
                    f"{score}_zero_pct": match["error_zero_pct"], f"{score}_settle_pct": match["error_settle_pct"],
                    f"{score}_rms_pct": match["error_rms_pct"], f"{score}_pct": match["error_pct"]})


def errors_of(run, label, figures, notes):
    """A run's divider count errors and correction sign errors, printed where both were read."""
    if run.count_errors is None:
        notes.append(f"run {label}: the ring's clock was not saved, so its divider count was not read")
        return None
    suffix = label.lower()
    figures.update({f"count_errors_{suffix}": run.count_errors, f"sign_errors_{suffix}": run.sign_errors})
    return run.count_errors + run.sign_errors


def timed(figures, suffix, errors):
    """The step response's zero crossing and settling cycles, each printed where the run has it."""
    zero = measure.first_zero_crossing(errors)
    settle = measure.settling_cycle(errors, SETTLE_BAND)
    if zero is not None:
        figures[f"zero_cross_cycle{suffix}"] = zero
    if settle is not None:
        figures[f"settle_cycle{suffix}"] = settle


# ------------------------------------------------------------------------------ the bench
def reference_jitter(corner):
    """The lock runs' reference dither at a corner (s)."""
    if corner not in JITTER:
        raise BenchError(f"no ring step from the model bench at {corner}: the lock runs have no dither to carry")
    return JITTER[corner]


def check_arguments(args):
    if not 14 <= args.n <= 22:
        raise SystemExit("N must be from 14 to 22")
    chosen = args.runs if args.runs is not None else ",".join(default_runs(args.corner))
    runs = [name.strip().upper() for name in chosen.split(",") if name.strip()]
    if not runs or any(name not in RUNS for name in runs) or len(set(runs)) != len(runs):
        raise SystemExit(f"--runs takes some of {','.join(RUNS)}, each once")
    if args.jobs < 1:
        raise SystemExit("--jobs must be at least 1")
    if args.codes and not re.fullmatch(r"\d{1,2},\d{1,4}", args.codes):
        raise SystemExit("--codes takes BAND,FINE")
    if args.codes and not (int(args.codes.split(",")[0]) <= 63 and int(args.codes.split(",")[1]) <= 2047):
        raise SystemExit("--codes: band 0-63, fine 0-2047")
    if args.reuse and not (args.codes and args.dir) or args.reuse and os.environ.get("SIGNOFF_DIR"):
        raise SystemExit("--reuse needs the --codes and --dir of the earlier call, outside sign-off")
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser(description="the loop at one corner: settling run, step and jitter runs")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", TYPICAL))
    parser.add_argument("--n", type=int, default=20)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--codes", help="BAND,FINE: skip the code search (design runs only)")
    parser.add_argument("--runs", help=f"which of {','.join(RUNS)} to run; by default {','.join(default_runs(TYPICAL))} "
                                       "(A, the whole loop on transistors, is the main job's)")
    parser.add_argument("--jobs", type=int, default=1,
                        help="ngspice processes at once (sign-off gives the bench one core)")
    parser.add_argument("--reuse", action="store_true",
                        help="measure the loop runs an earlier call with the same --dir and --codes left; the code "
                             "points run again (design runs only)")
    args = parser.parse_args(argv)
    runs = check_arguments(args)
    setup = Setup(args.corner, args.dir or ROOT / "build" / "runs" / f"loop_{args.corner}_n{args.n}", keep=args.reuse)
    figures, notes, status, simulated = {}, [], 0, []
    target = args.n / T_REF
    try:
        lock_flag = exports_lock((ROOT / "benches" / "loop.sp").read_text())
        jitter = reference_jitter(args.corner)

        # codes: searched, or given; then the preset point (given codes) and the fit point
        if args.codes:
            band, fine = (int(x) for x in args.codes.split(","))
            points = [code_job(setup, band, fine, args.n, f"codes_b{band}_f{fine}")]
        else:
            band, fine, _, f_search, fit_job = find_codes(setup, args.n)
            search = resource.getrusage(resource.RUSAGE_CHILDREN)
            figures.update(cpu_min_search=(search.ru_utime + search.ru_stime) / 60,
                           search_ends_on_fit=int(fit_job is not None))
            points = []
        if args.codes or fit_job is None:
            fit_job = code_job(setup, band, fine, args.n, f"codes_b{band}_f{fine}_fit", fit=True)
        points.append(fit_job)
        figures.update(preset_band=band, preset_fine=fine)
        fitted = {}

        def oscillator():
            """Frequency at the preset (the search's figure), gain, DAC delay, pin load."""
            if not fitted:
                fitted.update(fit_point(fit_job, setup.vdd))
                fitted["f_search"] = job_frequency(points[0]) if args.codes else f_search
                off = (fitted["f_search"] - target) / fitted["gain"]
                if args.codes and abs(off) > STALE_LSB:
                    raise BenchError(f"band {band} fine {fine} runs {off:+.0f} LSB from {target / 1e9:.3f} GHz "
                                     f"on these cells: search the codes again")
            return fitted

        def preset():
            oscillator()
            return fine

        # The settling run stands in for the whole loop only where its repeat of run S on the
        # same codes, same step and same logic follows run S within MATCH_L.
        def blocks_l():
            ring = oscillator()
            if not free:
                free.update(measure_s(made["S"], ring, fine, figures))
            return settle_blocks(free["f_hz"], ring["gain"], fine, args.n, *job_divider(fit_job),
                                 ring["t_dac"], ring["c_pin"], release.get("periods", 0))

        free, release, made = {}, {}, {}
        if "S" in runs or "L" in runs:
            made["S"] = Run(setup, "runS", args.n, band, preset, 1, CYCLES_S, STEP_S, BIAS_WAIT,
                            lock_flag=lock_flag, reuse=args.reuse, after=list(points))
        if "B" in runs:
            made["B"] = Run(setup, "runB", args.n, band, preset, 1, SETTLE_B + JITTER_CYCLES, 0.0, BIAS_WAIT,
                            steps_per_cycle=STEPS_B, jitter_cycles=JITTER_CYCLES, reuse=args.reuse, after=list(points),
                            on_ring=True)
        if "L" in runs or "A" in runs:
            figures["ref_jitter_ps"] = jitter * 1e12
        if "L" in runs:
            made["R"] = SettleRun(setup, "runL_S", args.n, band, fine, 1, CYCLES_S, STEP_S, BIAS_WAIT,
                                  lock_flag=lock_flag, reuse=args.reuse, after=[made["S"]] + points, blocks=blocks_l)
            made["P"] = SettleRun(setup, "runL_P1", args.n, band, fine, 1, PROBE_CYCLES, STEP_S, BIAS_WAIT,
                                  lock_flag=lock_flag, reuse=args.reuse, after=[made["S"]] + points, blocks=blocks_l)
            made["L"] = SettleRun(setup, "runL", args.n, band, fine, SHIFT_AT, SHIFT_AT + TRACK_L, STEP_A, BIAS_WAIT,
                                  lock_flag=lock_flag, reuse=args.reuse, after=[made["R"]], ref_jitter=jitter,
                                  blocks=blocks_l)
        if "A" in runs:
            made["A"] = Run(setup, "runA", args.n, band, preset, SHIFT_AT, SHIFT_AT + TRACK, STEP_A, BIAS_WAIT,
                            lock_flag=lock_flag, reuse=args.reuse, after=list(points), ref_jitter=jitter)

        # run S before run L's repeat of it: run L's oscillator is fitted to it. The repeat's start
        # is probed again (REPEAT_PASSES probes in all at most) where its first divided edge fell on
        # the other side of R1 than run S's (its count then starts whole ring periods later or
        # earlier), or where its first phase error is more than START_MATCH from run S's: each
        # ring's first divided period differs from the period its own step was placed by (the code
        # R1's comparison sets lands within it, and the transistor ring also feels the divider
        # start), so the next probe moves its step by the difference. The whole repeat then runs
        # on the last probe's step and release, and starts where run S started.
        first = points + [made[name] for name in ("A", "S", "B") if name in made]
        simulated += first
        run_jobs(first, args.jobs)
        if "L" in made:
            probe = made["P"]
            simulated.append(probe)
            run_jobs([probe], 1)
            # an earlier call's probe never fitted the blocks, so run S is read here
            if not free:
                free.update(measure_s(made["S"], oscillator(), fine, figures))
            tried, passes = [], 1  # tried: (step, first phase error) of the probes on the last release
            for attempt in range(2, REPEAT_PASSES + 1):
                periods = release_periods(made["S"], probe, free["f_hz"])
                probe.measure()
                missed = made["S"].errors[0] - probe.errors[0]
                if not np.isfinite(missed):
                    raise BenchError("run L's probe of run S's start has no first phase error")
                if not periods and abs(missed) <= START_MATCH:
                    break
                release["periods"] = release.get("periods", 0) + periods
                if periods:
                    tried, step = [], probe.step
                else:
                    tried.append((probe.step, probe.errors[0]))
                    step = next_step(tried, missed)
                probe = made["P"] = SettleRun(setup, f"runL_P{attempt}", args.n, band, fine, 1, PROBE_CYCLES, step,
                                              BIAS_WAIT, lock_flag=lock_flag, blocks=blocks_l)
                simulated.append(probe)
                run_jobs([probe], 1)
                passes = attempt
            repeat = made["R"]
            if not repeat.reused:
                repeat.step = probe.step
            simulated.append(repeat)
            run_jobs([repeat], 1)
            figures.update(release_periods_l=release.get("periods", 0), repeat_passes_l=passes)
            simulated.append(made["L"])
            run_jobs([made["L"]], 1)
        figures["cpu_min_codes"] = sum(job.cpu_min for job in points)
        ring = oscillator()
        figures.update(f_preset_ghz=ring["f_search"] / 1e9, kdco_khz_per_lsb=ring["gain"] / 1e3,
                       f_fit_ghz=ring["f_before"] / 1e9, t_dac_ps=ring["t_dac"] * 1e12, c_pin_ff=ring["c_pin"] * 1e15)
        t_ckdiv, div_edge = job_divider(fit_job)
        figures.update(t_ckdiv_ps=t_ckdiv * 1e12, div_edge_ps=div_edge * 1e12)

        if "A" in made:
            run_a = made["A"]
            settling_figures(run_a, "A", "_a", figures, notes)
            errors_of(run_a, "A", figures, notes)

        if "S" in made:
            run_s = made["S"]
            if not free:
                free.update(measure_s(run_s, ring, fine, figures))
            timed(figures, "_s", run_s.errors)
            if run_s.lock_flag:
                rise = measure.first_high(run_s.flag)
                if rise is not None:
                    figures["lock_flag_cycle_s"] = rise
            errors_of(run_s, "S", figures, notes)
            if abs(free["start_ppm"]) > SETTLED_PPM or free["worst_ppm"] > SETTLED_PPM:
                notes.append(f"run S: the ring at fixed code starts {free['start_ppm']:+.1f} ppm from the search's figure "
                             f"and drifts {free['drift_ppm_per_us']:+.1f} ppm/us (settled is within {SETTLED_PPM} ppm)")

        # The model starts from the code search's frequency at the preset and the fit point's gain,
        # and again from run S's own start (the fixed-code line's), printed beside it. A step
        # response that does not cross or settle leaves its score unprinted, so its row fails with
        # the reason on stderr; the other figures stand.
        if "S" in made:
            starts = {"model": ring["f_search"], "borrowed": ring["f_search"] * (1 + free["start_ppm"] * 1e-6)}
            figures.update(f_ring_s_ghz=run_s.f_start / 1e9, model_start_ppm=(starts["model"] / target - 1) * 1e6,
                           model_start_borrowed_ppm=(starts["borrowed"] / target - 1) * 1e6)
            for name, f_preset in starts.items():
                try:
                    model = model_step(ring["gain"], args.n, fine, run_s, f_preset)
                except ImportError as error:
                    raise BenchError(f"run S: no loop model to compare with ({error})") from None
                model_match(figures, notes, name, run_s.errors, model)

        if "B" in made:
            run_b = made["B"]
            t, out, isup = run_b.measure()
            window = measure.crossings(t, out, setup.vdd / 2, "rise")
            window = window[window >= run_b.jitter_from]
            inside = t >= run_b.jitter_from
            figures.update(pj_pp_ps=measure.period_jitter_pp(window) * 1e12,
                           supply_power_mw=setup.vdd * float(np.mean(-isup[inside])) * 1e3,
                           f_ring_b_ghz=run_b.f_start / 1e9)
            both = errors_of(run_b, "B", figures, notes)
            if both is not None:
                figures["count_sign_errors_b"] = both

        # run L stands in for the whole loop only once its repeat of run S follows run S
        if "L" in made:
            repeat, run_l = made["R"], made["L"]
            repeat.measure()
            length = min(repeat.errors.size, made["S"].errors.size)
            if length < CYCLES_S - 2:
                raise BenchError(f"run L's repeat of run S has {length} comparisons, not {CYCLES_S}")
            match = repeat_match(made["S"], repeat, length)
            figures.update(l_vs_s_ps=match["gap_first"] * 1e12, l_vs_s_cycles=match["same"],
                           l_vs_s_start_ps=match["gap_start"] * 1e12,
                           l_vs_s_same_ps=match["gap_same"] * 1e12, l_vs_s_all_ps=match["gap_all"] * 1e12)
            fit = run_l.fit()
            figures.update(f_osc_l_ghz=fit["f0"] / 1e9, u_l_ppm=fit["u"] * 1e6, t_dac_l_ps=fit["t_dac"] * 1e12)
            stands = match["same"] >= MATCH_CYCLES and match["gap_first"] <= MATCH_L
            settling_figures(run_l, "L", "" if stands else "_l", figures, notes)
            if not stands:
                notes.append(f"run L does not stand in: its repeat of run S held run S's codes for {match['same']} "
                             f"cycles (at least {MATCH_CYCLES}) and was {match['gap_first'] * 1e12:.1f} ps off in the "
                             f"first {MATCH_CYCLES} (at most {MATCH_L * 1e12:.0f} ps), so no lock_cycles is printed")
            figures["sign_errors_l"] = run_l.sign_errors

        for job in simulated:
            if isinstance(job, Run):
                figures[f"cpu_min_{job.folder.name.lower()[3:]}"] = job.cpu_min

    except (BenchError, measure.MeasureError) as error:
        notes.append(str(error))
        status = 1
    # with --reuse the runs are an earlier process's children: their times come from their folders
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    earlier = sum(job.cpu_min or 0 for job in simulated if job.reused)
    figures["cpu_min"] = (cpu.ru_utime + cpu.ru_stime + own.ru_utime + own.ru_stime) / 60 + earlier
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(f"loop: {note}", file=sys.stderr)
    return status


def next_step(tried, missed):
    """The repeat's next step from its passes on one release, (step, first phase error) each.

    The first error follows the step less than one for one (the reference edge is moved between
    the run's time points), so once two passes have run their secant scales the miss, within a
    factor of two of one for one.
    """
    slope = 1.0
    if len(tried) > 1 and tried[-1][1] != tried[-2][1]:
        slope = (tried[-1][0] - tried[-2][0]) / (tried[-1][1] - tried[-2][1])
    return tried[-1][0] + missed * min(max(slope, 0.5), 2.0)


def repeat_match(run, repeat, length, first=MATCH_CYCLES):
    """Cycles from the start in which the repeat holds the run's codes, and the phase gaps.

    gap_first is the largest phase error difference over the first `first` cycles (or fewer, where
    the codes part earlier), gap_same over all the cycles with the same codes, gap_all over all.
    """
    codes = np.asarray(run.code[:length]) != np.asarray(repeat.code[:length])
    same = int(np.argmax(codes)) if codes.any() else length
    gap = np.abs(np.asarray(run.errors[:length]) - np.asarray(repeat.errors[:length]))
    if same == 0 or not np.all(np.isfinite(gap[:same])):
        raise BenchError("run L's repeat of run S does not start on run S's codes")
    return {"same": same, "gap_start": float(repeat.errors[0] - run.errors[0]),
            "gap_first": float(np.max(gap[:min(same, first)])), "gap_same": float(np.max(gap[:same])),
            "gap_all": float(np.nanmax(gap))}


def measure_s(run_s, ring, fine, figures):
    """Run S's phase errors, and the ring at fixed code through it against the search's figure."""
    run_s.measure()
    if run_s.gear[0] or not run_s.gear[1:].all():
        raise BenchError("run S: the gear did not shift at the step's update")
    line, mean = fixed_code(run_s, ring["gain"], fine, ring["f_search"])
    figures.update(step_s_ps=run_s.errors[0] * 1e12, start_error_ppm=line["start_ppm"],
                   drift_ppm_per_us=line["drift_ppm_per_us"], fixed_code_worst_ppm=line["worst_ppm"])
    return dict(line, f_hz=mean)


if __name__ == "__main__":
    sys.exit(main())
