# ---------------------------------------------------------------------------------------------
# measure.py  phase error, lock, jitter and step figures on waveforms
# ---------------------------------------------------------------------------------------------
"""Measurements on simulated waveforms: crossing times, detector phase error, lock, period jitter.

Every function refuses input it cannot measure (empty, unequal lengths, time running backwards,
not-a-number), raising MeasureError, so that a broken run is never read as a figure.

Sign convention (the detector's): the phase error of a reference cycle is
    e_k = t_div,k - t_ref,k
the divided edge at the detector input minus the reference edge at the detector clock pin.
e > 0: the divided edge came late, the DCO is slow; the detector then says q = 0.
"""
import math

import numpy as np


class MeasureError(ValueError):
    """The input can't be measured."""


def _series(t, v=None):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasureError("a waveform needs at least two time points")
    if not np.all(np.isfinite(t)):
        raise MeasureError("time holds a value that is not a number")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not rise strictly")
    if v is None:
        return t
    v = np.asarray(v, dtype=float)
    if v.shape != t.shape:
        raise MeasureError(f"time has {t.size} points and the signal {v.size}")
    if not np.all(np.isfinite(v)):
        raise MeasureError("the signal holds a value that is not a number")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, by linear interpolation between samples.

    edge: "rise" (from below to at-or-above), "fall", or "both".
    """
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge must be rise, fall or both, not {edge!r}")
    t, v = _series(t, v)
    above = v >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        change = change[above[change + 1]]
    elif edge == "fall":
        change = change[~above[change + 1]]
    t0, t1, v0, v1 = t[change], t[change + 1], v[change], v[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edges_from_times(times):
    """Check a list of edge times: finite and strictly rising."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or not np.all(np.isfinite(times)):
        raise MeasureError("edge times must be finite numbers")
    if times.size > 1 and np.any(np.diff(times) <= 0):
        raise MeasureError("edge times do not rise strictly")
    return times


def phase_errors(ref_edges, div_edges, period):
    """Detector phase error of each reference edge: the nearest divided edge minus the reference edge.

    A reference edge with no divided edge within half a reference period gives NaN (no comparison
    is possible there: the divider had not started, or the loop slipped a whole cycle).
    """
    ref = edges_from_times(ref_edges)
    div = edges_from_times(div_edges)
    if not period > 0:
        raise MeasureError("the reference period must be positive")
    errors = np.full(ref.size, np.nan)
    for k, t in enumerate(ref):
        i = int(np.searchsorted(div, t))
        candidates = div[max(i - 1, 0):i + 1]
        if candidates.size:
            nearest = candidates[np.argmin(np.abs(candidates - t))]
            if abs(nearest - t) <= period / 2:
                errors[k] = nearest - t
    return errors


def lock_cycles(errors, window=50e-12, flag=None):
    """Consecutive reference cycles, counted back from the last, whose phase error is within +-window.

    flag: optional per-cycle lock flag (1 = high); once given, a cycle counts only with it high.
    A NaN error breaks the run.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0:
        raise MeasureError("no phase errors to judge")
    if not window > 0:
        raise MeasureError("the lock window must be positive")
    good = np.abs(errors) <= window  # NaN compares False
    if flag is not None:
        flag = np.asarray(flag)
        if flag.shape != errors.shape:
            raise MeasureError("the lock flag needs one value a cycle")
        good &= flag.astype(bool)
    count = 0
    for ok in good[::-1]:
        if not ok:
            break
        count += 1
    return count


def periods(edges):
    """Periods between successive edges."""
    edges = edges_from_times(edges)
    if edges.size < 3:
        raise MeasureError("period jitter needs at least three edges")
    return np.diff(edges)


def period_jitter_pp(edges):
    """Peak-to-peak period jitter: the longest period less the shortest."""
    p = periods(edges)
    return float(p.max() - p.min())


def first_zero_crossing(errors, start=0):
    """Index of the first cycle at or after start where the phase error changes sign (or reaches 0)."""
    errors = np.asarray(errors, dtype=float)
    if not 0 <= start < errors.size or not math.isfinite(errors[start]):
        raise MeasureError("the step response has no finite starting error")
    first = np.sign(errors[start])
    for k in range(start + 1, errors.size):
        if math.isfinite(errors[k]) and np.sign(errors[k]) != first:
            return k
    return None


def settling_cycle(errors, band=20e-12, start=0):
    """First cycle from which the phase error stays within +-band to the end of the run (None if never)."""
    errors = np.asarray(errors, dtype=float)
    inside = np.abs(errors[start:]) <= band
    if inside.size == 0 or not inside[-1]:
        return None
    last_out = np.nonzero(~inside)[0]
    return start + (int(last_out[-1]) + 1 if last_out.size else 0)


def step_response(errors):
    """A step response's phase errors, every comparison present."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2:
        raise MeasureError("a step response needs at least two comparisons")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("a step response with a comparison missing can't be timed")
    if errors[0] == 0:
        raise MeasureError("the step response starts with no phase error: there is no step")
    return errors


