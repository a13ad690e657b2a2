"""The p1db closure of the LNA (architecture 3.3a, section 8 step 5b): the block as it was, the
bias attempt of studies/bias and the three attempts of studies/p1db, side by side at the 15
points (docs/studies/p1db.md).

    python3 -m arkrf.lna.p1db_study expect       # the hand OP1dB of the tree's design, by point
    python3 -m arkrf.lna.p1db_study compress RUN POINT   # what leaves saturation first there
    python3 -m arkrf.lna.p1db_study doc          # writes docs/studies/p1db.md from the runs

The hand OP1dB: OUT swings between the least level that keeps M3 saturated over the cascode
node, VC + Vdsat3, and the greatest that keeps M4 saturated, VDD - Vdsat4 (the sizing's
window, from device data at the point's bias), about the level the DC loop holds, vref / k.
A hard clip at h = the nearer edge's distance compresses the fundamental by 1 dB at a peak of
CLIP_1DB x h (CLIP_1DB = 1.26, from the clipped sine's fundamental), where the fundamental's
peak is 10^(-1/20) of that, so OP1dB = 10 log10((10^(-1/20) CLIP_1DB h)^2 / (2 RL) / 1 mW)
into the 50 ohm load, and IP1dB = OP1dB - G + 1.

Read (doc): each design's run folder in build/p1db/runs/NAME, a copy of what
`signoff run signoff/lna.toml` left in build/signoff/lna on a copy of the project with the
design's patch applied (spec/values.csv; each bench's post.log), and `make cancel`'s output
there (cancel.txt).  A figure missing, doubled or garbled raises; none is given a default.
"""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from arkrf.lna import block, corners, sizing
from arkrf.lna.corners import Point

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "p1db"
RUNS = BUILD / "runs"
DOC = ROOT / "docs" / "studies" / "p1db.md"
R_LOAD = 50.0
ROW_IP1DB = -10.0            # the locked p1db row, dBm at the input


def _clip_gain(x: float) -> float:
    """The fundamental's gain of a sine of peak x (in units of the clip level) through a
    symmetric hard clip."""
    if x <= 1.0:
        return 1.0
    u = 1.0 / x
    return (2 / math.pi) * (math.asin(u) + u * math.sqrt(1 - u * u))


def clip_1db() -> float:
    """The peak, in units of the clip level, at which a hard clip takes 1 dB off the
    fundamental (bisection on _clip_gain, which falls with x)."""
    target = 10 ** (-1 / 20)
    a, b = 1.0, 3.0
    for _ in range(80):
        m = (a + b) / 2
        if _clip_gain(m) > target:
            a = m
        else:
            b = m
    return (a + b) / 2


CLIP_1DB = clip_1db()


def op1db_hand(lo: float, hi: float, vout: float, r_load: float = R_LOAD) -> float:
    """OP1dB (dBm) of a stage whose output clips at lo and hi (V), biased at vout (V)."""
    for k, v in (("lo", lo), ("hi", hi), ("vout", vout), ("r_load", r_load)):
        if not math.isfinite(v):
            raise ValueError(f"{k} = {v}: not a number")
    if not lo < vout < hi:
        raise ValueError(f"vout = {vout:.4g} V outside the window {lo:.4g} to {hi:.4g} V: "
                         "the stage has no swing")
    if not r_load > 0:
        raise ValueError(f"r_load = {r_load}: must be positive")
    h = min(vout - lo, hi - vout)
    a = CLIP_1DB * h * 10 ** (-1 / 20)      # the fundamental's peak there, 1 dB compressed
    return 10 * math.log10(a * a / (2 * r_load) / 1e-3)


@dataclass(frozen=True)
class Expect:
    point: Point
    gain_1g_db: float
    gain_min_db: float
    nf_1g_db: float
    f_minus_1: float
    lo: float
    hi: float
    vout: float
    op1db_dbm: float

    @property
    def ip1db_dbm(self) -> float:
        return self.op1db_dbm - self.gain_1g_db + 1.0


