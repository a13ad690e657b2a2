#!/usr/bin/env bash
# One design of the settling attempt (studies/settling/README.md) on a copy of the project:
#
#   scripts/settling_run.sh NAME BASE [PATCH ...]
#
# checks out commit BASE in build/settling/copies/NAME (a git worktree), applies the patches,
# writes the sheets and the loop fault's patch for them, netlists, runs `signoff run
# signoff/lna.toml`, the cancel check and the settle bench at the 15 points, and keeps what
# `python3 -m arkrf.lna.settling_attempt doc` reads in build/settling/runs/NAME.  The block
# itself is the run with no patch.  Signoff and the cancel check judge the copy against the
# pending rows of BASE: their verdicts on a copy are not read, their figures are.  Needs
# ../shared beside the project, whose locked limits the copy takes; the copy has no ../shared
# of its own, so its lock check is not run.
set -euo pipefail
[ $# -ge 2 ] || { echo "usage: $0 NAME BASE [PATCH ...]" >&2; exit 2; }
name=$1; base=$2; shift 2
root=$(git rev-parse --show-toplevel)
copy=$root/build/settling/copies/$name
out=$root/build/settling/runs/$name
jobs=${JOBS:-$(nproc)}
patches=()
for p in "$@"; do patches+=("$(realpath "$p")"); done
git -C "$root" worktree remove --force "$copy" 2>/dev/null || rm -rf "$copy"
mkdir -p "$(dirname "$copy")"
git -C "$root" worktree add -f --detach "$copy" "$base" >/dev/null
cd "$copy"
for p in "${patches[@]}"; do git apply "$p"; done
[ -x "$root/.venv/bin/python" ] || { echo "no $root/.venv: run make venv first" >&2; exit 1; }
ln -s "$root/.venv" .venv         # the project's virtual environment, which the Makefile names
export PATH=$root/.venv/bin:$PATH PYTHONPATH=$copy
mkdir -p "$HOME/.xschem" build/signoff
python -m arkrf.lna.schematic > build/schematic.log
bash tests/cases/faults/make_loop_sign_reversed.sh
rsync -rl --exclude pending "$root/../shared/lock/" .
make -o venv netlist > build/netlist.log 2>&1
# the copy's verdicts are not read (see above); a run that leaves no figures fails below
signoff run signoff/lna.toml -j "$jobs" > build/signoff.txt 2>&1 || true
make -o venv -o netlist cancel JOBS="$jobs" > build/cancel.txt 2>&1 || true
# the settle bench at the 15 points: OUT's tau and its 10 mV settling, a line a point
python - "$jobs" > build/settle.txt <<'PY'
import sys
from pathlib import Path
from arkrf.lna import benchrun, corners, settling
runs = benchrun.run_points("settle", corners.points(), Path("build/settling"), int(sys.argv[1]))
for p, d in runs.items():
    r = settling.read_point(p, d)
    print(f"{p.key}: settle_tau_ns = {r.tau_ns:.3f}, settle_10mv_ns = {r.settle_10mv_ns:.0f}, "
          f"settle_final_v = {r.final_v:.4f}")
PY
[ -f build/signoff/lna/spec/values.csv ] || { echo "$name: signoff left no figures" >&2; exit 1; }
rm -rf "$out"; mkdir -p "$(dirname "$out")"
cp -r build/signoff/lna "$out"
cp build/signoff.txt build/cancel.txt build/settle.txt "$out/"
git diff > "$out/patch.diff"
echo "$(git rev-parse --short HEAD) $*" > "$out/COMMIT"
tail -n 1 build/signoff.txt
