#!/usr/bin/env bash
# ---------------------------------------------------------------------------------------------
# build_cosim.sh  the logic's d_cosim library, through Verilator
# ---------------------------------------------------------------------------------------------
#   tools/build_cosim.sh [OUTDIR] [-GNAME=VALUE ...]
# OUTDIR defaults to build/cosim. -G sets pll_cosim's preset parameters (rtl/pll_cosim.v), e.g.
#   tools/build_cosim.sh /tmp/run/cosim -GPRESET_FINE=1027 -GPRESET_INT=262912 -GBIAS_WAIT=8
# vlnggen names the library after the first .v file and writes pll_cosim_obj_dir/ in the current
# folder, so it runs inside OUTDIR. Decks load ./pll_cosim.so from their run folder: link or copy
# OUTDIR/pll_cosim.so there.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$root/build/cosim}
[ $# -gt 0 ] && shift
mkdir -p "$out"
out=$(cd "$out" && pwd)
command -v verilator >/dev/null || { echo "build_cosim: verilator not found"; exit 1; }
command -v ngspice >/dev/null || { echo "build_cosim: ngspice not found"; exit 1; }
cd "$out"
rm -rf pll_cosim_obj_dir pll_cosim.so
# one compile job, no -march=native (gcc 12 miscompiles under it on some hosts)
export MAKEFLAGS=-j1
ngspice -b -- vlnggen "$@" --top-module pll_cosim \
  "$root/rtl/pll_ctrl.sv" "$root/rtl/pll_cosim.v" > build.log 2>&1 || true
# vlnggen's exit status is not a verdict (it quits with 0 on a Verilator error): the library is.
if [ ! -s pll_cosim.so ]; then
  echo "build_cosim: no pll_cosim.so in $out"; tail -20 build.log; exit 1
fi
echo "build_cosim: $out/pll_cosim.so"
