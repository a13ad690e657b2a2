"""The settling study (DR-18, DR-24): how long OUT's mean takes to settle after a step of the
tone's level, at the 15 points, and the p1db bench's counts that follow from the slowest.

    make netlist && python3 -m arkrf.lna.settling --jobs 8       # `make settling`

It runs the settle bench (build/xschem/settle.spice: the tone steps from the p1db bench's first
level to its top one) at every point and reads each run with arkrf.lna.transient.settle_figures
(OUT's per-period mean after the step fitted by a + b exp(-t/tau)).  The slowest tau sets the
p1db bench's schedule (arkrf/lna/transient.py: settle >= 5 tau, the compared windows' starts
>= 1 tau apart; `schedule_problems` is the rule).  At tt 27 C it also runs the settle bench
with the block's inner nodes saved (what moves OUT's mean), times one p1db run, and projects
an extracted run's time from the netlist's size and the primitive's extraction, beside a timed
short transient of the block drawn as that extraction would be (architecture 7, DR-24).

It writes docs/studies/settling.md and exits 1 when P1DB's counts do not hold against the
measured tau.  A figure that cannot be known raises MeasureError; none is given a default.
"""
from __future__ import annotations

import argparse
import math
import re
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from arkrf.lna import benchrun, corners, settling_nodes, sizing, transient
from arkrf.lna.corners import Point
from arkrf.measure import MeasureError, read_wrdata
from arkrf.measure import __main__ as measure_cli
from arkrf.measure import steps as st
from arkrf.spice import SpiceError, ngspice

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "settling"
DOC = ROOT / "docs" / "studies" / "settling.md"
LNA_NETLIST = ROOT / "build" / "xschem" / "lna.spice"
# the primitive whose extraction gives the ratio (signoff run signoff/primitives.toml)
PRIMITIVE = "nfet_m2_700u"
PRIMITIVE_SCHEMATIC = ROOT / "build" / "spice" / f"{PRIMITIVE}.spice"
PRIMITIVE_EXTRACTED = ROOT / "build" / "signoff" / "primitives" / "netlists" / f"{PRIMITIVE}.spice"

# The schedule's rules, one table (architecture 2.4 and 7, DR-18, DR-24)
SETTLE_TAUS = transient.SETTLE_TAUS   # a level settles this many tau before its first window
SPACING_TAUS = 1.0                    # the compared windows' starts at least this many tau apart
MAX_LEVELS = 8                        # one run of at most 8 amplitude steps (architecture 7)
LEAST_P1DB_DBM = -15.0                # the least P1dB the schematic's review saw, ss_rl/85 C
SMALL_SIGNAL_DB = st.SMALL_SIGNAL_DB  # the first level at least this far below it
ROW_DBM = -10.0                       # the p1db row's limit: the levels bracket it
BUDGET_CORE_MIN = 180.0               # one .ci/run (architecture 7)
N_POINTS = 15                         # the points the p1db bench runs at in one sign-off

PROXY_PERIODS = 400      # the timed short transient: the settle bench's first 400 periods
# the short proxy runs are timed REPEATS times and the least kept (others' load only adds);
# the long extracted-like run once
REPEATS = 3
# nodes whose means show what moves OUT (the settle bench at tt 27 C)
WHY_NODES = {"out": "v(out)", "y": "v(xdut.y)", "g4": "v(xdut.g4)", "lp": "v(xdut.lp)",
             "sen": "v(xdut.sen)", "vref": "v(xdut.vref)"}
WHY_CURRENTS = {"id1": "@m.xdut.xm1.msky130_fd_pr__nfet_01v8[id]",
                "id2": "@m.xdut.xm2.msky130_fd_pr__nfet_01v8[id]",
                "id4": "@m.xdut.xm4.msky130_fd_pr__pfet_01v8[id]"}


@dataclass(frozen=True)
class PointSettle:
    point: Point
    tau_ns: float
    settle_10mv_ns: float
    before_v: float
    final_v: float
    amplitude_mv: float
    rms_mv: float


def read_point(p: Point, rundir: Path) -> PointSettle:
    f = transient.settle_figures(Path(rundir) / "tran.txt")
    return PointSettle(p, f["settle_tau_ns"], f["settle_10mv_ns"], f["settle_before_v"],
                       f["settle_final_v"], f["settle_amplitude_mv"], f["settle_fit_rms_mv"])


