"""What sets the block's settling after a strong tone, node by node (architecture section 8,
step 5e; DR-35).  A part of the settling study: `make settling` writes it into
docs/studies/settling.md.

The settle bench (the tone steps from -40 to -7 dBm) at tt 27 C and at the slowest point of
the study, with the block's inner nodes saved.  Each node's per-period mean from FIT_FROM
periods after the step is fitted by one exponential, or by two where one leaves more than
ONE_RMS_V (arkrf.measure.steps.exponentials); a node that stays within FLOOR_V of its end is
not fitted.  Beside each node: its own time constant by hand, from the elements around it (their
values from the kit's models at the point, arkrf.lna.devices; the transistors' from an
operating point of the same deck), and for the nodes of the DC loop the loop's:

    tau_loop = (CC4 + Cgg4) (1 + RF / r_lp) / (gm_MLB k G)

the pair's current charging M4's gate through RF (an integrator closed around the loop; r_lp
is lp's resistance, k = sen/OUT), with G = |dOUT/dg4| read from the run itself: the ratio of
the slow parts of OUT and g4.  Under the tone the stack is compressed and G is well under its
small-signal value gm4 r_out, which the loop bench's unity gain stands for.

Then one element at a time is changed in a copy of the deck (a time constant halved: a MIM's
area or a resistor's length halved; the loop amplifier doubled) at both points, and OUT's tau
read.  The bench's runs are made a second time with the extraction allowance's bench-only
capacitors (arkrf.lna.allowance) in the block.  A figure that cannot be known raises
MeasureError; none is given a default.
"""
from __future__ import annotations

import math
import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from arkrf.lna import allowance, benchrun, block, corners, devices, sizing, transient
from arkrf.lna.corners import Point
from arkrf.lna.devices import Fet, Mim, Res
from arkrf.measure import MeasureError, read_figures, read_wrdata
from arkrf.measure import steps as st
from arkrf.spice import SpiceError, ngspice

ROOT = Path(__file__).resolve().parents[2]
POINTS = ("tt_27", "ss_rh_m40")   # tt 27 C and the slowest point of the 15
FIT_FROM = 5          # periods after the step where the fits start: the coupling's edge is past
FLOOR_V = 0.5e-3      # a node whose means stay this near their end from FIT_FROM on: no fit
ONE_RMS_V = 0.1e-3    # one exponential is kept while its rms error is under this; else two
LOOP_NEAR = 0.15      # a fitted part within 15 % of OUT's slowest is the loop's
APART = 1.25          # two fitted parts closer than this ratio are not told apart


@dataclass(frozen=True)
class Node:
    key: str          # the net (in the block, or a port)
    label: str
    own: str          # its own time constant by hand, in words


NODES = (
    Node("in", "X (IN)", "L_sh / (Rs || 1/gm1)"),
    Node("y", "Y", "R1 (Cd1 + CC4 in series with Cgg4)"),
    Node("g2", "g2", "RB2 (CC2 + Cgg2)"),
    Node("vb2", "vb2", "CB2 / gm(M2R)"),
    Node("vc", "vc", "CBC ((1/gm(M3C) + RVC) || RBCV)"),
    Node("vb1", "vb1", "CB1 (1/gm(M1R) || RB1V)"),
    Node("g4", "g4", "RF (CC4 + Cgg4)"),
    Node("lp", "lp", "RF (Cd(MLB) + Cd(MNB) + CLP)"),
    Node("sen", "sen", "(RSN || RSN2) Cgg(MLA)"),
    Node("vref", "vref", "CVR (RVR1 || RVR2)"),
    Node("cas", "cas", "(Cd2 + Cgg3) / gm3"),
    Node("out", "OUT", "C_out (R_L + r_out)"),
)
LOOP_NODES = ("g4", "lp", "sen", "cas", "out")

# the transistors whose operating point the hand values use, by instance
OP_FETS = ("M1", "M2", "M3", "M4", "M1R", "M2R", "M3C", "MLA", "MLB", "MNB")
OP_PARAMS = ("gm", "gds", "cgg", "capbd", "cgdo")   # a drain's capacitance: junction and overlap
# the resistors and MIMs the hand values use
HAND_RES = ("R1", "RB2", "RF", "RSN", "RSN2", "RVR1", "RVR2", "RBCV", "RVC", "RB1V", "RSH")
HAND_MIMS = ("CC2", "CC4", "CB1", "CB2", "CBC", "CVR")
OPTIONAL_MIMS = ("CLP",)      # the hand values take them where the block has them, else 0