def zero_time(errors):
    """First zero crossing of a step response, in cycles from the step.

    The phase error is taken as a straight line between the comparisons on each side of the
    crossing.
    """
    errors = step_response(errors)
    k = first_zero_crossing(errors)
    if k is None:
        raise MeasureError(f"the phase error does not cross zero in {errors.size} comparisons")
    before, after = errors[k - 1], errors[k]
    return (k - 1) + before / (before - after)


def settle_time(errors, band=20e-12):
    """Time from the step, in cycles, after which the phase error stays within +-band, and the
    first comparison that stays there.

    The phase error is taken as a straight line from the last comparison outside the band to the
    next, which may lie on the band's other side.
    """
    errors = step_response(errors)
    k = settling_cycle(errors, band)
    if k is None:
        raise MeasureError(f"the phase error does not settle within +-{band * 1e12:.0f} ps by the end of the run")
    if k == 0:
        raise MeasureError(f"the step is already within +-{band * 1e12:.0f} ps: no settling to time")
    before, after = errors[k - 1], errors[k]
    edge = math.copysign(band, before)
    return (k - 1) + (before - edge) / (before - after), k


def step_figures(errors, band=20e-12):
    """Interpolated zero crossing and settling time of a step response, and the first settled comparison."""
    settle, settled = settle_time(errors, band)
    return {"zero": zero_time(errors), "settle": settle, "settled": settled}


def step_match(measured, model, band=20e-12):
    """The model's step response against the measured one.

    The relative errors of the zero crossing and of the settling time, and the RMS difference of
    the two phase errors relative to the measured step, over the comparisons from the step to the
    later of the two first settled ones. error_pct is the largest of the three.
    """
    measured, model = step_response(measured), step_response(model)
    if model.size != measured.size:
        raise MeasureError(f"the model has {model.size} comparisons and the run {measured.size}")
    run, repeat = step_figures(measured, band), step_figures(model, band)
    zero = 100 * abs(repeat["zero"] - run["zero"]) / run["zero"]
    settle = 100 * abs(repeat["settle"] - run["settle"]) / run["settle"]
    window = max(run["settled"], repeat["settled"]) + 1
    rms = 100 * math.sqrt(float(np.mean((model[:window] - measured[:window]) ** 2))) / abs(measured[0])
    return {"zero": run["zero"], "settle": run["settle"], "zero_model": repeat["zero"],
            "settle_model": repeat["settle"], "window": window, "error_zero_pct": zero,
            "error_settle_pct": settle, "error_rms_pct": rms, "error_pct": max(zero, settle, rms)}


def levels_at(t, v, times, level):
    """Logic level of a waveform at given times (True: at or above level), by linear interpolation."""
    t, v = _series(t, v)
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or not np.all(np.isfinite(times)):
        raise MeasureError("sample times must be finite numbers")
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasureError("a sample time lies outside the waveform")
    return np.interp(times, t, v) >= level


