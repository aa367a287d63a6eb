#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# dco_post.py  band table and figures of the dco bench
# ---------------------------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

import numpy as np

BANDS = 64
FINE_MAX = 2047
# bands the deck simulates at both fine codes (and band 63 at fine 0): the fit's anchors, and both
# bands of every carry (0/1, 1/2, 3/4, 7/8, 15/16, 31/32)
SIMULATED = tuple(range(9)) + (15, 16, 31, 32)
# blocks of the fit: first band, last band (fine 0 has band 63; see block_scales for full fine).
# A band of a block is its first band plus the period its lower bits add in the bands below,
# scaled to meet the block's last band. Against full sweeps of all 64 bands at five points
# (tt -40 C 1.71 V, ss 125 C 1.71 V, ff -40 C 1.89 V, ff 125 C 1.89 V, tt 125 C 1.89 V) the
# fitted bands lie within 0.50-0.72 %, the worst in the middle of block 32 (bands 40-43).
BLOCKS = ((8, 15), (16, 31), (32, 63))
# least periods between a code step and the first crossing read, by kind of step: after a band
# step the ring and the dco's bias nodes settle to ~1e-4 in 2 periods; after a start from the
# operating point (the ring stopped there) read after 10 or more (at ss, 125 C -4e-4 is left
# after 6 to 14 periods, the slow tail of the floating band plates); after a fine-code step the
# DAC's current leaves 2e-4 after 5 periods at ss, 125 C
SETTLE = {0: 2.0, 1: 10.0, 2: 5.0}
SETTLE_START = SETTLE[1]
# a fitted band may sit this far (relative frequency) from a simulated band it predicts: under
# the least band step (0.9-1.25 % at the 12 points), so a bank bit off by a unit, a whole step at
# its carry, fails. The floating plates' history alone moves a band by 0.2-0.4 %; at the 12
# points the fit is 0.1-0.8 % off the bands it predicts, and the overlap figure carries the fit's
# worst error as its guard.
FIT_TOLERANCE = 0.009
BAND_FIELDS = ("band", "fine", "f_hz", "settle", "start")
TEMP_FIELDS = ("tc_band", "tc_fine", "tc_temp", "tc_f_hz", "tc_settle", "dco_w")
LOOP_FIELDS = ("lc_band", "lc_fine", "lc_vdd", "lc_f_hz", "lc_settle", "margin_n_v", "margin_p_v")
STEP_FIELDS = ("st_band", "st_fine", "st_temp", "st_f_hz", "st_settle", "st_start")
# hop steps: a level's step is the fine code of band b + 1 that runs at band b's frequency at the
# up hop's word (HOP_LOW in model/ctrl.py), less that word, in fine LSB. Band b + 1's code is
# read by inverse quadratic interpolation through its three codes across the landing span, and
# past them linearly from the nearest two, as the model's matching_fine extrapolates past a rail.
HOP_WORD = 256
LAND_CODES = (256, 1024, 1792)
LEVELS = 6
COLD_C, HOT_C = -40.0, 125.0
# a margin left at the deck's start value means no period was measured
NO_MARGIN_V = 10.0
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


class BenchError(Exception):
    """The deck's output is missing, empty or not what the deck writes."""


def parse(text):
    """The (name, value) pairs of the file in order; any other non-blank line is an error."""
    pairs = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise BenchError(f"line {number} is not 'name = number': {line.strip()!r}")
        try:
            pairs.append((match[1], float(match[2])))
        except ValueError:
            raise BenchError(f"line {number} has no number: {line.strip()!r}") from None
    if not pairs:
        raise BenchError("no records")
    return pairs


def records(pairs, names):
    """Group consecutive pairs into records of the given field names (in that order)."""
    found = [value for value in pairs if value[0] in names]
    if len(found) % len(names):
        raise BenchError(f"incomplete record of {', '.join(names)}")
    out = []
    for start in range(0, len(found), len(names)):
        chunk = found[start:start + len(names)]
        if [name for name, _ in chunk] != list(names):
            raise BenchError(f"record out of order: {[name for name, _ in chunk]}")
        out.append({name: value for name, value in chunk})
    return out


def check_settled(runs, field, least):
    """Refuse records whose frequency was read fewer than `least` periods after the step."""
    early = [run for run in runs if run[field] < least]
    if early:
        run = min(early, key=lambda r: r[field])
        raise BenchError(f"{len(early)} record(s) read before settling ({field} {run[field]:.2f} < {least} periods)")


