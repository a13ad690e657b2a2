"""Print a bench's figures as `name = value` from its ngspice output files.

    python3 -m arkrf.measure sp FWD REV --port1 in --port2 out
    python3 -m arkrf.measure noise ENABLED [--disabled DISABLED --m1 VECTOR] --part m1=xdut.xm1 ...
    python3 -m arkrf.measure p1db TRAN --vin vs --vout out --tones 1e9 --grid 1e8 --levels ...
    python3 -m arkrf.measure twotone TRAN --vin vs --vout out --tones 0.98e9 1.02e9 --grid 2e7 ...
        (both: [--feed NAME=NODE_A,NODE_B ... --drop-limit MV], the gate feeds' drop check)
    python3 -m arkrf.measure loop RUN1 RUN2 --node px --source vprobe

FWD, REV, ENABLED, DISABLED, TRAN, RUN1 and RUN2 are `wrdata` files (set wr_vecnames,
wr_singlescale); ports and nodes are node names (read as v(NAME)), so a bench's post (or
ngspice's `shell`) can call this without quoting.  A figure that cannot be known prints nothing: the error goes to
stderr and the exit status is 1, so the bench's figures are missing and signoff fails them.
"""
from __future__ import annotations

import argparse
import sys

import numpy as np

from arkrf.measure import loop as lp
from arkrf.measure import noise as nz
from arkrf.measure import sparams as sp
from arkrf.measure import steps as st
from arkrf.measure.read import MeasureError, read_wrdata

BAND = (500e6, 1700e6)   # the specification's band, Hz
MU_BAND = (10e6, 10e9)   # the stability row's band, Hz
F_SPOT = 1e9             # the "1g" figures


def figures_sp(a) -> dict[str, float]:
    s = sp.two_port(read_wrdata(a.fwd), read_wrdata(a.rev), f"v({a.port1})", f"v({a.port2})")
    return {
        "gain_min_db": sp.least(s.f, sp.db(s.s21), *a.band)[0],
        "gain_1g_db": float(sp.db(sp.at(s.f, s.s21, F_SPOT))),
        "s11_max_db": sp.greatest(s.f, sp.db(s.s11), *a.band)[0],
        "s22_max_db": sp.greatest(s.f, sp.db(s.s22), *a.band)[0],
        "mu_min": sp.least(s.f, sp.mu(s), *a.mu_band)[0],
    }


def _groups(items: list[str], what: str) -> dict[str, list[str]]:
    out: dict[str, list[str]] = {}
    for it in items:
        name, sep, paths = it.partition("=")
        if not sep or not name or not paths:
            raise MeasureError(f"{what} {it!r}: give NAME=PATH[,PATH...]")
        if name in out:
            raise MeasureError(f"{what} {name} is given twice")
        out[name] = paths.split(",")
    return out


def figures_noise(a) -> dict[str, float]:
    en = nz.noise_run(read_wrdata(a.enabled))
    figs = {"nf_1g_db": float(nz.nf_db(sp.at(en.f, en.inoise, F_SPOT), a.rs)),
            "nf_max_db": sp.greatest(en.f, nz.nf_db(en.inoise, a.rs), *a.band)[0]}
    if a.part:
        rest = None
        if a.rest:
            ((name, paths),) = _groups([a.rest], "--rest").items()
            if len(paths) != 1:
                raise MeasureError(f"--rest {a.rest!r}: give one PATH")
            rest = (name, paths[0])
        for g, v in nz.shares(en, F_SPOT, _groups(a.part, "--part"), rest, a.rs).items():
            figs[f"fm1_{g}"] = v
    if (a.disabled is None) != (a.m1 is None):
        raise MeasureError("the cancellation figures need both --disabled and --m1")
    if a.disabled is not None:
        c = nz.cancellation(en, nz.noise_run(read_wrdata(a.disabled)), a.m1, F_SPOT, a.rs)
        figs.update({"nf_1g_nocancel_db": c.nf_nocancel_db, "nf_1g_cgonly_db": c.nf_cgonly_db,
                     "cancel_k": c.cancel_k, "cancel_residual": c.residual,
                     "cancel_db": c.cancel_db})
    return figs


