#!/usr/bin/env bash
# ---------------------------------------------------------------------------------------------
# loop_behav.sh  build the logic with a deck's presets, run the deck
# ---------------------------------------------------------------------------------------------
#   benches/loop_behav.sh [CORNER] [RUNDIR] [DECK]
# Defaults: tt_27C_1v80, build/runs/loop_behav, benches/loop_behav.sp. The presets are the deck's
# ".param preset_fine=..." and ".param alpha1=..." lines; they become pll_cosim's build
# parameters (-G), so the library and the deck cannot disagree. A run folder that already holds
# a library built with the same parameters keeps it.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
corner=${1:-tt_27C_1v80}
run=${2:-$root/build/runs/loop_behav}
deck=${3:-$root/benches/loop_behav.sp}
deck=$(cd "$(dirname "$deck")" && pwd)/$(basename "$deck")
mkdir -p "$run"
run=$(cd "$run" && pwd)

# ---------------------------------------------------------------- presets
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

# ---------------------------------------------------------------- logic library
[ -s "$root/build/cells/rx.spice" ] || { echo "loop_behav: build/cells/rx.spice missing (make netlists)" >&2; exit 1; }
if [ -s "$run/cosim/pll_cosim.so" ] && [ "$(cat "$run/cosim/params" 2>/dev/null)" = "${gen[*]}" ]; then
  echo "build_cosim: $run/cosim/pll_cosim.so kept (${gen[*]})"
else
  "$root/tools/build_cosim.sh" "$run/cosim" "${gen[@]}"
  echo "${gen[*]}" > "$run/cosim/params"
fi
ln -sf "$run/cosim/pll_cosim.so" "$run/pll_cosim.so"

# ---------------------------------------------------------------- run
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
