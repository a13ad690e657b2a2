"""The bias study of the LNA (docs/studies/bias.md): which reference feeds which branch, and
what the block's bias does at the 15 points, beside the sizing's predictions and the hand
relations.

    make netlist && signoff run signoff/lna.toml     # the schematic-level run it reads
    python3 -m arkrf.lna.bias_study                  # writes docs/studies/bias.md

Read: the sp and loop benches' printed figures at each of the 15 points, from the run folders
that `signoff run signoff/lna.toml` leaves in build/signoff/lna/spec/{sp,loop}/ (run.log and
post.log).  Run here: the sizing (arkrf.lna.sizing: size, the references' rises, predict) for
the chosen references and two others, and one operating point of the block at tt 27 C for the
hand relations (device data of the reference, the mirrors and the DC loop).  A figure that
cannot be known (a run folder, a log or a figure missing or garbled) raises; none is given a
default.
"""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from arkrf.lna import block, corners, sizing
from arkrf.lna.corners import Point
from arkrf.lna.devices import Requests, measure
from arkrf.measure import MeasureError, read_figures
from arkrf.spice import SpiceError, ngspice

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "signoff" / "lna" / "spec"
BUILD = ROOT / "build" / "bias_study"
DOC = ROOT / "docs" / "studies" / "bias.md"
COMMAND = "python3 -m arkrf.lna.bias_study"
SPREAD_BUDGET_DB = 1.3      # architecture 3.4: highest 1 GHz gain less lowest band minimum
SPREAD_DR17_DB = 1.0        # DR-17's budget of the spread
SP_FIGURES = ("idd_ma", "iref_ua", "vout_v", "vy_v", "vcas_v", "vlp_v", "gain_min_db",
              "gain_1g_db", "s11_max_db", "s22_max_db", "mu_min")
LOOP_FIGURES = ("loop_vout_v", "loop_pm_deg", "loop_ugf_hz", "loop_dc_gain_db")


def run_folder(bench: str, p: Point, runs: Path = RUNS) -> Path:
    """signoff's folder of one run: CORNER_temp_T (temperatures as the limits file writes
    them)."""
    return runs / bench / f"{p.corner}_temp_{p.temp:g}"


def read_run(bench: str, p: Point, names, runs: Path = RUNS) -> dict[str, float]:
    """The figures a bench printed at point p: its deck's (run.log) and its post's (post.log);
    each named figure exactly once."""
    d = run_folder(bench, p, runs)
    text = ""
    for log in ("run.log", "post.log"):
        f = d / log
        if not f.is_file():
            raise MeasureError(f"{f}: no such log (run `signoff run signoff/lna.toml` first)")
        text += f.read_text(errors="replace") + "\n"
    return read_figures(text, list(names))


def read_points(runs: Path = RUNS) -> dict[Point, dict[str, float]]:
    out = {}
    for p in corners.points():
        out[p] = {**read_run("sp", p, SP_FIGURES, runs),
                  **read_run("loop", p, LOOP_FIGURES, runs)}
    return out


def spread(points: dict[Point, dict]) -> tuple[float, Point, float, Point]:
    """Highest 1 GHz gain and lowest band minimum over the points, and where: the spread is
    their difference (architecture 3.4)."""
    if not points:
        raise MeasureError("no point to take a spread over")
    hi = max(points, key=lambda p: points[p]["gain_1g_db"])
    lo = min(points, key=lambda p: points[p]["gain_min_db"])
    return points[hi]["gain_1g_db"], hi, points[lo]["gain_min_db"], lo


# ---- hand relations at tt 27 C ----------------------------------------------------------

def environment(b: sizing.Bench = sizing.Bench()) -> str:
    """The block as instance xdut in architecture 2.4's bench (source and load at rest), for
    plain-SPICE decks beside the xschem benches: VDD, 50 ohm, 33 pF, the 22 nH shunt with its
    loss and self-resonance, 33 pF into 50 ohm."""
    return "\n".join([
        "vdd vdd 0 {vdd}", "xdut in out vdd 0 lna", f"rs in0 0 {b.rs:g}",
        f"cin in0 in {b.c_in:.6g}", f"lsh in xl {b.l_sh:.6g}", f"rlsh xl 0 {b.r_sh:.6g}",
        f"clsh in 0 {b.c_sh:.6g}", f"cout out ld {b.c_out:.6g}", f"rl ld 0 {b.r_load:g}"])