def vector(key: str) -> str:
    return {"in": "v(in)", "out": "v(out)"}.get(key, f"v(xdut.{key})")


# ---- the changes ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Change:
    key: str
    what: str
    edits: tuple[tuple[str, tuple[tuple[str, str], ...]], ...]   # (instance, ((param, value),))
    devs: tuple[tuple[str, Fet | Res | Mim], ...] = ()          # instance -> its changed device


def _half(inst: block.Inst) -> tuple[tuple[str, tuple[tuple[str, str], ...]], Res | Mim]:
    """A MIM's area or a resistor's length halved, as the netlist's parameters."""
    d = inst.dev
    if isinstance(d, Mim):
        w, l = d.w / math.sqrt(2), d.l / math.sqrt(2)
        return (inst.name, (("W", f"{w:.4f}"), ("L", f"{l:.4f}"))), Mim(w, l, d.n)
    if isinstance(d, Res):
        return (inst.name, (("L", f"{d.l / 2:.4f}"),)), Res(d.w, d.l / 2, d.n)
    raise ValueError(f"{inst.name}: a {inst.kind}; only a MIM or a resistor is halved")


def _doubled(inst: block.Inst) -> tuple[tuple[str, tuple[tuple[str, str], ...]], Fet]:
    f = inst.dev
    if not isinstance(f, Fet):
        raise ValueError(f"{inst.name}: a {inst.kind}; only a transistor is doubled")
    n = 2 * f.m
    return (inst.name, (("mult", str(n)), ("m", str(n)))), Fet(f.model, f.w, f.l, n)


HALVED = ("CC4", "RF", "CC2", "RB2", "CB1", "CB2", "CBC", "CVR")
AMP = ("MBT", "MLA", "MLB", "MNA", "MNB")


def changes(insts: list[block.Inst]) -> list[Change]:
    by = {i.name: i for i in insts}
    missing = [n for n in (*HALVED, *AMP) if n not in by]
    if missing:
        raise MeasureError(f"the block has no {', '.join(missing)}: the changes need them")
    out = []
    for n in HALVED:
        e, dev = _half(by[n])
        what = ("area halved" if isinstance(dev, Mim) else "length halved")
        out.append(Change(n.lower(), f"{n}: {what}", (e,), ((n, dev),)))
    amp = [_doubled(by[n]) for n in AMP]
    out.append(Change("amp", "the loop amplifier doubled (MBT, MLA, MLB, MNA, MNB: twice the "
                      "fingers, every current density held)", tuple(e for e, _ in amp),
                      tuple((n, dv) for n, (_, dv) in zip(AMP, amp))))
    e, dv = _doubled(by["MBT"])
    out.append(Change("tail", "MBT alone doubled (the pair's current twice, its size held)",
                      (e,), (("MBT", dv),)))
    return out


# ---- the decks -------------------------------------------------------------------------------

def joined(text: str) -> list[str]:
    """A netlist's lines with continuations (+) joined."""
    out: list[str] = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:].strip()
        else:
            out.append(ln)
    return out


def edited(deck: str, edits) -> str:
    """deck with each (instance, ((param, value), ...)) set on the block's instance line;
    fails when the instance's line is not there once or a parameter is not on it once."""
    lines = joined(deck)
    for inst, params in edits:
        at = [k for k, ln in enumerate(lines) if ln.split()[:1] and
              ln.split()[0].upper() == f"X{inst.upper()}"]
        if len(at) != 1:
            raise MeasureError(f"X{inst}: found {len(at)} times in the deck, not once")
        ln = lines[at[0]]
        for k, v in params:
            ln, n = re.subn(rf"(?<=\s){re.escape(k)}=\S+", f"{k}={v}", ln)
            if n != 1:
                raise MeasureError(f"X{inst}: parameter {k} is on its line {n} times, not once")
        lines[at[0]] = ln
    return "\n".join(lines) + "\n"


