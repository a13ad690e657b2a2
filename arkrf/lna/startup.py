"""The LNA's startup bench: VDD ramped from 0, slowly and fast, and every bias reference, the
main branch and OUT read once settled, each over its value in the operating point that the sp
bench finds (architecture 2.1 and 2.4; design review DR-7, DR-11, DR-19).

    python3 -m arkrf.lna.startup RUNDIR     # signoff's post: iref_ratio and each ratio

The deck (xschem/benches/startup.sch, its code from `code()`) runs the operating point with
VDD at its dc value, as the sp bench does, then two transients with `uic` (every node and
capacitor at 0 V, as at power-up): VDD from 0 to its value in RAMPS_NS[ramp], then held
HOLD_NS.  It writes op.txt, slow.txt and fast.txt; each holds the vectors of WATCH.

What is watched (WATCH): the beta multiplier's current (MN2, the block's one reference with
two stable states and a start-up, MS1-MS3); the current of each feed's replica (VB1's M1R,
VB2's M2R, VC's M3C), each fed by beta units or resistors from VDD; the DC loop amplifier's
tail (MBT, two beta units); the loop's target, vref (a divider: its level is its current); M1's
current, the main branch's (M2, and M4 above it) and OUT's level.  A railed loop, a dead
reference and a feed that sticks all read below 1 here, where the sp bench's operating point
shows the live state (DR-26: a railed loop held against a railed operating point reads 1, so
the operating point is the sp bench's own, found from VDD at its dc value; its iteration
starts from the reference's live levels, NODESET, so that a copy whose reference has other DC
states is held against its live one).

A value counts as settled when it moved less than SETTLED_FRACTION of its operating-point
value over the last CHECK_NS of its record.  An unsettled value prints no ratio; it leaves the
least ratio undecided unless a settled one already lies under the startup row's limit (read
from the locked signoff/lna.limits.toml): a dead reference leaves the loop and the nodes it
feeds drifting on leakage for longer than any fixed hold, and the row fails on the reference
itself.  Undecided, the run fails.  An operating-point value under its FLOOR is a dead
operating point, no live value to hold the start-up against: the run fails.  A ratio above 1
(a state above the live one) is printed; the row holds the least.
"""
from __future__ import annotations

import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from arkrf.lna import transient
from arkrf.lna.corners import LIMITS
from arkrf.measure import MeasureError, read_wrdata
from arkrf.measure import __main__ as measure_cli

# VDD's ramps from 0, in ns: 100 us (a slow supply; the start-up's weak pull-up and every
# bias node follow it) and 10 ns (a hard switch-on: the capacitors' kick).  Each record then
# holds VDD HOLD_NS, sixty of the slowest time constant the block shows (the DC loop's,
# 166 ns at ss_rh/-40 C, docs/studies/settling.md), and its steps are at most STEP_NS.
RAMPS_NS = {"slow": 100_000, "fast": 10}
HOLD_NS = 10_000
STEP_NS = 10
CHECK_NS = 5_000            # settled: the last 5 us moved less than ...
SETTLED_FRACTION = 0.005    # ... 0.5 % of the operating point's value
FLOOR = {"A": 1e-6, "V": 0.01}   # an operating-point value under this is a dead one
# The operating point's Newton iteration starts from the reference's live levels (its two gate
# nets, V).  Where the start-up is gone (the planted fault reference_held_dead, the study's
# copy) the reference has other DC states, and unguided the iteration landed in any of them by
# luck of its path: in settling attempt 2's faulted copy a dead one at ss_rl/-40 C, and in
# the same copy an intermediate one (beta 5.8 uA against 66 uA live) at the -40 C points, read
# as live (studies/settling/README.md).  Guided, the faulted copy lands live at the 15 points
# and the block's own operating point is unchanged (the block has one, its start-up removes
# the others).  The levels are near the live ones: the block's nref 0.91 to 1.24 V and pref
# 0.39 to 0.57 V over the 15 points (1.07 and 0.48 V at tt 27 C), the faulted copy's 0.87 to
# 1.21 V and 0.42 to 0.59 V (settling attempt 2's netlist, ngspice started as signoff starts
# it).
NODESET = {"xdut.nref": 1.0, "xdut.pref": 0.45}