OP_DECK = """\
* the block's operating point at {name} for the bias study's hand relations (arkrf.lna.bias_study)
{header}
{subckt}
{environment}
.control
set num_threads=1
op
{lets}
.endc
.end
"""

N, P = "msky130_fd_pr__nfet_01v8", "msky130_fd_pr__pfet_01v8"
OP_QUERIES = (  # (figure, device, model, parameter)
    ("mn1_gm", "mn1", N, "gm"), ("mn1_vgs", "mn1", N, "vgs"), ("mn2_vgs", "mn2", N, "vgs"),
    ("mn2_id", "mn2", N, "id"), ("m1_id", "m1", N, "id"), ("m2_id", "m2", N, "id"),
    ("m1_gds", "m1", N, "gds"), ("mlb_gm", "mlb", P, "gm"), ("mlb_gds", "mlb", P, "gds"),
    ("mnb_gds", "mnb", N, "gds"), ("m4_gm", "m4", P, "gm"), ("m4_gds", "m4", P, "gds"),
    ("m4_cgg", "m4", P, "cgg"), ("mlb_id", "mlb", P, "id"), ("mla_id", "mla", P, "id"))
FEED_NODES = ("vb2", "vc", "pd2")     # the resistor feeds' far ends, where the block has them
OP_NODES = (("v_out", "out"), ("v_y", "xdut.y"), ("v_vb1", "xdut.vb1"),
            ("v_rref", "xdut.rref"), ("v_cas", "xdut.cas"), ("v_cvc", "xdut.cvc"),
            ("v_vref", "xdut.vref"), ("v_sen", "xdut.sen"))


def op_data(insts: list[block.Inst], p: Point, rundir: Path) -> dict[str, float]:
    lets = []
    for k, (name, dev, model, par) in enumerate(OP_QUERIES):
        lets += [f"let q{k} = @m.xdut.x{dev}.{model}[{par}]", f'echo "{name} = $&q{k}"']
    nets = {n for i in insts for n in i.pins}
    nodes = OP_NODES + tuple((f"v_{n}", f"xdut.{n}") for n in FEED_NODES if n in nets)
    for k, (name, node) in enumerate(nodes):
        lets += [f"let n{k} = v({node})", f'echo "{name} = $&n{k}"']
    lets += ["let q_idd = -i(vdd)", 'echo "idd_a = $&q_idd"']      # A, into the block
    deck = OP_DECK.format(name=p.name, header=corners.header(p).rstrip(),
                          subckt=block.subckt(insts).rstrip(), environment=environment(),
                          lets="\n".join(lets))
    try:
        out = ngspice(deck, rundir)
    except SpiceError as e:
        raise MeasureError(str(e)) from None
    return read_figures(out, [q[0] for q in OP_QUERIES] + [n[0] for n in nodes]
                        + ["idd_a"])


@dataclass(frozen=True)
class LoopHand:
    k_sense: float          # sen / OUT
    a_ota: float            # the pair's gain into lp: gm_MLB / (gds_MLB + gds_MNB)
    r_lp: float             # ohm, lp's output resistance
    r_out: float            # ohm, OUT's resistance at DC: M4's ro with the sense divider
    t0_db: float
    p1_hz: float            # H's low pole: r_lp (Cc4 + Cgg4 + c_lp) + Rf (Cc4 + Cgg4)
    ugf_hz: float
    pm_deg: float


