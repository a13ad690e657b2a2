"""The transient benches' integration accuracy (architecture 2.4, design review DR-27, DR-31,
DR-33): how far each bench's figure moves with ngspice's tolerance and largest step, the P1dB
read against a reference run in 0.5 dB steps, and the gate-feed drop's link to the figure,
from which the posts' drop limit follows.

    make netlist && python3 -m arkrf.lna.accuracy --jobs 8      # `make accuracy`

Every run is a bench's own deck (build/xschem/BENCH.spice, `make netlist`) at one point, as
signoff composes it (arkrf.lna.benchrun), with its `.options reltol=` line and the largest
step of its `tran` lines changed (`variant`).  The figures are read by the benches' own
reading code with their own schedules (arkrf/lna/transient.py), the drop limit left out so
that a loose run's drop is read, not refused.  The runs' results go to build/accuracy/
results.json; the document (docs/studies/accuracy.md, arkrf/lna/accuracy_doc.py) is rendered
from it, and holds the choices: the loosest tolerance under which every figure moves less than
its bound when the tolerance is tightened tenfold and when the step is halved and cut to a
third; the drop limit from the steepest measured link; the P1dB schedule against the
reference.  It exits 1 when a choice differs from what the benches run with.

Settings are named 'RELTOL/DIV': reltol, and the largest step as the bench's own over DIV
(the bench's own is its record's step, or arkrf.lna.startup.STEP_NS); 'RELTOL@PS' names an
absolute largest step in ps (the link runs).
"""
from __future__ import annotations

import argparse
import dataclasses
import json
import math
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from arkrf.lna import benchrun, corners, settling, startup, transient
from arkrf.measure import MeasureError, read_wrdata
from arkrf.measure import steps as st

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "accuracy"
RESULTS = BUILD / "results.json"
DOC = ROOT / "docs" / "studies" / "accuracy.md"

# each bench: its figure, the bound on its move (architecture 2.4; the settle bench's tau
# relative, the startup ratio absolute), and its points: tt 27 C and its worst, from the
# signoff run named in signoff/pending (least IP1dB and IIP3 at tt/85 C, the slowest settling
# at ss_rh/-40 C, the least startup ratio at ff_rl/-40 C); the p1db bench also at the slowest
# point, where the settling residue in its windows is largest (DR-31)
BENCHES = {
    "p1db": ("ip1db_dbm", 0.05, "dB", ("tt_27", "tt_85", "ss_rh_m40")),
    "twotone": ("iip3_dbm", 0.1, "dB", ("tt_27", "tt_85")),
    "settle": ("settle_tau_ns", 0.02, "relative", ("tt_27", "ss_rh_m40")),
    "startup": ("iref_ratio", 0.001, "absolute", ("tt_27", "ff_rl_m40")),
}
TOLERANCES = (1e-3, 1e-4, 1e-5)     # ngspice's default, and tenfold tighter twice
DIVS = (1, 2, 3)                     # the largest step: the bench's own, a half, a third
# the runs that link the drop to the figure, at tt 27 C, beside the convergence runs: the
# default tolerance at finer steps (the review's 5 ps run dropped 13.6 mV) and 1e-4 at 5 ps;
# the twotone bench's tones (-30 dBm each) rectify little, and only reltol 1e-2 moved its feeds
# past LINK_MIN_MV in a trial
LINK_RUNS = {"p1db": ("1e-3@5", "1e-3@2.5", "1e-4@5"),
             "twotone": ("1e-3@5", "1e-4@5", "1e-2/1")}
LINK_MIN_MV = 0.5        # a run counts in the link when its worst drop is at least this
# The planted loose tolerance (tests/cases/faults/p1db_loose_tolerance.patch): must move the
# figure by at least twice its bound, and its drop must pass the limit (DR-33)
PLANTED = "1e-3@5"
# The reference run of the P1dB read: 0.5 dB steps over every P1dB the bench reads, tightened
# tenfold and at half the step; and the landed benches' settings (commit e88eeb4) for the time
# before: seven levels, 64 points a period, the default tolerance
REF_LEVELS = (-40.0, *np.arange(-14.0, -5.99, 0.5).round(2).tolist())
REF_SETTING = "1e-5/2"
LANDED = {"levels": (-40.0, -17.0, -14.0, -12.0, -10.0, -8.0, -6.0), "points": 64,
          "reltol": 1e-3, "p1db": {"settle": 830, "gap": 156}, "twotone": {"settle": 9, "gap": 0}}


