# ---------------------------------------------------------------------------------------------
# loop.py  time-domain runs of the loop model
# ---------------------------------------------------------------------------------------------
import numpy as np

from model import ctrl
from model.ctrl import LoopFilter
from model.plant import T_CKDIV_PS, T_CQ_PS, LinearDco, Plant

F_REF = 50e6
T_REF = 1.0 / F_REF


# ---------------------------------------------------------------------------------------------
# phase step in the tracking gear
# ---------------------------------------------------------------------------------------------
def step_response(f_dco_hz, kdco_hz_per_lsb, n, step_ps, cycles, alpha_shift=ctrl.RESET_GAINS[2],
                  rho_shift=ctrl.RESET_GAINS[3], fine0=1024,
                  sigma_ps=0.0, offset_ps=0.0, seed=1, integ0=None):
    """Phase error (s) at each comparison from the first after the step, positive with the
    divided edge late, as model.measure.phase_errors gives it on a waveform.

    The ring runs at f_dco_hz on fine0, the code held at the step, and the divided edge is
    step_ps late at the first comparison. The filter's integrator starts at integ0 (with its
    fraction bits; fine0 and no fraction by default). Both of its gears carry the tracking gains,
    so the shift at the first update adds nothing and the run is in the tracking gear throughout.
    """
    if cycles < 1:
        raise ValueError("a step response needs at least one comparison")
    plant = Plant(LinearDco(f_dco_hz, kdco_hz_per_lsb, fine0), n, sigma_ps=sigma_ps, offset_ps=offset_ps,
                  seed=seed, f_ref=F_REF)
    plant.preset(step_ps * 1e-12, 0, fine0)
    integ = fine0 << ctrl.FRACTION if integ0 is None else int(integ0)
    if not 0 <= integ <= ctrl.INTEG_MAX:
        raise ValueError(f"integrator start {integ} outside the filter's range")
    loop_filter = LoopFilter(alpha1=alpha_shift, rho1=rho_shift, alpha2=alpha_shift, rho2=rho_shift,
                             shift_at=1, integ=integ, fine=fine0)
    fine = fine0
    errors = np.empty(cycles)
    for k in range(cycles):
        bb, _ = plant.cycle(0, fine, 0)
        errors[k] = plant.phase_error_s
        fine = loop_filter.update(bb)
    return errors


# ---------------------------------------------------------------------------------------------
# closed loop with the whole logic
# ---------------------------------------------------------------------------------------------
# causes of a gear shift, as the traces code them
ACQUIRED, HOP, HOP_END, LOSS, REGISTER, UNEXPLAINED = range(1, 7)
SHIFT_CAUSES = {ACQUIRED: "acquisition into tracking", HOP: "shift down at a drift hop",
                HOP_END: "shift up at the end of the hop timer", LOSS: "shift down at a loss of lock",
                REGISTER: "shift down at a register write", UNEXPLAINED: "unexplained"}


class Trace:
    """Per reference cycle: the codes held, the integrator, the detector's sign and phase error,
    the flags and the sequence's state and phase.

    shift is the cause of the gear shift the gear column shows on that cycle, 0 where there is
    none; integ is the integrator in LSB, fraction included.
    """

    FIELDS = ("band", "fine", "integ", "gear", "shift", "lock", "bb", "error_s", "freq_hz", "temp_c", "state",
              "phase")

    def __init__(self):
        for name in self.FIELDS:
            setattr(self, name, [])
        self.pending = 0                  # cause of the shift on the last clock, shown on the next cycle
        self.last_down = 0                # cause of the last shift out of tracking

    def arrays(self):
        return {name: np.asarray(getattr(self, name), dtype=float) for name in self.FIELDS}

    def __len__(self):
        return len(self.band)


def losses(out):
    return out.status >> 10 & 63


def shift_cause(before, after, wrote, last_down):
    """Cause of the gear shift between two outputs of the logic, 0 when the gear holds.

    wrote is true when a register write was taken on that clock; last_down is the cause of the
    last shift out of tracking.
    """
    if after.gear == before.gear:
        return 0
    if after.gear > before.gear:
        return HOP_END if last_down == HOP else ACQUIRED
    if wrote:
        return REGISTER
    if losses(after) != losses(before) or (before.lock and not after.lock):
        return LOSS
    if after.band != before.band:
        return HOP
    return UNEXPLAINED


