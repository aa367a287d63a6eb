#!/usr/bin/env python3
"""Draw the README's plots from bench runs (generator of doc/plots/*.png).

    tools/plots.py tuning BAND_TABLE.csv [BAND_TABLE.csv ...] -o doc/plots/tuning.png
    tools/plots.py lock LOOP_CYCLES.csv -o doc/plots/lock.png

tuning: each band's span (fine 0 to 2047) from the dco bench's band_table.csv, one panel a
(corner, temperature, supply) point, labelled by the folder the table came from.
lock: the detector's phase error and the fine code at each comparison of the loop bench's run A
(loop_cycles.csv), with the gear shift marked.
"""
import argparse
import csv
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


def tuning(tables, out):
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
    fig.suptitle("dco bench, schematic: band spans; shaded: 0.7-1.1 GHz", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def lock(table, out):
    rows = read(table)
    k = [int(r["cycle"]) for r in rows]
    e = [float(r["phase_error_ps"]) for r in rows]
    code = [float(r["fine_code"]) for r in rows]
    gear = [int(r["gear"]) for r in rows]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    a1.plot(k, e, ".-", ms=3, lw=0.8)
    a1.axhspan(-50, 50, color="C2", alpha=0.15, lw=0)
    a1.set_ylabel("phase error, ps")
    a2.step(k, code, where="post", lw=0.8)
    a2.set_ylabel("fine code")
    a2.set_xlabel("reference cycle after the phase step")
    if 1 in gear:
        s = gear.index(1)
        for ax in (a1, a2):
            ax.axvline(s, color="C3", lw=0.8, ls="--")
        a1.text(s, max(e), " gear shift", color="C3", fontsize=8, va="top")
    fig.suptitle("loop bench run A, transistors (schematic), " + Path(table).parent.parent.name, fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("kind", choices=["tuning", "lock"])
    parser.add_argument("inputs", nargs="+")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()
    if args.kind == "tuning":
        tuning(args.inputs, args.output)
    else:
        lock(args.inputs[0], args.output)


if __name__ == "__main__":
    main()
