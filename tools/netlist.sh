#!/usr/bin/env bash
# ---------------------------------------------------------------------------------------------
# netlist.sh  one xschem cell to build/cells/NAME.spice
# ---------------------------------------------------------------------------------------------
#   tools/netlist.sh cells/NAME.sch
# xschem comments out the top cell's .subckt and .ends lines: they are restored below.
set -euo pipefail
sch=$1
name=$(basename "$sch" .sch)
root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/cells
mkdir -p "$out" "${HOME:-/tmp}/.xschem"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
xschem -n -s -q -x --rcfile "$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc" \
  --tcl 'set undo_type memory' -o "$tmp" -N "$name.spice" "$sch" >"$tmp/log" 2>&1 || true
# xschem's exit code is not a verdict here (it returns non-zero on clean runs); its log and netlist are.
if grep -qi 'error\|not found\|cannot' "$tmp/log"; then echo "netlist: xschem reported a problem on $sch"; cat "$tmp/log"; exit 1; fi
[ -s "$tmp/$name.spice" ] || { echo "netlist: xschem wrote no netlist for $sch"; cat "$tmp/log"; exit 1; }
grep -q '^\*\*\.subckt' "$tmp/$name.spice" || { echo "netlist: $sch has no pins, so no .subckt"; exit 1; }
if grep -q '^\*\*\.subckt.*,' "$tmp/$name.spice"; then
  echo "netlist: $sch has a bus pin; give each bit its own pin"; exit 1
fi
# the .subckt line and its '*+' continuation lines, the .ends line; the closing .end goes
awk '/^\*\*\.subckt/ { sub(/^\*\*/, ""); print; head = 1; next }
     head && /^\*\+/  { sub(/^\*/, ""); print; next }
     { head = 0 }
     /^\*\*\.ends/   { sub(/^\*\*/, ""); print; next }
     /^\.end$/       { next }
     { print }' "$tmp/$name.spice" > "$out/$name.spice"
echo "netlist: $out/$name.spice"