def run(logic, plant, cycles, temperature=None, until=None, trace=None, writes=None):
    """Clock logic and plant together for up to `cycles` reference cycles.

    temperature(k) sets the die temperature of cycle k; until(outputs, k) ends the run early once
    it holds; writes maps a cycle to the (address, data) written before its clock. Each cycle
    records the codes and gear the plant ran with, the decision, and the lock flag the logic
    raised on it. Returns the trace (extended when one is given).
    """
    trace = Trace() if trace is None else trace
    writes = writes or {}
    scale = 1 << ctrl.FRACTION
    out = logic.outputs()
    for k in range(cycles):
        if temperature is not None:
            plant.temp_c = temperature(k)
        wrote = writes.get(k)
        if wrote is not None:
            logic.write(*wrote)
        before = out
        held = (out.band, out.fine, logic.integ / scale, out.gear, trace.pending, logic.state, logic.phase)
        bb, count = plant.cycle(out.band, out.fine, out.div_rst)
        out = logic.clock(bb, count)

        trace.pending = shift_cause(before, out, wrote is not None, trace.last_down)
        if trace.pending and out.gear < before.gear:
            trace.last_down = trace.pending
        for name, value in zip(("band", "fine", "integ", "gear", "shift", "state", "phase"), held):
            getattr(trace, name).append(value)
        for name, value in (("lock", out.lock), ("bb", bb), ("error_s", plant.phase_error_s),
                            ("freq_hz", plant.freq_hz), ("temp_c", plant.temp_c)):
            getattr(trace, name).append(value)
        if until is not None and until(out, k):
            break
    return trace


def new_logic(n):
    """The logic out of reset, its divide ratio written on the first clock of the bias wait."""
    logic = ctrl.Controller()
    logic.reset()
    logic.write(ctrl.CTRL, 1 << 10 | 1 << 8 | n)          # drift tracking on, enabled, N
    return logic


class Detector:
    """The detector and ring figures a run needs, from the block fits and the noise analysis.

    ring draws the free-running ring's seeded noise for each run (model.noise.RingNoise); None
    leaves the ring silent. t_cq_ps and t_ckdiv_ps are the divider restart's delays (Plant).
    """

    def __init__(self, sigma_ps=0.0, offset_ps=0.0, window_ps=0.0, kick_ps=0.0, ring=None,
                 t_cq_ps=T_CQ_PS, t_ckdiv_ps=T_CKDIV_PS):
        self.sigma_ps, self.offset_ps = sigma_ps, offset_ps
        self.window_ps, self.kick_ps = window_ps, kick_ps
        self.ring = ring
        self.t_cq_ps, self.t_ckdiv_ps = t_cq_ps, t_ckdiv_ps

    def plant(self, dco, n, temp_c, seed, cycles):
        ring_s = None if self.ring is None else self.ring.sequence(cycles + 1, seed)
        return Plant(dco, n, temp_c=temp_c, sigma_ps=self.sigma_ps, offset_ps=self.offset_ps,
                     window_ps=self.window_ps, kick_ps=self.kick_ps, seed=seed, f_ref=F_REF, ring_s=ring_s,
                     t_cq_ps=self.t_cq_ps, t_ckdiv_ps=self.t_ckdiv_ps)


# ---------------------------------------------------------------------------------------------
# gear shifts
# ---------------------------------------------------------------------------------------------
def gear_shifts(trace, n, span=8):
    """Every gear shift of a trace: its cycle, the gear change (+1 into tracking), its cause and
    |mean frequency of the `span` cycles from it / (N f_ref) - 1| in per cent, None where the
    trace ends first.

    The code of a shift reaches the ring on the cycle after the one whose decision made it.
    """
    gear = np.asarray(trace.gear)
    freq = np.asarray(trace.freq_hz)
    shifts = []
    for k in np.nonzero(np.diff(gear))[0] + 1:
        window = freq[k + 1:k + 1 + span]
        excursion = abs(window.mean() / (n * F_REF) - 1.0) * 100.0 if window.size == span else None
        shifts.append(dict(cycle=int(k), change=int(gear[k] - gear[k - 1]), cause=int(trace.shift[k]),
                           excursion_pct=excursion))
    return shifts


def gear_excursions(trace, n, span=8, direction=None):
    """Largest excursion of gear_shifts in per cent (None when no shift has its whole window) and
    the number of shifts; direction 1 takes only shifts into tracking, -1 only shifts out of it,
    None both."""
    picked = [s for s in gear_shifts(trace, n, span) if direction is None or s["change"] == direction]
    measured = [s["excursion_pct"] for s in picked if s["excursion_pct"] is not None]
    return max(measured, default=None), len(picked)