def block_plan(d: sizing.Design, bc: block.BiasChoices, jobs: int,
               build: Path) -> dict[Point, sizing.At]:
    """The drawn block's own currents and levels at each point (one operating point each):
    M1's and M2's drain currents, the rest of IDD, OUT and the cascode node."""
    from concurrent.futures import ProcessPoolExecutor
    from arkrf.lna import bias_study
    insts = block.instances(d, bc)
    pts = corners.points()
    args = ([insts] * len(pts), pts, [build / p.key for p in pts])
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        ops = list(pool.map(bias_study.op_data, *args))
    out = {}
    for p, op in zip(pts, ops):
        i1, i2 = op["m1_id"], op["m2_id"]
        if not (i1 > 0 and i2 > 0 and op["idd_a"] > i1 + i2):
            raise ValueError(f"{p.key}: M1 {i1:.4g} A, M2 {i2:.4g} A, IDD {op['idd_a']:.4g} A: "
                             "the block's operating point is not a live one")
        out[p] = sizing.At(i1, i2, op["idd_a"] - i1 - i2, op["v_out"], op["v_cas"])
    return out


def expect(jobs: int = 4, build: Path = BUILD / "expect") -> dict[Point, Expect]:
    """The tree's design (arkrf.lna.sizing's choices, arkrf.lna.block's bias) by hand at the
    15 points: the sizing's network and window at the drawn block's own currents and levels
    (its operating point at each point), OUT where the DC loop holds it."""
    bc = block.BiasChoices()
    d, _ = sizing.size(build=build / "sizing")
    plan = block_plan(d, bc, jobs, build / "op")
    figs = sizing.predict_at(d, plan, build / "sizing", jobs)
    out = {}
    for p, f in figs.items():
        lo, hi = f.out_window
        v = plan[p].vout
        out[p] = Expect(p, f.gain_1g_db, f.gain_min_db, f.nf_1g_db, f.f_minus_1(), lo, hi,
                        v, op1db_hand(lo, hi, v))
    return out


# ---- the extraction allowance of the tree's design, and its noise (DR-22, DR-23) -------------

HOT = ("ss_rl_85", "ff_rl_85", "ss_rh_85")       # architecture 3.4's noise points (DR-20)


def _nf_1g(rundir: Path) -> float:
    from arkrf.measure import read_wrdata
    from arkrf.measure import noise as nz
    from arkrf.measure import sparams as sp
    from arkrf.measure.__main__ import F_SPOT
    en = nz.noise_run(read_wrdata(rundir / "noise.txt"))
    return float(nz.nf_db(sp.at(en.f, en.inoise, F_SPOT), sizing.Bench().rs))


def _noise_job(args) -> float:
    from arkrf.lna import benchrun
    from arkrf.spice import ngspice
    deck, rundir = args
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / "run.log").write_text(ngspice(deck, rundir, benchrun.KIT_INIT))
    return _nf_1g(rundir)


def allowance_figures(jobs: int = 4, build: Path = BUILD / "allowance") -> dict:
    """The tree's design: L(1 GHz) and L(1.7 GHz) at the 15 points (arkrf.lna.allowance), and
    the noise bench's NF at 1 GHz plain and with the same capacitors at the hot points."""
    from concurrent.futures import ProcessPoolExecutor
    from arkrf.lna import allowance, benchrun
    d, _ = sizing.size(build=build / "sizing")
    e = allowance.estimate(d, jobs, build=build / "sp", by_net=False)
    out = {"l_1g_db": {r.point.key: r.l_1g_db for r in e.points},
           "l_1g7_db": {r.point.key: r.l_1g7_db for r in e.points},
           "worst_1g": [e.worst_1g.point.key, e.worst_1g.l_1g_db],
           "worst_1g7": [e.worst_1g7.point.key, e.worst_1g7.l_1g7_db]}
    items = []
    for key in HOT:
        p = corners.point(key)
        plain = benchrun.deck("noise", p)
        loaded = allowance.insert(plain, allowance.cap_lines(e.caps[p.cap], p.cap), "noise")
        items += [(plain, build / "noise" / key / "plain"),
                  (loaded, build / "noise" / key / "loaded")]
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        nfs = list(pool.map(_noise_job, items))
    out["nf_hot"] = {key: [nfs[2 * k], nfs[2 * k + 1]] for k, key in enumerate(HOT)}
    return out


