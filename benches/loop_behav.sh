#!/usr/bin/env bash
# Run benches/loop_behav.sp: build pll_cosim.so with the deck's presets, then the deck.
#   benches/loop_behav.sh [CORNER] [RUNDIR]      (defaults: tt_27C_1v80, build/runs/loop_behav)
# The presets are the deck's ".param preset_fine=... " and ".param alpha1=..." lines; they become
# pll_cosim's build parameters (-G), so the library and the deck cannot disagree.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
deck=$root/benches/loop_behav.sp
corner=${1:-tt_27C_1v80}
run=${2:-$root/build/runs/loop_behav}
mkdir -p "$run"
run=$(cd "$run" && pwd)

value() {  # value NAME: the deck's .param NAME=VALUE (a plain integer)
  local v
  v=$(grep -E '^\.param' "$deck" | tr ' ' '\n' | sed -n "s/^$1=\([0-9]*\)$/\1/p" | head -1)
  [ -n "$v" ] || { echo "loop_behav: no integer .param $1 in $deck" >&2; exit 1; }
  echo "$v"
}
gen=()
for p in preset_fine preset_int preset_band n_set bias_wait shift_at alpha1 rho1 alpha2 rho2; do
  gen+=("-G$(echo "$p" | tr a-z A-Z)=$(value "$p")")
done

[ -s "$root/build/cells/rx.spice" ] || { echo "loop_behav: build/cells/rx.spice missing (tools/netlist.sh cells/rx.sch)" >&2; exit 1; }
"$root/tools/build_cosim.sh" "$run/cosim" "${gen[@]}"
ln -sf "$run/cosim/pll_cosim.so" "$run/pll_cosim.so"
status=0
# CPU time of the deck alone (one thread): user + system time of the run's child processes
python3 - "$root/tools/run_deck.py" "$deck" "$corner" "$run" <<'PY' || status=$?
import resource, subprocess, sys
tool, deck, corner, run = sys.argv[1:]
code = subprocess.call([sys.executable, tool, deck, corner, "--dir", run])
use = resource.getrusage(resource.RUSAGE_CHILDREN)
print(f"cpu_s = {use.ru_utime + use.ru_stime:.1f}")
sys.exit(code)
PY
echo "# edges, phase error, code and gear per cycle: $run/loop_behav.txt"
exit $status