def loop_hand(op: dict, rf: float, r_sense: float, r_sense_low: float, cc4: float,
              r_shunt: float, c_shunt: float, bench: sizing.Bench = sizing.Bench(),
              c_lp: float = 0.0) -> LoopHand:
    """The DC loop by hand: T(s) = k gm_MLB gm4 Z_out(s) H(s), with k = Rsn2/(Rsn + Rsn2),
    H(s) = 1 / ((1 + s Rf Cg)(1/r_lp + s c_lp) + s Cg) the pair's current into M4's gate
    (Cg = Cc4 + Cgg4) through Rf from lp, where r_lp = 1/(gds_MLB + gds_MNB) and c_lp is a
    capacitor from lp to ground (0: none; then H = r_lp / (1 + s (r_lp + Rf) Cg)), and OUT's
    impedance Z_out = ro4 || (Rsn + Rsn2) || (50 + 1/(s 33 pF)) || (r_shunt + 1/(s c_shunt))
    (c_shunt = 0 with r_shunt: a pull-up from VDD, r_shunt at DC too):
    the cascode's resistance is left out (gm3 ro3 ro2 >> ro4), as are the pair's own poles and
    OUT's device capacitance (a few tens of fF against 33 pF).  Y is AC ground below 10 MHz
    (R1 = 250 ohm against Cc4's 5 kohm there).  The margin is read from this T at |T| = 1."""
    k = r_sense_low / (r_sense + r_sense_low)
    r_lp = 1 / (op["mlb_gds"] + op["mnb_gds"])
    a = op["mlb_gm"] * r_lp
    ro4 = 1 / op["m4_gds"]
    r_out = 1 / (1 / ro4 + 1 / (r_sense + r_sense_low)
                 + (1 / r_shunt if r_shunt and not c_shunt else 0))
    t0 = k * a * op["m4_gm"] * r_out
    # H's low pole: r_lp into both capacitors, and Rf into M4's gate's
    p1 = 1 / (2 * math.pi * (r_lp * (cc4 + op["m4_cgg"] + c_lp) + rf * (cc4 + op["m4_cgg"])))
    f = np.logspace(2, 10, 40001)
    s = 2j * math.pi * f
    z = 1 / (1 / ro4 + 1 / (r_sense + r_sense_low) + 1 / (bench.r_load + 1 / (s * bench.c_out))
             + (1 / (r_shunt + 1 / (s * c_shunt)) if r_shunt and c_shunt
                else 1 / r_shunt if r_shunt else 0))
    cg = cc4 + op["m4_cgg"]
    h = 1 / ((1 + s * rf * cg) * (1 / r_lp + s * c_lp) + s * cg)
    t = t0 * (h / r_lp) * z / r_out
    mag = np.abs(t)
    if not (mag[0] > 1 > mag[-1]):
        raise MeasureError(f"the hand loop's |T| runs {mag[0]:.3g} to {mag[-1]:.3g}: no crossing")
    i = int(np.nonzero(mag < 1)[0][0])
    return LoopHand(k, a, r_lp, r_out, 20 * math.log10(t0), p1, float(f[i]),
                    float(180 - abs(np.degrees(np.angle(t[i])))))


@dataclass(frozen=True)
class Feeds:
    """The bias's feeds at tt 27 C by hand from the operating point's node levels: each
    resistor's current, (V across it)/R, and each mirror's, its units times the reference's
    unit (A)."""
    m1_units: float
    m1_res: float           # RB1V: (VDD - VB1)/R
    b2_units: float
    b2_res: float           # RB2V: (VDD - VB2)/R
    b2_pres: float          # RB2P: (V(pd2) - VB2)/R, under MB2P (a finger of M4 as a diode)
    vc_units: float
    vc_res: float           # RBCV: (VDD - VC)/R


@dataclass(frozen=True)
class Hand:
    iref_a: float
    rref: float
    gm_r: float             # gm of the reference's unit-side nfet times R: 2 (1 - 1/sqrt K)
    dvgs_over_r: float      # (Vgs1 - Vgs2)/R: the reference's current by KVL
    i2_hand: float
    i1_hand: float
    i1_clm: float           # M1's current with its Vds against its replica's, by its gds
    vcas_hand: float
    vout_hand: float
    op: dict
    loop: LoopHand
    feeds: Feeds