def worst_shift(shifts):
    """The shift of largest excursion among those measured; None when none is."""
    measured = [s for s in shifts if s["excursion_pct"] is not None]
    return max(measured, key=lambda s: s["excursion_pct"], default=None)


# ---------------------------------------------------------------------------------------------
# cold start
# ---------------------------------------------------------------------------------------------
COLD_LIMIT = 5000              # reference cycles (100 us) a start may take to raise the lock flag
AFTER_LOCK = 200               # reference cycles run on after the flag, so the gear shift is in the trace


def cold_start(dco, n, temp_c, detector, seed, limit=COLD_LIMIT, after=AFTER_LOCK):
    """Reference cycles from power-up to the lock flag (None when it never rises within limit),
    and the trace with `after` cycles more."""
    logic = new_logic(n)
    plant = detector.plant(dco, n, temp_c, seed, limit + after)
    trace = run(logic, plant, limit, until=lambda out, k: bool(out.lock))
    cycles = len(trace) if trace.lock and trace.lock[-1] else None
    if cycles and after:
        run(logic, plant, after, trace=trace)
    return cycles, trace, logic, plant


CAL_PHASES = ("bias_wait", "search", "end_check", "home", "neighbour")
PHASE_NAMES = {ctrl.P_SEARCH: "search", ctrl.P_END: "end_check", ctrl.P_HOME: "home", ctrl.P_HOME2: "home",
               ctrl.P_NB1: "neighbour", ctrl.P_NB2: "neighbour"}


def calibration_cycles(trace, locked_at=None):
    """Cycles spent in each calibration phase up to the lock flag, `cal` the cycles from reset to
    the end of the neighbour's timing, and `return` from there to the flag when locked_at (the
    cycles to the flag) is given.

    A rail hop's home and neighbour rounds count with the first ones. A trace that times no
    neighbour holds no calibration time, which is an error.
    """
    end = len(trace) if locked_at is None else locked_at
    if end > len(trace.state) or len(trace.phase) != len(trace.state):
        raise ValueError("the trace holds no sequence state for every cycle")
    counts = dict.fromkeys(CAL_PHASES, 0)
    last = None
    for k in range(end):
        name = "bias_wait" if trace.state[k] == ctrl.S_WAIT else PHASE_NAMES.get(trace.phase[k])
        if name is None:
            continue
        counts[name] += 1
        if name == "neighbour":
            last = k
    if last is None:
        raise ValueError("the calibration timed no neighbour")
    counts["cal"] = last + 1
    if locked_at is not None:
        counts["return"] = locked_at - counts["cal"]
    return counts


# ---------------------------------------------------------------------------------------------
# temperature ramp
# ---------------------------------------------------------------------------------------------
RAMP_CYCLES = 50_000           # 1 ms
T_COLD, T_HOT = -40.0, 125.0
FINE_MAX = ctrl.FINE_MAX
LOW_EDGE, HIGH_EDGE = 256, 1792   # the outer eighths: fine below LOW_EDGE or from HIGH_EDGE up
START_MARGIN = 32              # a start code lies this far inside the outer eighths at least
REACH_MARGIN = 64              # past the edge: over three sigma of one bank unit's mismatch, 19 LSB
WALK_STEPS = 166               # temperatures 1 C apart
OVERRIDE_HOLD = 4              # cycles the override holds the chosen code before its release


def carry_level(band_a, band_b):
    """Bank bits that change between two adjacent bands less one (0: no carry, 5: 31/32)."""
    return bin(band_a ^ band_b).count("1") - 1


def ramp_ends(upward):
    return (T_COLD, T_HOT) if upward else (T_HOT, T_COLD)


def matching_fine(dco, band, freq_hz, temp_c):
    """The fine code of `band` nearest freq_hz (may lie past a rail: extrapolated by the local gain)."""
    low, high = 0, FINE_MAX
    if dco.freq(band, high, temp_c) < freq_hz or dco.freq(band, low, temp_c) > freq_hz:
        edge = high if dco.freq(band, high, temp_c) < freq_hz else low
        return edge + (freq_hz - dco.freq(band, edge, temp_c)) / dco.lsb_hz(band, edge, temp_c)
    while high - low > 1:
        middle = (low + high) // 2
        if dco.freq(band, middle, temp_c) < freq_hz:
            low = middle
        else:
            high = middle
    f_low, f_high = dco.freq(band, low, temp_c), dco.freq(band, high, temp_c)
    return low + (freq_hz - f_low) / (f_high - f_low)