def _replace(text: str, old: str, new: str) -> str:
    if text.count(old) != 1:
        raise MeasureError(f"the settle bench: {old!r} is not once in its deck (has the bench "
                           "changed?)")
    return text.replace(old, new)


def tran_deck(base: str) -> str:
    """The settle bench saving every node of NODES."""
    rec = " ".join(transient.vectors())
    vs = " ".join(vector(n.key) for n in NODES)
    d = _replace(base, f"save {rec}\n", f"save {vs}\n")
    d = _replace(d, f"linearize {rec}\n", f"linearize {vs}\n")
    return _replace(d, f"wrdata tran.txt {rec}\n", f"wrdata nodes.txt {vs}\n")


def _model(inst: str, insts: dict[str, block.Inst]) -> str:
    f = insts[inst].dev
    return f"@m.xdut.x{inst.lower()}.msky130_fd_pr__{f.model}"


def op_deck(base: str, insts: dict[str, block.Inst]) -> str:
    """The settle bench's circuit at its operating point: each of OP_FETS's OP_PARAMS."""
    a, b = base.find(".control"), base.find(".endc")
    if a < 0 or b < a or base.count(".control") != 1:
        raise MeasureError("the settle bench: no single .control block")
    ctl = ["set num_threads=1", "op"]
    for k, inst in enumerate(OP_FETS):
        for par in OP_PARAMS:
            ctl += [f"let q{k}{par} = {_model(inst, insts)}[{par}]",
                    f'echo "{inst.lower()}_{par} = $&q{k}{par}"']
    return base[:a] + ".control\n" + "\n".join(ctl) + "\n" + base[b:]


def op_figures(text: str, source: str) -> dict[str, float]:
    names = [f"{i.lower()}_{p}" for i in OP_FETS for p in OP_PARAMS]
    try:
        f = read_figures(text, names)
    except MeasureError as e:
        raise MeasureError(f"{source}: {e}") from None
    for i in OP_FETS:
        # each positive at any bias that conducts
        for p in OP_PARAMS:
            if not f[f"{i.lower()}_{p}"] > 0:
                raise MeasureError(f"{source}: {i}'s {p} = {f[f'{i.lower()}_{p}']:g}, not "
                                   "positive")
    return f


# ---- the fits ----------------------------------------------------------------------------------

@dataclass(frozen=True)
class NodeFit:
    move_v: float                   # the mean's end less its value before the step
    dev_v: float                    # the largest distance from its end, from FIT_FROM on
    fit: st.Exponentials | None     # None: under FLOOR_V
    note: str = ""                  # why two exponentials were not fitted where one left more
                                    # than ONE_RMS_V


def fit_node(means: np.ndarray) -> NodeFit:
    s0 = transient.STEP_AT + FIT_FROM
    if means.size < s0 + 8:
        raise MeasureError(f"{means.size} periods: the record ends before the fit")
    y = means[s0:]
    dev = float(np.max(np.abs(y - y[-1])))
    move = float(means[-1] - means[transient.STEP_AT - 1])
    if dev < FLOOR_V:
        return NodeFit(move, dev, None)
    f = st.exponentials(y, transient.TONE_HZ, 1)
    if f.rms_v <= ONE_RMS_V:
        return NodeFit(move, dev, f)
    try:
        two = st.exponentials(y, transient.TONE_HZ, 2)
    except MeasureError as e:       # the second part is not in the record: said in the table
        return NodeFit(move, dev, f, f"one exponential leaves {f.rms_v * 1e3:.2f} mV rms; "
                       f"two: {e}")
    (t1, _), (t2, _) = two.parts
    if t1 < APART * t2:             # two near-equal parts of opposite sizes: not two parts
        return NodeFit(move, dev, f, f"one exponential leaves {f.rms_v * 1e3:.2f} mV rms; "
                       f"two fit at {t1 * 1e9:.1f} and {t2 * 1e9:.1f} ns, not told apart")
    return NodeFit(move, dev, two)


def record_means(path: Path) -> dict[str, np.ndarray]:
    """Each node's per-period means in a run's record."""
    t = read_wrdata(path)
    return {n.key: st.period_means(t.x, t[vector(n.key)], transient.TONE_HZ) for n in NODES}