def hand(d: sizing.Design, bc: block.BiasChoices, build: Path = BUILD) -> Hand:
    p = corners.typical()
    insts = block.instances(d, bc)
    op = op_data(insts, p, build / "op")
    feeds = [r for r in (bc.vb1_res, bc.vb2_res, bc.vb2_pres, bc.vc_res) if r]
    fr = measure(Requests(res=feeds), p, build / "feeds").res if feeds else []
    rv = dict(zip([k for k in ("vb1_res", "vb2_res", "vb2_pres", "vc_res")
                   if getattr(bc, k)], [r.r for r in fr]))
    res = measure(Requests(res=[block.REF_R, bc.rvc, bc.sense_low, bc.vref_top, bc.vref_low,
                                d.rf, d.r_sense] + ([d.r_shunt] if d.r_shunt else []),
                           mims=[d.cc4] + ([d.c_shunt] if d.c_shunt else [])),
                  p, build / "passives")
    rref, rvc, rsl, rvt, rvl, rf, rsn = (r.r for r in res.res[:7])
    rsh = res.res[7].r if d.r_shunt else 0.0
    cc4 = res.mims[0].c
    csh = res.mims[1].c if d.c_shunt else 0.0
    clp = (measure(Requests(mims=[bc.decap_lp]), p, build / "clp").mims[0].c
           if bc.decap_lp else 0.0)
    iref = op["mn2_id"]
    unit = iref / block.REF_K
    vdd = p.vdd
    fd = Feeds(bc.m1_units * unit, (vdd - op["v_vb1"]) / rv["vb1_res"] if bc.vb1_res else 0.0,
               bc.m2_units * unit,
               (vdd - op["v_vb2"]) / rv["vb2_res"] if bc.vb2_res else 0.0,
               (op["v_pd2"] - op["v_vb2"]) / rv["vb2_pres"] if bc.vb2_pres else 0.0,
               bc.vc_units * unit, (vdd - op["v_vc"]) / rv["vc_res"] if bc.vc_res else 0.0)
    i2 = d.ch.m2.m / bc.m2r_fingers * (fd.b2_units + fd.b2_res + fd.b2_pres)
    i1 = d.m1.m / bc.m1r_fingers * (fd.m1_units + fd.m1_res)
    # M1 sits at Vds = Y, its replica at Vds = Vgs = VB1: the difference times gds/Id
    i1_clm = i1 * (1 + op["m1_gds"] / op["m1_id"] * (op["v_y"] - op["v_vb1"]))
    k = rsl / (rsn + rsl)
    vref = 1.8 * rvl / (rvt + rvl)
    return Hand(iref, rref, op["mn1_gm"] * rref, (op["mn1_vgs"] - op["mn2_vgs"]) / rref, i2,
                i1, i1_clm, (fd.vc_units + fd.vc_res) * rvc, vref / k, op,
                loop_hand(op, rf, rsn, rsl, cc4, rsh, csh, c_lp=clp), fd)


# ---- a first look at start-up ---------------------------------------------------------

STARTUP_DECK = """\
* a first look at the block's start-up at {name}, VDD ramped from 0 in {ramp} (arkrf.lna.bias_study)
{header}
{subckt}
{environment}
.control
set num_threads=1
* the operating point (the sp bench's): the reference's resistor voltage and OUT (V)
op
let op_rref = v(xdut.rref)
let op_out = v(out)
echo "op_rref = $&op_rref"
echo "op_out = $&op_out"
* from all nodes at 0 V (uic), 20 us; the same two at the end
tran 1n 20u 0 10n uic
meas tran m_rref find v(xdut.rref) at=19.9u
meas tran m_out find v(out) at=19.9u
echo "su_rref = $&m_rref"
echo "su_out = $&m_out"
.endc
.end
"""
STARTUP_POINTS = ("tt/27", "ss_rl/-40", "ss_rh/-40", "ff_rh/-40", "ff_rl/85")
STARTUP_RAMPS = ("10n", "10u")


