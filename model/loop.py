# ---------------------------------------------------------------------------------------------
# loop.py  time-domain runs of the loop model
# ---------------------------------------------------------------------------------------------
import numpy as np

from model import ctrl
from model.ctrl import LoopFilter
from model.plant import LinearDco, Plant

F_REF = 50e6
T_REF = 1.0 / F_REF


# ---------------------------------------------------------------------------------------------
# phase step in the tracking gear
# ---------------------------------------------------------------------------------------------
def step_response(f_dco_hz, kdco_hz_per_lsb, n, step_ps, cycles, alpha_shift=1, rho_shift=2, fine0=1024,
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
class Trace:
    """Per reference cycle: the codes held, the detector's sign and phase error, the flags."""

    FIELDS = ("band", "fine", "gear", "lock", "bb", "error_s", "freq_hz", "temp_c")

    def __init__(self):
        for name in self.FIELDS:
            setattr(self, name, [])

    def arrays(self):
        return {name: np.asarray(getattr(self, name), dtype=float) for name in self.FIELDS}

    def __len__(self):
        return len(self.band)


def run(logic, plant, cycles, temperature=None, until=None, trace=None):
    """Clock logic and plant together for up to `cycles` reference cycles.

    temperature(k) sets the die temperature of cycle k; until(outputs, k) ends the run early once
    it holds. Each cycle records the codes and gear the plant ran with, the decision, and the
    lock flag the logic raised on it. Returns the trace (extended when one is given).
    """
    trace = Trace() if trace is None else trace
    out = logic.outputs()
    for k in range(cycles):
        if temperature is not None:
            plant.temp_c = temperature(k)
        band, fine, gear = out.band, out.fine, out.gear
        bb, count = plant.cycle(band, fine, out.div_rst)
        out = logic.clock(bb, count)
        for name, value in (("band", band), ("fine", fine), ("gear", gear), ("lock", out.lock), ("bb", bb),
                            ("error_s", plant.phase_error_s), ("freq_hz", plant.freq_hz), ("temp_c", plant.temp_c)):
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
    leaves the ring silent.
    """

    def __init__(self, sigma_ps=0.0, offset_ps=0.0, window_ps=0.0, kick_ps=0.0, ring=None):
        self.sigma_ps, self.offset_ps = sigma_ps, offset_ps
        self.window_ps, self.kick_ps = window_ps, kick_ps
        self.ring = ring

    def plant(self, dco, n, temp_c, seed, cycles):
        ring_s = None if self.ring is None else self.ring.sequence(cycles + 1, seed)
        return Plant(dco, n, temp_c=temp_c, sigma_ps=self.sigma_ps, offset_ps=self.offset_ps,
                     window_ps=self.window_ps, kick_ps=self.kick_ps, seed=seed, f_ref=F_REF, ring_s=ring_s)


# ---------------------------------------------------------------------------------------------
# cold start
# ---------------------------------------------------------------------------------------------
COLD_LIMIT = 5000              # reference cycles (100 us): a start not locked by then counts as this long


AFTER_LOCK = 200              # reference cycles run on after the flag, so the gear shift is in the trace


def cold_start(dco, n, temp_c, detector, seed, limit=COLD_LIMIT, after=AFTER_LOCK):
    """Reference cycles from power-up to the lock flag (limit when it never rises), and the trace
    with `after` cycles more."""
    logic = new_logic(n)
    plant = detector.plant(dco, n, temp_c, seed, limit + after)
    trace = run(logic, plant, limit, until=lambda out, k: bool(out.lock))
    locked = bool(trace.lock and trace.lock[-1])
    cycles = len(trace) if locked else limit
    if locked and after:
        run(logic, plant, after, trace=trace)
    return cycles, trace, logic, plant


def gear_excursions(trace, n, span=8, direction=None):
    """Largest |mean frequency of the `span` cycles from a gear shift / (N f_ref) - 1|, per cent,
    and the number of shifts; direction 1 takes only shifts into tracking, -1 only shifts out of
    it (a hop's), None both.

    The code of a shift reaches the ring on the cycle after the one whose decision made it.
    """
    gear = np.asarray(trace.gear)
    freq = np.asarray(trace.freq_hz)
    change = np.diff(gear)
    picked = change != 0 if direction is None else change == direction
    shifts = np.nonzero(picked)[0] + 1
    worst = 0.0
    for k in shifts:
        window = freq[k + 1:k + 1 + span]
        if window.size == span:
            worst = max(worst, abs(window.mean() / (n * F_REF) - 1.0) * 100.0)
    return worst, shifts.size


# ---------------------------------------------------------------------------------------------
# temperature ramp
# ---------------------------------------------------------------------------------------------
RAMP_CYCLES = 50_000           # 1 ms
T_COLD, T_HOT = -40.0, 125.0
HOP_MARGIN = 256               # the outer eighth of the fine range


def carry_level(band_a, band_b):
    """Bank bits that change between two adjacent bands less one (0: no carry, 5: 31/32)."""
    return bin(band_a ^ band_b).count("1") - 1


def predicted_bands(dco, n, band, upward):
    """Bands the drift tracking walks through from `band` over the whole ramp.

    The ring speeds up with temperature where the fixed-code coefficient is positive, so the
    fine word falls and the logic hops to the next slower band (band + 1) near the low rail.
    """
    target = n * F_REF
    start, end = (T_COLD, T_HOT) if upward else (T_HOT, T_COLD)
    bands = [band]
    for temp in np.linspace(start, end, 34):
        b = bands[-1]
        low, high = dco.freq(b, HOP_MARGIN, temp), dco.freq(b, 2047 - HOP_MARGIN, temp)
        while low > target and b < 63:
            b += 1
            bands.append(b)
            low = dco.freq(b, HOP_MARGIN, temp)
        while high < target and b > 0:
            b -= 1
            bands.append(b)
            high = dco.freq(b, 2047 - HOP_MARGIN, temp)
    return bands


def ramp_plan(dco, detector, seed):
    """The ramp to run: direction and N whose drift crosses the highest bank carry, and among
    those the one whose cold-start code lies nearest the rail the drift moves toward.

    Each candidate's cold start is run at its start temperature (from the model without
    mismatch) to find the code the logic locks at. None when no N locks at either end.
    """
    candidates = []
    for upward in (True, False):
        temp = T_COLD if upward else T_HOT
        for n in range(14, 23):
            cycles, trace, logic, _ = cold_start(dco, n, temp, detector, seed, after=0)
            if cycles >= COLD_LIMIT:
                continue
            band, fine = trace.band[-1], trace.fine[-1]
            bands = predicted_bands(dco, n, band, upward)
            level = max((carry_level(a, b) for a, b in zip(bands[:-1], bands[1:])), default=-1)
            falling = dco.freq(band, 2047, T_HOT) > dco.freq(band, 2047, T_COLD)
            rail = fine if falling == upward else 2047 - fine
            candidates.append((level, -rail, n, upward, band, fine, bands))
    if not candidates:
        return None
    level, rail, n, upward, band, fine, bands = max(candidates, key=lambda c: (c[0], c[1]))
    return dict(n=n, upward=upward, band=band, fine=fine, carry_level=level, rail_distance=-rail, bands=bands)


def ramp(dco, n, upward, detector, seed, cycles=RAMP_CYCLES):
    """Cold start at the ramp's first temperature, then 165 C in `cycles` from the lock flag.

    Returns the figures of the ramp, its trace (cold start included) and the ramp's first cycle.
    A cold start that never locks counts as one loss of lock, half a period of phase and no hop.
    """
    start, end = (T_COLD, T_HOT) if upward else (T_HOT, T_COLD)
    logic = new_logic(n)
    plant = detector.plant(dco, n, start, seed, COLD_LIMIT + cycles)
    trace = run(logic, plant, COLD_LIMIT, until=lambda out, k: bool(out.lock))
    if not (trace.lock and trace.lock[-1]):
        return dict(ramp_unlocks=1, ramp_phase_ps=T_REF / 2 * 1e12, ramp_hops=0, locked=False), trace, len(trace)
    first = len(trace)
    run(logic, plant, cycles, temperature=lambda k: start + (end - start) * (k + 1) / cycles, trace=trace)
    figures = ramp_figures(trace, first)
    figures["ramp_preload_error_lsb"] = preload_error(dco, trace, first)
    return figures, trace, first


def matching_fine(dco, band, freq_hz, temp_c):
    """The fine code of `band` nearest freq_hz (may lie past a rail: extrapolated by the local gain)."""
    low, high = 0, 2047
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


def preload_error(dco, trace, first):
    """Largest |code the hop loaded - code of the same frequency in the new band|, LSB, over the
    hops from cycle `first` on."""
    band, fine, temp = trace.band, trace.fine, trace.temp_c
    worst = 0.0
    for k in range(max(first, 1), len(band)):
        if band[k] != band[k - 1]:
            held = dco.freq(band[k - 1], fine[k - 1], temp[k])
            worst = max(worst, abs(fine[k] - matching_fine(dco, band[k], held, temp[k])))
    return worst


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