def slow_part(f: NodeFit, tau_s: float) -> tuple[float, float] | None:
    """The fitted part whose time constant is nearest tau_s, if within LOOP_NEAR of it."""
    if f.fit is None:
        return None
    t, b = min(f.fit.parts, key=lambda q: abs(math.log(q[0] / tau_s)))
    return (t, b) if abs(t / tau_s - 1) <= LOOP_NEAR else None


# ---- the hand values ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Values:
    r: dict           # instance -> ohm
    c: dict           # instance -> F
    op: dict          # "m4_gm" etc.


def par(*r: float) -> float:
    return 1 / sum(1 / x for x in r)


def own_hand(v: Values, bench: sizing.Bench = sizing.Bench()) -> dict[str, float]:
    """Each node's own time constant by hand (s), from the elements around it."""
    r, c, o = v.r, v.c, v.op
    c4s = c["CC4"] * o["m4_cgg"] / (c["CC4"] + o["m4_cgg"])
    r_out = r_out_dc(v)
    return {
        "in": bench.l_sh / par(bench.rs, 1 / o["m1_gm"]),
        "y": r["R1"] * (cd(o, "m1") + c4s),
        "g2": r["RB2"] * (c["CC2"] + o["m2_cgg"]),
        "vb2": c["CB2"] / o["m2r_gm"],
        "vc": c["CBC"] * par(1 / o["m3c_gm"] + r["RVC"], r["RBCV"]),
        "vb1": c["CB1"] * par(1 / o["m1r_gm"], r["RB1V"]),
        "g4": r["RF"] * (c["CC4"] + o["m4_cgg"]),
        "lp": r["RF"] * (cd(o, "mlb") + cd(o, "mnb") + c.get("CLP", 0.0)),
        "sen": par(r["RSN"], r["RSN2"]) * o["mla_cgg"],
        "vref": c["CVR"] * par(r["RVR1"], r["RVR2"]),
        "cas": (cd(o, "m2") + o["m3_cgg"]) / o["m3_gm"],
        "out": bench.c_out * (bench.r_load + r_out),
    }


def cd(o: dict, fet: str) -> float:
    """A drain's capacitance: its junction and its gate overlap."""
    return o[f"{fet}_capbd"] + o[f"{fet}_cgdo"]


def r_out_dc(v: Values) -> float:
    """OUT's resistance at DC: M4's ro, the pull-up and the sense divider (the cascode's
    resistance, gm3 ro3 ro2, left out)."""
    return par(1 / v.op["m4_gds"], v.r["RSH"], v.r["RSN"] + v.r["RSN2"])


@dataclass(frozen=True)
class LoopHand:
    k: float          # sen / OUT
    r_lp: float       # lp's resistance
    c_g4: float       # CC4 + Cgg4
    gm_a: float       # gm of MLB
    g_tone: float     # |dOUT/dg4| of the slow parts, from the run
    g_small: float    # gm4 r_out
    tau_s: float      # with g_tone
    tau_small_s: float  # with g_small


def loop_hand(v: Values, g_tone: float) -> LoopHand:
    r, o = v.r, v.op
    k = r["RSN2"] / (r["RSN"] + r["RSN2"])
    r_lp = 1 / (o["mlb_gds"] + o["mnb_gds"])
    c = v.c["CC4"] + o["m4_cgg"]
    g_small = o["m4_gm"] * r_out_dc(v)
    tau = lambda g: c * (1 + r["RF"] / r_lp) / (o["mlb_gm"] * k * g)   # noqa: E731
    return LoopHand(k, r_lp, c, o["mlb_gm"], g_tone, g_small, tau(g_tone), tau(g_small))


# ---- the runs ----------------------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    point: Point
    variant: str            # "plain", "allowance" or a change's key
    means: dict             # node -> its per-period means
    op: dict
    tau_out_s: float        # OUT's tau as the settling study reads it (steps.settling)
    fits: dict | None = None   # node -> NodeFit, filled by `fitted`