def startup_look(insts: list[block.Inst], p: Point, ramp: str, rundir: Path) -> dict:
    # dc: the operating point's VDD; the transient (uic) starts every node at 0 V and ramps
    env = environment().replace("vdd vdd 0 {vdd}",
                                f"vdd vdd 0 dc {{vdd}} pwl(0 0 {ramp} {{vdd}})")
    deck = STARTUP_DECK.format(name=p.name, ramp=ramp, header=corners.header(p).rstrip(),
                               subckt=block.subckt(insts).rstrip(), environment=env)
    try:
        out = ngspice(deck, rundir)
    except SpiceError as e:
        raise MeasureError(str(e)) from None
    f = read_figures(out, ["su_rref", "su_out", "op_rref", "op_out"])
    if not f["op_rref"] > 1e-3:
        raise MeasureError(f"{rundir}: the operating point's reference is dead (v(rref) = "
                           f"{f['op_rref']:g} V): no live value to hold the start-up against")
    return f


def startup_table(insts: list[block.Inst], jobs: int, build: Path = BUILD) -> dict:
    from concurrent.futures import ProcessPoolExecutor
    keys = [(corners.point(n), r) for n in STARTUP_POINTS for r in STARTUP_RAMPS]
    dirs = [build / "startup" / f"{p.key}_{r}" for p, r in keys]
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        res = list(pool.map(startup_look, [insts] * len(keys), [k[0] for k in keys],
                            [k[1] for k in keys], dirs))
    return dict(zip(keys, res))


# ---- the sizing's predictions for three choices of reference ---------------------------

CHOICES = (("beta", "beta"), ("beta", "vr"), ("vr", "vr"))   # (M1's, the branch's)


def predictions(d: sizing.Design, jobs: int, build: Path = BUILD) -> dict:
    refs = sizing.rises(build / "ref", jobs)
    out = {}
    for m1, m2 in CHOICES:
        dd = replace(d, ch=replace(d.ch, ref_m1=m1, ref_m2=m2))
        out[(m1, m2)] = sizing.predict(dd, refs, build / f"pred_{m1}_{m2}", jobs)
    return out


# ---- the choice of references, from the predictions -----------------------------------

def pred_spread(figs: dict) -> float:
    """Highest predicted 1 GHz gain less lowest predicted band minimum over the points."""
    return (max(f.gain_1g_db for f in figs.values())
            - min(f.gain_min_db for f in figs.values()))


def why(preds: dict, chosen: tuple) -> str:
    """The reason for the chosen references, from the predictions themselves: the choice of
    least predicted spread, or a plain statement that the chosen one is not it."""
    best = min(preds, key=lambda ch: pred_spread(preds[ch]))
    if best == chosen:
        return (f"Why {chosen[0]} for M1 and {chosen[1]} for the branch: of the choices below, "
                "the sizing's predictions over the 15 points (from arkrf.lna.reference's "
                "references at each point) give it the least spread of the gain, "
                f"{pred_spread(preds[chosen]):.2f} dB; its current rises most at the hot, "
                "low-resistance points, which the current row allows (IDD below).")
    return (f"The chosen references ({chosen[0]}, {chosen[1]}) are not the choice of least "
            f"predicted spread below: ({best[0]}, {best[1]}) spreads "
            f"{pred_spread(preds[best]):.2f} dB against {pred_spread(preds[chosen]):.2f} dB.")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=4)
    a = ap.parse_args(argv)
    d, _ = sizing.size()
    bc = block.BiasChoices()
    pts = read_points()
    h = hand(d, bc)
    preds = predictions(d, a.jobs)
    from arkrf.lna import p1db_study
    at_op = sizing.predict_at(d, p1db_study.block_plan(d, bc, a.jobs, BUILD / "block_op"),
                              BUILD / "at_op", a.jobs)
    su = startup_table(block.instances(d, bc), a.jobs)
    from arkrf.lna import bias_doc     # the writer imports this module: not above
    DOC.write_text(bias_doc.render(d, bc, pts, h, preds, at_op, su, sizing._commit()))
    print(f"wrote {DOC.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