def slowest(results: list[PointSettle]) -> PointSettle:
    """The point of greatest tau."""
    if not results:
        raise MeasureError("no point was measured")
    bad = [r.point.name for r in results if not math.isfinite(r.tau_ns)]
    if bad:
        raise MeasureError(f"tau is not a number at {', '.join(bad)}")
    return max(results, key=lambda r: r.tau_ns)


def round_up(x: float, step: float = 0.1) -> float:
    """x rounded up to `step`: the tau the counts are set from is never below the measured."""
    return round(math.ceil(round(x / step, 6)) * step, 9)   # 111.8, not 111.80000000000001


# ---- the schedule's rules -------------------------------------------------------------------

def rules(s: st.Steps, tau_ns: float) -> list[tuple[str, str, str, bool]]:
    """(rule, what it needs, what the schedule has, holds) for schedule s against tau_ns."""
    if not (math.isfinite(tau_ns) and tau_ns > 0):
        raise MeasureError(f"tau = {tau_ns} ns: the rules need a positive time constant")
    per_ns = 1e9 / s.grid_hz
    lv = s.levels_dbm
    first_max = LEAST_P1DB_DBM - SMALL_SIGNAL_DB
    counts = {"settle": s.settle, "window": s.window, "gap": s.gap, "points": s.points}
    whole = (all(float(v).is_integer() for v in counts.values())
             and all(abs(f / s.grid_hz - round(f / s.grid_hz)) < 1e-9 * f / s.grid_hz
                     for f in s.tones))
    return [
        (f"settle >= {SETTLE_TAUS:g} tau", f">= {SETTLE_TAUS * tau_ns:.1f} ns",
         f"{s.settle} periods of {per_ns:g} ns", s.settle * per_ns >= SETTLE_TAUS * tau_ns),
        (f"the compared windows' starts >= {SPACING_TAUS:g} tau apart",
         f">= {SPACING_TAUS * tau_ns:.1f} ns",
         f"window {s.window} + gap {s.gap} = {s.spacing} periods",
         s.spacing * per_ns >= SPACING_TAUS * tau_ns),
        (f"at most {MAX_LEVELS} levels", f"<= {MAX_LEVELS}", f"{len(lv)}", len(lv) <= MAX_LEVELS),
        (f"first level >= {SMALL_SIGNAL_DB:g} dB below {LEAST_P1DB_DBM:g} dBm",
         f"<= {first_max:g} dBm", f"{lv[0]:g} dBm", lv[0] <= first_max),
        (f"levels bracket {ROW_DBM:g} dBm", f"one below and one above {ROW_DBM:g} dBm",
         f"{min(lv):g} to {max(lv):g} dBm", min(lv) < ROW_DBM < max(lv)),
        ("every window whole periods", "whole counts; tones whole multiples of the grid",
         ", ".join(f"{k} {v:g}" for k, v in counts.items()), whole),
    ]


def schedule_problems(s: st.Steps, tau_ns: float) -> list[str]:
    """Each rule the schedule misses against tau_ns, in words; empty when it holds."""
    return [f"{r}: needs {need}, has {has}" for r, need, has, ok in rules(s, tau_ns) if not ok]


# ---- the runs ---------------------------------------------------------------------------------

def timed(deck: str, rundir: Path) -> tuple[Path, float, float]:
    """Run a deck; (rundir, wall s, CPU s of the ngspice process: user + system)."""
    r0, t0 = resource.getrusage(resource.RUSAGE_CHILDREN), time.perf_counter()
    try:
        (Path(rundir) / "run.log").parent.mkdir(parents=True, exist_ok=True)
        out = ngspice(deck, rundir, benchrun.KIT_INIT)
    except SpiceError as e:
        raise MeasureError(str(e)) from None
    wall, r1 = time.perf_counter() - t0, resource.getrusage(resource.RUSAGE_CHILDREN)
    (Path(rundir) / "run.log").write_text(out)
    return Path(rundir), wall, (r1.ru_utime - r0.ru_utime) + (r1.ru_stime - r0.ru_stime)


def _replace(text: str, old: str, new: str, what: str) -> str:
    if text.count(old) != 1:
        raise MeasureError(f"{what}: {old!r} is not once in the deck (has the bench changed?)")
    return text.replace(old, new)


def why_deck(p: Point) -> str:
    """The settle bench with the block's inner nodes and the drain currents saved."""
    d = benchrun.deck("settle", p)
    vecs = " ".join([*WHY_NODES.values(), *WHY_CURRENTS.values()])
    names = " ".join([*WHY_NODES.values(), *WHY_CURRENTS])
    lets = "".join(f"let {k} = {v}\n" for k, v in WHY_CURRENTS.items())
    rec = " ".join(transient.vectors())
    d = _replace(d, f"save {rec}\n", f"save {vecs}\n", "why")
    d = _replace(d, f"linearize {rec}\n", f"{lets}linearize {names}\n", "why")
    return _replace(d, f"wrdata tran.txt {rec}\n", f"wrdata why.txt {names}\n", "why")


