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
CLIP_1DB x h (CLIP_1DB = 1.26, from the clipped sine's fundamental), so
OP1dB = 10 log10((CLIP_1DB h)^2 / (2 RL) / 1 mW) into the 50 ohm load, and IP1dB = OP1dB - G + 1.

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
    a = CLIP_1DB * h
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


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    e = sub.add_parser("expect", help="the hand OP1dB of the tree's design at the 15 points")
    e.add_argument("--jobs", type=int, default=4)
    al = sub.add_parser("allowance", help="the tree's design: L at the 15 points, NF with it "
                        "at the hot points; writes a JSON file")
    al.add_argument("--jobs", type=int, default=4)
    al.add_argument("--out", type=Path, default=BUILD / "allowance.json")
    a = ap.parse_args(argv)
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
