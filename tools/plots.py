#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# plots.py  the README's plots from bench runs
# ---------------------------------------------------------------------------------------------
#   tools/plots.py tuning BAND_TABLE.csv [BAND_TABLE.csv ...] -o doc/plots/tuning.png
#   tools/plots.py lock LOOP_CYCLES.csv --run 'WHAT MADE IT' -o doc/plots/lock.png
import argparse
import csv
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    with open(path) as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise SystemExit(f"plots: {path} has no rows")
    return rows


def tuning(tables, out, run=""):
    fig, axes = plt.subplots(1, len(tables), figsize=(3.2 * len(tables), 3.4), sharey=True, squeeze=False)
    for ax, path in zip(axes[0], tables):
        rows = read(path)
        for row in rows:
            b = int(row["band"])
            ax.plot([b, b], [float(row["f_fine0_ghz"]), float(row["f_fine2047_ghz"])], color="C0", lw=2)
        ax.axhspan(0.7, 1.1, color="C1", alpha=0.15, lw=0)
        ax.set_title(Path(path).parent.name, fontsize=7)
        ax.set_xlabel("band code")
    axes[0][0].set_ylabel("DCO frequency, GHz (fine 0 to 2047)")
    fig.suptitle("dco bench, schematic: band spans; shaded: 0.7-1.1 GHz" + (f"\n{run}" if run else ""), fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def lock(table, out, run):
    rows = read(table)
    if "lock" not in rows[0]:
        raise SystemExit(f"plots: {table} has no lock flag column")
    k = [int(r["cycle"]) for r in rows]
    e = [float(r["phase_error_ps"]) for r in rows]
    code = [float(r["fine_code"]) for r in rows]
    gear = [int(r["gear"]) for r in rows]
    flag = [int(r["lock"]) for r in rows]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    a1.plot(k, e, ".-", ms=3, lw=0.8, label="phase error")
    a1.axhspan(-50, 50, color="C2", alpha=0.15, lw=0, label="lock window +-50 ps")
    a1.set_ylabel("phase error, ps")
    a2.step(k, code, where="post", lw=0.8)
    a2.set_ylabel("fine code")
    a2.set_xlabel("reference cycle after the phase step")
    flagged = a2.twinx()
    flagged.step(k, flag, where="post", color="C1", lw=1.0)
    flagged.set_ylim(-0.1, 3)
    flagged.set_yticks([0, 1])
    flagged.set_ylabel("lock flag", color="C1")
    if 1 in gear:
        s = gear.index(1)
        for ax in (a1, a2):
            ax.axvline(s, color="C3", lw=0.8, ls="--")
        a1.text(s, max(e), " gear shift", color="C3", fontsize=8, va="top")
    if 1 in flag:
        rise = flag.index(1)
        a1.axvline(rise, color="C1", lw=0.8, ls=":")
        a1.text(rise, min(e), " lock flag", color="C1", fontsize=8, va="bottom")
    a1.legend(fontsize=7, loc="lower right")
    fig.suptitle(textwrap.fill(run or Path(table).parent.name, 110), fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


# ---------------------------------------------------------------------------------------------
# model bench
# ---------------------------------------------------------------------------------------------
def columns(rows, *names):
    try:
        return [[float(r[name]) for r in rows] for name in names]
    except (KeyError, ValueError) as error:
        raise SystemExit(f"plots: a row lacks a number for {error}") from None


def noise(table, out, run):
    rows = read(table)
    sources = [name for name in rows[0] if name not in ("offset_hz", "total")]
    (offset,) = columns(rows, "offset_hz")
    fig, ax = plt.subplots(figsize=(6.4, 3.8))
    for name in sources:
        ax.semilogx(offset, columns(rows, name)[0], lw=0.9, label=name)
    if "total" in rows[0]:
        ax.semilogx(offset, columns(rows, "total")[0], "k", lw=1.6, label="total")
    ax.set_xlabel("offset from the carrier, Hz")
    ax.set_ylabel("L(f), dBc/Hz")
    ax.set_ylim(-180, -40)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7)
    fig.suptitle(f"model: output phase noise by source, 1.0 GHz, tracking gear\n({run})", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def cold(table, out, run):
    rows = read(table)
    t, error, fine, band, lock = columns(rows, "t_us", "phase_error_ps", "fine", "band", "lock")
    fig, (a1, a2, a3) = plt.subplots(3, 1, figsize=(6.4, 5.0), sharex=True)
    a1.plot(t, error, lw=0.6)
    a1.set_ylabel("phase error, ps")
    a1.set_ylim(-2000, 2000)
    a2.step(t, fine, where="post", lw=0.7)
    a2.set_ylabel("fine code")
    a3.step(t, band, where="post", lw=0.7, label="band")
    a3.set_ylabel("band")
    a3.set_xlabel("time from power-up, us")
    if 1.0 in lock:
        at = t[lock.index(1.0)]
        for ax in (a1, a2, a3):
            ax.axvline(at, color="C3", lw=0.8, ls="--")
        a1.text(at, 1800, " lock flag", color="C3", fontsize=8, va="top")
    fig.suptitle("model: cold start\n" + textwrap.fill(run or Path(table).parent.name, 110), fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def ramp(table, out, run):
    rows = read(table)
    t, error, fine, band, temp, on, gear, shift = columns(rows, "t_us", "phase_error_ps", "fine", "band", "temp_c",
                                                         "ramp", "gear", "shift")
    if "shift_cause" not in rows[0]:
        raise SystemExit(f"plots: {table} has no shift_cause column")
    keep = [k for k, x in enumerate(on) if x]
    if not keep:
        raise SystemExit(f"plots: {table} holds no ramp cycles")

    def pick(values):
        return [values[k] for k in keep]

    t_ms = [x / 1000.0 for x in pick(t)]
    fig, (a1, a2, a3) = plt.subplots(3, 1, figsize=(7.2, 5.6), sharex=True)
    a1.plot(t_ms, pick(error), lw=0.4)
    a1.axhspan(-150, 150, color="C2", alpha=0.12, lw=0)
    a1.set_ylabel("phase error, ps")
    a2.step(t_ms, pick(fine), where="post", lw=0.6)
    a2.set_ylabel("fine code")
    a3.step(t_ms, pick(band), where="post", lw=0.8, color="C1")
    a3.set_ylabel("band", color="C1")
    twin = a3.twinx()
    twin.plot(t_ms, pick(temp), lw=0.8, color="C3")
    twin.set_ylabel("temperature, C", color="C3")
    a3.set_xlabel("time from power-up, ms")

    # hops, with their carry level
    for k in keep[1:]:
        if band[k] != band[k - 1]:
            at = t[k] / 1000.0
            for ax in (a1, a2, a3):
                ax.axvline(at, color="0.4", lw=0.7, ls="--")
            level = bin(int(band[k]) ^ int(band[k - 1])).count("1") - 1
            a1.text(at, 0.97, f" hop {int(band[k - 1])}->{int(band[k])}, level {level}",
                    transform=a1.get_xaxis_transform(), rotation=90, fontsize=6, va="top", ha="right")

    # gear shifts by cause, up and down
    causes = {}
    for k in keep:
        if shift[k]:
            causes.setdefault((int(shift[k]), rows[k]["shift_cause"].replace("_", " ")), []).append(k)
    for index, ((code, name), ks) in enumerate(sorted(causes.items())):
        marker = ["^" if gear[k] > gear[k - 1] else "v" for k in ks]
        for symbol in sorted(set(marker)):
            picked = [k for k, m in zip(ks, marker) if m == symbol]
            a2.plot([t[k] / 1000.0 for k in picked], [fine[k] for k in picked], symbol, ms=5, color=f"C{index + 4}",
                    label=f"{code}: {name}" if symbol == sorted(set(marker))[0] else None)
    fig.suptitle("model: 165 C ramp in 1 ms, shaded +-150 ps\n" + textwrap.fill(run or Path(table).parent.name, 120),
                 fontsize=8)
    if causes:
        fig.legend(fontsize=6, loc="lower center", ncol=4, title="gear shifts (cause code: name)", title_fontsize=6)
        fig.tight_layout(rect=(0, 0.07, 1, 1))
    else:
        fig.tight_layout()
    fig.savefig(out, dpi=90)


def main():
    parser = argparse.ArgumentParser(description="draw the README plots from bench runs")
    parser.add_argument("kind", choices=["tuning", "lock", "noise", "cold", "ramp"])
    parser.add_argument("inputs", nargs="+")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--run", default="", help="the command and corner that made the input")
    args = parser.parse_args()
    if args.kind == "tuning":
        tuning(args.inputs, args.output, args.run)
    elif args.kind == "lock":
        lock(args.inputs[0], args.output, args.run)
    else:
        {"noise": noise, "cold": cold, "ramp": ramp}[args.kind](args.inputs[0], args.output, args.run)


if __name__ == "__main__":
    main()