def check_band_settled(runs):
    """Band records by their kind of step (band, operating point, fine code)."""
    for run in runs:
        if run["start"] not in SETTLE:
            raise BenchError(f"unknown kind of step {run['start']:g} at band {run['band']:g}")
    for kind, least in SETTLE.items():
        check_settled([run for run in runs if run["start"] == kind and run["f_hz"] > 0], "settle", least)


def simulated_table(runs):
    """Array (64, 2) of simulated frequencies in Hz, NaN where not simulated: column 0 at fine 0,
    column 1 at full fine. A band read twice keeps its first (list) reading."""
    table = np.full((BANDS, 2), np.nan)
    for run in runs:
        band, fine = int(round(run["band"])), int(round(run["fine"]))
        if not 0 <= band < BANDS or fine not in (0, FINE_MAX):
            raise BenchError(f"unexpected code band {band} fine {fine}")
        if run["f_hz"] <= 0:
            raise BenchError(f"no oscillation measured at band/fine {band}/{fine}")
        column = 0 if fine == 0 else 1
        if np.isnan(table[band, column]):
            table[band, column] = run["f_hz"]
    missing = [f"{b}/{fine}" for b in SIMULATED for fine, c in ((0, 0), (FINE_MAX, 1)) if np.isnan(table[b, c])]
    missing += ["63/0"] if np.isnan(table[63, 0]) else []
    if missing:
        raise BenchError(f"missing band/fine: {', '.join(missing)}")
    return table


def block_scales(periods):
    """Each block's scale, per column: (T(last) - T(first)) / (T(last - first) - T(0)); block 32 at
    full fine takes fine 0's scale plus the difference of the two columns' scales in block 16."""
    scales = np.zeros((len(BLOCKS), 2))
    for i, (first, last) in enumerate(BLOCKS):
        for column in (0, 1) if i < 2 else (0,):
            t = periods[:, column]
            scales[i, column] = (t[last] - t[first]) / (t[last - first] - t[0])
    scales[2, 1] = scales[2, 0] + scales[1, 1] - scales[1, 0]
    return scales


def block_period(periods, scales, band, column, block=None):
    """A band's period from a block's first band (its own block unless given) and the period its
    lower bits add in the bands below, scaled."""
    if block is None:
        block = max(i for i, (first, _) in enumerate(BLOCKS) if band >= first)
    first = BLOCKS[block][0]
    t = periods[:, column]
    return t[first] + (t[band - first] - t[0]) * scales[block, column]


def fit(simulated):
    """The band table with the bands between filled in (Hz), and the fit's error at every
    simulated band it predicts but does not use: bands 16 and 32 from the block below (bit 4
    twice bit 3, bit 5 twice bit 4), and any other simulated band outside the anchors.
    Returns (table, fitted mask, {(band, fine): fitted over simulated frequency, less 1})."""
    periods = 1.0 / simulated
    if np.any(periods[1:] <= periods[0]):
        raise BenchError("a band runs faster than band 0 (band order)")
    scales = block_scales(periods)
    filled = periods.copy()
    for band in range(BANDS):
        for column in (0, 1):
            if np.isnan(filled[band, column]):
                filled[band, column] = block_period(filled, scales, band, column)
    anchors = set(SIMULATED) - {16, 32}
    errors = {}
    for band in range(BANDS):
        for column, fine in ((0, 0), (1, FINE_MAX)):
            if np.isnan(simulated[band, column]) or band in anchors or (band, column) == (63, 0):
                continue
            block = {16: 0, 32: 1}.get(band)
            predicted = block_period(filled, scales, band, column, block)
            errors[(band, fine)] = periods[band, column] / predicted - 1.0
    return 1.0 / filled, np.isnan(simulated), errors


def overlaps_pct(table):
    """Overlap of band b and the slower band b+1, per cent of the smaller fine span."""
    lo, hi = table[:, 0], table[:, 1]
    span = hi - lo
    if np.any(span <= 0):
        raise BenchError("a band's frequency does not rise with the fine code")
    if np.count_nonzero(np.diff(lo) >= 0) > len(lo) // 2:
        raise BenchError("frequency rises with the band code over most of the table (band order)")
    return (hi[1:] - lo[:-1]) / np.minimum(span[:-1], span[1:]) * 100.0


def order_errors(table, pairs):
    """Adjacent band pairs b/b+1 (of those given) in which the higher band code runs faster at
    fine 0 (a non-monotonic bank: a band search that assumes the order can be led astray there)."""
    return int(sum(table[b + 1, 0] >= table[b, 0] for b in pairs))