def proxy_deck(p: Point, periods: int, caps: list | None = None, ref_fingers: int = 0) -> str:
    """The settle bench's first `periods` periods at p; with the primitive's extracted
    capacitors and fingers, as the block's extraction would be (`extracted_like`)."""
    old = "tran " + transient.settle_tran()
    stop = transient.settle_tran().split()[1]
    d = _replace(benchrun.deck("settle", p), old,
                 old.replace(f" {stop} ", f" {periods / transient.TONE_HZ:.12g} "), "proxy")
    return d if caps is None else extracted_like(d, caps, ref_fingers)


joined = settling_nodes.joined     # a netlist's lines with continuations (+) joined


_MOS = re.compile(r"\bsky130_fd_pr__[np]fet_01v8\b")
_M = re.compile(r"\bm=(\d+)\b")
PORTS = ("D", "G", "S", "B")     # the order of a MOS line's nodes


def mult(line: str) -> int:
    """An instance's m (SPICE's multiplier: 1 where the line gives none)."""
    m = _M.search(line)
    return int(m.group(1)) if m else 1


def extracted_like(text: str, caps: list[tuple[str, str, float]], ref_fingers: int) -> str:
    """Every MOS line of m fingers as the primitive extracts: m instances of one finger, and
    the primitive's capacitors between the line's own nodes, scaled by m over the primitive's
    fingers.  The wiring between devices is not in it."""
    out = []
    for ln in joined(text):
        if not (ln[:1].upper() == "X" and _MOS.search(ln)):
            out.append(ln)
            continue
        k = mult(ln)
        one = re.sub(r"\bmult=\d+", "mult=1", _M.sub("m=1", ln))
        name, rest = one.split(None, 1)
        out += [f"{name}_{i} {rest}" for i in range(k)]
        node = dict(zip(PORTS, ln.split()[1:5]))
        out += [f"C{name}_w{j} {node[a]} {node[b]} {c * k / ref_fingers:.6g}"
                for j, (a, b, c) in enumerate(caps)]
    return "\n".join(out) + "\n"


# ---- netlist sizes ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Size:
    elements: int      # element lines
    mos: int           # of them MOS
    fingers: int       # the MOS lines' m summed
    nodes: int         # distinct nets, ports included


def subckt_body(path: Path, subckt: str) -> tuple[list[str], list[list[str]]]:
    """The ports and the element lines (as words) of subcircuit `subckt` in a SPICE file."""
    if not Path(path).is_file():
        raise MeasureError(f"{path}: no such netlist")
    ports, body, inside = None, [], False
    for ln in joined(Path(path).read_text()):
        w = ln.split()
        if len(w) > 1 and w[0].lower() == ".subckt" and w[1] == subckt:
            inside, ports = True, w[2:]
        elif inside and w and w[0].lower() == ".ends":
            break
        elif inside and w and w[0][0] not in "*.":
            body.append(w)
    if ports is None or not body:
        raise MeasureError(f"{path}: no subcircuit {subckt} with elements")
    return ports, body


def netlist_size(path: Path, subckt: str) -> Size:
    """The size of subcircuit `subckt` in a SPICE file."""
    ports, body = subckt_body(path, subckt)
    nodes, mos, fingers = set(ports), 0, 0
    for w in body:
        kind = w[0][0].upper()
        if kind == "X":
            # nodes, then the subcircuit's name (the last word without =), then parameters
            model = max(i for i, x in enumerate(w) if "=" not in x)
            if model < 2:
                raise MeasureError(f"{path}: {w[0]}: no nodes or no subcircuit name")
            nodes.update(w[1:model])
            if _MOS.fullmatch(w[model]):
                mos += 1
                fingers += mult(" ".join(w))
        elif kind in "RCLVIBEGFH":
            nodes.update(w[1:3])
        else:
            raise MeasureError(f"{path}: {w[0]}: an element this count does not know")
    return Size(len(body), mos, fingers, len(nodes))