@dataclasses.dataclass(frozen=True)
class Setting:
    reltol: float
    div: float = 1.0                 # the bench's own largest step over div ...
    step_ps: float | None = None     # ... or this one

    @property
    def name(self) -> str:
        return (f"{self.reltol:g}@{self.step_ps:g}" if self.step_ps is not None
                else f"{self.reltol:g}/{self.div:g}")


def setting(name: str) -> Setting:
    """'1e-4/2' or '1e-3@5' as a Setting; anything else is an error naming it."""
    m = re.fullmatch(r"([0-9.eE+-]+)([/@])([0-9.]+)", name)
    if not m:
        raise ValueError(f"setting {name!r}: give RELTOL/DIV or RELTOL@PS")
    r, kind, x = float(m[1]), m[2], float(m[3])
    if not (0 < r < 1) or x <= 0:
        raise ValueError(f"setting {name!r}: reltol in (0, 1) and a step above 0")
    return Setting(r, 1.0, x) if kind == "@" else Setting(r, x)


_OPT = re.compile(r"^\.options reltol=(\S+)$", re.M)
_TRAN = re.compile(r"^(tran \S+ \S+ 0 )(\S+)((?: uic)?)$", re.M)


def variant(deck: str, s: Setting) -> str:
    """The deck at setting s: its reltol line and every tran line's largest step replaced.  A
    deck without exactly one reltol line or without a tran line is an error."""
    if len(_OPT.findall(deck)) != 1:
        raise MeasureError("the deck has not exactly one `.options reltol=` line")
    if not _TRAN.search(deck):
        raise MeasureError("the deck has no `tran STEP STOP 0 MAXSTEP` line")
    deck = _OPT.sub(f".options reltol={s.reltol:g}", deck)

    def step(m):
        own = float(m[2])
        new = s.step_ps * 1e-12 if s.step_ps is not None else own / s.div
        return f"{m[1]}{new:.12g}{m[3]}"
    return _TRAN.sub(step, deck)


def with_tran(deck: str, dt: float, stop: float | None = None) -> str:
    """The deck's one tran line with step and largest step dt (and length stop); a deck
    without exactly one tran line is an error."""
    ms = list(_TRAN.finditer(deck))
    if len(ms) != 1:
        raise MeasureError(f"the deck has {len(ms)} tran lines, not one")
    m = ms[0]
    stop_s = m[0].split()[2] if stop is None else f"{stop:.12g}"
    return deck[:m.start()] + f"tran {dt:.12g} {stop_s} 0 {dt:.12g}{m[3]}" + deck[m.end():]


def schedule_deck(deck: str, old: st.Steps, new: st.Steps) -> str:
    """A stepped bench's deck with its stimulus, step and length from schedule `new`."""
    a = old.stimulus(transient.VIN)
    if deck.count(a) != 1:
        raise MeasureError("the deck does not hold the schedule's stimulus once")
    return with_tran(deck.replace(a, new.stimulus(transient.VIN)), new.dt, new.tstop)


# ---- reading a run ------------------------------------------------------------------------

def _drop_figs(levels) -> dict:
    out = {f"drop_{k}_mv": st.worst_drop(levels, k).v * 1e3 for k in transient.GATE_FEEDS}
    out["drop_worst_mv"] = abs(st.worst_drop(levels).v) * 1e3
    return out


def line_point(pin, comp) -> float:
    """The straight-line read the landed bench used, for comparison only: between the level
    before the first one compressed 1 dB and that level."""
    i = int(np.nonzero(np.asarray(comp)[1:] <= -1.0)[0][0]) + 1
    return float(pin[i - 1] + (-1 - comp[i - 1]) * (pin[i] - pin[i - 1]) / (comp[i] - comp[i - 1]))


def uniform_axis(t) -> np.ndarray:
    """A long record's time axis rebuilt as uniform where it is so to its printed digits:
    wrdata writes 9 significant digits, 1e-13 s past 10 us, which the reading code's 0.1 % of
    a 31.25 ps step cannot tell from a non-uniform record.  Off by more than one and a half
    printed digits anywhere (half a digit of rounding at each point and at the ends that set
    the step) is an error."""
    t = np.asarray(t, dtype=float)
    k = np.arange(t.size)
    dt = (t[-1] - t[0]) / (t.size - 1)
    ideal = t[0] + k * dt
    digit = 10.0 ** (math.floor(math.log10(np.max(np.abs(t)))) - 8)
    if np.max(np.abs(t - ideal)) > 1.5 * digit:
        raise MeasureError("the record is not uniformly sampled to its printed digits")
    return ideal


