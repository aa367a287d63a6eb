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
# least periods between a code step and the first crossing read: after a band step the ring
# and the dco's bias nodes settle to ~1e-4 in 2 periods; after a start from the operating
# point (the ring stopped there) read after 10 or more (at ss, 125 C -4e-4 is left after 6 to
# 14 periods, the slow tail of the floating band plates)
SETTLE_STEP = 2.0
SETTLE_START = 10.0
BAND_FIELDS = ("band", "fine", "f_hz", "settle")
TEMP_FIELDS = ("tc_band", "tc_fine", "tc_temp", "tc_f_hz", "tc_settle", "dco_w")
LOOP_FIELDS = ("lc_band", "lc_fine", "lc_vdd", "lc_f_hz", "lc_settle", "margin_n_v", "margin_p_v")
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


def band_table(runs):
    """Array (64, 2) of frequencies in Hz: column 0 at fine 0, column 1 at full fine."""
    table = np.full((BANDS, 2), np.nan)
    for run in runs:
        band, fine = int(round(run["band"])), int(round(run["fine"]))
        if not 0 <= band < BANDS or fine not in (0, FINE_MAX):
            raise BenchError(f"unexpected code band {band} fine {fine}")
        table[band, 0 if fine == 0 else 1] = run["f_hz"]
    missing = [f"{b}/{'0' if c == 0 else FINE_MAX}" for b, c in zip(*np.nonzero(np.isnan(table)))]
    if missing:
        raise BenchError(f"missing band/fine: {', '.join(missing)}")
    dead = [f"{b}/{'0' if c == 0 else FINE_MAX}" for b, c in zip(*np.nonzero(table <= 0))]
    if dead:
        raise BenchError(f"no oscillation measured at band/fine: {', '.join(dead)}")
    return table


def overlaps_pct(table):
    """Overlap of band b and the slower band b+1, per cent of the smaller fine span."""
    lo, hi = table[:, 0], table[:, 1]
    span = hi - lo
    if np.any(span <= 0):
        raise BenchError("a band's frequency does not rise with the fine code")
    if np.count_nonzero(np.diff(lo) >= 0) > len(lo) // 2:
        raise BenchError("frequency rises with the band code over most of the table (band order)")
    return (hi[1:] - lo[:-1]) / np.minimum(span[:-1], span[1:]) * 100.0


def order_errors(table):
    """Adjacent band pairs in which the higher band code runs faster at fine 0 (a non-monotonic
    bank: a band search that assumes the order can be led astray there)."""
    return int(np.count_nonzero(np.diff(table[:, 0]) >= 0))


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
    the loop's code at vdd, the same at a higher supply, and that band at full fine."""
    if len(runs) != 3:
        raise BenchError(f"expected 3 loop-code records, got {len(runs)}")
    base, raised, full = runs
    if (base["lc_band"], base["lc_fine"]) != (raised["lc_band"], raised["lc_fine"]):
        raise BenchError("the pushing runs are not at one code")
    if raised["lc_vdd"] <= base["lc_vdd"]:
        raise BenchError("the pushing run's supply is not above the first")
    if full["lc_band"] != base["lc_band"] or full["lc_fine"] != FINE_MAX:
        raise BenchError("the full-fine record is not at the loop's band")
    if min(run["lc_f_hz"] for run in runs) <= 0:
        raise BenchError("a loop-code run measured no frequency")
    margins = [run[key] for run in (base, full) for key in ("margin_n_v", "margin_p_v")]
    if max(margins) >= NO_MARGIN_V:
        raise BenchError("a loop-code run measured no saturation margin")
    pushing = (raised["lc_f_hz"] - base["lc_f_hz"]) / base["lc_f_hz"] / (raised["lc_vdd"] - base["lc_vdd"]) * 100.0
    margin_n = min(base["margin_n_v"], full["margin_n_v"])
    margin_p = min(base["margin_p_v"], full["margin_p_v"])
    return pushing, margin_n, margin_p


def cpu_seconds(text):
    """The deck's CPU time from `ps -o times=` (whole seconds)."""
    words = text.split()
    if len(words) != 1 or not words[0].isdigit():
        raise BenchError(f"CPU time unreadable: {text.strip()!r}")
    return int(words[0])


def figures(text):
    """All figures of one point from the text the deck wrote."""
    pairs = parse(text)
    runs = records(pairs, BAND_FIELDS)
    table = band_table(runs)
    temps = records(pairs, TEMP_FIELDS)
    loops = records(pairs, LOOP_FIELDS)
    check_settled([run for run in runs if run["f_hz"] > 0], "settle", SETTLE_STEP)
    check_settled([run for run in temps if run["tc_f_hz"] > 0], "tc_settle", SETTLE_START)
    check_settled(loops, "lc_settle", SETTLE_START)
    pushing, margin_n, margin_p = loop_code(loops)
    band = nearest_band(table)
    out = {
        "f_min_ghz": table[:, 0].min() / 1e9,
        "f_max_ghz": table[:, 1].max() / 1e9,
        "overlap_min_pct": overlaps_pct(table).min(),
        "tc_pct_per_c": tc_pct_per_c(temps),
        "u_ppm": lsb_ppm(table, band),
        "band_order_errors": order_errors(table),
        "loop_band": int(loops[0]["lc_band"]),
        "loop_fine": int(loops[0]["lc_fine"]),
        "pushing_pct_per_v": pushing,
        "sat_margin_mv": min(margin_n, margin_p) * 1e3,
        "sat_margin_n_mv": margin_n * 1e3,
        "sat_margin_p_mv": margin_p * 1e3,
    }
    if temps and temps[0]["dco_w"] > 0:
        out["dco_power_mw"] = temps[0]["dco_w"] * 1e3
    return out, table


def write_table(path, table):
    lines = ["band,f_fine0_ghz,f_fine2047_ghz"]
    lines += [f"{b},{lo / 1e9:.6f},{hi / 1e9:.6f}" for b, (lo, hi) in enumerate(table)]
    Path(path).write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- figures
#   f_min_ghz          slowest band at fine 0
#   f_max_ghz          fastest band at full fine
#   overlap_min_pct    least overlap of adjacent bands over the smaller fine span,
#                      (f_hi(b+1) - f_lo(b)) / min(span_b, span_b+1) * 100, band b+1 the slower
#   tc_pct_per_c       fixed-code temperature coefficient, signed
#   u_ppm              fine LSB over the frequency, band nearest 1.0 GHz
#   dco_power_mw       dco supply power at that code
#   band_order_errors  adjacent bands whose higher code runs faster at fine 0
#   loop_band, loop_fine  band and fine code nearest 1.0 GHz
#   pushing_pct_per_v  (f(vdd + dv) - f(vdd)) / f(vdd) / dv at the loop's code
#   sat_margin_mv      least vds - vdsat of the starving devices while each carries half its
#                      peak current or more (sat_margin_n_mv, sat_margin_p_mv by side)
#   cpu_min            the deck's CPU time
def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    source = folder / "dco_runs.txt"
    try:
        if not source.is_file():
            raise BenchError(f"{source} is missing (did the deck run?)")
        values, table = figures(source.read_text())
        cpu = folder / "dco_cpu.txt"
        if not cpu.is_file():
            raise BenchError(f"{cpu} is missing (did the deck finish?)")
        values["cpu_min"] = cpu_seconds(cpu.read_text()) / 60.0
    except BenchError as error:
        print(f"dco_post: {source}: {error}", file=sys.stderr)
        return 1
    write_table(folder / "band_table.csv", table)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
