#!/usr/bin/env bash
# Times two generators of the paper's 700 um amplifying nfet (nfet_01v8, w 3.5 um x 200 fingers,
# l 0.15 um, guard ring, gate contacts both ends):
#   arkrf  arkrf.instances.BY_NAME["nfet_m2_700u"] through arkrf.magic.script
#   kit    the SKY130 kit's Magic generator, scripts/kit_nfet_700u.tcl
# Measured: wall seconds of one Magic process that draws the cell, writes GDS, flattens it and
# runs DRC in drc(full); then the DRC error count (Magic's error tiles) and, untimed, the number
# of transistors Magic extracts from the GDS.  Output goes to build/timing/<gen>/run<N>/.
# Exits non-zero if any run fails or its DRC count or extracted device count cannot be read.
# Env: RUNS (default 3), CORE (default 0), MAGIC (default magic), PDK_ROOT (required),
# OUT (default build/timing).
set -euo pipefail

repo=$(cd "$(dirname "$0")/.." && pwd)
out=${OUT:-$repo/build/timing}
runs=${RUNS:-3}
core=${CORE:-0}
magic=${MAGIC:-magic}
: "${PDK_ROOT:?PDK_ROOT must point at the folder holding sky130A}"
rc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
[[ -f $rc ]] || { echo "missing kit magicrc: $rc" >&2; exit 1; }
# arkrf.magic gives up after 1800 s; a hang must fail here too, not stall the table
limit=1800

die() { echo "FAIL: $*" >&2; exit 1; }

# Write the run's draw.tcl; prints the seconds it took (arkrf's Python emits the Tcl, which is
# part of its generator; the kit's drawing is a fixed Tcl file that is only wrapped, so "-").
prepare() {
    local gen=$1 dir=$2
    case $gen in
    arkrf)
        # pinned to the same core as Magic so that both steps see the same CPU
        PYTHONPATH=$repo /usr/bin/time -o "$dir/prep.time" -f %e taskset -c "$core" python3 -c '
import sys, arkrf.instances as I, arkrf.magic as M
sys.stdout.write(M.script(I.BY_NAME["nfet_m2_700u"].cell()))' >"$dir/draw.tcl" \
            || die "arkrf could not write its Magic script ($dir)"
        tail -n1 "$dir/prep.time" ;;
    kit)
        # the kit's drawing, wrapped in the same GDS writing and DRC as arkrf's cells
        PYTHONPATH=$repo python3 -c '
import sys, arkrf.magic as M
sys.stdout.write(M.wrap(open(sys.argv[1]).read(), "kit_nfet_700u"))' \
            "$repo/scripts/kit_nfet_700u.tcl" >"$dir/draw.tcl" \
            || die "could not wrap the kit's script ($dir)"
        echo - ;;
    esac
}

# Transistors Magic extracts from the run's GDS (untimed, a second Magic process in ext/):
# a check that both drew 200 fingers.  A count that cannot be read fails the run (an exit
# inside $(...) ends only the subshell; the caller's `set -e` assignment then stops the script).
count_devices() {
    local dir=$1 top=$2
    mkdir -p "$dir/ext"
    cat >"$dir/ext/ext.tcl" <<EOF
drc off
gds read ../$top.gds
load $top
flatten ${top}__flat
load ${top}__flat
extract no all
extract all
ext2spice lvs
ext2spice -o devices.spice
quit -noprompt
EOF
    (cd "$dir/ext" && timeout "$limit" "$magic" -dnull -noconsole -rcfile "$rc" ext.tcl \
        </dev/null >magic.out 2>magic.err) || die "device extraction failed in $dir/ext"
    [[ -s $dir/ext/devices.spice ]] || die "device extraction wrote no netlist in $dir/ext"
    # grep -c prints 0 and exits 1 when no line matches: 0 is a count, not an error
    grep -c '^X.* sky130_fd_pr__nfet_01v8 ' "$dir/ext/devices.spice" || true
}

run_one() {
    local gen=$1 n=$2 top dir prep wall drc dev
    case $gen in arkrf) top=nfet_m2_700u ;; kit) top=kit_nfet_700u ;; esac
    dir=$out/$gen/run$n
    rm -rf "$dir"
    mkdir -p "$dir"
    prep=$(prepare "$gen" "$dir")
    # the timed step: same command line for both generators, one core
    (cd "$dir" && timeout "$limit" /usr/bin/time -o wall.time -f %e \
        taskset -c "$core" "$magic" -dnull -noconsole -rcfile "$rc" draw.tcl \
        </dev/null >magic.out 2>magic.err) || die "$gen run $n: magic failed (see $dir)"
    # Magic reports Tcl errors, bad layers and generator complaints on stderr and goes on,
    # so anything there is a failed run (as in arkrf.magic.run)
    if [[ -s $dir/magic.err ]]; then
        die "$gen run $n: magic wrote on stderr: $(head -c 500 "$dir/magic.err")"
    fi
    [[ -f $dir/$top.gds ]] || die "$gen run $n: no GDS written"
    wall=$(tail -n1 "$dir/wall.time")
    # one parser for both reports: arkrf's own, which rejects a cut-short or garbled drc.txt
    [[ -f $dir/drc.txt ]] || die "$gen run $n: no DRC report"
    drc=$(PYTHONPATH=$repo python3 -c '
import sys; from arkrf.magic import parse_drc
print(parse_drc(open(sys.argv[1]).read())[0])' "$dir/drc.txt") \
        || die "$gen run $n: DRC count unreadable ($dir/drc.txt)"
    dev=$(count_devices "$dir" "$top")
    [[ $dev =~ ^[0-9]+$ ]] || die "$gen run $n: extracted device count unreadable: '$dev'"
    printf '%-6s %4s %8s %8s %9s %8s\n' "$gen" "$n" "$wall" "$prep" "$drc" "$dev" | tee -a "$out/table.txt"
}

mkdir -p "$out"
: >"$out/table.txt"
echo "magic $("$magic" --version 2>/dev/null | head -n1), cpu $(grep -m1 'model name' /proc/cpuinfo | cut -d: -f2- | sed 's/^ *//'), nproc $(nproc), pinned to core $core"
printf '%-6s %4s %8s %8s %9s %8s\n' gen run wall_s prep_s drc_full devices
# alternate the generators so that any drift in machine load falls on both alike
for n in $(seq 1 "$runs"); do
    run_one arkrf "$n"
    run_one kit "$n"
done
# wall_s: Magic process (draw + GDS + flatten + DRC full), s.  prep_s: arkrf's Python writing
# the Tcl, s.  drc_full: error tiles in drc(full).  devices: nfet_01v8 extracted, untimed.
awk '{s[$1]+=$3; c[$1]++} END {for (g in s) printf "mean wall_s %-6s %.2f over %d runs\n", g, s[g]/c[g], c[g]}' \
    "$out/table.txt" | sort