def coupling(path: Path, subckt: str) -> list[tuple[str, str, float]]:
    """An extracted MOS cell's capacitors between its ports D G S B: (port, port, farads)."""
    ports, body = subckt_body(path, subckt)
    if tuple(ports) != PORTS:
        raise MeasureError(f"{path}: {subckt}'s ports are {ports}, not {' '.join(PORTS)}")
    out = []
    for w in body:
        if w[0][0].upper() == "C":
            if len(w) < 4 or w[1] not in PORTS or w[2] not in PORTS:
                raise MeasureError(f"{path}: {w[0]}: not a capacitor between two ports")
            out.append((w[1], w[2], float(w[3])))
    return out


def deck_elements(text: str) -> int:
    """Element lines of a deck: outside .control ... .endc, neither comments nor dot cards nor
    instances of subcircuits the deck defines (their elements count where they are defined)."""
    lines = [ln.split() for ln in joined(text)]
    local = {w[1] for w in lines if len(w) > 1 and w[0].lower() == ".subckt"}
    n, control = 0, False
    for w in lines:
        if not w:
            continue
        k = w[0].lower()
        if k in (".control", ".endc"):
            control = k == ".control"
        elif control or w[0][0] in "*.+":
            continue
        elif k[0] == "x" and [x for x in w if "=" not in x][-1] in local:
            continue
        else:
            n += 1
    return n


@dataclass(frozen=True)
class Projection:
    lna: Size
    prim_sch: Size
    prim_ext: Size
    per_finger: float      # extracted MOS instances a schematic finger
    caps_per_mos: int      # extracted capacitors a MOS cell
    extra_nodes: int       # extracted nodes a MOS cell beyond its ports
    mos_ext: int           # the LNA's extracted MOS instances, projected
    elements_ext: int      # the LNA's extracted elements, projected

    @property
    def ratio(self) -> float:
        """MOS instances, extracted over drawn: the ratio of a run's time (the proxy runs
        check it)."""
        return self.mos_ext / self.lna.mos


def project(lna: Size, prim_sch: Size, prim_ext: Size) -> Projection:
    """The LNA's extracted size from the primitive's: each MOS line of m fingers becomes
    m x per_finger instances and the primitive's capacitors; other elements are left as drawn
    (their extraction is not measured here)."""
    if prim_sch.mos != 1 or prim_sch.elements != 1 or prim_ext.mos < 1 or lna.mos < 1:
        raise MeasureError(f"{PRIMITIVE}: its schematic ({prim_sch}) or extraction "
                           f"({prim_ext}) is not one multi-finger device, or the LNA "
                           f"({lna}) has none")
    per_finger = prim_ext.mos / prim_sch.fingers
    caps = prim_ext.elements - prim_ext.mos
    mos_ext = round(lna.fingers * per_finger)
    return Projection(lna, prim_sch, prim_ext, per_finger, caps,
                      prim_ext.nodes - prim_sch.nodes, mos_ext,
                      mos_ext + lna.mos * caps + lna.elements - lna.mos)


# ---- the study --------------------------------------------------------------------------------

def _timed(args):
    name, deck, rundir = args
    return name, timed(deck, rundir)


@dataclass(frozen=True)
class Study:
    results: list[PointSettle]
    why: dict                  # name -> (before, SKIP periods after, end, tau ns or None)
    p1db: dict | str           # the p1db post's figures at tt 27 C, or why it failed
    cpu: dict                  # run -> (wall s, CPU s): p1db and the four proxy decks
    proxy_elements: tuple[int, int]   # element lines of the proxy, drawn and extracted-like
    projection: Projection
    commit: str
    jobs: int
    nodes: settling_nodes.NodeStudy | None = None   # what sets tau, node by node

    def proxy_cost(self) -> tuple[float, float, float]:
        """From the proxy runs: (start ratio, step ratio, an extracted p1db run's CPU s).
        A run's CPU is its start (models, operating point: the 1-period run) and its steps."""
        c = {k: v[1] for k, v in self.cpu.items()}
        steps_d, steps_x = c["drawn_n"] - c["drawn_1"], c["extracted_n"] - c["extracted_1"]
        if min(c.values()) <= 0 or steps_d <= 0 or steps_x <= 0:
            raise MeasureError(f"the proxy runs' CPU times do not separate start from steps: "
                               f"{c}")
        return (c["extracted_1"] / c["drawn_1"], steps_x / steps_d,
                c["extracted_1"] + steps_x / steps_d * (c["p1db"] - c["drawn_1"]))


