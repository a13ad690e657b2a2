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
    p1_hz: float            # (r_lp + Rf) into g4's capacitance (Cc4 + Cgg4)
    ugf_hz: float
    pm_deg: float


def loop_hand(op: dict, rf: float, r_sense: float, r_sense_low: float, cc4: float,
              r_shunt: float, c_shunt: float, bench: sizing.Bench = sizing.Bench()) -> LoopHand:
    """The DC loop by hand: T(s) = k A gm4 Z_out(s) / (1 + s (r_lp + Rf)(Cc4 + Cgg4)), with
    k = Rsn2/(Rsn + Rsn2), A = gm_MLB r_lp, r_lp = 1/(gds_MLB + gds_MNB), and OUT's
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
    p1 = 1 / (2 * math.pi * (r_lp + rf) * (cc4 + op["m4_cgg"]))
    f = np.logspace(2, 10, 40001)
    s = 2j * math.pi * f
    z = 1 / (1 / ro4 + 1 / (r_sense + r_sense_low) + 1 / (bench.r_load + 1 / (s * bench.c_out))
             + (1 / (r_shunt + 1 / (s * c_shunt)) if r_shunt and c_shunt
                else 1 / r_shunt if r_shunt else 0))
    t = t0 / (1 + 1j * f / p1) * z / r_out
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
                loop_hand(op, rf, rsn, rsl, cc4, rsh, csh), fd)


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


# ---- the document ----------------------------------------------------------------------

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


def _f(x: float, n: int = 2) -> str:
    return f"{x:.{n}f}"


def _feed_rows(d: sizing.Design, bc: block.BiasChoices, h: Hand) -> list[str]:
    """The bias table's rows: each branch, what feeds it, the hand current, the simulated."""
    fd, op = h.feeds, h.op
    unit = h.iref_a / block.REF_K

    def parts(units: int, name: str, i_units: float, res: list[tuple[str, float]]) -> str:
        out = [f"{name}, {units} units: {i_units * 1e6:.1f} uA"] if units else []
        return "; ".join(out + [f"{n}: {i * 1e6:.1f} uA" for n, i in res if i])

    b2 = parts(bc.m2_units, "MB2", fd.b2_units,
               [("RB2V, (VDD - VB2)/R", fd.b2_res), ("RB2P under MB2P, (V(pd2) - VB2)/R",
                                                     fd.b2_pres)])
    b1 = parts(bc.m1_units, "MB1", fd.m1_units, [("RB1V, (VDD - VB1)/R", fd.m1_res)])
    vc = parts(bc.vc_units, "MBC", fd.vc_units, [("RBCV, (VDD - VC)/R", fd.vc_res)])
    return [
        f"| reference | itself | | gm(MN1) R = 2 (1 - 1/sqrt K) = "
        f"{2 * (1 - 1 / math.sqrt(block.REF_K)):.2f} in strong inversion; I = (Vgs1 - Vgs2)/R = "
        f"{h.dvgs_over_r * 1e6:.1f} uA, a unit I/K = {unit * 1e6:.1f} uA | gm(MN1) R = "
        f"{h.gm_r:.3f}; I = {h.iref_a * 1e6:.1f} uA |",
        f"| M2, M3, M4 (the branch) | {b2} | M2R, {bc.m2r_fingers} of M2's {d.ch.m2.m} fingers, "
        f"under M3R (one of M3's fingers) at VC: M2R's Vds is M2's | {d.ch.m2.m}/"
        f"{bc.m2r_fingers} x the feeds = {h.i2_hand * 1e3:.3f} mA | {op['m2_id'] * 1e3:.3f} mA "
        f"(sizing: {d.ch.i2 * 1e3:.3f} mA) |",
        f"| M1 | {b1} | M1R, {bc.m1r_fingers} of M1's {d.m1.m} fingers, diode-connected | "
        f"{d.m1.m}/{bc.m1r_fingers} x the feeds = {h.i1_hand * 1e3:.3f} mA; with M1's Vds (Y, "
        f"{op['v_y']:.3f} V) against M1R's ({op['v_vb1']:.3f} V) by gds/Id: "
        f"{h.i1_clm * 1e3:.3f} mA | {op['m1_id'] * 1e3:.3f} mA (sizing: {d.i1 * 1e3:.3f} mA) |",
        f"| VC (M3's gate) | {vc} | M3C, one of M3's fingers, over RVC | M3C's source = I_VC "
        f"RVC = {h.vcas_hand:.3f} V, the cascode node with it if M3C's Vgs is M3's | M3C's "
        f"source {op['v_cvc']:.3f} V; cascode node {op['v_cas']:.3f} V (sizing: {d.ch.vc} V) |",
        f"| the DC loop's pair | MBT, {bc.ota_tail.w:g}/{bc.ota_tail.l:g} um (a unit is "
        f"{block.P_UNIT.w:g}/{block.P_UNIT.l:g}) | | | MLA {op['mla_id'] * 1e6:.1f} uA, "
        f"MLB {op['mlb_id'] * 1e6:.1f} uA |",
        f"| OUT's target | RVR1/RVR2 from VDD, sensed through RSN/RSN2 | | vref / (Rsn2/(Rsn + "
        f"Rsn2)) = {h.vout_hand:.3f} V | {op['v_out']:.3f} V (sizing: {d.vout} V), sen "
        f"{op['v_sen']:.3f} V against vref {op['v_vref']:.3f} V: the pair's offset from its "
        "mirror's unequal Vds |"]