def first_high(flag):
    """Index of the first cycle whose flag is high, or None if it never is."""
    flag = np.asarray(flag)
    if flag.ndim != 1 or flag.size == 0:
        raise MeasureError("no flag values to read")
    high = np.nonzero(flag.astype(bool))[0]
    return int(high[0]) if high.size else None


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` signals (pairs of time and value per signal).

    Returns (time, [values...]) for the first signal's time axis; all pairs must share it.
    """
    rows = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2 * columns:
                raise MeasureError(f"{path}:{number}: {len(words)} numbers where {2 * columns} were expected")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    time = data[:, 0]
    for j in range(1, columns):
        if not np.allclose(data[:, 2 * j], time, rtol=0, atol=1e-18):
            raise MeasureError(f"{path}: signal {j + 1} has its own time axis")
    _series(time)
    return time, [data[:, 2 * j + 1] for j in range(columns)]


def frequency_step(k_before, t_before, k_after, t_after, cycle):
    """Frequencies before and after a step, and the time at which their phase lines cross.

    The clock's period is modulated with a pattern that repeats every `cycle` edges (the
    divider's load), so each side is read over one whole pattern: its last cycle + 1 edges
    before the step and its first cycle + 1 after. Over a whole pattern the mean period and the
    mean edge offset are exact. For a first-order change of time constant tau the lines cross
    tau after the step starts, so the crossing less the step's own time is the delay of the
    path that moved the frequency.
    """
    if not (isinstance(cycle, (int, np.integer)) and cycle >= 2):
        raise MeasureError("the modulation cycle must be a whole number of edges, 2 or more")
    lines, indices = [], []
    for k, t, side in ((k_before, t_before, slice(-cycle - 1, None)), (k_after, t_after, slice(0, cycle + 1))):
        k = np.asarray(k, dtype=float)
        t = edges_from_times(t)
        if k.shape != t.shape or k.size < cycle + 1:
            raise MeasureError(f"a frequency line needs {cycle + 1} edges or more, one index each")
        k, t = k[side], t[side]
        if np.any(np.diff(k) != 1):
            raise MeasureError("the edges of a line must be consecutive")
        period = (t[-1] - t[0]) / cycle
        if not period > 0:
            raise MeasureError("edges do not advance with their index")
        lines.append((float(np.mean(t[:-1] - k[:-1] * period)), period))
        indices.append(k)
    (a0, p0), (a1, p1) = lines
    if indices[0][-1] >= indices[1][0]:
        raise MeasureError("the edges after the step must follow those before it")
    if abs(p0 - p1) < 1e-9 * p0:
        raise MeasureError("the frequency did not change at the step")
    crossing = (a1 - a0) / (p0 - p1)
    return {"f_before": 1 / p0, "f_after": 1 / p1, "t_cross": a0 + p0 * crossing}


def free_running(div_edges, t, code, n, gain, fine0):
    """Frequency of the ring over each divided period at fixed code fine0, and the period's middle.

    Each divided period is N ring periods at the frequency of the fine code's mean over it (code
    waveform t, code), less the part that differs from fine0 (gain in Hz per LSB). The divided
    edges at fixed code are the running sum of those periods; a quadratic through them against
    the cycle count gives each period as the quadratic's slope, so the crossings' interpolation
    error enters once, not in every difference.
    """
    div = edges_from_times(div_edges)
    t, code = _series(t, code)
    if div.size < 4:
        raise MeasureError("free-running frequency needs four or more divided edges")
    if div[0] < t[0] or div[-1] > t[-1]:
        raise MeasureError("a divided edge lies outside the code waveform")
    if not (gain > 0 and n > 0):
        raise MeasureError("the gain and the division ratio must be positive")
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (code[1:] + code[:-1]) / 2)))
    spans = np.diff(div)
    mean_code = np.diff(np.interp(div, t, area)) / spans
    fixed = n / (n / spans - gain * (mean_code - fine0))
    cycles = np.arange(div.size)
    curve, slope, _ = np.polyfit(cycles, np.concatenate(([0.0], np.cumsum(fixed))), 2)
    periods = slope + curve * (2 * cycles[:-1] + 1)
    return (div[1:] + div[:-1]) / 2, n / periods


def drift_line(times, freqs, reference):
    """Straight line through the frequency error in ppm of reference against time.

    Gives the error at the first time (start_ppm), the slope (ppm per us) and the larger error
    of the line's two ends (worst_ppm).
    """
    times = edges_from_times(times)
    freqs = np.asarray(freqs, dtype=float)
    if freqs.shape != times.shape or times.size < 3:
        raise MeasureError("a drift line needs three or more frequencies, one time each")
    if not np.all(np.isfinite(freqs)) or not reference > 0:
        raise MeasureError("frequencies and the reference must be finite, the reference positive")
    ppm = (freqs / reference - 1) * 1e6
    span = (times - times[0]) * 1e6
    slope, start = np.polyfit(span, ppm, 1)
    end = start + slope * span[-1]
    return {"start_ppm": float(start), "drift_ppm_per_us": float(slope), "worst_ppm": float(max(abs(start), abs(end)))}