def _steps(a) -> st.Steps:
    return st.Steps(tones=tuple(a.tones), levels_dbm=tuple(a.levels), grid_hz=a.grid,
                    settle=a.settle, window=a.window, windows=a.windows, points=a.points,
                    gap=a.gap)


def _means(levels) -> dict[str, float]:
    return {f"out_mean_l{i}_w{j}_v": float(m) for i, l in enumerate(levels)
            for j, m in enumerate(l.means)}


def _feeds(a, t) -> dict | None:
    """--feed NAME=NODE_A,NODE_B: the records at the two ends of each gate feed."""
    out = {}
    for name, nodes in _groups(a.feed, "--feed").items():
        if len(nodes) != 2:
            raise MeasureError(f"--feed {name}: give NAME=NODE_A,NODE_B (the feed's two ends)")
        out[name] = (t[f"v({nodes[0]})"], t[f"v({nodes[1]})"])
    if a.drop_limit is not None and not out:
        raise MeasureError("--drop-limit with no --feed: no gate feed to check")
    return out or None


def _drops(a, levels) -> dict[str, float]:
    """Each gate feed's mean drop in each read window (mV), each feed's worst and the worst of
    all; past --drop-limit (mV) the run fails (arkrf.measure.steps.gate_feed_check)."""
    if not a.feed:
        return {}
    figs = {f"gatefeed_drop_{d.feed}_l{d.level}_w{d.window}_mv": d.v * 1e3
            for d in st.drops(levels)}
    for name in _groups(a.feed, "--feed"):
        figs[f"gatefeed_drop_{name}_mv"] = st.worst_drop(levels, name).v * 1e3
    if a.drop_limit is not None:
        w = st.gate_feed_check(levels, a.drop_limit * 1e-3)
        figs["gatefeed_limit_mv"] = a.drop_limit
    else:
        w = st.worst_drop(levels)
    figs["gatefeed_worst_mv"] = abs(w.v) * 1e3
    return figs


def figures_p1db(a) -> dict[str, float]:
    t = read_wrdata(a.tran)
    extra = {"idd": -t[f"i({a.idd})"]} if a.idd else None
    vdc = t[f"v({a.vdc})"] if a.vdc else None
    r = st.p1db(t.x, t[f"v({a.vin})"], t[f"v({a.vout})"], _steps(a), a.source, extra, vdc,
                _feeds(a, t))
    figs = {"ip1db_dbm": r.ip1db_dbm, "p1db_gain_db": r.gain_db, **_means(r.levels)}
    for i, lv in enumerate(r.levels):
        figs[f"gain_l{i}_db"] = float(r.gain_db + r.compression_db[i])
        if a.idd:
            figs[f"idd_l{i}_ma"] = lv.dc["idd"] * 1e3
    return {**figs, **_drops(a, r.levels)}


def figures_twotone(a) -> dict[str, float]:
    t = read_wrdata(a.tran)
    vdc = t[f"v({a.vdc})"] if a.vdc else None
    r = st.iip3(t.x, t[f"v({a.vin})"], t[f"v({a.vout})"], _steps(a), a.source, a.ip1db, vdc,
                _feeds(a, t))
    return {"iip3_dbm": r.iip3_dbm, "iip3_lower_dbm": r.iip3_lower_dbm,
            "im3_slope_low": r.slopes[0], "im3_slope_high": r.slopes[1], **_means(r.levels),
            **_drops(a, r.levels)}


def figures_loop(a) -> dict[str, float]:
    m = lp.margins(*lp.loop_gain(read_wrdata(a.run1), read_wrdata(a.run2), a.node, a.source))
    figs = {"loop_pm_deg": m.pm_deg, "loop_dc_gain_db": m.dc_gain_db}
    if m.ugf_hz is not None:  # a reversed loop that never reaches a gain of 1 has none
        figs["loop_ugf_hz"] = m.ugf_hz
    if m.gm_db is not None:   # only a loop whose phase reaches 180 deg has a gain margin
        figs["loop_gm_db"] = m.gm_db
    return figs