def _run(args) -> Run:
    p, variant, tran, op, rundir = args
    rundir = Path(rundir)
    try:
        out = ngspice(op, rundir / "op", benchrun.KIT_INIT)
        (rundir / "op" / "run.log").write_text(out)
        figs = op_figures(out, str(rundir / "op" / "run.log"))
        out = ngspice(tran, rundir, benchrun.KIT_INIT)
    except SpiceError as e:
        raise MeasureError(str(e)) from None
    (rundir / "run.log").write_text(out)
    t = read_wrdata(rundir / "nodes.txt")
    s = st.settling(t.x, t["v(out)"], transient.TONE_HZ, transient.STEP_AT, transient.SKIP)
    return Run(p, variant, record_means(rundir / "nodes.txt"), figs, s.tau_s)


def _fit(args):
    key, means = args
    return key, {k: fit_node(m) for k, m in means.items()}


def fitted(s: "NodeStudy", jobs: int = 1) -> "NodeStudy":
    """The study with every run's nodes fitted (`jobs` runs at a time)."""
    from dataclasses import replace
    items = [(k, r.means) for k, r in s.runs.items()]
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        fits = dict(pool.map(_fit, items))
    return replace(s, runs={k: replace(r, fits=fits[k]) for k, r in s.runs.items()})


def values(insts: dict[str, block.Inst], extra: list, p: Point, rundir: Path) -> Values:
    """The hand's resistors and MIMs at p, and the changed devices (`extra`: (name, dev))."""
    res = [(n, insts[n].dev) for n in HAND_RES] + [(n, d) for n, d in extra
                                                    if isinstance(d, Res)]
    base = [n for n in HAND_MIMS] + [n for n in OPTIONAL_MIMS if n in insts]
    mims = [(n, insts[n].dev) for n in base] + [(n, d) for n, d in extra
                                                if isinstance(d, Mim)]
    data = devices.measure(devices.Requests(res=[d for _, d in res], mims=[d for _, d in mims]),
                           p, rundir)
    r = {n: x.r for (n, _), x in zip(res[:len(HAND_RES)], data.res)}
    c = {n: x.c for (n, _), x in zip(mims[:len(base)], data.mims)}
    r |= {f"{n}'": x.r for (n, _), x in zip(res[len(HAND_RES):], data.res[len(HAND_RES):])}
    c |= {f"{n}'": x.c for (n, _), x in zip(mims[len(base):], data.mims[len(base):])}
    return Values(r, c, {})


@dataclass(frozen=True)
class NodeStudy:
    runs: dict                      # (point key, variant) -> Run
    values: dict                    # point key -> Values (no op)
    changes: list                   # Change
    allowance_note: str


def allowance_decks(d: sizing.Design, insts: list[block.Inst], points: list[Point],
                    build: Path) -> tuple[dict, str]:
    """Each point's allowance capacitor lines (arkrf.lna.allowance: M2's extracted wiring,
    the MIMs' bottom plates and the floorplan sketch's routes) and where they come from."""
    sp = benchrun.NETLISTS / f"{allowance.BENCH}.spice"
    settle = benchrun.NETLISTS / "settle.spice"
    if not settle.is_file():
        raise MeasureError(f"{settle}: no netlist of the settle bench (run `make netlist`)")
    m2 = allowance.m2_extraction(d.vgs["m2"], d.ch.vc, build / "m2", sp)
    mcs = allowance.metal_caps()
    lines = {}
    for p in points:
        caps = allowance.capacitors(m2, insts, mcs[p.cap], p.cap)
        allowance.check_bench(settle.read_text(), insts, caps, str(settle))
        lines[p.key] = allowance.cap_lines(caps, p.cap)
    return lines, m2.source


def run(build: Path, jobs: int = 1, points: tuple[str, ...] = POINTS) -> NodeStudy:
    build = Path(build)
    d, _ = sizing.size(build=build / "sizing")
    insts = block.instances(d)
    by = {i.name: i for i in insts}
    chs = changes(insts)
    pts = [corners.point(k) for k in points]
    caps, source = allowance_decks(d, insts, pts, build / "allowance")
    items, vals = [], {}
    extra = [dv for ch in chs for dv in ch.devs if not isinstance(dv[1], Fet)]
    for p in pts:
        base = benchrun.deck("settle", p)
        vals[p.key] = values(by, extra, p, build / "values" / p.key)
        allowed = allowance.insert(base, caps[p.key], "settle")
        variants = [("plain", base), ("allowance", allowed)]
        variants += [(ch.key, edited(base, ch.edits)) for ch in chs]
        for name, deck in variants:
            items.append((p, name, tran_deck(deck), op_deck(deck, by),
                          build / "runs" / p.key / name))
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        done = list(pool.map(_run, items))
    return fitted(NodeStudy({(r.point.key, r.variant): r for r in done}, vals, chs, source), jobs)


