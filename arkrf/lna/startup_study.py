"""The start-up study (docs/studies/startup.md): the startup bench at the 15 points on the block
as drawn, and on a copy with the reference's start-up devices removed and nothing else changed
(architecture 2.1, DR-7, DR-11).  A study, not a gate: it says whether the beta multiplier can
stick at zero, and so whether it needs its start-up circuit.

    make netlist && python3 -m arkrf.lna.startup_study --jobs 8     # `make startup-study`

Both runs use the startup bench as signoff runs it (build/xschem/startup.spice, through
arkrf.lna.benchrun): the copy is that netlist with the lines of MS1, MS2 and MS3 taken out of
the cell, so their net st is left on nothing.
"""
from __future__ import annotations

import argparse
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from arkrf.lna import benchrun, corners, startup
from arkrf.lna.corners import Point
from arkrf.measure import MeasureError, read_wrdata

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "startup_study"
DOC = ROOT / "docs" / "studies" / "startup.md"
START_UP = ("MS1", "MS2", "MS3")
LIVE = 0.9            # a reference at this fraction of its live current or more has started


def without_start_up(netlist: str, names: tuple[str, ...] = START_UP) -> str:
    """The bench's netlist with the instances `names` (and their continuation lines) taken out
    of it; each must be there once."""
    out, skip, seen = [], False, []
    for ln in netlist.splitlines():
        m = re.match(r"^X(\S+)\s", ln)
        if m:
            skip = m.group(1) in names
            if skip:
                seen.append(m.group(1))
                continue
        elif ln.startswith("+") and skip:
            continue
        else:
            skip = False
        out.append(ln)
    if sorted(seen) != sorted(names):
        raise MeasureError(f"the netlist holds {sorted(seen)} of the start-up devices "
                           f"{', '.join(names)}: each must be there once")
    return "\n".join(out) + "\n"


@dataclass(frozen=True)
class Reference:
    """The beta reference's settled current over its live value, for each ramp."""
    slow: float
    fast: float

    @property
    def starts(self) -> bool:
        return min(self.slow, self.fast) >= LIVE


def reference(rundir: Path) -> Reference:
    """The beta reference's ratios from one startup run: its settled current (it must have
    settled, as the bench asks) over the operating point's.  The operating point must be live."""
    w = startup.WATCH[0]
    if w.name != "beta":
        raise MeasureError("startup.WATCH must start with the beta reference")
    op = abs(float(read_wrdata(rundir / "op.txt")[w.vector][0]))
    if not op >= startup.FLOOR["A"]:
        raise MeasureError(f"{rundir}: the operating point's reference is {op:g} A: dead")
    got = {}
    for ramp, ramp_ns in startup.RAMPS_NS.items():
        tab = read_wrdata(rundir / f"{ramp}.txt")
        end = (ramp_ns + startup.HOLD_NS) * 1e-9
        x = np.abs(tab[w.vector])
        last = float(np.interp(end, tab.x, x))
        before = float(np.interp(end - startup.CHECK_NS * 1e-9, tab.x, x))
        if abs(last - before) > startup.SETTLED_FRACTION * op:
            raise MeasureError(f"{rundir}/{ramp}.txt: the reference moved from {before:g} to "
                               f"{last:g} A over the last {startup.CHECK_NS} ns: not settled")
        got[ramp] = last / op
    return Reference(got["slow"], got["fast"])


@dataclass(frozen=True)
class PointRun:
    point: Point
    bench: dict          # the startup bench's figures on the block as drawn
    bare: Reference      # the reference without its start-up


def _run(args) -> PointRun:
    p, build, netlists, bare_netlists = args
    d = benchrun.run("startup", p, Path(build) / "block" / p.key, netlists)
    figs = startup.ratios(d)
    b = benchrun.run("startup", p, Path(build) / "bare" / p.key, bare_netlists)
    return PointRun(p, figs, reference(b))


def study(jobs: int, build: Path = BUILD, netlists: Path = benchrun.NETLISTS) -> list[PointRun]:
    src = Path(netlists) / "startup.spice"
    if not src.is_file():
        raise MeasureError(f"{src}: no startup bench netlist (run `make netlist` first)")
    bare = Path(build) / "netlists"
    bare.mkdir(parents=True, exist_ok=True)
    (bare / "startup.spice").write_text(without_start_up(src.read_text()))
    items = [(p, build, netlists, bare) for p in corners.points()]
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(_run, items))