def parser() -> argparse.ArgumentParser:
    ap = argparse.ArgumentParser(prog="python3 -m arkrf.measure",
                                 description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="kind", required=True)
    p = sub.add_parser("sp", help="S-parameters and mu from a forward and a reverse AC run")
    p.add_argument("fwd")
    p.add_argument("rev")
    p.add_argument("--port1", required=True)
    p.add_argument("--port2", required=True)
    p.add_argument("--band", type=float, nargs=2, default=BAND)
    p.add_argument("--mu-band", type=float, nargs=2, default=MU_BAND)
    p.set_defaults(run=figures_sp)
    p = sub.add_parser("noise", help="NF and each device's share of F - 1 from a noise run; "
                       "the cancellation figures beside a disabled run")
    p.add_argument("enabled")
    p.add_argument("--disabled", help="the run with the common-source path disabled")
    p.add_argument("--m1", action="append", help="M1's noise vector (repeat), with --disabled")
    p.add_argument("--part", action="append", default=[], metavar="NAME=PATH[,PATH]",
                   help="a group of devices by path (xdut.xm1), printed as fm1_NAME (repeat)")
    p.add_argument("--rest", metavar="NAME=PATH",
                   help="every other device under PATH, printed as fm1_NAME")
    p.add_argument("--band", type=float, nargs=2, default=BAND)
    p.add_argument("--rs", type=float, default=50.0)
    p.set_defaults(run=figures_noise)
    for kind, fn, help_ in (("p1db", figures_p1db, "input P1dB from a stepped one-tone run"),
                            ("twotone", figures_twotone, "IIP3 from a two-tone run, two levels")):
        p = sub.add_parser(kind, help=help_)
        p.add_argument("tran")
        p.add_argument("--vin", required=True)
        p.add_argument("--vout", required=True)
        p.add_argument("--source", choices=("open", "port"), default="open")
        p.add_argument("--tones", type=float, nargs="+", required=True)
        p.add_argument("--grid", type=float, required=True)
        p.add_argument("--levels", type=float, nargs="+", required=True)
        p.add_argument("--settle", type=int, required=True)
        p.add_argument("--window", type=int, required=True)
        p.add_argument("--windows", type=int, required=True)
        p.add_argument("--points", type=int, required=True)
        p.add_argument("--gap", type=int, default=0, help="grid periods between windows")
        p.add_argument("--vdc", metavar="NODE",
                       help="the node whose mean the drift check holds (default --vout)")
        p.add_argument("--feed", action="append", default=[], metavar="NAME=NODE_A,NODE_B",
                       help="a resistor that alone feeds a gate: the mean of v(NODE_A) - "
                       "v(NODE_B) in each read window, printed in mV (repeat)")
        p.add_argument("--drop-limit", type=float, metavar="MV",
                       help="fail when a gate feed's mean drop in a window passes MV (mV)")
        if kind == "twotone":
            p.add_argument("--ip1db", type=float, default=None)
        else:
            p.add_argument("--idd", metavar="VNAME",
                           help="the supply's source: IDD at each level, from -i(VNAME)")
        p.set_defaults(run=fn)
    p = sub.add_parser("loop", help="phase margin and unity-gain frequency from a Tian probe's "
                       "two AC runs (arkrf.measure.loop)")
    p.add_argument("run1", help="the run with the series source at ac 1")
    p.add_argument("run2", help="the run with the shunt current source at ac 1")
    p.add_argument("--node", required=True, help="the probe's node x, read as v(NODE)")
    p.add_argument("--source", metavar="VNAME", required=True,
                   help="the probe's series source, read as i(VNAME)")
    p.set_defaults(run=figures_loop)
    return ap


def report(who: str, run) -> int:
    """Print run()'s figures as `name = value` and return 0; on a MeasureError or a figure
    that is not finite print nothing but the reason (stderr) and return 1."""
    try:
        figs = run()
    except MeasureError as e:
        print(f"{who}: {e}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        if not np.isfinite(v):
            print(f"{who}: {k} is {v}", file=sys.stderr)
            return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


def main(argv: list[str] | None = None) -> int:
    a = parser().parse_args(argv)
    return report(f"arkrf.measure {a.kind}", lambda: a.run(a))


if __name__ == "__main__":
    sys.exit(main())