def doc(d: sizing.Design, bc: block.BiasChoices, pts: dict, h: Hand, preds: dict,
        at_op: dict, su: dict, commit: str) -> str:
    chosen = (d.ch.ref_m1, d.ch.ref_m2)
    hi, hi_p, lo, lo_p = spread(pts)
    shunt = ("a pull-up from VDD (r_shunt, no capacitor)" if d.ch.pull_up else
             "an AC shunt (r_shunt through c_shunt)")
    w = ["# Bias study of the LNA", "",
         f"Generated by `{COMMAND}` (arkrf/lna/bias_study.py); do not edit. Run at commit "
         f"{commit}. The 15-point figures are read from the run folders that `signoff run "
         "signoff/lna.toml` left in build/ (the sp and loop benches on the xschem schematic, "
         "netlisted by `make netlist`; no layout yet), run at this commit before the study; the "
         "study does not itself check which commit made them. The predictions are the "
         "sizing's (arkrf/lna/sizing.py); the hand relations use one operating point of the "
         "block at tt 27 C and the passives' values from the kit's models there. NF and "
         "compression at the 15 points are the noise and p1db studies' (docs/studies/noise.md, "
         "docs/studies/p1db.md); the startup bench is not built yet.", "",
         "## What feeds each branch", "",
         "One reference, a constant-gm beta multiplier on res_high_po (MP1, MP2, MN1, MN2 with "
         f"K = {block.REF_K}, RREF res_high_po {block.REF_R.w} x {block.REF_R.l} um), with a "
         "start-up (MS1 a weak pull-up of st, MS2 pulls st low once nref is live, MS3 lifts "
         "nref while st is high), feeds whole units of its pfet mirror; resistors from VDD "
         "feed the replicas beside or in place of them (arkrf.lna.block.BiasChoices, "
         "chosen by the p1db study's attempts 2 to 4: docs/studies/p1db.md). Each replica is "
         "whole fingers of its branch device, so the same model bin and the same drift with "
         "temperature; the branch's current is the replica's times the finger ratio. The "
         "hand currents are each feed's voltage at the operating point over its resistance "
         "(the kit's model at tt 27 C), or its units times the reference's unit.", "",
         "| branch | fed from | replica | hand | simulated, tt 27 C |", "|---|---|---|---|---|"]
    w += _feed_rows(d, bc, h)
    w += ["", f"OUT's shunt: {shunt}, {d.r_shunt.w:g} x {d.r_shunt.l:g} um x {d.r_shunt.n}.", "",
          "## The references' first-order predictions", "",
          "The sizing's own model of the bias (arkrf.lna.sizing.predict: each branch's current "
          "scaled by a reference's rise over tt 27 C, arkrf.lna.reference's beta multiplier or "
          "a resistor into a diode, vr), for M1 and the branch; the block's feeds are drawn "
          f"as above, and its choices name ({chosen[0]}, {chosen[1]}) as the nearest.", "",
          why(preds, chosen), "",
          "| references (M1, branch) | highest 1 GHz gain | lowest band minimum | spread | "
          "highest IDD |", "|---|---|---|---|---|"]
    for ch, figs in preds.items():
        g1 = max(figs.values(), key=lambda f: f.gain_1g_db)
        gm = min(figs.values(), key=lambda f: f.gain_min_db)
        ii = max(figs.values(), key=lambda f: f.idd_ma)
        w.append(f"| {ch[0]}, {ch[1]}{' (the nearest)' if ch == chosen else ''} | "
                 f"{_f(g1.gain_1g_db)} dB ({g1.point.key}) | {_f(gm.gain_min_db)} dB "
                 f"({gm.point.key}) | {_f(g1.gain_1g_db - gm.gain_min_db)} dB | "
                 f"{_f(ii.idd_ma)} mA ({ii.point.key}) |")
    w += ["", "## The 15 points: the schematic beside the sizing's network", "",
          "Schematic: the sp bench (IDD, the reference's current, OUT's level, the gain's band "
          "minimum and 1 GHz value, S11) and the loop bench. Predicted: the sizing's nodal "
          "network (arkrf.lna.sizing.predict_at) at the block's own currents and levels, from "
          "one operating point of the drawn block at each point (arkrf.lna.p1db_study."
          "block_plan): the bias's currents are simulated, not modelled, so the columns check "
          "the network against the bench.", "",
          "| point | iref (uA) | IDD (mA) | gain min (dB) | predicted | gain 1 GHz (dB) | "
          "predicted | S11 max (dB) | OUT (V) | cascode node (V) | lp (V) | loop PM (deg) "
          "| loop UGF (MHz) | loop gain (dB) |", "|" + "---|" * 14]
    for p, f in pts.items():
        q = at_op[p]
        w.append(f"| {p.key} | {f['iref_ua']:.1f} | {_f(f['idd_ma'])} | "
                 f"{_f(f['gain_min_db'])} | {_f(q.gain_min_db)} | {_f(f['gain_1g_db'])} | "
                 f"{_f(q.gain_1g_db)} | {_f(f['s11_max_db'])} | {f['vout_v']:.3f} | "
                 f"{f['vcas_v']:.3f} | {f['vlp_v']:.3f} | {f['loop_pm_deg']:.1f} | "
                 f"{f['loop_ugf_hz'] / 1e6:.2f} | {f['loop_dc_gain_db']:.1f} |")
    gerr = max(abs(f["gain_min_db"] - at_op[p].gain_min_db) for p, f in pts.items())
    g1err = max(abs(f["gain_1g_db"] - at_op[p].gain_1g_db) for p, f in pts.items())
    w += ["", f"Gain: the network against the bench differs by at most {gerr:.2f} dB (band "
          f"minimum) and {g1err:.2f} dB (1 GHz).", "",
          "## The gain's spread", "",
          f"Highest 1 GHz gain {_f(hi)} dB ({hi_p.key}) less lowest band minimum {_f(lo)} dB "
          f"({lo_p.key}): {_f(hi - lo)} dB, against architecture 3.4's {SPREAD_BUDGET_DB} dB "
          f"and DR-17's {SPREAD_DR17_DB} dB, before any extraction loss. The gain row (band "
          f"minimum >= 15 dB) "
          + ("holds at every point." if lo >= 15 else f"misses at {lo_p.key}."), "",
          "## The DC loop by hand, tt 27 C", "",
          "T(s) = k A gm4 Z_out(s) / (1 + s (r_lp + Rf)(Cc4 + Cgg4)) (arkrf.lna.bias_study."
          "loop_hand: the pair's gain into lp's resistance, M4, OUT's impedance with the bench's "
          f"33 pF into 50 ohm and {shunt}; the pole is lp's resistance and Rf into M4's "
          "gate).", "",
          "| quantity | hand | loop bench |", "|---|---|---|",
          f"| k = sen/OUT | {h.loop.k_sense:.3f} | |",
          f"| A = gm_MLB r_lp | {h.loop.a_ota:.1f} (r_lp {h.loop.r_lp / 1e3:.0f} kohm) | |",
          f"| gm4 r_out | {h.op['m4_gm'] * h.loop.r_out:.2f} (r_out {h.loop.r_out:.0f} ohm) | |",
          f"| T0 | {h.loop.t0_db:.1f} dB | {pts[corners.typical()]['loop_dc_gain_db']:.1f} dB |",
          f"| dominant pole | {h.loop.p1_hz / 1e3:.0f} kHz | |",
          f"| unity-gain frequency | {h.loop.ugf_hz / 1e6:.2f} MHz | "
          f"{pts[corners.typical()]['loop_ugf_hz'] / 1e6:.2f} MHz |",
          f"| phase margin | {h.loop.pm_deg:.1f} deg | "
          f"{pts[corners.typical()]['loop_pm_deg']:.1f} deg |", "",
          "## A first look at start-up", "",
          "Not the startup bench (the next issue), which owns the startup row: one transient "
          "a point from every node at 0 V, VDD ramped from 0 to 1.8 V in 10 ns and in 10 us, "
          "20 us long, at five of the points; the reference's resistor voltage and OUT's level "
          "at 19.9 us over their values at the operating point, from the same deck (the "
          "reference's current is that voltage over RREF).", "",
          "| point | ramp | reference: settled / op | OUT: settled / op |", "|---|---|---|---|"]
    for (p, ramp), f in su.items():
        w.append(f"| {p.key} | {ramp} | {f['su_rref'] / f['op_rref']:.4f} | "
                 f"{f['su_out'] / f['op_out']:.4f} |")
    w += ["",
          "## Not run here", "",
          "The twotone and startup benches (the next issue). Mismatch: the signoff run's "
          "samples at tt 27 C are in its report and in docs/studies/p1db.md, not in this "
          "study.", ""]
    return "\n".join(w)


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
    DOC.write_text(doc(d, bc, pts, h, preds, at_op, su, sizing._commit()))
    print(f"wrote {DOC.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