NFET, PFET = "msky130_fd_pr__nfet_01v8", "msky130_fd_pr__pfet_01v8"


@dataclass(frozen=True)
class Watch:
    name: str       # the ratio's name: startup_<ramp>_<name>
    vector: str     # the ngspice vector, in the bench's terms
    unit: str       # A or V
    what: str


def _id(inst: str, model: str) -> str:
    """A kit MOS instance's drain current in the bench (xdut's instance X<inst>)."""
    return f"@m.xdut.x{inst.lower()}.{model}[id]"


WATCH = (
    Watch("beta", _id("MN2", NFET), "A", "the beta multiplier's current (MN2, RREF)"),
    Watch("vb1", _id("M1R", NFET), "A", "VB1's feed into M1's replica (beta units and RB1V)"),
    Watch("vb2", _id("M2R", NFET), "A", "VB2's feed into M2's replica (RB2V, MB2P and RB2P)"),
    Watch("vc", _id("M3C", NFET), "A", "VC's feed into M3's copy (RBCV)"),
    Watch("tail", _id("MBT", PFET), "A", "the DC loop amplifier's tail (beta units)"),
    Watch("vref", "v(xdut.vref)", "V", "the DC loop's target (RVR1, RVR2)"),
    Watch("m1", _id("M1", NFET), "A", "M1's current"),
    Watch("branch", _id("M2", NFET), "A", "the main branch's current (M2 and M3)"),
    Watch("m4", _id("M4", PFET), "A", "M4's current"),
    Watch("out", "v(out)", "V", "OUT's level"),
)

CODE = """\
* startup bench: VDD ramps from 0 (uic: every node and capacitor at 0 V, as at power-up),
* slowly then fast; arkrf.lna.startup prints each reference's, the branch's and OUT's
* settled value over the operating point's, and iref_ratio, their least (post)
.param ramp_s={slow_s:.6g}
* ngspice's tolerance, the transient benches' own (arkrf/lna/transient.py RELTOL)
{options}* the operating point's iteration starts from the reference's live levels (V): where the
* reference has other DC states, so that the live one is the one found (NODESET)
.nodeset {nodeset}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save {vectors}
* the operating point with VDD at its dc value, as the sp bench finds it (its iteration
* started from the reference's live levels): the live values (currents in A, levels in V)
op
wrdata op.txt {vectors}
* VDD from 0 in {slow_ns} ns, held {hold_ns} ns; steps of at most {step_ns} ns
tran 1e-9 {slow_stop:.6g} 0 {step_s:.6g} uic
wrdata slow.txt {vectors}
* VDD from 0 in {fast_ns} ns, held {hold_ns} ns (reset drops the saves: named again)
alterparam ramp_s={fast_s:.6g}
reset
save {vectors}
tran 1e-9 {fast_stop:.6g} 0 {step_s:.6g} uic
wrdata fast.txt {vectors}
.endc
"""

VDD_VALUE = "dc {vdd} pwl(0 0 {ramp_s} {vdd})"     # the bench's VDD: dc for op, ramp for tran


def code(watch: tuple[Watch, ...] = WATCH) -> str:
    ns = 1e-9
    return CODE.format(
        vectors=" ".join(w.vector for w in watch), slow_ns=RAMPS_NS["slow"],
        fast_ns=RAMPS_NS["fast"], hold_ns=HOLD_NS, step_ns=STEP_NS, step_s=STEP_NS * ns,
        slow_s=RAMPS_NS["slow"] * ns, fast_s=RAMPS_NS["fast"] * ns,
        slow_stop=(RAMPS_NS["slow"] + HOLD_NS) * ns, fast_stop=(RAMPS_NS["fast"] + HOLD_NS) * ns,
        options=transient.options(),
        nodeset=" ".join(f"v({n})={v:g}" for n, v in NODESET.items()))