def nearest_band(table, target_hz=1.0e9):
    """The band whose fine-span middle lies nearest the target."""
    return int(np.argmin(np.abs(table.mean(axis=1) - target_hz)))


def lsb_ppm(table, band):
    """The mean fine LSB of a band as a share of its mid frequency, ppm."""
    lo, hi = table[band]
    return (hi - lo) / FINE_MAX / ((hi + lo) / 2) * 1e6


def tc_pct_per_c(temps):
    """Signed temperature coefficient from two (temperature, frequency) records, %/C."""
    if len(temps) != 2:
        raise BenchError(f"expected 2 temperature records, got {len(temps)}")
    (t0, f0), (t1, f1) = [(r["tc_temp"], r["tc_f_hz"]) for r in temps]
    if f0 <= 0 or f1 <= 0 or t0 == t1:
        raise BenchError("temperature runs did not measure a frequency")
    return (f1 - f0) / ((f1 + f0) / 2) / (t1 - t0) * 100.0


def loop_code(runs):
    """Pushing (%/V) and the starving devices' least margins (V) from the three loop-code records:
    the loop's band at full fine, the loop's code at vdd, the same at a higher supply."""
    if len(runs) != 3:
        raise BenchError(f"expected 3 loop-code records, got {len(runs)}")
    full, base, raised = runs
    if (base["lc_band"], base["lc_fine"]) != (raised["lc_band"], raised["lc_fine"]):
        raise BenchError("the pushing runs are not at one code")
    if raised["lc_vdd"] <= base["lc_vdd"]:
        raise BenchError("the pushing run's supply is not above the first")
    if full["lc_band"] != base["lc_band"] or full["lc_fine"] != FINE_MAX or full["lc_vdd"] != base["lc_vdd"]:
        raise BenchError("the full-fine record is not at the loop's band and supply")
    if min(run["lc_f_hz"] for run in runs) <= 0:
        raise BenchError("a loop-code run measured no frequency")
    margins = [run[key] for run in (base, full) for key in ("margin_n_v", "margin_p_v")]
    if max(margins) >= NO_MARGIN_V:
        raise BenchError("a loop-code run measured no saturation margin")
    pushing = (raised["lc_f_hz"] - base["lc_f_hz"]) / base["lc_f_hz"] / (raised["lc_vdd"] - base["lc_vdd"]) * 100.0
    margin_n = min(base["margin_n_v"], full["margin_n_v"])
    margin_p = min(base["margin_p_v"], full["margin_p_v"])
    return pushing, margin_n, margin_p


def check_step_settled(runs):
    """Hop-step records by their kind of step (band, or a start from the operating point)."""
    for run in runs:
        if run["st_start"] not in (0, 1):
            raise BenchError(f"unknown kind of step {run['st_start']:g} in the hop-step lists")
    for kind in (0, 1):
        check_settled([run for run in runs if run["st_start"] == kind and run["st_f_hz"] > 0], "st_settle",
                      SETTLE[kind])


def step_readings(runs):
    """{(temperature, band, fine): frequency} of the hop-step lists, every reading they need."""
    readings = {}
    for run in runs:
        key = (run["st_temp"], int(round(run["st_band"])), int(round(run["st_fine"])))
        if key[0] not in (COLD_C, HOT_C) or key[2] not in LAND_CODES:
            raise BenchError(f"unexpected hop-step record: {key[0]:g} C band {key[1]} fine {key[2]}")
        if run["st_f_hz"] <= 0:
            raise BenchError(f"no oscillation measured at {key[0]:g} C band/fine {key[1]}/{key[2]}")
        if key in readings:
            raise BenchError(f"hop-step record read twice: {key[0]:g} C band/fine {key[1]}/{key[2]}")
        readings[key] = run["st_f_hz"]
    needed = [(temp, (1 << level) - 1, HOP_WORD) for temp in (COLD_C, HOT_C) for level in range(LEVELS)]
    needed += [(temp, 1 << level, code) for temp in (COLD_C, HOT_C) for level in range(LEVELS) for code in LAND_CODES]
    missing = [f"{t:g} C {b}/{c}" for t, b, c in dict.fromkeys(needed) if (t, b, c) not in readings]
    if missing:
        raise BenchError(f"missing hop-step records: {', '.join(missing)}")
    return readings