def freq_at(dco, band, code, temp_c):
    """Frequency at a fractional fine code, between the integer codes either side."""
    if not 0 <= code <= FINE_MAX or not np.isfinite(code):
        raise ValueError(f"fine code {code} outside the range")
    low = min(int(code), FINE_MAX - 1)
    f_low = dco.freq(band, low, temp_c)
    return f_low + (code - low) * (dco.freq(band, low + 1, temp_c) - f_low)


def ramp_walk(dco, n, band, upward):
    """Hops (temperature, band, next band) the drift tracking makes from `band` over the ramp.

    The word is the code of N f_ref in the band at each temperature, and a hop is counted where
    it lies REACH_MARGIN past the outer eighth's edge, so that a bank sample with mismatch still
    makes it. The ring speeds up with temperature where the fixed-code coefficient is positive,
    so the word falls and the logic hops to the next slower band (band + 1).
    """
    target = n * F_REF
    hops = []
    for temp in np.linspace(*ramp_ends(upward), WALK_STEPS):
        while True:
            code = matching_fine(dco, band, target, temp)
            if code < LOW_EDGE - REACH_MARGIN and band < 63:
                step = 1
            elif code >= HIGH_EDGE + REACH_MARGIN and band > 0:
                step = -1
            else:
                break
            if hops and hops[-1][1] == band + step:
                break                                      # the two bands do not overlap here
            hops.append((float(temp), band, band + step))
            band += step
    return hops


def ramp_plans(dco, detector=None, seed=1):
    """The ramps to run: one whose drift hops across level 0 and one across the worst carry
    the drift reaches, a single plan where one ramp does both.

    For each N and direction the ramp starts at the lock code nearest the rail the drift moves
    toward that lies START_MARGIN inside the outer eighths. Among the ramps that cross a level,
    the one that crosses it at its earliest hop comes first, so that fewer hops stand before it;
    then one whose cold start (run when a detector is given) locks in that code's band, so that
    it needs no move; then the start nearest its rail, the lower N and the rising ramp.
    """
    candidates = []
    for upward in (True, False):
        start = ramp_ends(upward)[0]
        for n in range(14, 23):
            best = None
            for band, fine in dco.lock_code(n * F_REF, start):
                if not LOW_EDGE + START_MARGIN <= fine < HIGH_EDGE - START_MARGIN:
                    continue
                walk = ramp_walk(dco, n, band, upward)
                if not walk:
                    continue
                distance = fine - LOW_EDGE if walk[0][2] > band else HIGH_EDGE - 1 - fine
                if best is None or distance < best["rail_distance"]:
                    best = dict(n=n, upward=upward, band=band, fine=fine, rail_distance=distance, walk=walk,
                                levels=[carry_level(a, b) for _, a, b in walk], cold_band=None)
            if best is None:
                continue
            if detector is not None:
                cycles, trace, logic, _ = cold_start(dco, n, start, detector, seed, after=0)
                best["cold_band"] = logic.outputs().band if cycles else None
            candidates.append(best)
    if not candidates:
        return []

    def nearest(group, level):
        return min(group, key=lambda c: (c["levels"].index(level), c["cold_band"] != c["band"], c["rail_distance"],
                                         c["n"], not c["upward"]))

    worst = max(max(c["levels"]) for c in candidates)
    carry = nearest([c for c in candidates if worst in c["levels"]], worst)
    level0 = [c for c in candidates if 0 in c["levels"]]
    plans = []
    if level0:
        first = nearest(level0, 0)
        if first is carry:
            kind = f"across levels 0 and {worst}" if worst else "across level 0"
            return [dict(first, kind=kind, cross=sorted({0, worst}))]
        plans.append(dict(first, kind="across level 0", cross=[0]))
    plans.append(dict(carry, kind=f"across level {worst}", cross=[worst]))
    return plans