# ---- reading the runs -----------------------------------------------------------------------

@dataclass(frozen=True)
class Design:
    name: str          # its run folder: RUNS / name
    title: str
    patch: str         # the patch that makes it from the block, "" for the block itself


DESIGNS = (
    Design("block", "the block as it was", ""),
    Design("bias2", "bias attempt 2 (studies/bias)", "studies/bias/attempt2.patch"),
    Design("attempt1", "attempt 1: the pull-up at OUT", "studies/p1db/attempt1.patch"),
    Design("attempt2", "attempt 2: attempt 1, the branch fed flat",
           "studies/p1db/attempt2.patch"),
    Design("attempt3", "attempt 3: attempt 2, the window's bottom lowered and held",
           "studies/p1db/attempt3.patch"),
    Design("attempt4", "attempt 4: attempt 3, OUT's level where the stack's margins meet",
           "studies/p1db/attempt4.patch"),
)
SP = ("gain_min_db", "gain_1g_db", "s11_max_db", "idd_ma")
ROWS = {  # the built rows a design is judged on at every point: (figure, least, greatest)
    "gain": ("gain_min_db", 15.0, None), "nf": ("nf_1g_db", None, 3.5),
    "s11": ("s11_max_db", None, -10.0), "p1db": ("ip1db_dbm", ROW_IP1DB, None),
    "idd": ("idd_ma", None, 25.0), "loop_pm": ("loop_pm_deg", 45.0, None),
    "loop_gain": ("loop_dc_gain_db", 20.0, None), "cancel": ("cancel_db", None, -12.0),
}
MC_ROWS = (("gain_mc", min), ("nf_mc", max), ("s11_mc", max), ("idd_mc", max))


def read_cancel(path: Path) -> dict[str, float]:
    """cancel_db at each point from `make cancel`'s output (arkrf.lna.cancel)."""
    import re
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no output of `make cancel` for this design")
    out = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        m = re.match(r"(\w+): cancel_db = (\S+) dB", line)
        if not m:
            continue
        if m[1] in out:
            raise ValueError(f"{path}:{n}: cancel_db of {m[1]} printed twice")
        v = float(m[2])
        if not math.isfinite(v):
            raise ValueError(f"{path}:{n}: cancel_db of {m[1]} is {m[2]}")
        out[m[1]] = v
    missing = [p.key for p in corners.points() if p.key not in out]
    if missing:
        raise ValueError(f"{path}: no cancel_db at {', '.join(missing)}")
    return out