# ---- the document's section --------------------------------------------------------------------

def _parts(f: NodeFit) -> str:
    if f.fit is None:
        return f"within {f.dev_v * 1e3:.2f} mV"
    text = ", ".join(f"{t * 1e9:.1f} ns ({b * 1e3:+.2f} mV)" for t, b in f.fit.parts)
    return text + (f" (one exponential: {f.note})" if f.note else "")


def g_tone(s: NodeStudy, key: str, variant: str) -> float:
    """|dOUT/dg4| under the tone: the ratio of OUT's and g4's parts nearest OUT's tau."""
    r = s.runs[(key, variant)]
    out, g4 = (slow_part(r.fits[n], r.tau_out_s) for n in ("out", "g4"))
    if out is None or g4 is None:
        raise MeasureError(f"{key} {variant}: OUT or g4 has no part near OUT's tau "
                           f"({r.tau_out_s * 1e9:.1f} ns): G cannot be read")
    return abs(out[1] / g4[1])


def loop_of(s: NodeStudy, key: str, variant: str, g_from: str | None = None) -> LoopHand:
    """The loop's hand value in one run, its own operating point and element values, with G
    read from run `g_from` (the run itself by default)."""
    g = g_tone(s, key, g_from or variant)
    v = s.values[key]
    c = dict(v.c)
    ch = next((ch for ch in s.changes if ch.key == variant), None)
    if ch is not None:      # the changed element's value in place of the block's
        c |= {n: v.c[f"{n}'"] for n, _ in ch.devs if f"{n}'" in v.c}
        r = dict(v.r) | {n: v.r[f"{n}'"] for n, _ in ch.devs if f"{n}'" in v.r}
    else:
        r = v.r
    return loop_hand(Values(r, c, s.runs[(key, variant)].op), g)