def why_figures(tran: Path) -> dict:
    """Each saved node's and current's mean: before the step, SKIP periods after, at the end;
    and the fitted tau of the nodes' means (the currents' fit is not held to a volt bound)."""
    t = read_wrdata(tran)
    out = {}
    for name, vec in [*WHY_NODES.items(), *((k, k) for k in WHY_CURRENTS)]:
        m = st.period_means(t.x, t[vec], transient.TONE_HZ)
        tau = None
        if name in WHY_NODES and name not in ("y", "vref"):
            tau = st.settling(t.x, t[vec], transient.TONE_HZ, transient.STEP_AT,
                              transient.SKIP).tau_s * 1e9
        out[name] = (float(m[transient.STEP_AT - 1]),
                     float(m[transient.STEP_AT + transient.SKIP - 1]), float(m[-1]), tau)
    return out


def run_study(points: list[Point], build: Path = BUILD, jobs: int = 1) -> Study:
    commit = sizing._commit(("arkrf", "xschem"), "in arkrf/ or xschem/")
    build = Path(build)
    t27 = corners.typical()
    pr = project(netlist_size(LNA_NETLIST, "lna"),
                 netlist_size(PRIMITIVE_SCHEMATIC, PRIMITIVE),
                 netlist_size(PRIMITIVE_EXTRACTED, PRIMITIVE))
    caps = coupling(PRIMITIVE_EXTRACTED, PRIMITIVE)
    with ProcessPoolExecutor(max_workers=1) as side:     # beside the 15 points
        why_run = side.submit(_timed, ("why", why_deck(t27), build / "why"))
        runs = benchrun.run_points("settle", points, build, jobs)
        results = [read_point(p, d) for p, d in runs.items()]
        why = why_figures(why_run.result()[1][0] / "why.txt")
    # the timed runs apart from the 15 points, a core each
    x = (caps, pr.prim_sch.fingers)
    proxies = [("drawn_1", proxy_deck(t27, 1), REPEATS),
               ("drawn_n", proxy_deck(t27, PROXY_PERIODS), REPEATS),
               ("extracted_1", proxy_deck(t27, 1, *x), REPEATS),
               ("extracted_n", proxy_deck(t27, PROXY_PERIODS, *x), 1)]
    timed_runs = [("p1db", benchrun.deck("p1db", t27), build / "p1db" / t27.key)] + [
        (f"{k}_{i}", d, build / "proxy" / f"{k}_{i}") for k, d, n in proxies for i in range(n)]
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(timed_runs)))) as pool:
        done = dict(pool.map(_timed, timed_runs))
    cpu = {"p1db": done["p1db"][1:]} | {
        k: min((done[f"{k}_{i}"][1:] for i in range(n)), key=lambda r: r[1])
        for k, _, n in proxies}
    try:       # the run is here for its time; its post's failure is reported, not hidden
        p1 = measure_cli.figures_p1db(measure_cli.parser().parse_args(
            transient.p1db_args(done["p1db"][0] / "tran.txt")))
    except MeasureError as e:
        p1 = str(e)
    nodes = settling_nodes.run(build / "nodes", jobs)
    return Study(results, why, p1, cpu,
                 (deck_elements(proxies[1][1]), deck_elements(proxies[3][1])), pr, commit, jobs,
                 nodes)


# ---- the document -----------------------------------------------------------------------------