def row_min(row: str = "startup", limits: Path = LIMITS) -> float:
    """The locked table's least value for `row`."""
    try:
        data = tomllib.loads(limits.read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise MeasureError(f"{limits}: {e}") from None
    for r in data.get("spec", []):
        if r.get("name") == row and "min" in r:
            return float(r["min"])
    raise MeasureError(f"{limits}: no row {row!r} with a min")


def _value_at(t: np.ndarray, x: np.ndarray, when: float) -> float:
    return float(np.interp(when, t, x))


def ratios(rundir: Path, watch: tuple[Watch, ...] = WATCH,
           limit: float | None = None) -> dict[str, float]:
    """Each watched value's settled value over its operating-point value, for each ramp, as
    startup_<ramp>_<name>; iref_ratio, the least of them; iref_ratio_max, the greatest;
    startup_unsettled, how many values had not settled (their ratios are not printed).
    limit: the row's least ratio (default the locked table's), which decides whether an
    unsettled value leaves the least undecided."""
    op = read_wrdata(rundir / "op.txt")
    live = {}
    for w in watch:
        v = op[w.vector]
        if v.size != 1:
            raise MeasureError(f"{rundir}/op.txt: {w.vector} holds {v.size} values, not one")
        val = abs(float(v[0]))
        if not np.isfinite(val) or val < FLOOR[w.unit]:
            raise MeasureError(f"{rundir}/op.txt: {w.name} ({w.what}) is {val:g} {w.unit} at "
                               f"the operating point, under {FLOOR[w.unit]:g} {w.unit}: a dead "
                               "operating point, no live value to hold the start-up against")
        live[w.name] = val
    out, unsettled = {}, []
    for ramp, ramp_ns in RAMPS_NS.items():
        tab = read_wrdata(rundir / f"{ramp}.txt")
        t = tab.x
        end = (ramp_ns + HOLD_NS) * 1e-9
        # with uic ngspice writes no point at 0: the first is one short step in
        if t.size < 2 or t[0] > STEP_NS * 1e-9 or t[-1] < end * (1 - 1e-9):
            raise MeasureError(f"{rundir}/{ramp}.txt: the record runs {t[0]:g} to {t[-1]:g} s, "
                               f"not from its first step to {end:g} s")
        for w in watch:
            x = np.abs(tab[w.vector])
            if not np.all(np.isfinite(x)):
                raise MeasureError(f"{rundir}/{ramp}.txt: {w.vector} holds NaN or infinity")
            last, before = _value_at(t, x, end), _value_at(t, x, end - CHECK_NS * 1e-9)
            if abs(last - before) > SETTLED_FRACTION * live[w.name]:
                unsettled.append(f"{ramp} {w.name} ({w.what}) moved from {before:g} to "
                                 f"{last:g} {w.unit} over the last {CHECK_NS} ns, more than "
                                 f"{SETTLED_FRACTION:.1%} of its live {live[w.name]:g}")
                continue
            out[f"startup_{ramp}_{w.name}"] = last / live[w.name]
    for u in unsettled:
        print(f"arkrf.lna.startup: not settled: {u}", file=sys.stderr)
    if not out:
        raise MeasureError(f"{rundir}: no watched value settled")
    least = min(out.values())
    limit = row_min() if limit is None else limit
    if unsettled and least >= limit:
        raise MeasureError(f"{rundir}: {len(unsettled)} values not settled and every settled "
                           f"ratio at least {limit:g} (least {least:g}): the least ratio is "
                           f"undecided ({unsettled[0]})")
    figs = {"iref_ratio": least, "iref_ratio_max": max(out.values()),
            "startup_unsettled": float(len(unsettled))}
    return {**out, **figs}


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if len(argv) != 1:
        print("usage: python3 -m arkrf.lna.startup RUNDIR", file=sys.stderr)
        return 2
    return measure_cli.report("arkrf.lna.startup", lambda: ratios(Path(argv[0])))


if __name__ == "__main__":
    sys.exit(main())