def landing_code(freqs, target_hz):
    """The fine code at which a band runs at target_hz, from its frequencies at LAND_CODES: the
    code as a quadratic in frequency through the three points, and outside them a line through
    the nearest two."""
    if not all(high > low for low, high in zip(freqs, freqs[1:])):
        raise BenchError("a band's frequency does not rise over its codes 256, 1024 and 1792")
    if not freqs[0] <= target_hz <= freqs[-1]:
        pair = slice(0, 2) if target_hz < freqs[0] else slice(1, 3)
        (c0, c1), (f0, f1) = LAND_CODES[pair], freqs[pair]
        return c0 + (target_hz - f0) * (c1 - c0) / (f1 - f0)
    code = 0.0
    for j, (c, fj) in enumerate(zip(LAND_CODES, freqs)):
        weight = 1.0
        for m, fm in enumerate(freqs):
            if m != j:
                weight *= (target_hz - fm) / (fj - fm)
        code += weight * c
    return code


def hop_steps(readings):
    """{temperature: [step of level 0..5]} in fine LSB."""
    steps = {}
    for temp in (COLD_C, HOT_C):
        steps[temp] = []
        for level in range(LEVELS):
            lower, upper = (1 << level) - 1, 1 << level
            held = readings[(temp, lower, HOP_WORD)]
            code = landing_code([readings[(temp, upper, c)] for c in LAND_CODES], held)
            steps[temp].append(code - HOP_WORD)
    return steps


def step_figures(steps):
    """Each level's step at both ends, its change from -40 to 125 C in per cent of the cold step,
    and the largest |change| with its level."""
    out = {}
    changes = []
    for level in range(LEVELS):
        cold, hot = steps[COLD_C][level], steps[HOT_C][level]
        if cold <= 0:
            raise BenchError(f"level {level}'s step at {COLD_C:g} C is {cold:.1f} LSB: no change in per cent")
        changes.append((hot - cold) / cold * 100.0)
        out[f"step_l{level}_cold_lsb"] = cold
        out[f"step_l{level}_hot_lsb"] = hot
        out[f"step_l{level}_change_pct"] = changes[-1]
    worst = max(range(LEVELS), key=lambda level: abs(changes[level]))
    out["step_change_max_pct"] = abs(changes[worst])
    out["step_change_max_level"] = worst
    return out


def cpu_seconds(text):
    """The deck's CPU time from `ps -o times=` (whole seconds)."""
    words = text.split()
    if len(words) != 1 or not words[0].isdigit():
        raise BenchError(f"CPU time unreadable: {text.strip()!r}")
    return int(words[0])


def figures(text):
    """All figures of one point from the text the deck wrote; also the table and its fitted mask."""
    pairs = parse(text)
    runs = records(pairs, BAND_FIELDS)
    temps = records(pairs, TEMP_FIELDS)
    loops = records(pairs, LOOP_FIELDS)
    hops = records(pairs, STEP_FIELDS)
    simulated = simulated_table(runs)
    check_band_settled(runs)
    check_settled([run for run in temps if run["tc_f_hz"] > 0], "tc_settle", SETTLE_START)
    check_settled(loops, "lc_settle", SETTLE_START)
    check_step_settled(hops)
    readings = step_readings(hops)
    pushing, margin_n, margin_p = loop_code(loops)
    band = int(loops[0]["lc_band"])
    if np.isnan(simulated[band]).any():
        raise BenchError(f"the loop's band {band} is not simulated at both fine codes")

    table, fitted, errors = fit(simulated)
    worst = max(errors, key=lambda key: abs(errors[key]))
    if abs(errors[worst]) > FIT_TOLERANCE:
        raise BenchError(f"the fit is {errors[worst] * 100:+.2f} % off simulated band {worst[0]} at fine {worst[1]} "
                         f"(tolerance {FIT_TOLERANCE * 100:g} %)")

    # overlap: the least of the simulated pairs' overlaps and each fitted pair's less a guard, the
    # fit's worst error over the least relative span, which is how far that error moves an overlap
    # when both bands of the pair are off alike (they come from one block and one scale). A fitted
    # pair thus counts only as the bound it is known to.
    overlaps = overlaps_pct(table)
    measured = ~(fitted[:-1].any(axis=1) | fitted[1:].any(axis=1))
    spans = (table[:, 1] - table[:, 0]) / table.mean(axis=1)
    guard = abs(errors[worst]) / spans.min() * 100.0
    bound = np.where(measured, overlaps, overlaps - guard)
    least_pair = int(np.argmin(bound))

    lo_sim, hi_sim = simulated[:, 0], simulated[:, 1]
    nearest = nearest_band(table)
    distance = np.abs(table.mean(axis=1) - 1.0e9)
    if nearest != band and distance[band] - distance[nearest] > FIT_TOLERANCE * 1.0e9:
        raise BenchError(f"the loop's band {band} is not the band nearest 1.0 GHz ({nearest})")
    simulated_pairs = [b for b in range(BANDS - 1) if measured[b]]
    out = {
        "f_min_ghz": np.nanmin(lo_sim) / 1e9,
        "f_max_ghz": np.nanmax(hi_sim) / 1e9,
        "overlap_min_pct": bound[least_pair],
        "overlap_pair": least_pair,
        "overlap_pair_fitted": int(not measured[least_pair]),
        "fit_error_pct": errors[worst] * 100.0,
        "tc_pct_per_c": tc_pct_per_c(temps),
        "u_ppm": lsb_ppm(simulated, band),
        "band_order_errors": order_errors(simulated, simulated_pairs),
        "loop_band": band,
        "loop_fine": int(loops[1]["lc_fine"]),
        "pushing_pct_per_v": pushing,
        "sat_margin_mv": min(margin_n, margin_p) * 1e3,
        "sat_margin_n_mv": margin_n * 1e3,
        "sat_margin_p_mv": margin_p * 1e3,
    }
    if not measured.all():
        out["overlap_fitted_min_pct"] = overlaps[~measured].min()
    if table[:, 0].argmin() != np.nanargmin(lo_sim) or table[:, 1].argmax() != np.nanargmax(hi_sim):
        raise BenchError("a fitted band lies outside the simulated range")
    if temps and temps[0]["dco_w"] > 0:
        out["dco_power_mw"] = temps[0]["dco_w"] * 1e3
    out.update(step_figures(hop_steps(readings)))
    return out, table, fitted


