#!/usr/bin/env bash
# One design of the p1db study (studies/p1db/README.md) on a copy of the project:
#
#   scripts/p1db_run.sh NAME BASE [PATCH ...]
#
# checks out commit BASE in build/p1db/copies/NAME (a git worktree), applies the patches, writes
# the sheets and the loop fault's patch for them, netlists, runs `signoff run
# signoff/lna.toml`, the cancel check and `arkrf.lna.p1db_study allowance` and `expect`, and
# keeps what `arkrf.lna.p1db_study doc` reads in build/p1db/runs/NAME.  The study's runs were
# made with BASE = fc3a199, where every patch of studies/p1db and studies/bias applies.
# Signoff and the cancel check judge the copy against the pending rows of BASE, which were
# written for the block as it was: their verdicts on a copy are not read, their figures are.
# Needs `make layout` and `signoff run signoff/primitives.toml` first (the allowance reads the
# 700 um primitive's extraction) and ../shared beside the project, whose locked limits the copy
# takes; the copy has no ../shared of its own, so its lock check is not run.
set -euo pipefail
[ $# -ge 2 ] || { echo "usage: $0 NAME BASE [PATCH ...]" >&2; exit 2; }
name=$1; base=$2; shift 2
root=$(git rev-parse --show-toplevel)
copy=$root/build/p1db/copies/$name
out=$root/build/p1db/runs/$name
jobs=${JOBS:-$(nproc)}
for f in build/signoff/primitives/netlists/nfet_m2_700u.spice build/gds/nfet_m2_700u.gds; do
  [ -f "$root/$f" ] || { echo "$f is missing: run make layout and make signoff first" >&2; exit 1; }
done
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
make -o venv -o netlist cancel > build/cancel.txt 2>&1 || true
cp -r "$root/build/signoff/primitives" build/signoff/
cp -r "$root/build/gds" "$root/build/mag" build/
python -m arkrf.lna.p1db_study allowance --jobs "$jobs" --out build/p1db/allowance.json \
  > build/allowance.txt
python -m arkrf.lna.p1db_study expect --jobs "$jobs" --out build/p1db/expect.json \
  > build/expect.txt
[ -f build/signoff/lna/spec/values.csv ] || { echo "$name: signoff left no figures" >&2; exit 1; }
rm -rf "$out"; mkdir -p "$(dirname "$out")"
cp -r build/signoff/lna "$out"
cp build/signoff.txt build/cancel.txt build/allowance.txt build/expect.txt \
   build/p1db/allowance.json build/p1db/expect.json "$out/"
git diff > "$out/patch.diff"
echo "$(git rev-parse --short HEAD) $*" > "$out/COMMIT"
tail -n 1 build/signoff.txt
