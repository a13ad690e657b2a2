#!/usr/bin/env bash
# Writes tests/cases/faults/reference_held_dead.patch from the committed xschem/lna.sch: the
# beta reference's start-up devices (MS1-MS3) and their net st deleted from the sheet, and a
# res_high_po of 0.35 x 175 um (RDEAD, 175 kohm at tt 27 C) from its nfet gate net nref to
# VSS, placed apart and joined by labels.  Run it again whenever arkrf.lna.schematic rewrites
# the sheet; tests/test_startup.py checks that the patch applies to the sheet as it is.
set -euo pipefail
cd "$(dirname "$0")/../../.."
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
mkdir -p "$tmp/a/xschem" "$tmp/b/xschem"
cp xschem/lna.sch "$tmp/a/xschem/lna.sch"
python3 - "$tmp/a/xschem/lna.sch" "$tmp/b/xschem/lna.sch" <<'PY'
import re, sys
lines = open(sys.argv[1]).read().splitlines()
out = []
gone = set()
for ln in lines:
    m = re.match(r"^C \{sky130_fd_pr/[np]fet_01v8\.sym\} .* \{name=(MS[123]) ", ln)
    if m:
        gone.add(m.group(1))
        continue
    # the start-up's own net, st, goes with its devices (xschem refuses an undriven net)
    if re.match(r"^N .* \{lab=st\}$", ln) or re.match(r"^C \{devices/lab_(pin|wire)\.sym\} .* lab=st\}$", ln):
        continue
    out.append(ln)
if gone != {"MS1", "MS2", "MS3"}:
    sys.exit(f"the sheet's start-up devices: found {sorted(gone)}, expected MS1, MS2, MS3")
# RDEAD at (-400, 1500), unrotated: the kit symbol's P pin 30 above, M 30 below, B 20 left
out += ["C {sky130_fd_pr/res_high_po.sym} -400 1500 0 0 {name=RDEAD W=0.35 L=175 mult=1 "
        "model=res_high_po spiceprefix=X}",
        "C {devices/lab_pin.sym} -400 1470 0 0 {name=labdead1 lab=nref}",
        "C {devices/lab_pin.sym} -400 1530 0 0 {name=labdead2 lab=VSS}",
        "C {devices/lab_pin.sym} -420 1500 0 0 {name=labdead3 lab=VSS}"]
open(sys.argv[2], "w").write("\n".join(out) + "\n")
PY
{
  echo "Deliberate test bug (a planted fault, never a part of the block): the bias reference"
  echo "held dead.  The beta multiplier's start-up devices MS1-MS3 are removed, and a 175 kohm"
  echo "res_high_po (RDEAD) holds its nfet gate net nref at VSS while nothing lifts it.  The"
  echo "startup bench's operating point, its iteration started from the reference's live"
  echo "levels (arkrf/lna/startup.py NODESET), still lands in the live state; a ramp of VDD"
  echo "from 0 leaves the reference off.  signoff's startup row must fail on the patched copy"
  echo "(signoff/lna.toml, [[fault]] reference_held_dead).  Written by"
  echo "tests/cases/faults/make_reference_held_dead.sh."
  echo
  (cd "$tmp" && diff -u --label a/xschem/lna.sch --label b/xschem/lna.sch a/xschem/lna.sch b/xschem/lna.sch || true)
} > tests/cases/faults/reference_held_dead.patch
echo "wrote tests/cases/faults/reference_held_dead.patch"