def write_table(path, table, fitted):
    lines = ["band,f_fine0_ghz,f_fine2047_ghz,fitted_fine0,fitted_fine2047"]
    lines += [f"{b},{lo / 1e9:.6f},{hi / 1e9:.6f},{int(f0)},{int(f1)}"
              for b, ((lo, hi), (f0, f1)) in enumerate(zip(table, fitted))]
    Path(path).write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- figures
#   f_min_ghz          slowest simulated band at fine 0 (band 63)
#   f_max_ghz          fastest simulated band at full fine (band 0)
#   overlap_min_pct    least overlap of adjacent bands over the smaller fine span,
#                      (f_hi(b+1) - f_lo(b)) / min(span_b, span_b+1) * 100, band b+1 the slower,
#                      a pair with a fitted band less the fit's guard; overlap_pair is its b and
#                      overlap_pair_fitted 1 where that pair holds a fitted band
#   overlap_fitted_min_pct  the same over pairs with a fitted band
#   fit_error_pct      the fit's worst error at a simulated band it predicts
#   tc_pct_per_c       fixed-code temperature coefficient, signed
#   u_ppm              fine LSB over the frequency, band nearest 1.0 GHz
#   dco_power_mw       dco supply power at that band, fine 1024
#   band_order_errors  adjacent simulated bands whose higher code runs faster at fine 0
#   loop_band, loop_fine  band and fine code nearest 1.0 GHz
#   pushing_pct_per_v  (f(vdd + dv) - f(vdd)) / f(vdd) / dv at the loop's code
#   sat_margin_mv      least vds - vdsat of the starving devices at each stage output's
#                      mid-rail crossing, NMOS on falling and PMOS on rising crossings
#                      (sat_margin_n_mv, sat_margin_p_mv by side)
#   step_lL_cold_lsb, step_lL_hot_lsb  hop step of carry level L (0: 0/1 ... 5: 31/32) at -40
#                      and 125 C, fine LSB; step_lL_change_pct its change, per cent of the cold
#   step_change_max_pct  largest |step_lL_change_pct|, at step_change_max_level
#   cpu_min            the deck's CPU time
def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    source = folder / "dco_runs.txt"
    try:
        if not source.is_file():
            raise BenchError(f"{source} is missing (did the deck run?)")
        values, table, fitted = figures(source.read_text())
        cpu = folder / "dco_cpu.txt"
        if not cpu.is_file():
            raise BenchError(f"{cpu} is missing (did the deck finish?)")
        values["cpu_min"] = cpu_seconds(cpu.read_text()) / 60.0
    except BenchError as error:
        print(f"dco_post: {source}: {error}", file=sys.stderr)
        return 1
    write_table(folder / "band_table.csv", table, fitted)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