def section(s: NodeStudy, commit: str, command: str = "make settling") -> list[str]:
    L = [
        "## What sets the settling, node by node (architecture 8 step 5e, DR-35)",
        "",
        f"Run at commit {commit} (`{command}`, arkrf/lna/settling_nodes.py). The settle "
        "bench with the block's inner nodes saved, at "
        f"{' and '.join(corners.point(k).name for k in POINTS)}. Each node's per-period mean "
        f"from {FIT_FROM} periods after the step is fitted by one exponential, or by two where "
        f"one leaves more than {ONE_RMS_V * 1e3:g} mV rms (arkrf.measure.steps.exponentials); "
        f"a node that stays within {FLOOR_V * 1e3:g} mV of its end from there is not fitted "
        "(its largest distance is given). Each part: time constant (size at the fit's start). "
        "Beside them the same bench with the extraction allowance's bench-only capacitors in "
        f"the block (arkrf.lna.allowance: {s.allowance_note}), and each node's own time "
        "constant by hand from the elements around it (their values from the kit's models at "
        "the point, arkrf.lna.devices; the transistors' from the deck's operating point).",
        "",
    ]
    for key in POINTS:
        pl, al = s.runs[(key, "plain")], s.runs[(key, "allowance")]
        v = Values(s.values[key].r, s.values[key].c, pl.op)
        own = own_hand(v)
        lh = loop_of(s, key, "plain")
        la = loop_of(s, key, "allowance")
        L += [
            f"### {corners.point(key).name}",
            "",
            f"OUT's tau as the study reads it: {pl.tau_out_s * 1e9:.2f} ns; with the "
            f"allowance's capacitors {al.tau_out_s * 1e9:.2f} ns.",
            "",
            "| node | move after the step (mV) | fitted parts | with the allowance's "
            "capacitors | own time constant by hand | hand (ns) | the loop by hand (ns) |",
            "|---|---|---|---|---|---|---|",
        ]
        for n in NODES:
            f = pl.fits[n.key]
            looped = slow_part(f, pl.tau_out_s) is not None and n.key in LOOP_NODES
            L.append(f"| {n.label} | {f.move_v * 1e3:+.2f} | {_parts(f)} | "
                     f"{_parts(al.fits[n.key])} | {n.own} | {own[n.key] * 1e9:.3g} | "
                     f"{f'{lh.tau_s * 1e9:.1f}' if looped else ''} |")
        L += [
            "",
            f"The DC loop by hand: tau_loop = (CC4 + Cgg4)(1 + RF/r_lp) / (gm_MLB k G) with "
            f"CC4 + Cgg4 = {lh.c_g4 * 1e12:.3f} pF, RF = {v.r['RF'] / 1e3:.2f} kohm, r_lp = "
            f"{lh.r_lp / 1e3:.0f} kohm, gm_MLB = {lh.gm_a * 1e6:.1f} uS, k = {lh.k:.3f}, and "
            f"G = |dOUT/dg4| of the slow parts in this run = {lh.g_tone:.3f}: tau_loop = "
            f"{lh.tau_s * 1e9:.1f} ns against OUT's {pl.tau_out_s * 1e9:.1f} ns (with the "
            f"allowance's capacitors: G = {la.g_tone:.3f}, {la.tau_s * 1e9:.1f} ns against "
            f"{al.tau_out_s * 1e9:.1f} ns). Small-signal, G = gm4 r_out = "
            f"{lh.g_small:.2f} (r_out = {r_out_dc(v):.0f} ohm) gives "
            f"{lh.tau_small_s * 1e9:.1f} ns, 1/(2 pi {1e-6 / (2 * math.pi * lh.tau_small_s):.1f}"
            " MHz): the loop's unity gain. Under the tone the stack's compression takes G to "
            f"{lh.g_tone / lh.g_small * 100:.0f} % of that, and the loop is that much slower.",
            "",
        ]
    L += [
        "### One element at a time",
        "",
        "Each change in a copy of the deck, OUT's tau read as above; the hand ratio is the "
        "loop's relation with the changed run's own operating point and element values, and "
        "the unchanged run's G (a change that moves the stack's compression, CC2 or CC4, "
        "moves G too; that part is not in the hand column).",
        "",
        "| change | " + " | ".join(f"OUT's tau at {corners.point(k).name} (ns) | ratio | "
                                   "hand ratio" for k in POINTS) + " |",
        "|---|" + "---|---|---|" * len(POINTS),
    ]
    base = {k: (s.runs[(k, "plain")].tau_out_s, loop_of(s, k, "plain").tau_s) for k in POINTS}
    L.append("| none | " + " | ".join(f"{base[k][0] * 1e9:.1f} | 1 | 1" for k in POINTS) + " |")
    for ch in s.changes:
        cells = []
        for k in POINTS:
            t = s.runs[(k, ch.key)].tau_out_s
            try:
                h = f"{loop_of(s, k, ch.key, 'plain').tau_s / base[k][1]:.3f}"
            except MeasureError:
                h = "no loop part"
            cells.append(f"{t * 1e9:.1f} | {t / base[k][0]:.3f} | {h}")
        L.append(f"| {ch.what} | " + " | ".join(cells) + " |")
    L.append("")
    return L


def main(argv=None) -> int:
    """The section alone, as its own document (`make settling` puts it in
    docs/studies/settling.md)."""
    import argparse
    import sys
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=1)
    ap.add_argument("--build", type=Path, default=ROOT / "build" / "settling" / "nodes")
    ap.add_argument("--out", type=Path, required=True)
    a = ap.parse_args(argv)
    try:
        commit = sizing._commit(("arkrf", "xschem"), "in arkrf/ or xschem/")
        text = "\n".join([
            "# What sets the block's settling, node by node",
            "",
            "Generated by `python3 -m arkrf.lna.settling_nodes` (arkrf/lna/settling_nodes.py); "
            "do not edit.",
            "",
            *section(run(a.build, a.jobs), commit,
                     f"python3 -m arkrf.lna.settling_nodes --jobs {a.jobs}")])
    except (MeasureError, ValueError, FileNotFoundError, RuntimeError) as e:
        print(f"settling_nodes: {e}", file=sys.stderr)
        return 1
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(text)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