def doc(s: Study) -> str:
    sl = slowest(s.results)
    tau = round_up(sl.tau_ns)
    typ = next((r for r in s.results if r.point == corners.typical()), None)
    if typ is None:
        raise MeasureError("tt 27 C was not among the points measured")
    P = transient.P1DB
    per_ns = 1e9 / P.grid_hz
    run_ns = len(P.levels_dbm) * P.level_periods * per_ns
    pr = s.projection
    c = {k: v[1] for k, v in s.cpu.items()}
    p1_wall, p1_cpu = s.cpu["p1db"]
    size_cpu = pr.ratio * p1_cpu
    size_min = N_POINTS * size_cpu / 60
    start_r, step_r, proxy_cpu = s.proxy_cost()
    proxy_min = N_POINTS * proxy_cpu / 60
    w = s.why
    L = [
        "# Settling of OUT's mean after a level step (DR-18, DR-24)",
        "",
        "Generated by `make settling` (`python3 -m arkrf.lna.settling`, arkrf/lna/settling.py); "
        f"do not edit. Run at commit {s.commit}, {s.jobs} jobs. The settle bench "
        "(xschem/benches/settle.sch, netlisted by `make netlist`) on the schematic: one tone at "
        f"1 GHz, {transient.STEP_AT} periods at {transient.LEVELS_DBM[0]:g} dBm, then "
        f"{transient.SETTLE_RUN} at {transient.LEVELS_DBM[-1]:g} dBm (the p1db bench's first and "
        f"top levels), {transient.POINTS} points a period. OUT's mean over each period from "
        f"{transient.SKIP} periods after the step is fitted by a + b exp(-t/tau) "
        "(arkrf.measure.steps.settling, which fails a fit worse than "
        f"{st.FIT_RMS_V * 1e3:g} mV rms or a record shorter than {st.SETTLED_TAUS:g} tau).",
        "",
        "## The 15 points",
        "",
        "| point | tau (ns) | 10 mV settling (ns) | OUT before (V) | OUT final (V) | "
        "exponential's size (mV) | fit rms (mV) |",
        "|---|---|---|---|---|---|---|",
    ]
    for r in s.results:
        L.append(f"| {r.point.name} | {r.tau_ns:.2f} | {r.settle_10mv_ns:.0f} | "
                 f"{r.before_v:.4f} | {r.final_v:.4f} | {r.amplitude_mv:.2f} | {r.rms_mv:.3f} |")
    L += [
        "",
        "10 mV settling: from the step to the end of the last period whose mean is more than "
        f"10 mV off the fitted final value. The exponential's size is b at the fit's start, "
        f"{transient.SKIP} periods after the step; OUT's faster part before it is the rest of "
        "before - final.",
        "",
        f"At tt 27 C: tau = {typ.tau_ns:.2f} ns, OUT settles within 10 mV "
        f"{typ.settle_10mv_ns:.0f} ns after the step.",
        "",
        f"Slowest: {sl.point.name}, tau = {sl.tau_ns:.2f} ns; rounded up to 0.1 ns, "
        f"tau_max_ns = {tau:.1f} (transient.TAU_MAX_NS = {transient.TAU_MAX_NS:g}"
        f"{'' if abs(transient.TAU_MAX_NS - tau) < 1e-9 else ': UPDATE IT'}).",
        "",
        "## The p1db bench's counts",
        "",
        f"Periods of 1 ns (the grid, {P.grid_hz / 1e9:g} GHz). From tau_max = {tau:.1f} ns: "
        f"settle = ceil({SETTLE_TAUS:g} tau) = {math.ceil(SETTLE_TAUS * tau)}, "
        f"gap = ceil(tau) - window = {math.ceil(tau) - P.window}. "
        "The schedule P1DB of arkrf/lna/transient.py against the rules "
        "(arkrf.lna.settling.schedule_problems):",
        "",
        "| rule | needs | P1DB has | holds |",
        "|---|---|---|---|",
    ]
    for r, need, has, ok in rules(P, tau):
        L.append(f"| {r} | {need} | {has} | {'yes' if ok else 'NO'} |")
    L += [
        "",
        f"Each level is settle {P.settle} + {P.windows} windows of {P.window} + gap {P.gap} = "
        f"{P.level_periods} periods, {P.level_periods * per_ns:.0f} ns; the run is "
        f"{len(P.levels_dbm)} levels, {run_ns / 1e3:.3f} us, "
        f"{round(run_ns / per_ns) * P.points} samples of {1e12 / (P.grid_hz * P.points):.1f} ps. "
        f"Left of the step at the first window: exp(-{P.settle * per_ns / sl.tau_ns:.2f}) = "
        f"{math.exp(-P.settle * per_ns / sl.tau_ns) * 100:.2f} % at {sl.point.name}; a drift "
        f"of 10 mV between windows {P.spacing} ns apart leaves at most "
        f"{10 / (1 - math.exp(-P.spacing * per_ns / sl.tau_ns)):.1f} mV to go.",
        "",
        "The p1db bench at tt 27 C with these counts (the run timed below): " + (
            f"ip1db_dbm = {s.p1db['ip1db_dbm']:.2f}, small-signal gain "
            f"{s.p1db['p1db_gain_db']:.2f} dB; the drift check passed at every level."
            if isinstance(s.p1db, dict) else f"its post FAILED: {s.p1db}"),
        "",
        "## Time of a run, and an extracted run projected (architecture 7, DR-24)",
        "",
        f"One p1db run at tt 27 C on the schematic (ngspice, one thread): {p1_wall:.1f} s "
        f"wall, {p1_cpu:.1f} s of CPU (user and system of the ngspice process), "
        f"{p1_cpu / run_ns * 1e3:.2f} ms of CPU a simulated ns; 15 points "
        f"{N_POINTS * p1_cpu / 60:.1f} core-minutes.",
        "",
        f"The extracted netlist's size, from the primitive's extraction ({PRIMITIVE}: its "
        f"schematic build/spice/{PRIMITIVE}.spice against build/signoff/primitives/netlists/"
        f"{PRIMITIVE}.spice, left by `signoff run signoff/primitives.toml`, parasitics \"c\"):",
        "",
        "| netlist | elements | MOS instances | MOS fingers | nodes |",
        "|---|---|---|---|---|",
        f"| {PRIMITIVE}, schematic | {pr.prim_sch.elements} | {pr.prim_sch.mos} | "
        f"{pr.prim_sch.fingers} | {pr.prim_sch.nodes} |",
        f"| {PRIMITIVE}, extracted | {pr.prim_ext.elements} | {pr.prim_ext.mos} | "
        f"{pr.prim_ext.fingers} | {pr.prim_ext.nodes} |",
        f"| lna, schematic (build/xschem/lna.spice) | {pr.lna.elements} | {pr.lna.mos} | "
        f"{pr.lna.fingers} | {pr.lna.nodes} |",
        f"| lna, extracted, projected | {pr.elements_ext} | {pr.mos_ext} | {pr.lna.fingers} | "
        f"{pr.lna.nodes + pr.extra_nodes * pr.lna.mos} |",
        "",
        f"The primitive extracts as {pr.per_finger:g} instance a finger and {pr.caps_per_mos} "
        f"capacitors between its ports, with {pr.extra_nodes} nodes beyond them; each MOS "
        "line of the block is projected the same way, its other elements as drawn, the wiring "
        "between devices left out. The ratio used: MOS instances, extracted over drawn, "
        f"{pr.mos_ext} / {pr.lna.mos} = {pr.ratio:.2f} (ngspice's time follows its device "
        "instances: the proxy below). An extracted p1db run: "
        f"{pr.ratio:.2f} x {p1_cpu:.1f} s = {size_cpu:.0f} s of CPU; 15 points "
        f"{size_min:.0f} core-minutes against the budget of {BUDGET_CORE_MIN:g} for a whole "
        f".ci/run: {size_min / BUDGET_CORE_MIN * 100:.0f} % of it for the p1db bench alone.",
        "",
        f"Beside it, measured: the settle bench at tt 27 C for 1 and {PROXY_PERIODS} periods, "
        f"as drawn ({s.proxy_elements[0]} element lines) and as the projection extracts it "
        f"({s.proxy_elements[1]}: every MOS finger an instance with the primitive's "
        f"capacitors scaled by its fingers), CPU s, the least of {REPEATS} runs (the "
        f"{PROXY_PERIODS}-period extracted-like deck: one run):",
        "",
        f"| deck | 1 period | {PROXY_PERIODS} periods |",
        "|---|---|---|",
        f"| drawn | {c['drawn_1']:.2f} | {c['drawn_n']:.2f} |",
        f"| extracted-like | {c['extracted_1']:.2f} | {c['extracted_n']:.2f} |",
        "",
        f"The start (models, operating point: the 1-period run) takes {start_r:.1f} times as "
        f"long extracted, the time steps after it {step_r:.1f} times (against {pr.ratio:.2f} "
        f"by MOS instances and {s.proxy_elements[1] / s.proxy_elements[0]:.2f} by element "
        f"lines). A p1db run so scaled: {c['extracted_1']:.1f} + {step_r:.1f} x "
        f"({p1_cpu:.1f} - {c['drawn_1']:.2f}) = {proxy_cpu:.0f} s of CPU; 15 points "
        f"{proxy_min:.0f} core-minutes, {proxy_min / BUDGET_CORE_MIN * 100:.0f} % of the "
        "budget. Neither projection counts the wiring's capacitance between devices, a change "
        "in the number of time steps, or the other benches; the times are of one machine that "
        "others share (the p1db run once).",
        "",
        "## Why OUT's mean moves",
        "",
        f"The settle bench at tt 27 C again, with the block's inner nodes saved; each "
        f"one's mean over a period: the last before the step, the {transient.SKIP}th after it, "
        "the last of the run, and the fitted tau where the mean is one exponential.",
        "",
        "| node | before | +%d periods | end | tau (ns) |" % transient.SKIP,
        "|---|---|---|---|---|",
    ]
    units = {k: ("V", 1.0) for k in WHY_NODES} | {k: ("mA", 1e3) for k in WHY_CURRENTS}
    label = {"out": "OUT", "y": "Y (M1's drain)", "g4": "g4 (M4's gate)",
             "lp": "lp (the loop amplifier's output, RF's far end)", "sen": "sen (OUT sensed)",
             "vref": "vref", "id1": "M1's drain current", "id2": "M2's drain current",
             "id4": "M4's drain current"}
    for k, (b, a, e, tau_k) in w.items():
        u, f = units[k]
        L.append(f"| {label[k]} ({u}) | {b * f:.4f} | {a * f:.4f} | {e * f:.4f} | "
                 f"{'' if tau_k is None else f'{tau_k:.1f}'} |")
    dy = w["y"][2] - w["y"][0]
    fast_y = (w["y"][1] - w["y"][0]) / dy
    rc_ns = sizing.Choices().rf * sizing.Choices().cc4 * 1e9
    off0, off1 = (w["sen"][i] - w["vref"][i] for i in (0, 2))
    L += [
        "",
        f"In words, from this run: under the large tone M1's mean current {_moves(w['id1'][:3])} "
        f"from {w['id1'][0] * 1e3:.2f} to {w['id1'][2] * 1e3:.2f} mA (the common-gate "
        f"device rectifies), so Y, its drain on R1, {_moves(w['y'][:3])} {abs(dy) * 1e3:.0f} mV, "
        f"{fast_y * 100:.1f} % of that within {transient.SKIP} periods. CC4 passes the step to "
        f"M4's gate: g4 {_moves(w['g4'][:2])} {abs(w['g4'][1] - w['g4'][0]) * 1e3:.0f} mV "
        f"within {transient.SKIP} periods. M4 and M3 meet at OUT in series, so their mean "
        f"currents stay equal (M4 {w['id4'][1] * 1e3:.2f} mA, M2 under M3 "
        f"{w['id2'][1] * 1e3:.2f} mA at +{transient.SKIP} periods) and OUT's mean goes where "
        f"the two drains' rectified currents agree: it {_moves(w['out'][:2])} "
        f"{abs(w['out'][1] - w['out'][0]) * 1e3:.0f} mV within {transient.SKIP} periods. "
        f"Then g4 recovers through RF towards lp, the DC loop's output, which moves too: g4, "
        f"lp, sen and OUT settle with one time constant ({w['g4'][3]:.1f}, {w['lp'][3]:.1f}, "
        f"{w['sen'][3]:.1f} and {w['out'][3]:.1f} ns), and the stack's mean current "
        f"{_moves((w['id4'][1], w['id4'][2]))} from {w['id4'][1] * 1e3:.2f} to "
        f"{w['id4'][2] * 1e3:.2f} mA with them. By hand RF CC4 = {rc_ns:.0f} ns (the sizing's "
        f"{sizing.Choices().rf / 1e3:g} kohm and {sizing.Choices().cc4 * 1e12:g} pF), the "
        "coupling's own time constant; the next section separates it from the DC loop's own "
        f"settling, which sets OUT's tau. At the end sen is "
        f"{off1 * 1e3:.0f} mV from vref, against {off0 * 1e3:.0f} mV before the step: under "
        "the large tone the loop holds sen where the pair's output settles, not at OUT's "
        "quiescent level.",
        "",
    ]
    if s.nodes is not None:
        L += settling_nodes.section(s.nodes, s.commit)
    return "\n".join(L)