def _commit() -> str:
    from arkrf.lna import sizing
    return sizing._commit(("arkrf", "xschem"), "in arkrf/ or xschem/")


def doc(runs: list[PointRun], commit: str) -> str:
    least = min(runs, key=lambda r: r.bench["iref_ratio"])
    names = [w.name for w in startup.WATCH]

    def worst(r: PointRun) -> str:
        ramps = tuple(f"startup_{x}_" for x in startup.RAMPS_NS)
        k = min((k for k in r.bench if k.startswith(ramps)), key=lambda k: r.bench[k])
        return k.removeprefix("startup_").replace("_", " ", 1)

    dead = [r for r in runs if not r.bare.starts]
    w = ["# Start-up of the LNA's bias", "",
         "Generated by `python3 -m arkrf.lna.startup_study` (arkrf/lna/startup_study.py); do "
         f"not edit.  Every figure is from that run at commit {commit}: the startup bench "
         "(xschem/benches/startup.sch, as signoff runs it) at the 15 points, on the block as "
         "drawn and on a copy without the reference's start-up devices MS1-MS3 (nothing else "
         "changed).  The bench ramps VDD from 0 with every node at 0 V (uic), in "
         f"{startup.RAMPS_NS['slow'] / 1000:g} us and in {startup.RAMPS_NS['fast']:g} ns, "
         f"holds it {startup.HOLD_NS / 1000:g} us, and reads each watched value over its value "
         "in the operating point that the sp bench finds (architecture 2.1, DR-7, DR-11, "
         "DR-19).", "",
         "Watched: " + "; ".join(f"{w.name}, {w.what}" for w in startup.WATCH) + ".", "",
         "## The block as drawn", "",
         f"The least ratio over the 15 points, both ramps and every watched value is "
         f"{least.bench['iref_ratio']:.4f} at {least.point.name} ({worst(least)}); the row asks "
         f"at least {startup.row_min():g}.", "",
         "| point | iref_ratio | least of | greatest ratio | unsettled |",
         "|---|---|---|---|---|"]
    for r in runs:
        w.append(f"| {r.point.name} | {r.bench['iref_ratio']:.4f} | {worst(r)} | "
                 f"{r.bench['iref_ratio_max']:.4f} | {r.bench['startup_unsettled']:.0f} |")
    w += ["", "## Without the start-up devices", "",
          "The beta reference's settled current over its live value, MS1-MS3 removed. "
          f"A reference at {LIVE:g} of its live value or more has started.", "",
          "| point | slow ramp | fast ramp | starts |", "|---|---|---|---|"]
    for r in runs:
        w.append(f"| {r.point.name} | {r.bare.slow:.3g} | {r.bare.fast:.3g} | "
                 f"{'yes' if r.bare.starts else 'no'} |")
    if dead:
        top = max(max(r.bare.slow, r.bare.fast) for r in dead)
        verdict = (f"Without its start-up the reference stays at zero at {len(dead)} of "
                   f"{len(runs)} points (its current settles at {top:.2g} of its live value "
                   "or less), while the operating point of the same copy finds the live "
                   "state: the beta "
                   "multiplier has a stable state at zero current, so it needs the start-up "
                   "circuit it has (MS1-MS3).")
    else:
        verdict = ("Without its start-up the reference starts at every point in both ramps: "
                   "in these runs it does not stick at zero, though a real ramp's leakage "
                   "and noise differ from the simulator's; the start-up stays.")
    w += ["", verdict, "",
          "The names of the watched values: " + ", ".join(names) + " (arkrf/lna/startup.py).",
          ""]
    return "\n".join(w)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=1)
    a = ap.parse_args(argv)
    try:
        runs = study(a.jobs)
    except MeasureError as e:
        print(f"arkrf.lna.startup_study: {e}", file=sys.stderr)
        return 1
    DOC.write_text(doc(runs, _commit()))
    for r in runs:
        print(f"{r.point.key}: iref_ratio = {r.bench['iref_ratio']:.4f}, without start-up "
              f"slow = {r.bare.slow:.3g}, fast = {r.bare.fast:.3g}")
    print(f"wrote {DOC.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