def read_values(path: Path) -> dict[str, list[float]]:
    """signoff's values.csv: each row's values, in its order."""
    import csv
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no values.csv (signoff's spec check did not run)")
    out: dict[str, list[float]] = {}
    with path.open() as f:
        for n, r in enumerate(csv.DictReader(f), 2):
            try:
                v = float(r["value"])
            except (KeyError, TypeError, ValueError):
                raise ValueError(f"{path}:{n}: no number in {r}") from None
            if not math.isfinite(v):
                raise ValueError(f"{path}:{n}: row {r.get('row')} is {r['value']}")
            out.setdefault(r["row"], []).append(v)
    return out


def read_design(folder: Path) -> dict:
    """One design's figures: {point key: {figure: value}}, its mismatch rows, its allowance and
    its hand figures, from its run folder."""
    import json
    from arkrf.lna import bias_study
    spec = folder / "spec"
    pts = {}
    for p in corners.points():
        f = dict(bias_study.read_run("sp", p, SP, spec))
        f.update(bias_study.read_run("noise", p, ("nf_1g_db",), spec))
        f.update(bias_study.read_run("p1db", p, ("ip1db_dbm", "p1db_gain_db"), spec))
        f.update(bias_study.read_run("loop", p, ("loop_pm_deg", "loop_dc_gain_db"), spec))
        f["op1db_dbm"] = f["ip1db_dbm"] + f["p1db_gain_db"] - 1.0
        pts[p.key] = f
    for k, v in read_cancel(folder / "cancel.txt").items():
        pts[k]["cancel_db"] = v
    vals = read_values(spec / "values.csv")
    mc = {}
    for row, pick in MC_ROWS:
        if not vals.get(row):
            raise ValueError(f"{spec / 'values.csv'}: no values of row {row}")
        mc[row] = (pick(vals[row]), len(vals[row]))
    out = {"points": pts, "mc": mc}
    for name in ("allowance", "expect"):
        f = folder / f"{name}.json"
        if not f.is_file():
            raise FileNotFoundError(f"{f}: missing (the run's `p1db_study {name}`)")
        out[name] = json.loads(f.read_text())
    c = folder / "COMMIT"
    if not c.is_file():
        raise FileNotFoundError(f"{c}: missing (the commit and patches the run was made from)")
    out["commit"] = c.read_text().split()[0][:7]
    return out


def extreme(points: dict[str, dict], figure: str, pick) -> tuple[str, float]:
    """The point and value of the least (pick=min) or greatest (pick=max) `figure`."""
    if not points:
        raise ValueError("no point to judge")
    k = pick(points, key=lambda q: points[q][figure])
    return k, points[k][figure]


def misses(points: dict[str, dict], row: str) -> list[str]:
    """The points where a built row fails."""
    fig, lo, hi = ROWS[row]
    return [k for k, f in points.items()
            if (lo is not None and f[fig] < lo) or (hi is not None and f[fig] > hi)]


def window(points: dict[str, dict], l_1g: float, l_1g7: float) -> list[str]:
    """The points outside architecture 3.4's window: band minimum >= 15 dB + L(1.7 GHz) and
    gain at 1 GHz <= OP1dB + 10 dB + L(1 GHz)."""
    return [k for k, f in points.items()
            if f["gain_min_db"] < 15.0 + l_1g7
            or f["gain_1g_db"] > f["op1db_dbm"] + 10.0 + l_1g]


# ---- what leaves saturation first --------------------------------------------------------

# The devices of the output stack: (instance, inner model name, how its saturation margin is
# taken: Vds - Vdsat from its drain and source nodes, |Vds| for the pfet)
STACK = (("M2", "msky130_fd_pr__nfet_01v8", "xdut.cas", "0"),
         ("M3", "msky130_fd_pr__nfet_01v8", "out", "xdut.cas"),
         ("M4", "msky130_fd_pr__pfet_01v8", "vdd", "out"))
PROBE_NS = 1000           # one level held from the operating point: 6 of OUT's slowest settling
                          # time constants (166 ns, docs/studies/settling.md)
PROBE_PERIODS = 20        # the last periods read


def probe_deck(run_sp: str, level_dbm: float, rs: float = 50.0) -> str:
    """The p1db bench's deck of one point (signoff's run.sp) with one level held and the stack's
    nodes and Vdsat saved."""
    import re
    amp = math.sqrt(8 * rs * 10 ** (level_dbm / 10) * 1e-3)   # the source's open-circuit peak
    text, n = re.subn(r"(?m)^vstim_level .*$", f"vstim_level stim_level 0 dc {amp:.6g}", run_sp)
    if n != 1:
        raise ValueError(f"the p1db deck has {n} vstim_level lines, not one")
    vecs = ["v(out)", "v(xdut.cas)", "v(vdd)"] + [f"@m.xdut.x{d.lower()}.{m}[vdsat]"
                                                   for d, m, _, _ in STACK]
    vec = " ".join(vecs)
    step = 1.5625e-11
    ctrl = (".control\nset num_threads=1\nset wr_vecnames\nset wr_singlescale\n"
            f"save {vec}\ntran {step:g} {PROBE_NS}n 0 {step:g}\nlinearize\n"
            f"wrdata probe.txt {vec}\n.endc")
    text, n = re.subn(r"(?s)\.control.*?\.endc", lambda m: ctrl, text)
    if n != 1:
        raise ValueError(f"the p1db deck has {n} control blocks, not one")
    return text


def margins(t, f0: float = 1e9) -> dict[str, float]:
    """Each stack device's least saturation margin (V) over the last PROBE_PERIODS periods, and
    OUT's least and greatest level there."""
    import numpy as np
    x = t.x
    sel = x >= x[-1] - PROBE_PERIODS / f0 * (1 - 1e-9)
    if sel.sum() < 10 * PROBE_PERIODS:
        raise ValueError(f"{t.source}: {int(sel.sum())} samples in the last {PROBE_PERIODS} "
                         "periods: too few to read")
    v = {"out": t["v(out)"][sel], "xdut.cas": t["v(xdut.cas)"][sel], "vdd": t["v(vdd)"][sel],
         "0": np.zeros(int(sel.sum()))}
    out = {}
    for dev, model, d, s_ in STACK:
        vdsat = np.abs(t[f"@m.xdut.x{dev.lower()}.{model}[vdsat]"][sel])
        out[dev] = float(np.min(v[d] - v[s_] - vdsat))
    out["out_min"], out["out_max"] = float(v["out"].min()), float(v["out"].max())
    return out


def first_out(m: dict[str, float]) -> str:
    """The stack device with the least saturation margin."""
    devs = [d for d, *_ in STACK]
    missing = [d for d in devs if d not in m]
    if missing:
        raise ValueError(f"no margin of {', '.join(missing)}")
    return min(devs, key=lambda d: m[d])


def compression(folder: Path, key: str, levels: tuple[float, ...], build: Path) -> dict:
    """The stack's margins at point `key` of a design's run, each level held in turn."""
    from arkrf.lna import benchrun
    from arkrf.measure import read_wrdata
    from arkrf.spice import ngspice
    p = corners.point(key)
    src = folder / "spec" / "p1db" / f"{p.corner}_temp_{p.temp:g}"
    for f in ("run.sp", "cells.spice"):
        if not (src / f).is_file():
            raise FileNotFoundError(f"{src / f}: missing (the p1db bench's run at {key})")
    out = {}
    for lv in levels:
        rundir = build / f"{key}_{lv:+.1f}dBm"
        rundir.mkdir(parents=True, exist_ok=True)
        (rundir / "cells.spice").write_text((src / "cells.spice").read_text())
        ngspice(probe_deck((src / "run.sp").read_text(), lv), rundir, benchrun.KIT_INIT)
        out[lv] = margins(read_wrdata(rundir / "probe.txt"))
    return out


# ---- the choice of design ------------------------------------------------------------------

COMMAND = "python3 -m arkrf.lna.p1db_study doc"
GATED = ("gain", "nf", "s11", "p1db", "idd", "loop_pm", "loop_gain")   # signoff's rows
HOT_NF_DB = 3.0          # architecture 3.4 (DR-20): NF on the schematic at the hot points


def _hot_worst(d: dict, name: str) -> tuple[str, float]:
    """The hot point of the greatest NF with the allowance's capacitors, and that NF."""
    for k, nfs in d["allowance"]["nf_hot"].items():
        if not all(math.isfinite(x) for x in nfs):
            raise ValueError(f"{name}: the hot point {k}'s NF is {nfs}, not a number")
    return max(((k, ld) for k, (_, ld) in d["allowance"]["nf_hot"].items()),
               key=lambda kv: kv[1])


def choose(designs: dict[str, dict], ref: str) -> tuple[str, str]:
    """The design to adopt, and why: of the designs that meet every built row but p1db at every
    point and do not spend the nf row's margin at the hot points (their greatest NF there with
    the allowance's capacitors no higher than the reference design's, `ref`, the block as it
    was: DR-23), the one whose least IP1dB is greatest; the cancel check's misses count next.
    Every design is named in the reason with what kept it out."""
    if ref not in designs:
        raise ValueError(f"ref = {ref!r}: not one of the designs ({', '.join(designs)})")
    ref_key, ref_nf = _hot_worst(designs[ref], ref)
    ok, out = [], []
    for name, d in designs.items():
        pts = d["points"]
        bad = [r for r in GATED if r != "p1db" and misses(pts, r)]
        hk, hv = _hot_worst(d, name)
        hot = hv > ref_nf
        if bad or hot:
            why = "; ".join([f"misses {', '.join(bad)}"] * bool(bad)
                            + [f"NF with the allowance {hv:.2f} dB at {hk}, above {ref}'s "
                               f"{ref_nf:.2f} dB"] * hot)
            out.append(f"{name} ({why})")
            continue
        ok.append((extreme(pts, "ip1db_dbm", min)[1], -len(misses(pts, "cancel")), name))
    if not ok:
        raise ValueError("no design meets every built row but p1db: "
                         + ", ".join(out))
    ok.sort(reverse=True)
    best = ok[0][2]
    rest = [f"{n} (least IP1dB {v:.2f} dBm, cancel met at {15 + c} of 15)" for v, c, n in ok[1:]]
    return best, (f"{best}: least IP1dB {ok[0][0]:.2f} dBm, cancel met at {15 + ok[0][1]} of "
                  f"15; beside it " + "; ".join(rest + out) + ".")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    e = sub.add_parser("expect", help="the hand OP1dB of the tree's design at the 15 points")
    e.add_argument("--jobs", type=int, default=4)
    e.add_argument("--out", type=Path, help="also write the figures as JSON")
    al = sub.add_parser("allowance", help="the tree's design: L at the 15 points, NF with it "
                        "at the hot points; writes a JSON file")
    al.add_argument("--jobs", type=int, default=4)
    al.add_argument("--out", type=Path, default=BUILD / "allowance.json")
    dc = sub.add_parser("doc", help="write docs/studies/p1db.md from the runs")
    dc.add_argument("--runs", type=Path, default=RUNS)
    a = ap.parse_args(argv)
    if a.cmd == "doc":
        designs = {x.name: read_design(a.runs / x.name) for x in DESIGNS}
        comp = {}
        for n, d in designs.items():
            key, v = extreme(d["points"], "ip1db_dbm", min)
            comp[n] = (key, compression(a.runs / n, key, (v - 4.0, v),
                                        BUILD / "compress" / n))
        best, why = choose(designs, DESIGNS[0].name)
        commit = sizing._commit(("arkrf", "studies", "signoff/lna.limits.toml"), "p1db study")
        from arkrf.lna import p1db_doc     # the writer imports this module: not above
        DOC.write_text(p1db_doc.render(designs, comp, best, why, commit))
        print(f"adopted = {best}")
        print(f"wrote {DOC.relative_to(ROOT)}")
        return 0
    if a.cmd == "allowance":
        import json
        f = allowance_figures(a.jobs)
        a.out.parent.mkdir(parents=True, exist_ok=True)
        a.out.write_text(json.dumps(f, indent=1) + "\n")
        print(f"l_1g_db = {f['worst_1g'][1]:.3f} ({f['worst_1g'][0]})")
        print(f"l_1g7_db = {f['worst_1g7'][1]:.3f} ({f['worst_1g7'][0]})")
        for k, (pl, ld) in f["nf_hot"].items():
            print(f"nf_1g_db[{k}] = {pl:.3f} plain, {ld:.3f} with the allowance's capacitors")
        print(f"wrote {a.out}")
        return 0
    if a.cmd == "expect":
        ex = expect(a.jobs)
        print(f"clip_1db = {CLIP_1DB:.4f}")
        print("| point | gain 1 GHz (dB) | band min (dB) | NF 1 GHz (dB) | F - 1 | window (V) "
              "| OUT (V) | OP1dB (dBm) | IP1dB (dBm) |")
        print("|---|---|---|---|---|---|---|---|---|")
        for p, x in ex.items():
            print(f"| {p.key} | {x.gain_1g_db:.2f} | {x.gain_min_db:.2f} | {x.nf_1g_db:.2f} | "
                  f"{x.f_minus_1:.3f} | {x.lo:.3f} to {x.hi:.3f} | {x.vout:.3f} | "
                  f"{x.op1db_dbm:.2f} | {x.ip1db_dbm:.2f} |")
        worst = min(ex.values(), key=lambda x: x.ip1db_dbm)
        print(f"ip1db_hand_worst_dbm = {worst.ip1db_dbm:.2f} ({worst.point.key})")
        if a.out:
            import json
            a.out.parent.mkdir(parents=True, exist_ok=True)
            a.out.write_text(json.dumps({p.key: {"op1db_dbm": x.op1db_dbm,
                                                 "ip1db_dbm": x.ip1db_dbm,
                                                 "f_minus_1": x.f_minus_1, "lo": x.lo,
                                                 "hi": x.hi, "vout": x.vout}
                                         for p, x in ex.items()}, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
