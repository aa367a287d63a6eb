# ---------------------------------------------------------------------------------------------
# fit.py  block simulations for the loop model at one corner
# ---------------------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# benches/ goes last so that `model` stays this package and not the model bench
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
for path in (ROOT / "tools", ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.append(str(path))
from loop import STEPS_A_CYCLE, Setup, bits  # noqa: E402
from model import measure as waves  # noqa: E402
from model.dco import BAND_BITS, DcoError, DcoModel  # noqa: E402
from run_deck import ERROR  # noqa: E402

TEMPS = (-40.0, 27.0, 125.0)
FINE_BAND = 16
FINE_MID = 1024
FINE_TOP = 2047
TARGETS = (0.7e9, 1.0e9, 1.1e9)   # N = 14, 20 and 22
PAIR_TARGETS = (1.0e9,)           # away from the corner temperature, the one pair measured

# oscillator codes: every bank bit alone at the corner temperature and band 31 (a band of several
# bits sets the bank's power law), with the fine span at bands 0 and FINE_BAND; elsewhere enough
# to place the targets, whose bands are measured after
BANK = ((0, 0), (0, FINE_TOP), (1, FINE_TOP), (2, 0), (4, 0), (8, 0),
        (FINE_BAND, 0), (FINE_BAND, FINE_TOP), (31, 0), (32, 0))
ANCHORS = ((0, 0), (0, FINE_TOP))
FIT_LIMIT_PCT = 10.0
CARRIES = ((511, 512), (1023, 1024), (1535, 1536))
DAC_CODES = (0, 1, 2, 511, 512, 1023, 1024, 1535, 1536, 2046, 2047)
SETTLE_PERIODS = 3.0               # after a band step: within 0.05 % in two periods (tt)
FINE_SETTLE_PERIODS = 6.0          # a run of two fine codes: after its one step up
START_NS = 8.0
WINDOW_NS = 6.0
FINE_SETTLE_NS = 4.0
WINDOW_PERIODS = 6.5               # SETTLE_PERIODS, then 3.5 read
WINDOW_MIN_NS = 5.0

# time step of the point runs
F_FASTEST = 2.8e9                  # above band 0 at every corner (2.17 GHz at ff)
PROBE_STEPS = 25
PROBE_START_NS = 2.0
SAME_MARGIN = 1.05                 # over the probe, within 0.6 % of the run at tt, ss and ff
OTHER_MARGIN = 1.08                # band 0 moves 3.4 % or less between temperatures there
PLACED_MARGIN = 1.03               # over a frequency the fit expects, within 1 % at tt


class FitError(RuntimeError):
    pass


# ------------------------------------------------------------------------------ running decks
class Runner:
    """One ngspice process a run, each in its own folder, with its CPU time kept."""

    def __init__(self, setup):
        self.setup = setup
        self.cpu = {}
        self.lock = threading.Lock()

    def folder(self, name):
        folder = self.setup.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        for part in ("header.spice", "cells.spice", ".spiceinit"):
            (folder / part).write_text((self.setup.folder / part).read_text())
        return folder

    def run(self, name, deck, extra=None):
        """Run benches/<deck> in folder <name>, with extra files written beside it; return the log.

        A second run under the same name adds its CPU time to the first's.
        """
        folder = self.folder(name)
        for file, text in (extra or {}).items():
            (folder / file).write_text(text)
        lines = (ROOT / "benches" / deck).read_text().split("\n")
        body = "\n".join(lines[1:]).replace("\n.end\n", "\n")
        (folder / "run.sp").write_text(self.setup.deck(lines[0], body))
        with open(folder / "run.log", "w") as log:
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                       env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
            _, status, usage = os.wait4(process.pid, 0)
        with self.lock:
            self.cpu[name] = self.cpu.get(name, 0.0) + usage.ru_utime + usage.ru_stime
        text = (folder / "run.log").read_text()
        code = os.waitstatus_to_exitcode(status)
        bad = [line.strip() for line in text.split("\n") if ERROR.search(line)]
        if code or bad:
            raise FitError(f"ngspice failed in {folder} (exit {code}): {'; '.join(bad[:3])}")
        return folder, text


def printed(log, name):
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not found:
        raise FitError(f"no {name} in the log")
    return float(found[-1])


# ------------------------------------------------------------------------------ dco points
def point_schedule(codes, start_ns=START_NS, expected_hz=None):
    """Windows (band, fine, start, end) in seconds, one a code.

    The first window is read from start_ns, once the ring has started; its code is set from the
    beginning. A window lasts WINDOW_NS and a quarter nanosecond a band code, or, where the
    frequencies are expected from an earlier fit, WINDOW_PERIODS of its period. A window whose
    fine code differs from the one before is longer by FINE_SETTLE_NS, or by the periods that
    FINE_SETTLE_PERIODS adds.
    """
    windows, t = [], 0.0
    for k, (band, fine) in enumerate(codes):
        stepped = k > 0 and fine != codes[k - 1][1]
        if expected_hz is None:
            length = (WINDOW_NS + 0.25 * band + (FINE_SETTLE_NS if stepped else 0.0)) * 1e-9
        else:
            extra = FINE_SETTLE_PERIODS - SETTLE_PERIODS if stepped else 0.0
            length = max(WINDOW_MIN_NS * 1e-9, (WINDOW_PERIODS + extra) / expected_hz[k])
        start = t + (start_ns * 1e-9 if k == 0 else 0.0)
        windows.append((band, fine, start, start + length))
        t = start + length
    return windows


def submit_by_fine(pool, runner, temp, codes, fastest_hz, kind, expected_hz=None):
    """One point run for each fine code among the codes, so that no run steps its DAC; the
    step of each run comes from fastest_hz, or from its own expected frequencies.

    The DAC's gates settle over tens of nanoseconds after a step of the fine code (a step from
    0 to 2047 still moved the ring 0.05 % a period ten periods later, tt), so each run starts
    from an operating point at its own fine code and changes only the band.
    """
    jobs = []
    for fine in sorted({f for _, f in codes}):
        picked = [k for k, code in enumerate(codes) if code[1] == fine]
        group = [codes[k] for k in picked]
        expected = None if expected_hz is None else [expected_hz[k] for k in picked]
        fastest = fastest_hz if expected is None else PLACED_MARGIN * max(expected)
        jobs.append(pool.submit(run_points, runner, temp, group, fastest, f"{kind}_f{fine}", expected))
    return jobs


def fine_order(codes):
    """The codes with the fine code rising, so that a run of several fine codes steps its DAC
    upward only: 2.5 periods after a step from 2047 to 0 the ring was still about 2 % fast (tt,
    125 C), against 0.6 % after one from 0 to 2047 (tt, 27 C)."""
    return sorted(codes, key=lambda code: code[1])


def code_pwl(windows, vdd, edge=50e-12):
    """PWL sources vb5..vb0 and vf10..vf0 of the schedule, each stepping at its window's start."""
    names = [f"b{k}" for k in range(5, -1, -1)] + [f"f{k}" for k in range(10, -1, -1)]
    levels = [bits(band, 6) + bits(fine, 11) for band, fine, _, _ in windows]
    lines = []
    for j, name in enumerate(names):
        points = [(0.0, levels[0][j] * vdd)]
        for k in range(1, len(windows)):
            if levels[k][j] != levels[k - 1][j]:
                start = windows[k][2]
                points += [(start, levels[k - 1][j] * vdd), (start + edge, levels[k][j] * vdd)]
        text = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
        if len(points) == 1:
            text += f" 1 {points[0][1]:.4f}"
        lines.append(f"v{name} {name}s 0 pwl({text})")
    return "\n".join(lines)


def window_frequencies(time_s, ck, vdd, windows):
    """Frequency in each window from its rising crossings after the code has settled."""
    edges = waves.crossings(time_s, ck, vdd / 2, "rise")
    found = []
    for k, (band, fine, start, end) in enumerate(windows):
        inside = edges[(edges > start) & (edges < end)]
        if inside.size < 5:
            raise FitError(f"band {band} fine {fine}: {inside.size} edges in its window")
        local = float(np.median(np.diff(inside[-4:])))
        settle = FINE_SETTLE_PERIODS if k > 0 and fine != windows[k - 1][1] else SETTLE_PERIODS
        used = inside[inside >= start + max(settle * local, 2e-9)]
        if used.size < 3:
            raise FitError(f"band {band} fine {fine}: too few settled edges")
        found.append((len(used) - 1) / (used[-1] - used[0]))
    return found


def max_step(fastest_hz, steps=STEPS_A_CYCLE):
    """Largest time step of a run whose fastest ring frequency gets `steps` steps a cycle."""
    if not (np.isfinite(fastest_hz) and fastest_hz > 0):
        raise FitError(f"no time step for a fastest frequency of {fastest_hz} Hz")
    return 1.0 / (steps * fastest_hz)


def simulate_points(runner, name, temp, windows, tmax):
    """Frequencies of the windows from one dco_points.sp run at one temperature."""
    tstop = windows[-1][3]
    inc = (code_pwl(windows, runner.setup.vdd) + "\n"
           + f".csparam temp_point = {temp:g}\n.csparam tstop = {tstop:.6e}\n.csparam tmax = {tmax:.4e}\n")
    folder, log = runner.run(name, "dco_points.sp", {"points.inc": inc})
    read = printed(log, "temp_read")
    if abs(read - temp) > 0.01:
        raise FitError(f"{name}: ran at {read} C, not {temp} C")
    t, (ck,) = waves.read_wrdata(folder / "points_wave.txt", 1)
    return window_frequencies(t, ck, runner.setup.vdd, windows)


def probe_fastest(runner, temp):
    """Band 0 at mid code, the fastest of the fit codes, from a short run at a coarse step."""
    windows = point_schedule([(0, FINE_MID)], start_ns=PROBE_START_NS)
    return simulate_points(runner, "points_probe", temp, windows, max_step(F_FASTEST, PROBE_STEPS))[0]


def run_name(kind, temp):
    return f"{kind}_{temp:+.0f}C".replace("+", "p").replace("-", "m")


def run_points(runner, temp, codes, fastest_hz=F_FASTEST, kind="points", expected_hz=None):
    """Frequencies at the codes at one temperature, the step set for the fastest frequency expected.

    A run whose fastest window got fewer than STEPS_A_CYCLE steps a cycle is run again at a step
    from that window's frequency, so an estimate that was low costs time and never accuracy.
    """
    if expected_hz is not None:
        expected_hz = [f for _, f in sorted(zip(codes, expected_hz), key=lambda pair: pair[0][1])]
    windows = point_schedule(fine_order(codes), expected_hz=expected_hz)
    name = run_name(kind, temp)
    for attempt in range(2):
        tmax = max_step(fastest_hz)
        freqs = simulate_points(runner, name, temp, windows, tmax)
        steps = 1.0 / (max(freqs) * tmax)
        if steps >= STEPS_A_CYCLE:
            break
        if attempt:
            raise FitError(f"{name}: {steps:.1f} steps a cycle after a second run")
        print(f"fit: {name} ran at {steps:.1f} steps a cycle, so it runs again", file=sys.stderr)
        fastest_hz = SAME_MARGIN * max(freqs)
    return [dict(band=b, fine=f, temp_c=temp, f_hz=fr, steps_a_cycle=1.0 / (fr * tmax))
            for (b, f, _, _), fr in zip(windows, freqs)]


# ------------------------------------------------------------------------------ bands of the targets
def fit_model(points):
    try:
        return DcoModel.fit(points)
    except DcoError as error:
        raise FitError(f"oscillator fit: {error}") from None


def holding_band(model, target, temp):
    """The band whose fine span holds the target nearest its middle code; where the fit puts the
    target in no span, the band whose span lies nearest it (the run then shows where it lies)."""
    found = model.lock_code(target, temp)
    if found:
        return min(found, key=lambda code: abs(code[1] - FINE_MID))[0]
    spans = [(model.freq(b, 0, temp), model.freq(b, FINE_TOP, temp)) for b in range(64)]
    return int(np.argmin([max(low - target, target - high) for low, high in spans]))


def target_codes(model, temp, pairs=TARGETS, ratio=1.0):
    """Codes that measure each target's band: its fine span, and for the targets in `pairs` the
    next, slower band at the top code for the overlap of the pair. The model's frequencies are
    read as `ratio` times the ring's."""
    codes = []
    for target in TARGETS:
        band = holding_band(model, target * ratio, temp)
        codes += [(band, 0), (band, FINE_TOP)] + ([(band + 1, FINE_TOP)] if band < 63 and target in pairs else [])
    return list(dict.fromkeys(codes))


def placing_model(points, temp, corner_temp):
    """A model that places the targets at `temp`: (model, temperature to read it at, ratio).

    Where `temp` has no more than band 0's span, the corner temperature's fit is read with every
    frequency scaled by band 0's measured shift between the two temperatures (ratio: fitted
    over measured); this placed every target band right at tt between -40 and 125 C.
    """
    corner = [p for p in points if p["temp_c"] == corner_temp]
    here = [p for p in points if p["temp_c"] == temp]
    if temp == corner_temp or len({p["band"] for p in here}) >= 2:
        return fit_model(corner + ([] if temp == corner_temp else here)), temp, 1.0
    model = fit_model(corner)
    shifts = [model.freq(p["band"], p["fine"], corner_temp) / p["f_hz"] for p in here if p["band"] == 0]
    if not shifts:
        raise FitError(f"no point of band 0 at {temp:g} C to place the targets by")
    return model, corner_temp, float(np.mean(shifts))


def span(points, band, temp):
    """Measured (f at fine 0, f at the top code) of a band, or None."""
    at = {p["fine"]: p["f_hz"] for p in points if p["temp_c"] == temp and p["band"] == band}
    return (at[0], at[FINE_TOP]) if {0, FINE_TOP} <= set(at) else None


def unheld_targets(points, temp):
    """Targets that no measured fine span at `temp` holds."""
    spans = [span(points, band, temp) for band in {p["band"] for p in points if p["temp_c"] == temp}]
    return [t for t in TARGETS if not any(s and s[0] <= t <= s[1] for s in spans)]


def measure_targets(pool, runner, points, temps, corner_temp, attempts=2):
    """Measure the bands that hold the targets at every temperature, every target's pair at the
    corner temperature; a band the fit misplaced is replaced by the one the measured points then
    place, `attempts` runs at most."""
    for attempt in range(attempts):
        jobs = []
        for temp in temps:
            have = {(p["band"], p["fine"]) for p in points if p["temp_c"] == temp}
            if attempt and not unheld_targets(points, temp):
                continue
            model, read_at, ratio = placing_model(points, temp, corner_temp)
            pairs = TARGETS if temp == corner_temp else PAIR_TARGETS
            codes = [c for c in target_codes(model, read_at, pairs, ratio) if c not in have]
            if codes:
                expected = [float(model.freq(b, f, read_at)) / ratio for b, f in codes]
                kind = "targets" if attempt == 0 else f"targets{attempt + 1}"
                jobs += submit_by_fine(pool, runner, temp, codes, None, kind, expected)
        for job in jobs:
            points = points + job.result()
        if not any(unheld_targets(points, t) for t in temps):
            return points
    missing = {t: unheld_targets(points, t) for t in temps if unheld_targets(points, t)}
    raise FitError("no measured fine span holds " + "; ".join(
        f"{', '.join(f'{f / 1e9:.2f}' for f in fs)} GHz at {t:g} C" for t, fs in missing.items()))


# ------------------------------------------------------------------------------ the fit against its points
def fit_errors(model, points):
    """The fit against every measured fine span and band pair, per cent.

    A band measured at fine 0 and the top code gives its fine LSB (the span over the codes, as a
    share of the mean of its ends); the fit's LSB there is judged as a relative error. With the
    next, slower band measured at the top code, the pair's overlap is that top less the first
    band's bottom, as a share of the first band's span; the fit's overlap is judged in points of
    that span, since an overlap can lie near zero. Returns rows (kind, band, temp_c, measured, fitted, error_pct).
    """
    rows = []
    for temp in sorted({p["temp_c"] for p in points}):
        for band in sorted({p["band"] for p in points if p["temp_c"] == temp}):
            measured = span(points, band, temp)
            if measured is None:
                continue
            low, high = measured
            fitted_low, fitted_high = model.freq(band, 0, temp), model.freq(band, FINE_TOP, temp)
            u = (high - low) / FINE_TOP / ((high + low) / 2)
            u_fit = (fitted_high - fitted_low) / FINE_TOP / ((fitted_high + fitted_low) / 2)
            if not u > 0:
                raise FitError(f"band {band} at {temp:g} C: the frequency does not rise with the fine code")
            rows.append(("u", band, temp, u, u_fit, (u_fit / u - 1) * 100))
            next_top = [p["f_hz"] for p in points
                        if p["temp_c"] == temp and p["band"] == band + 1 and p["fine"] == FINE_TOP]
            if next_top:
                overlap = (next_top[0] - low) / (high - low)
                overlap_fit = (model.freq(band + 1, FINE_TOP, temp) - fitted_low) / (fitted_high - fitted_low)
                rows.append(("overlap", band, temp, overlap, overlap_fit, (overlap_fit - overlap) * 100))
    if not any(r[0] == "u" for r in rows) or not any(r[0] == "overlap" for r in rows):
        raise FitError("the points hold no fine span or no band pair to judge the fit by")
    return rows


def worst_fit_error(rows):
    """The row whose |error| is largest."""
    return max(rows, key=lambda r: abs(r[5]))


def check_fit(model, points, limit_pct=FIT_LIMIT_PCT):
    """The worst row of fit_errors; FitError when it is more than limit_pct off."""
    worst = worst_fit_error(fit_errors(model, points))
    if abs(worst[5]) > limit_pct:
        kind, band, temp, measured, fitted, error = worst
        raise FitError(f"the oscillator fit is {error:+.1f} % off its {kind} at band {band}, {temp:g} C "
                       f"(measured {measured:.4g}, fitted {fitted:.4g}), beyond {limit_pct:g} %")
    return worst


# ------------------------------------------------------------------------------ fine DAC
def run_dac(runner):
    """Rows (temp_c, code, i_n, i_p, gm_n) of the replicas at every DAC code and temperature."""
    folder, _ = runner.run("dac", "dac_steps.sp")
    fields = ("v(tsense)", "i(vrn)", "i(vrp)", "transfer_function")
    rows, row = [], None
    for line in (folder / "dac_steps.txt").read_text().split("\n"):
        if not line.strip():
            continue
        words = line.split()
        if words[0] == "code" and len(words) == 2:
            if row is not None:
                raise FitError(f"dac_steps.txt: incomplete record before {line!r}")
            row = {"code": int(words[1])}
            continue
        match = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if row is None or not match or match[1] not in fields:
            raise FitError(f"dac_steps.txt: unreadable line {line!r}")
        row[match[1]] = float(match[2])
        if len(row) == 1 + len(fields):
            rows.append((row["v(tsense)"], row["code"], row["i(vrn)"], row["i(vrp)"], row["transfer_function"]))
            row = None
    if row is not None or len(rows) != len(TEMPS) * len(DAC_CODES):
        raise FitError(f"dac_steps.txt: {len(rows)} records, {len(TEMPS) * len(DAC_CODES)} expected")
    return rows


# ------------------------------------------------------------------------------ code for 1.0 GHz
def code_near(model, temp, target=1.0e9):
    """Band and fine code of the fit nearest `target` at one temperature, the fine code nearest
    mid code where two bands hold it, and the period there."""
    found = model.lock_code(target, temp)
    if not found:
        raise FitError(f"no band of the fit holds {target / 1e9:.2f} GHz at {temp:g} C")
    band, fine = min(found, key=lambda code: abs(code[1] - FINE_MID))
    return band, fine, 1 / model.freq(band, fine, temp)


def fine_lsb(points, temp, band=FINE_BAND):
    """The fine LSB of a band as a share of the mean of its span's ends, from measured points."""
    measured = span(points, band, temp)
    if measured is None:
        raise FitError(f"no fine span at band {band}, {temp:g} C")
    low, high = measured
    return (high - low) / FINE_TOP / ((high + low) / 2)


def dc_codes(band, fine, vdd):
    names = [f"b{k}" for k in range(5, -1, -1)] + [f"f{k}" for k in range(10, -1, -1)]
    levels = bits(band, 6) + bits(fine, 11)
    return "\n".join(f"v{name} {name}s 0 {level * vdd:.4f}" for name, level in zip(names, levels))


def line_fit(edges):
    """Edge times against their index: offset and period."""
    index = np.arange(edges.size)
    period, offset = np.polyfit(index, edges, 1)
    return offset, period


# ------------------------------------------------------------------------------ ISF
ISF_KICKS = 20
ISF_SPACING = 5
ISF_CHARGE = 2e-15
ISF_START = 25
ISF_TAIL = 4.5
ISF_WIDTH = 5e-12
ISF_EMPTY = (3, 12)
ISF_VOLTS = 4.0


def kick_placeholder():
    """vkick with as many points as the deck's kicks (overwritten once the period is known), and its capacitor."""
    count = 1 + 2 * ISF_KICKS
    return ("vkick kick 0 pwl(" + " ".join(f"{k * 1e-3:.3e} 0" for k in range(count)) + ")\n"
            f"ckick kick xdco.n1 {ISF_CHARGE / ISF_VOLTS:.3e}")


def read_kicks(path):
    """Kick times and charges the deck wrote (pairs of tk and q)."""
    values = {"tk": [], "q": []}
    for line in Path(path).read_text().split("\n"):
        if not line.strip():
            continue
        match = re.match(r"^\s*(tk|q)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if not match:
            raise FitError(f"{path}: unreadable line {line!r}")
        values[match[1]].append(float(match[2]))
    if len(values["tk"]) != ISF_KICKS or len(values["q"]) != ISF_KICKS:
        raise FitError(f"{path}: {len(values['tk'])} kicks, {ISF_KICKS} expected")
    return values["tk"], values["q"]


def kick_shifts(time_s, ck, n1, n3, vdd, times, charges, period):
    """Edge shift of each kick, its phase after the rising crossing of n1, and the level of n3."""
    edges = waves.crossings(time_s, ck, vdd / 2, "rise")
    rises = waves.crossings(time_s, n1, vdd / 2, "rise")
    rows, previous = [], -np.inf
    for t, q in zip(times, charges):
        before = edges[(edges > previous + 1.5 * period) & (edges < t - 0.1 * period)][-3:]
        previous = t
        after = edges[edges > t]
        if before.size < 3 or after.size < 4:
            raise FitError(f"kick at {t * 1e9:.3f} ns: too few edges around it")
        offset, local = line_fit(before)
        later = after[2:4]
        steps = np.round((later - before[-1]) / local) + 2
        shift = float(np.mean(later - (offset + local * steps)))
        last = rises[rises < t]
        if last.size == 0:
            raise FitError(f"kick at {t * 1e9:.3f} ns: no rise of n1 before it")
        phase = ((t - last[-1]) / local) % 1.0
        rows.append((phase, q, shift, float(np.interp(t, time_s, n3)) > vdd / 2, local))
    return rows


def run_isf(runner, band, fine, period, temp):
    """ISF of the ring at one code; period is only an estimate (the deck measures its own)."""
    tstop = 1.15 * (ISF_START + 2 + ISF_KICKS * (ISF_SPACING + 1 / ISF_KICKS) + ISF_SPACING) * period
    inc = "\n".join([dc_codes(band, fine, runner.setup.vdd), kick_placeholder()]
                     + [f".csparam {name} = {value:.6g}" for name, value in
                        (("temp_point", temp), ("tstop", tstop), ("tmax", period / 100), ("period_guess", period),
                         ("start_periods", ISF_START), ("nkick", ISF_KICKS), ("spacing", ISF_SPACING), ("tail", ISF_TAIL),
                         ("charge", ISF_CHARGE), ("volts", ISF_VOLTS), ("width", ISF_WIDTH), ("empty_a", ISF_EMPTY[0]),
                         ("empty_b", ISF_EMPTY[1]))]) + "\n"
    folder, log = runner.run("isf", "isf.sp", {"kicks.inc": inc})
    if abs(printed(log, "temp_read") - temp) > 0.01:
        raise FitError("isf: ran at the wrong temperature")
    measured = printed(log, "per")
    times, charges = read_kicks(folder / "kicks.txt")
    t, (ck, n1, n3) = waves.read_wrdata(folder / "isf_wave.txt", 3)
    if times[-1] + ISF_TAIL * measured > t[-1]:
        raise FitError("isf: the run stopped before the last kick had settled")
    rows = kick_shifts(t, ck, n1, n3, runner.setup.vdd, times, charges, measured)
    empty = [shift for _, q, shift, _, _ in rows if q == 0]
    kicked = sorted((phase, shift / q, nmos) for phase, q, shift, nmos, _ in rows if q)
    return dict(band=band, fine=fine, temp_c=temp, charge_c=ISF_CHARGE, period_s=measured,
                phase=[r[0] for r in kicked], h_s_per_c=[r[1] for r in kicked], nmos_on=[r[2] for r in kicked],
                floor_ps=float(max(abs(s) for s in empty) * 1e12))


# ------------------------------------------------------------------------------ hop kick
# A round walks every carry level up and down (0/1, 1/2, 3/4, 7/8, 15/16, 31/32); the moves
# between the levels' pairs set or clear one bit and are read but carry no level. The rounds go
# up and back down in turn, each with its own skew and its own offset of the ring's phase.
HOP_ROUND = (1, 2, 1, 0, 1, 3, 4, 3, 7, 8, 7, 15, 16, 15, 31, 32, 31)
HOP_ROUNDS = ("high bit first", "high bit last")
HOP_LEVELS = BAND_BITS
HOP_SKEW_PS = 70                   # the logic's bit skew, first bit to last
HOP_SKEW_STEP_PS = 10
HOP_SETTLE = 2.5                   # periods from a hop to its first read edge
HOP_WINDOW = 5                     # periods read on each side of a hop
HOP_SPACING = 8                    # the read windows of neighbouring hops meet
HOP_EDGES = 3                      # at least, in a window at band 32 (1.4-1.5 periods of band 16)
HOP_START = 25
HOP_TAIL = 8


def carry_level(start, end):
    """Number of low bits that change with the top one in a hop between neighbouring bands."""
    if abs(end - start) != 1:
        return None
    low = min(start, end)
    return (low ^ (low + 1)).bit_length() - 1


def bit_delays(start, end, skew):
    """Delay of each changing band bit in ps: the top bit first or last by HOP_SKEW_PS, the
    others HOP_SKEW_STEP_PS apart."""
    changed = [k for k in range(HOP_LEVELS) if ((start ^ end) >> k) & 1]
    if not changed:
        raise FitError(f"hop from band {start} to itself")
    top = changed[-1]
    if skew == "high bit first":
        delays = {k: HOP_SKEW_PS - HOP_SKEW_STEP_PS * k for k in changed[:-1]}
        delays[top] = 0
    elif skew == "high bit last":
        delays = {k: HOP_SKEW_STEP_PS * (top - 1 - k) for k in changed[:-1]}
        delays[top] = HOP_SKEW_PS
    else:
        raise FitError(f"unknown skew {skew!r}")
    return delays


def hop_schedule(period):
    """Moves (time, from, to, skew) of every round and the stop time, HOP_TAIL periods after the
    last move (hop_kicks reads up to 7.5 periods after each)."""
    hops, t, band = [], HOP_START * period, HOP_ROUND[0]
    for r, skew in enumerate(HOP_ROUNDS):
        path = HOP_ROUND if r % 2 == 0 else HOP_ROUND[::-1]
        if path[0] != band:
            raise FitError(f"round {r} starts at band {path[0]}, the last ended at {band}")
        for end in path[1:]:
            hops.append((t, band, end, skew))
            band = end
            t += (HOP_SPACING + (r + 1) / (len(HOP_ROUNDS) + 1)) * period
    return hops, hops[-1][0] + HOP_TAIL * period


def hop_pwl(hops, fine, vdd, edge=100e-12):
    lines = []
    for k in range(HOP_LEVELS):
        level = (hops[0][1] >> k) & 1
        points = [(0.0, level * vdd)]
        for t, start, end, skew in hops:
            new = (end >> k) & 1
            if new != level:
                at = t + bit_delays(start, end, skew)[k] * 1e-12
                points += [(at, level * vdd), (at + edge, new * vdd)]
                level = new
        text = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
        if len(points) == 1:
            text += f" 1 {points[0][1]:.4f}"
        lines.append(f"vb{k} b{k}s 0 pwl({text})")
    names = [f"f{k}" for k in range(10, -1, -1)]
    lines += [f"v{name} {name}s 0 {level * vdd:.4f}" for name, level in zip(names, bits(fine, 11))]
    return "\n".join(lines)


def hop_kicks(time_s, ck, pins, vdd, hops, period):
    """Phase kick of each move in seconds (positive: the edges come late), read at the instant
    its top changing bit crosses mid-rail at the dco's pin; pins holds each band bit's pin."""
    edges = waves.crossings(time_s, ck, vdd / 2, "rise")
    kicks = []
    for t, start, end, skew in hops:
        top = (start ^ end).bit_length() - 1
        if top not in pins:
            raise FitError(f"hop at {t * 1e9:.3f} ns: no waveform of band bit {top}")
        pin = waves.crossings(time_s, pins[top], vdd / 2, "both")
        at = pin[(pin > t - 1e-12) & (pin < t + 1e-9)]
        if at.size == 0:
            raise FitError(f"hop at {t * 1e9:.3f} ns: band bit {top} did not switch")
        switch = float(at[0])
        before = edges[(edges < switch - 0.5 * period) & (edges > switch - (0.5 + HOP_WINDOW) * period)]
        after = edges[(edges > switch + HOP_SETTLE * period) & (edges < switch + (HOP_SETTLE + HOP_WINDOW) * period)]
        if before.size < HOP_EDGES or after.size < HOP_EDGES:
            raise FitError(f"hop at {t * 1e9:.3f} ns: too few edges around it")
        a1, t1 = line_fit(before)
        a2, t2 = line_fit(after)
        count = np.count_nonzero((edges >= before[0]) & (edges < after[0]))
        phase_before = (switch - a1) / t1
        phase_after = (switch - a2) / t2 + count
        kicks.append(dict(time_s=t, start=start, end=end, skew=skew, level=carry_level(start, end),
                          phase=float(phase_before % 1.0), kick_s=float(-(phase_after - phase_before) * t2)))
    return kicks


def worst_by_level(kicks):
    """The kick of largest size at each carry level, signed, with the worst of each direction."""
    rows = []
    for level in range(HOP_LEVELS):
        up = [k["kick_s"] for k in kicks if k["level"] == level and k["end"] > k["start"]]
        down = [k["kick_s"] for k in kicks if k["level"] == level and k["end"] < k["start"]]
        if not up or not down:
            raise FitError(f"no hop {'up' if not up else 'down'} at carry level {level}")
        worst_up, worst_down = max(up, key=abs), max(down, key=abs)
        rows.append(dict(level=level, kick_ps=max(worst_up, worst_down, key=abs) * 1e12,
                         up_ps=worst_up * 1e12, down_ps=worst_down * 1e12))
    return rows


def run_hop(runner, period, temp):
    hops, tstop = hop_schedule(period)
    inc = "\n".join([hop_pwl(hops, FINE_MID, runner.setup.vdd), f".csparam temp_point = {temp:g}",
                     f".csparam tstop = {tstop:.6e}", f".csparam tmax = {period / 100:.4e}"]) + "\n"
    folder, log = runner.run("hop", "hop.sp", {"hops.inc": inc})
    if abs(printed(log, "temp_read") - temp) > 0.01:
        raise FitError("hop: ran at the wrong temperature")
    t, (ck, *bands) = waves.read_wrdata(folder / "hop_wave.txt", 1 + HOP_LEVELS)
    pins = {HOP_LEVELS - 1 - j: wave for j, wave in enumerate(bands)}
    kicks = hop_kicks(t, ck, pins, runner.setup.vdd, hops, period)
    levels = worst_by_level(kicks)
    worst = max((k for k in kicks if k["level"] is not None), key=lambda k: abs(k["kick_s"]))
    return dict(kicks=kicks, levels=levels, hop_kick_ps=abs(worst["kick_s"]) * 1e12, worst=worst)


# ------------------------------------------------------------------------------ noise sources
BOOKKEEPING_RTOL = 1e-3


def read_raw(path):
    """Vectors of an ngspice ASCII raw file, by name (real values only)."""
    lines = Path(path).read_text().split("\n")
    names, count, values_at = [], None, None
    for k, line in enumerate(lines):
        if line.startswith("No. Points:"):
            count = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            j = k + 1
            while not lines[j].startswith("Values:"):
                names.append(lines[j].split()[1])
                j += 1
            values_at = j + 1
            break
    if count is None or values_at is None or not names:
        raise FitError(f"{path}: not an ASCII raw file")
    numbers = []
    for line in lines[values_at:]:
        words = line.split()
        if not words:
            continue
        numbers.append(float(words[-1].split(",")[0]))
    if len(numbers) != count * len(names):
        raise FitError(f"{path}: {len(numbers)} values, {count * len(names)} expected")
    data = np.array(numbers).reshape(count, len(names))
    return {name: data[:, j] for j, name in enumerate(names)}


def group_of(device):
    """Noise group of a device contribution to y."""
    if device.startswith("onoise.m.xrn.") or device.startswith("onoise.m.xrp."):
        return "starving_n" if ".xrn." in device else "starving_p"
    if ".xbias." in device:
        return "bias"
    if re.search(r"\.xdco\.xm(c|s|d|fh|fl|dd|bd)", device):
        return "dac"
    if ".xdco." in device:
        return "mirror"
    return "other"


def device_noise(spectra, total):
    """Each device's output noise power (V^2/Hz) from the noise run's vectors, and its check.

    ngspice writes a device's total and each of its generators, a MOSFET's as name.id, name.rd
    and so on and a resistor's as name_thermal and name_1overf. A vector whose name less its
    last "." or "_" part is another vector is taken as a generator. Every device must equal the
    sum of its generators, and the devices the total, within BOOKKEEPING_RTOL at every frequency,
    so that a generator counted twice or a device left out fails the run.
    """
    names = set(spectra)
    parent = {}
    for name in names:
        for separator in (".", "_"):
            head = name.rpartition(separator)[0]
            if head in names:
                parent[name] = head
                break
    devices = {name: np.asarray(spectra[name], float) ** 2 for name in names if name not in parent}
    generators = {}
    for name, head in parent.items():
        generators[head] = generators.get(head, 0.0) + np.asarray(spectra[name], float) ** 2
    total = np.asarray(total, float) ** 2
    if not devices or not np.all(np.isfinite(total)) or np.any(total <= 0):
        raise FitError("noise: no devices, or a total that is not positive")
    for name, power in generators.items():
        if np.any(np.abs(power - devices[name]) > BOOKKEEPING_RTOL * devices[name]):
            raise FitError(f"noise: the generators of {name} do not add up to its total")
    found = sum(devices.values())
    worst = float(np.max(np.abs(found / total - 1)))
    if worst > BOOKKEEPING_RTOL:
        raise FitError(f"noise: the devices add up to the total within {worst:.2%} only")
    return devices


def run_noise(runner, band, fine, temp):
    inc = dc_codes(band, fine, runner.setup.vdd).replace("s 0 ", " 0 ") + f"\n.csparam temp_point = {temp:g}\n"
    folder, log = runner.run("noise", "noise.sp", {"noise.inc": inc})
    if abs(printed(log, "temp_read") - temp) > 0.01:
        raise FitError("noise: ran at the wrong temperature")
    spectra = read_raw(folder / "noise_y.raw")
    return dict(band=band, fine=fine, **noise_groups(spectra, printed(log, "i_n"), printed(log, "i_p")))


def noise_groups(spectra, i_n, i_p):
    """The noise run's spectra by group: y_* as the starving current's fractional noise (1/Hz),
    s_n and s_p as one stage's starving devices' drain current noise (A^2/Hz)."""
    spectra = dict(spectra)
    freq = spectra.pop("frequency")
    total = spectra.pop("onoise_spectrum")
    spectra.pop("inoise_spectrum", None)
    groups = {name: np.zeros_like(freq) for name in ("bias", "dac", "mirror", "other", "starving_n", "starving_p")}
    for name, power in device_noise(spectra, total).items():
        groups[group_of(name)] += power
    empty = [name for name in ("bias", "dac", "mirror", "starving_n", "starving_p") if not np.any(groups[name] > 0)]
    if empty:
        raise FitError(f"noise: no contributions of {', '.join(empty)}")
    return dict(freq_hz=freq.tolist(),
                y_bias=groups["bias"].tolist(), y_mirror=groups["mirror"].tolist(), y_dac=groups["dac"].tolist(),
                y_other=groups["other"].tolist(),
                s_n=(groups["starving_n"] * (2 * i_n) ** 2).tolist(), s_p=(groups["starving_p"] * (2 * i_p) ** 2).tolist(),
                i_n=i_n, i_p=i_p)


def run_edges(runner, temp):
    """Jitter of the receiver's first stage and of the detector's input inverter (seconds rms)."""
    _, log = runner.run("edges", "noise_edges.sp", {"edges.inc": f".csparam temp_point = {temp:g}\n"})
    if abs(printed(log, "temp_read") - temp) > 0.01:
        raise FitError("noise edges: ran at the wrong temperature")
    figures = {name: printed(log, name) for name in ("rx_noise_v", "rx_slew_vps", "pd_noise_v", "pd_slew_vps")}
    if min(figures.values()) <= 0:
        raise FitError(f"noise edges: a figure is not positive: {figures}")
    return dict(rx_s=figures["rx_noise_v"] / figures["rx_slew_vps"], pd_s=figures["pd_noise_v"] / figures["pd_slew_vps"],
                **figures)


# ------------------------------------------------------------------------------ the detector
def run_bbpd(runner):
    _, log = runner.run("bbpd", "bbpd_window.sp")
    figures = {name: printed(log, name) for name in ("offset_ps", "window_fs")}
    return dict(figures, sigma_ps=figures["window_fs"] * 1e-3 / np.sqrt(12))


# ------------------------------------------------------------------------------ the divider's restart
def run_restart(runner):
    """The release flop's clock-to-q and the div cell's ck-to-div at its first edge (seconds)."""
    _, log = runner.run("restart", "restart.sp")
    if printed(log, "count") != 20:
        raise FitError(f"restart: the div cell's first edge came on ck edge {printed(log, 'count'):g}, not the 20th")
    figures = {name: printed(log, name) * 1e-12 for name in ("t_cq_ps", "t_ckdiv_ps")}
    if min(figures.values()) <= 0:
        raise FitError(f"restart: a delay is not positive: {figures}")
    return dict(t_cq_s=figures["t_cq_ps"], t_ckdiv_s=figures["t_ckdiv_ps"])


# ------------------------------------------------------------------------------ fits of the points
def carry_steps(rows, temp):
    """Fine DAC steps in LSB at the carries, from the replicas' fractional current, at one temperature."""
    at = {int(code): (i_n, i_p) for t, code, i_n, i_p, _ in rows if abs(t - temp) < 0.01}
    if set(at) != set(DAC_CODES):
        raise FitError(f"dac steps: codes missing at {temp} C")
    n0, p0 = at[FINE_MID]
    share = {code: 0.5 * (i_n / n0 + i_p / p0) for code, (i_n, i_p) in at.items()}
    lsb = (share[2047] - share[0]) / 2047
    if not lsb > 0:
        raise FitError(f"dac steps: the DAC current does not rise with the code at {temp} C")
    steps = {f"{low}/{high}": (share[high] - share[low]) / lsb for low, high in CARRIES}
    steps["0/1"] = (share[1] - share[0]) / lsb
    steps["2046/2047"] = (share[2047] - share[2046]) / lsb
    return steps, lsb


def corner_temperature(setup):
    found = re.search(r"^\.temp\s+([-+0-9.eE]+)", setup.header, re.M)
    if not found:
        raise FitError("the corner header sets no temperature")
    return float(found[1])


# ------------------------------------------------------------------------------ all of it
def block_runs(pool, runner, corner_temp, temps):
    """Every block run at the corner, submitted in the order they run on one worker."""
    probe = pool.submit(probe_fastest, runner, corner_temp)
    dac = pool.submit(run_dac, runner)
    bbpd = pool.submit(run_bbpd, runner)
    restart = pool.submit(run_restart, runner)
    edges = pool.submit(run_edges, runner, corner_temp)
    fastest = SAME_MARGIN * probe.result()
    jobs = submit_by_fine(pool, runner, corner_temp, list(BANK), fastest, "points")
    for t in temps:
        if t != corner_temp:
            jobs += submit_by_fine(pool, runner, t, list(ANCHORS), OTHER_MARGIN * fastest / SAME_MARGIN, "points")
    points = []
    for job in jobs:
        points += job.result()

    # the blocks at the corner's code for 1.0 GHz, from the fit of the corner's points
    model = fit_model([p for p in points if p["temp_c"] == corner_temp])
    band, fine, period = code_near(model, corner_temp)
    period_16 = 1 / model.freq(FINE_BAND, FINE_MID, corner_temp)
    isf = pool.submit(run_isf, runner, band, fine, period, corner_temp)
    hop = pool.submit(run_hop, runner, period_16, corner_temp)
    noise = pool.submit(run_noise, runner, band, fine, corner_temp)
    points = measure_targets(pool, runner, points, temps, corner_temp)
    results = dict(dac=dac.result(), bbpd=bbpd.result(), restart=restart.result(), edges=edges.result(), isf=isf.result(),
                   hop=hop.result(), noise=noise.result())
    return results, points


def measure(setup, jobs=1):
    """The model's block simulations at the setup's corner; each run's CPU time is kept.

    jobs is the number of simulations at once, one thread each. With one, they run one after
    another in the order of block_runs.
    """
    corner_temp = corner_temperature(setup)
    temps = sorted(set(TEMPS) | {corner_temp})
    runner = Runner(setup)
    start = time.time()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        try:
            results, points = block_runs(pool, runner, corner_temp, temps)
        except BaseException:
            # runs still queued would otherwise go on to the end before the error is seen
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    wall = time.time() - start

    # The noise and ISF ran at the band that holds 1.0 GHz, whose fine span is among the targets'
    # so the starving current's noise reaches the frequency through that band's own LSB.
    model = fit_model(points)
    band, fine = results["isf"]["band"], results["isf"]["fine"]
    steps, lsb_current = carry_steps(results["dac"], corner_temp)
    u = fine_lsb(points, corner_temp)
    u_noise = fine_lsb(points, corner_temp, band)
    return dict(corner_temp_c=corner_temp, temps_c=temps, dco_points=points, fine_band=FINE_BAND,
                u=u, u_noise_band=u_noise, fine_carry_lsb=steps,
                fine_carry_lsb_by_temp={t: carry_steps(results["dac"], t)[0] for t in TEMPS},
                u_current=lsb_current, sensitivity=u_noise / lsb_current,
                code_1ghz=dict(band=band, fine=fine, f_hz=float(model.freq(band, fine, corner_temp))),
                dac_steps={int(key.split("/")[1]): step - 1.0 for key, step in steps.items() if (int(key.split("/")[0]) + 1) % 512 == 0},
                hop_kick_ps=results["hop"]["hop_kick_ps"], kick_ps=results["hop"]["hop_kick_ps"],
                offset_ps=results["bbpd"]["offset_ps"], window_ps=results["bbpd"]["window_fs"] * 1e-3,
                points_steps_a_cycle=min(p["steps_a_cycle"] for p in points),
                cpu_s=dict(runner.cpu), cpu_min=sum(runner.cpu.values()) / 60, wall_min=wall / 60,
                **results)


def plain(value):
    """The result as JSON-ready values (numpy numbers and arrays to floats and lists)."""
    if isinstance(value, dict):
        return {str(k): plain(v) for k, v in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [plain(v) for v in value]
    if isinstance(value, (np.bool_, bool)):
        return bool(value)
    if isinstance(value, (np.integer, int)):
        return int(value)
    if isinstance(value, (np.floating, float)):
        return float(value)
    return value


def main(argv=None):
    import argparse
    import json
    parser = argparse.ArgumentParser(description="the model's block simulations at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_27C_1v80"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--jobs", type=int, default=1, help="simulations at once, one thread each")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    folder = Path(args.dir or ROOT / "build" / "runs" / f"fit_{args.corner}")
    try:
        result = plain(measure(Setup(args.corner, folder), args.jobs))
    except (FitError, waves.MeasureError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    (folder / "fit.json").write_text(json.dumps(result, indent=1))
    for name, value in result["fine_carry_lsb"].items():
        print(f"fine_step_{name.replace('/', '_')}_lsb = {value:.4f}")
    for name in ("u", "u_current", "sensitivity"):
        print(f"{name} = {result[name]:.6g}")
    for name in ("offset_ps", "window_fs", "sigma_ps"):
        print(f"bbpd_{name} = {result['bbpd'][name]:.4g}")
    print(f"hop_kick_ps = {result['hop_kick_ps']:.4g}")
    print(f"isf_floor_ps = {result['isf']['floor_ps']:.4g}")
    for name, seconds in result["cpu_s"].items():
        print(f"cpu_min_{name} = {seconds / 60:.3f}")
    print(f"cpu_min = {result['cpu_min']:.3f}")
    print(f"wall_min = {result['wall_min']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