def _moves(v) -> str:
    """'rises' or 'falls' from v[0] to v[-1]."""
    if v[-1] == v[0]:
        return "stays"
    return "rises" if v[-1] > v[0] else "falls"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=1)
    ap.add_argument("--build", type=Path, default=BUILD)
    ap.add_argument("--doc", type=Path, default=DOC)
    a = ap.parse_args(argv)
    try:
        s = run_study(corners.points(), a.build, a.jobs)
        text = doc(s)
        sl = slowest(s.results)
        bad = schedule_problems(transient.P1DB, round_up(sl.tau_ns))
    except (MeasureError, ValueError, FileNotFoundError, RuntimeError) as e:
        print(f"settling: {e}", file=sys.stderr)
        return 1
    a.doc.parent.mkdir(parents=True, exist_ok=True)
    a.doc.write_text(text)
    for r in s.results:
        print(f"settle_tau_ns[{r.point.key}] = {r.tau_ns:.2f}")
    print(f"tau_max_ns = {round_up(sl.tau_ns):.1f} ({sl.point.name}, {sl.tau_ns:.2f} ns)")
    wall, cpu = s.cpu["p1db"]
    print(f"p1db_run_s = {wall:.1f} (wall; CPU {cpu:.1f} s)")
    print(f"extracted_p1db_cpu_s = {s.projection.ratio * cpu:.0f} (by MOS instances, ratio "
          f"{s.projection.ratio:.2f}); {s.proxy_cost()[2]:.0f} (by the proxy runs)")
    print(f"wrote {a.doc}")
    for b in bad:
        print(f"P1DB: {b}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
