#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# tables.py  writes model/tables.json from the dco band tables
# ---------------------------------------------------------------------------------------------
import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.dco import BANDS, FINE_MAX, PROCESS, SUPPLY, TABLES, DcoError, DcoModel  # noqa: E402

NAME = re.compile(r"^(?P<corner>[a-z]{2}_\w+?)_temp_(?P<temp>-?\d+(?:\.\d+)?)_vdd_(?P<vdd>\d+(?:\.\d+)?)\.csv$")
SOURCE = "dco bench, tools/run_points.py at the 12 points, run of 2026-12-22, schematic"


def read_table(path):
    with open(path) as stream:
        rows = list(csv.DictReader(stream))
    try:
        table = {int(r["band"]): (float(r["f_fine0_ghz"]) * 1e9, float(r["f_fine2047_ghz"]) * 1e9) for r in rows}
    except (KeyError, ValueError) as error:
        raise DcoError(f"{path}: not a band table ({error})") from None
    if sorted(table) != list(range(BANDS)):
        raise DcoError(f"{path}: bands {BANDS} expected, found {len(table)}")
    if any(not (0 < lo < hi) for lo, hi in table.values()):
        raise DcoError(f"{path}: a band's span is not positive and rising")
    return [table[b] for b in range(BANDS)]


def read_all(folder):
    found = {}
    for path in sorted(Path(folder).glob("*.csv")):
        match = NAME.match(path.name)
        if not match:
            raise DcoError(f"{path}: the name is not CORNER_temp_T_vdd_V.csv")
        found[(match["corner"], float(match["temp"]), float(match["vdd"]))] = read_table(path)
    if not found:
        raise DcoError(f"no band tables in {folder}")
    return found


def points(tables, process, vdd):
    """(band, fine, temp_c, f_hz) of one process at vdd.

    The typical corner's 1.80 V lies between the tables' supplies: its points are the geometric
    mean of the 1.71 V and 1.89 V tables, band by band.
    """
    keys = [k for k in tables if k[0].startswith(process + "_")]
    supplies = sorted({k[2] for k in keys})
    out = []
    for temp in sorted({k[1] for k in keys}):
        by_vdd = {k[2]: tables[k] for k in keys if k[1] == temp}
        if vdd in by_vdd:
            rows = by_vdd[vdd]
        elif supplies[0] < vdd < supplies[-1] and len(by_vdd) == 2:
            (v0, a), (v1, b) = sorted(by_vdd.items())
            share = (vdd - v0) / (v1 - v0)
            rows = [tuple(math.exp((1 - share) * math.log(x) + share * math.log(y)) for x, y in zip(ra, rb))
                    for ra, rb in zip(a, b)]
        else:
            raise DcoError(f"no table of {process} at {vdd} V and {temp} C")
        for band, (lo, hi) in enumerate(rows):
            out += [(band, 0, temp, lo), (band, FINE_MAX, temp, hi)]
    return out


def build(folder, source):
    tables = read_all(folder)
    data = {
        "generated": "written by model/tables.py from the band tables below; regenerate, do not edit",
        "source": source,
        "tables": [{"corner": c, "temp_c": t, "vdd": v,
                    "f_fine0_hz": [round(lo, 1) for lo, _ in rows], "f_fine2047_hz": [round(hi, 1) for _, hi in rows]}
                   for (c, t, v), rows in sorted(tables.items())],
        "models": {},
    }
    for name, process in PROCESS.items():
        model = DcoModel.fit(points(tables, process, SUPPLY[name]),
                             source=f"{source}, {process} at {SUPPLY[name]:.2f} V", supply=SUPPLY[name])
        entry = model.to_dict()
        entry["residuals"] = {str(t): r for t, r in model.residuals.items()}
        data["models"][name] = entry
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(description="write model/tables.json from the dco band tables")
    parser.add_argument("--tables", default=str(ROOT / "build" / "ref_tables"))
    parser.add_argument("--source", default=SOURCE)
    parser.add_argument("-o", "--output", default=str(TABLES))
    args = parser.parse_args(argv)
    try:
        data = build(args.tables, args.source)
    except DcoError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(json.dumps(data, indent=1) + "\n")
    for name, entry in data["models"].items():
        worst = max(r["max_pct"] for r in entry["residuals"].values())
        print(f"{name:8s} {entry['source']}: fit error at most {worst:.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
