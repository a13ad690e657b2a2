"""The studies' writers' inputs, built from tests/cases/studies/NAME.json (README.md there):
each function returns the arguments its writer's render takes, in order."""
import json
from dataclasses import replace
from pathlib import Path

from arkrf.lna import tmin
from arkrf.lna.bias_study import Feeds, Hand, LoopHand
from arkrf.lna.block import BiasChoices
from arkrf.lna.corners import Point
from arkrf.lna.devices import Bias, Fet, Mim, Op, Res
from arkrf.lna.reference import Currents
from arkrf.lna.sizing import Bench, Choices, Design, Figures, M2Bias, Parts
from arkrf.measure.noise import K_B

CASES = Path(__file__).resolve().parent / "cases" / "studies"


def read(name: str) -> dict:
    return json.loads((CASES / f"{name}.json").read_text())


def _op(fet: Fet, point: Point, row: list) -> Op:
    """An Op that holds what the writers read of a device: the drain row of g (gds, gm, -,
    gmb) and the gate row of c (-Cgd, Cgg, -, -Cgb), in arkrf.lna.devices' order d, g, s, b;
    the noise as S_id = gamma 4 k T gm, so that Op.gamma gives gamma back."""
    i, vds, vgs, vdsat, gm_int, gamma, gm, gmb, gds, cgg, cgd, cgb = row
    sid = gamma * 4 * K_B * (point.temp + 273.15) * gm
    zero = (0.0,) * 4
    g = ((gds, gm, 0.0, gmb), zero, zero, zero)
    c = (zero, (-cgd, cgg, 0.0, -cgb), zero, zero)
    return Op(fet, Bias(i, vds), point, vgs, 0.0, vdsat, gm_int, sid, g, c)


def points(case: dict) -> dict[str, Point]:
    return {k: Point(**v) for k, v in case["points"].items()}


def design(case: dict) -> Design:
    ch = dict(case["choices"], m2=Fet(*case["choices"]["m2"]), m3=Fet(*case["choices"]["m3"]))
    j = case["design"]
    return Design(Choices(**ch), Fet(*j["m1"]), j["i1"], Fet(*j["m4"]), Res(*j["r1"]),
                  Res(*j["rb2"]), Res(*j["rf"]), Res(*j["r_sense"]), Mim(*j["cc2"]),
                  Mim(*j["cc4"]), Res(*j["r_shunt"]) if j["r_shunt"] else None,
                  Mim(*j["c_shunt"]) if j["c_shunt"] else None, j["vout"], j["vy"], j["vgs"])


def _parts(j: dict, d: Design, point: Point) -> Parts:
    ops = [_op(f, point, j["ops"][m]) for m, f in
           (("m1", d.m1), ("m2", d.m2), ("m3", d.m3), ("m4", d.m4))]
    return Parts(point, *ops, j["r1"], j["r1_c"], j["rb2"], j["rf"], j["r_sense"], j["cc2"],
                 j["cc4"], j["r_shunt"], j["c_shunt"], j["rg"], Bench(), j["pull_up"])


def _figures(j: dict, point: Point, parts: Parts | None) -> Figures:
    fields = {k: v for k, v in j.items() if k != "parts"}
    return Figures(point=point, **dict(fields, out_window=tuple(j["out_window"])), parts=parts)


def cancellation() -> tuple:
    """cancellation_doc.render(d, parts, figs, refs, sw, gaps, commit)."""
    case = read("cancellation")
    pts, d = points(case), design(case)
    tt = pts["tt_27"]
    parts = _parts(case["parts"], d, tt)
    figs = {pts[k]: _figures(f, pts[k], _parts(f["parts"], d, pts[k]))
            for k, f in case["figures"].items()}
    refs = {pts[k]: Currents(pts[k], *v) for k, v in case["refs"].items()}
    sw = []
    for row in case["sweep"]:
        ch = replace(d.ch, m2=replace(d.ch.m2, m=row["m2_fingers"]))
        if "not_sized" in row:
            sw.append((ch, None, row["not_sized"]))
            continue
        dd = replace(d, ch=ch, m4=Fet(*row["m4"]))
        pp = replace(parts, m2=_op(dd.m2, tt, row["m2_op"]))
        sw.append((dd, pp, _figures(row["figures"], tt, None)))
    return d, parts, figs, refs, sw, case["gaps"], case["commit"]


def _prediction(point: Point, gain_1g_db: float, gain_min_db: float,
                idd_ma: float = 0.0) -> Figures:
    """Figures holding what the bias study's writer reads of a prediction."""
    return Figures(point, gain_1g_db, gain_min_db, 0.0, 0.0, 0.0, {}, 0.0, idd_ma, 0.0, 0.0,
                   0.0, 0.0, 0.0, 0.0, 0.0, 0.0, (0.0, 0.0), 0.0)


def bias() -> tuple:
    """bias_doc.render(d, bc, pts, h, preds, at_op, su, commit); the design and the points
    are cancellation.json's."""
    case, base = read("bias"), read("cancellation")
    pts, d = points(base), design(base)
    bc = BiasChoices(**dict(case["bias_choices"],
                            ota_tail=Fet(*case["bias_choices"]["ota_tail"])))
    benches = {pts[k]: v for k, v in case["benches"].items()}
    j = case["hand"]
    h = Hand(**{k: v for k, v in j.items() if k not in ("loop", "feeds")},
             loop=LoopHand(**j["loop"]), feeds=Feeds(**j["feeds"]))
    preds = {tuple(ch.split(",")): {pts[k]: _prediction(pts[k], *v) for k, v in by.items()}
             for ch, by in case["predictions"].items()}
    at_op = {pts[k]: _prediction(pts[k], *v) for k, v in case["at_op"].items()}
    su = {(pts[k], ramp): f for k, ramp, f in case["startup"]}
    return d, bc, benches, h, preds, at_op, su, case["commit"]


def p1db() -> tuple:
    """p1db_doc.render(designs, comp, best, why, commit)."""
    case = read("p1db")
    comp = {n: (key, {lv: m for lv, m in levels})
            for n, (key, levels) in case["compression"].items()}
    return case["designs"], comp, case["best"], case["why"], case["commit"]


def tmin_study() -> dict:
    """What tmin.study returns."""
    case = read("tmin")

    def run(r):
        return tmin.Run(r[0], r[1], r[2], r[3], tuple(r[4]))
    return dict(bias=M2Bias(*case["bias"]), corners=case["corners"],
                temps=tuple(case["temps"]), processes=case["processes"],
                sweeps=[run(r) for r in case["sweeps"]], m2=[run(r) for r in case["m2"]],
                res={name: {row[0]: tmin.Point(*row) for row in rows}
                     for name, rows in case["res"].items()},
                extracted={(c, t): f for c, t, f in case["extracted"]},
                report=case["report"])


def tmin_args() -> tuple:
    """tmin_doc.render(s, plot_path, commit, dirty)."""
    case = read("tmin")
    return tmin_study(), Path("tmin.svg"), case["commit"], case["dirty"]