def ramp(dco, plan, detector, seed, cycles=RAMP_CYCLES):
    """Cold start at the ramp's first temperature, a move to the plan's band where the cold
    start locked in another, then 165 C in `cycles`.

    The move writes what a user would: FINE with the band's code of N f_ref and BAND with the
    override bit, then BAND without it, which hands that code to the loop; the ramp starts once
    the lock flag is high in the tracking gear. Returns (figures, reason, trace, first cycle of
    the ramp); figures is None, and reason says why, when the loop never locks.
    """
    n, band = plan["n"], plan["band"]
    start, end = ramp_ends(plan["upward"])
    logic = new_logic(n)
    plant = detector.plant(dco, n, start, seed, 2 * COLD_LIMIT + OVERRIDE_HOLD + 3 + cycles)
    trace = run(logic, plant, COLD_LIMIT, until=lambda out, k: bool(out.lock))
    if not (trace.lock and trace.lock[-1]):
        return None, f"no lock flag within {COLD_LIMIT} cycles of the cold start", trace, len(trace)

    moved = logic.outputs().band != band
    fine = int(round(min(max(matching_fine(dco, band, n * F_REF, start), 0), FINE_MAX)))
    if moved:
        release = 2 + OVERRIDE_HOLD
        writes = {0: (ctrl.FINE, fine), 1: (ctrl.BAND, 1 << 7 | band), release: (ctrl.BAND, band)}
        run(logic, plant, release + 1, trace=trace, writes=writes)
        # A logic that drops the flag or the gear at the release may do so a cycle or two later,
        # so the first cycles after it never start the ramp.
        run(logic, plant, COLD_LIMIT, trace=trace, until=lambda out, k: k >= 3 and bool(out.lock) and out.gear == 1)
        out = logic.outputs()
        if not (out.lock and out.gear == 1):
            return None, f"no lock flag in the tracking gear within {COLD_LIMIT} cycles of the move", trace, len(trace)

    first = len(trace)
    held = logic.outputs()
    run(logic, plant, cycles, temperature=lambda k: start + (end - start) * (k + 1) / cycles, trace=trace)
    figures = ramp_figures(trace, first)
    found = hops(dco, trace, first)
    figures.update(moved=int(moved), start_band=held.band, start_fine=held.fine, landed=int(held.band == band),
                   levels=[h["level"] for h in found], hop_list=found,
                   preload_error_lsb=max((h["error_lsb"] for h in found), default=None))
    return figures, "", trace, first


def hops(dco, trace, first):
    """The band hops from cycle `first` on: cycle, bands, carry level, temperature and preload
    error, |code loaded - code of the held frequency in the new band| in LSB.

    The held frequency is the old band's at the integrator's code on the cycle before the hop.
    The code loaded is that code plus the step the hop added to the integrator: the integrator's
    change less the continuity term of a gear shift on the same clock, (|p after| - |p before|)
    times the sign before, p being the proportional part of the word. The sign's own integral
    step, an eighth of an LSB in the acquisition gear, stays in.
    """
    band, fine, integ, temp = trace.band, trace.fine, trace.integ, trace.temp_c
    if len(integ) != len(band):
        raise ValueError("the trace holds no integrator for every cycle")
    found = []
    for k in range(max(first, 1), len(band)):
        if band[k] == band[k - 1]:
            continue
        before, after = integ[k - 1], integ[k]
        p_before, p_after = fine[k - 1] - int(before), fine[k] - int(after)
        added = after - before + np.sign(p_before) * (abs(p_after) - abs(p_before))
        held = freq_at(dco, band[k - 1], before, temp[k])
        error = abs(before + added - matching_fine(dco, band[k], held, temp[k]))
        if not np.isfinite(error):
            raise ValueError(f"no preload error at the hop of cycle {k}")
        found.append(dict(cycle=k, band_from=int(band[k - 1]), band_to=int(band[k]),
                          level=carry_level(int(band[k - 1]), int(band[k])), temp_c=float(temp[k]),
                          error_lsb=float(error)))
    return found


def preload_error(dco, trace, first):
    """Largest preload error over the hops from cycle `first` on, LSB; None with no hop."""
    return max((h["error_lsb"] for h in hops(dco, trace, first)), default=None)


def ramp_figures(trace, first):
    """Losses of lock, peak |phase error| and band hops from cycle `first` (the first of the ramp,
    after the lock flag rose) to the end of the trace."""
    lock = np.asarray(trace.lock[first - 1:], dtype=int)
    error = np.asarray(trace.error_s[first:], dtype=float)
    band = np.asarray(trace.band[first - 1:], dtype=int)
    if lock.size < 2:
        raise ValueError("the ramp holds no cycles")
    unlocks = int(np.count_nonzero((lock[1:] == 0) & (lock[:-1] == 1)))
    # a comparison with no divided edge near it (a restarted divider) counts as half a period off
    error = np.where(np.isfinite(error), np.abs(error), T_REF / 2)
    return dict(ramp_unlocks=unlocks, ramp_phase_ps=float(error.max() * 1e12),
                ramp_hops=int(np.count_nonzero(np.diff(band))), locked=True)
