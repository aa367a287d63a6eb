#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# dac_post.py  fine DAC carry steps from the dac bench's records
# ---------------------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from dco_post import BenchError, parse  # noqa: E402  (the deck's 'name = number' records)

FINE_MAX = 2047
FINE_MID = 1024
CARRIES = (511, 1023, 1535)
FIELDS = ("code", "i_start_a")


def currents(text):
    """The starving current at each code, from the deck's (code, i_start_a) records."""
    pairs = [pair for pair in parse(text) if pair[0] != "sat_margin_v"]
    if len(pairs) % 2:
        raise BenchError("incomplete record")
    table = {}
    for (name_code, code), (name_current, current) in zip(pairs[::2], pairs[1::2]):
        if (name_code, name_current) != FIELDS:
            raise BenchError(f"record out of order: {name_code}, {name_current}")
        table[int(round(code))] = current
    needed = {0, FINE_MAX} | set(CARRIES) | {carry + 1 for carry in CARRIES}
    missing = sorted(needed - set(table))
    if missing:
        raise BenchError(f"no current at code(s) {', '.join(map(str, missing))}")
    return table


def margin(text):
    """The DAC's least saturation margin in volts (one record)."""
    found = [value for name, value in parse(text) if name == "sat_margin_v"]
    if len(found) != 1:
        raise BenchError(f"expected one sat_margin_v record, got {len(found)}")
    if found[0] >= 10:
        raise BenchError("no saturation margin measured")
    return found[0]


def figures(table):
    lsb = (table[FINE_MAX] - table[0]) / FINE_MAX
    if lsb <= 0:
        raise BenchError("the starving current does not rise with the fine code")
    # the LSB as a share of the starving current at mid code, which sets the fine gain
    out = {"dac_lsb_na": lsb * 1e9, "lsb_share_ppm": lsb / table[FINE_MID] * 1e6}
    for carry in CARRIES:
        out[f"step_{carry}_lsb"] = (table[carry + 1] - table[carry]) / lsb
    out["carry_step_lsb"] = max(abs(out[f"step_{carry}_lsb"] - 1) for carry in CARRIES)
    return out


def main():
    source = Path(os.environ.get("SIGNOFF_DIR", ".")) / "dac_runs.txt"
    try:
        if not source.is_file():
            raise BenchError("missing (did the deck run?)")
        text = source.read_text()
        values = figures(currents(text))
        values["dac_sat_margin_mv"] = margin(text) * 1e3
    except BenchError as error:
        print(f"dac_post: {source}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