def read_p1db(rundir: Path, s: st.Steps = transient.P1DB) -> dict:
    t = read_wrdata(rundir / "tran.txt")
    r = st.p1db(uniform_axis(t.x), t[f"v({transient.VIN})"], t[f"v({transient.VLOAD})"], s,
                "open", vdc=t[f"v({transient.VOUT})"], feeds=transient.feed_records(t))
    pin = [float(lv.pin_dbm[0]) for lv in r.levels]
    return {"ip1db_dbm": r.ip1db_dbm, "line_dbm": line_point(pin, r.compression_db),
            "gain_db": r.gain_db, "pin_dbm": pin, "comp_db": r.compression_db.tolist(),
            **_drop_figs(r.levels)}


def read_twotone(rundir: Path, s: st.Steps = transient.TWOTONE) -> dict:
    t = read_wrdata(rundir / "tran.txt")
    r = st.iip3(t.x, t[f"v({transient.VIN})"], t[f"v({transient.VLOAD})"], s, "open",
                vdc=t[f"v({transient.VOUT})"], feeds=transient.feed_records(t))
    return {"iip3_dbm": r.iip3_dbm, "iip3_lower_dbm": r.iip3_lower_dbm, **_drop_figs(r.levels)}


def residue(t, s: st.Steps) -> dict:
    """Each gate feed's mean drop in the read windows of schedule s, counted from the settle
    bench's step: what settling alone leaves there after the largest step the benches make."""
    per = round(1 / (transient.TONE_HZ * st.step(t.x)))
    g = round(transient.TONE_HZ / s.grid_hz)          # 1 GHz periods a grid period
    out = {}
    for k, (a, b) in transient.feed_records(t).items():
        d = a - b
        for j in range(s.windows):
            lo = (transient.STEP_AT + (s.settle + j * s.spacing) * g) * per
            hi = lo + s.window * g * per
            if hi > d.size:
                raise MeasureError(f"the settle record ends before window {j} of the schedule")
            out[f"{k}_w{j}"] = float(d[lo:hi].mean()) * 1e3
    return out


def read_settle(rundir: Path) -> dict:
    figs = transient.settle_figures(rundir / "tran.txt")
    t = read_wrdata(rundir / "tran.txt")
    figs["residue_p1db_mv"] = residue(t, transient.P1DB)
    figs["residue_twotone_mv"] = residue(t, transient.TWOTONE)
    return figs


def read_startup(rundir: Path) -> dict:
    return startup.ratios(rundir)


READERS = {"p1db": read_p1db, "twotone": read_twotone, "settle": read_settle,
           "startup": read_startup}


# ---- the runs -----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Job:
    kind: str           # conv, link, reference, landed
    bench: str
    point: str
    setting: str

    @property
    def key(self) -> str:
        return f"{self.kind}:{self.bench}:{self.point}:{self.setting}"

    @property
    def folder(self) -> str:
        return re.sub(r"[^A-Za-z0-9_.-]", "_", self.key)


def jobs() -> list[Job]:
    out = []
    for bench, (_, _, _, pts) in BENCHES.items():
        for p in pts:
            out += [Job("conv", bench, p, Setting(r, d).name) for r in TOLERANCES for d in DIVS]
    for bench, names in LINK_RUNS.items():
        out += [Job("link", bench, "tt_27", setting(n).name) for n in names]
    out += [Job("reference", "p1db", p, REF_SETTING) for p in BENCHES["p1db"][3]]
    out += [Job("landed", b, "tt_27", "landed") for b in BENCHES]
    return out


def landed_deck(bench: str, deck: str) -> str:
    """The bench's deck at the landed settings (seven P1dB levels, 64 points a period, the
    default tolerance); the gate feeds' four vectors stay saved beside the landed bench's
    four."""
    deck = variant(deck, Setting(LANDED["reltol"]))
    if bench == "startup":
        return deck
    if bench == "settle":     # the step stays the present one, -40 to -7 dBm (landed: -6 dBm)
        return with_tran(deck, 1 / (transient.TONE_HZ * LANDED["points"]))
    old = transient.P1DB if bench == "p1db" else transient.TWOTONE
    return schedule_deck(deck, old, landed_steps(bench))


