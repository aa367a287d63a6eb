#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# header.py  corner header for runs outside sign-off
# ---------------------------------------------------------------------------------------------
#   tools/header.py CORNER [--temp T] [--vdd V] [-o FILE]
import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ashbang.limits.toml"


def corners():
    """The corners of the locked limits, by name."""
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: entry for entry in table.get("corner", [])}


def section(path, name):
    """The cards of one section of the kit's library, with its own calls written out."""
    text = path.read_text()
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise SystemExit(f"header: no section {name} in {path}")
    for line in match[1].split("\n"):
        words = line.split()
        if line.startswith(".lib "):
            yield from section(path.parent / words[1].strip("\"'"), words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1].strip(chr(34) + chr(39))}"
        elif line.startswith("."):
            yield line


def header(name, temp=None, vdd=None):
    table = corners()
    if name not in table:
        raise SystemExit(f"header: unknown corner '{name}'; the corners are: {', '.join(table)}")
    corner = table[name]
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "sky130A").is_dir():
        raise SystemExit("header: PDK_ROOT does not hold sky130A")
    lib = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    text = "\n".join(section(lib, corner["process"]))
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    if res != "typ":
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    temp = corner["temp"] if temp is None else temp
    vdd = corner["vdd"] if vdd is None else vdd
    return f"* corner {name} temp {temp} vdd {vdd}\n{text}\n.temp {temp}\n.param vdd={vdd}\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="SPICE header of one corner for a run outside sign-off")
    parser.add_argument("corner", nargs="?")
    parser.add_argument("--list", action="store_true", help="print the corners' names and stop")
    parser.add_argument("--check", action="store_true", help="only check that the corner exists")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("-o", "--output")
    args = parser.parse_args(argv)
    if args.list:
        print(" ".join(corners()))
        return
    if args.corner is None:
        parser.error("a corner is needed")
    if args.check:
        if args.corner not in corners():
            raise SystemExit(f"header: unknown corner '{args.corner}'; the corners are: {', '.join(corners())}")
        return
    text = header(args.corner, args.temp, args.vdd)
    if args.output:
        Path(args.output).write_text(text)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    main()