def reference_schedule() -> st.Steps:
    return dataclasses.replace(transient.P1DB, levels_dbm=tuple(REF_LEVELS))


def deck_of(job: Job) -> str:
    base = benchrun.deck(job.bench, corners.point(job.point))
    if job.kind == "landed":
        return landed_deck(job.bench, base)
    if job.kind == "reference":
        base = schedule_deck(base, transient.P1DB, reference_schedule())
    return variant(base, setting(job.setting))


def landed_steps(bench: str) -> st.Steps:
    """The landed bench's schedule: its points, counts (from its 165.9 ns) and levels."""
    old = transient.P1DB if bench == "p1db" else transient.TWOTONE
    return dataclasses.replace(old, points=LANDED["points"], **LANDED[bench],
                               **({"levels_dbm": LANDED["levels"]} if bench == "p1db" else {}))


def read(job: Job, rundir: Path) -> dict:
    if job.kind == "reference":
        return read_p1db(rundir, reference_schedule())
    if job.kind == "landed" and job.bench in ("p1db", "twotone"):
        return READERS[job.bench](rundir, landed_steps(job.bench))
    return READERS[job.bench](rundir)


def run_job(args) -> dict:
    job, build = args
    rundir = Path(build) / job.folder
    out = {"job": dataclasses.asdict(job)}
    try:
        _, wall, cpu = settling.timed(deck_of(job), rundir)
        out.update(wall_s=wall, cpu_s=cpu, figs=read(job, rundir))
    except MeasureError as e:
        out["error"] = str(e)
    return out


def run_all(build: Path = BUILD, jobs_: int = 1, only: list[Job] | None = None) -> dict:
    todo = only if only is not None else jobs()
    # the longest first, so that the pool ends together
    cost = {"reference": 0, "link": 1, "conv": 2, "landed": 3}
    todo = sorted(todo, key=lambda j: (cost[j.kind], j.bench != "p1db"))
    with ProcessPoolExecutor(max_workers=max(1, jobs_)) as pool:
        results = list(pool.map(run_job, [(j, build) for j in todo]))
    return {"commit": settling.sizing._commit(("arkrf", "xschem"), "in arkrf/ or xschem/"),
            "jobs": jobs_, "chosen": {"reltol": transient.RELTOL, "points": transient.POINTS,
                                      "levels": list(transient.LEVELS_DBM),
                                      "p1db_limit_mv": transient.P1DB_DROP_LIMIT_MV,
                                      "twotone_limit_mv": transient.TWOTONE_DROP_LIMIT_MV},
            "runs": results}


def main(argv=None) -> int:
    from arkrf.lna import accuracy_doc
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=1)
    ap.add_argument("--build", type=Path, default=BUILD)
    ap.add_argument("--doc", type=Path, default=DOC)
    ap.add_argument("--render", action="store_true",
                    help="render the document from the last run's results.json, run nothing")
    ap.add_argument("--rerun", metavar="KIND", choices=("conv", "link", "reference", "landed"),
                    help="run that kind's jobs again into the last results.json (while designing; "
                    "the document then names both runs' commits)")
    a = ap.parse_args(argv)
    res_file = Path(a.build) / "results.json"
    if a.rerun:
        if not res_file.is_file():
            print(f"accuracy: {res_file}: no results to rerun into", file=sys.stderr)
            return 1
        data = json.loads(res_file.read_text())
        new = run_all(a.build, a.jobs, [j for j in jobs() if j.kind == a.rerun])
        data["runs"] = [r for r in data["runs"] if r["job"]["kind"] != a.rerun] + new["runs"]
        if new["commit"] != data["commit"]:
            data["commit"] += f" ({a.rerun} runs at {new['commit']})"
        res_file.write_text(json.dumps(data, indent=1))
    elif not a.render:
        data = run_all(a.build, a.jobs)
        res_file.parent.mkdir(parents=True, exist_ok=True)
        res_file.write_text(json.dumps(data, indent=1))
    elif not res_file.is_file():
        print(f"accuracy: {res_file}: no results (run without --render first)", file=sys.stderr)
        return 1
    data = json.loads(res_file.read_text())
    try:
        text, problems = accuracy_doc.render(data)
    except (MeasureError, ValueError, KeyError) as e:
        print(f"accuracy: {e}", file=sys.stderr)
        return 1
    a.doc.parent.mkdir(parents=True, exist_ok=True)
    a.doc.write_text(text)
    print(f"wrote {a.doc}")
    for p in problems:
        print(f"accuracy: {p}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
