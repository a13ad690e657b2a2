"""The accuracy study's choices and its document, docs/studies/accuracy.md, from the runs'
results (arkrf.lna.accuracy writes build/accuracy/results.json).  Every choice is a small
function here with its tests (tests/test_accuracy.py): the loosest tolerance whose figures
hold their bounds, the steepest link between a gate feed's drop and the figure and the limit
it gives, the P1dB read against its reference.  render() returns the text and the problems:
each place where the benches' settings (arkrf/lna/transient.py) differ from the study's
choice or a rule of architecture 2.4 does not hold.
"""
from __future__ import annotations

import math

from arkrf.lna.accuracy import (BENCHES, LINK_MIN_MV, LINK_RUNS, PLANTED, REF_SETTING,
                                TOLERANCES, Setting, setting)
from arkrf.measure import MeasureError
from arkrf.measure import steps as st

CONVERGED = Setting(TOLERANCES[-1], 3).name      # the tightest tolerance at a third of the step


def index(data: dict) -> dict[str, dict]:
    """The runs by 'kind:bench:point:setting'."""
    out = {}
    for r in data["runs"]:
        j = r["job"]
        out[f"{j['kind']}:{j['bench']}:{j['point']}:{j['setting']}"] = r
    return out


def fig(runs: dict, key: str, name: str) -> float | None:
    """A run's figure, or None where the run failed or printed no such figure."""
    r = runs.get(key)
    if r is None or "error" in r:
        return None
    v = r["figs"].get(name)
    return None if v is None or not math.isfinite(v) else float(v)


def move(bench: str, a: float | None, b: float | None) -> float | None:
    """How far b lies from a in the bench's terms (tau relative, the others absolute)."""
    if a is None or b is None:
        return None
    return abs(b - a) / abs(a) if BENCHES[bench][2] == "relative" else abs(b - a)


def moves(runs: dict, bench: str, point: str, reltol: float) -> dict[str, float | None]:
    """The figure's move from (reltol, own step) when the tolerance is tightened tenfold and
    when the step is halved and cut to a third."""
    name = BENCHES[bench][0]
    at = lambda r, d: fig(runs, f"conv:{bench}:{point}:{Setting(r, d).name}", name)  # noqa: E731
    base = at(reltol, 1)
    return {"tighter": move(bench, base, at(reltol / 10, 1)),
            "half": move(bench, base, at(reltol, 2)),
            "third": move(bench, base, at(reltol, 3))}


def holds(bench: str, m: dict) -> bool:
    """Every move known and under the bench's bound."""
    bound = BENCHES[bench][1]
    return all(v is not None and v < bound for v in m.values())


def loosest(runs: dict, bench: str) -> float | None:
    """The loosest tolerance under which the bench's figure holds its bound at every one of
    its points; None when none of the tolerances that can be tightened tenfold does."""
    for r in TOLERANCES[:-1]:
        if all(holds(bench, moves(runs, bench, p, r)) for p in BENCHES[bench][3]):
            return r
    return None


def link(runs: dict, bench: str) -> list[tuple[str, float, float, float]]:
    """(setting, worst drop mV, the figure's error against the converged run dB, dB per mV) of
    every run at tt 27 C whose worst drop is at least LINK_MIN_MV."""
    name = BENCHES[bench][0]
    conv = fig(runs, f"conv:{bench}:tt_27:{CONVERGED}", name)
    if conv is None:
        raise MeasureError(f"{bench}: the converged run ({CONVERGED}) at tt 27 C has no figure")
    out = []
    for key, r in runs.items():
        kind, b, p, s = key.split(":")
        if b != bench or p != "tt_27" or kind not in ("conv", "link") or "error" in r:
            continue
        d = r["figs"]["drop_worst_mv"]
        if d >= LINK_MIN_MV:
            e = abs(r["figs"][name] - conv)
            out.append((s, d, e, e / d))
    return out


def steepest(links: list[tuple[str, float, float, float]]) -> tuple[str, float, float, float]:
    """The link of the most dB a mV; none measured is an error."""
    if not links:
        raise MeasureError(f"no run's drop reached {LINK_MIN_MV:g} mV: no link measured")
    return max(links, key=lambda x: x[3])


def limit_mv(bound: float, slope_db_per_mv: float) -> float:
    """The drop at which the steepest link moves the figure by the bound, rounded down to
    0.1 mV."""
    if not slope_db_per_mv > 0:
        raise MeasureError(f"link {slope_db_per_mv!r} dB/mV: a limit needs a slope above 0")
    return math.floor(bound / slope_db_per_mv * 10 + 1e-9) / 10


def largest(values) -> float:
    """The greatest size among values; none is an error."""
    vals = [abs(v) for v in values if v is not None]
    if not vals:
        raise MeasureError("no value to take the greatest of")
    return max(vals)


def _f(v, fmt=".3f", none="failed") -> str:
    return none if v is None else format(v, fmt)


def render(data: dict) -> tuple[str, list[str]]:
    runs = index(data)
    ch = data["chosen"]
    problems: list[str] = []
    errors = [(k, r["error"]) for k, r in runs.items() if "error" in r]
    L = [
        "# Integration accuracy of the transient benches (architecture 2.4, DR-27, DR-31, DR-33)",
        "",
        "Generated by `make accuracy` (`python3 -m arkrf.lna.accuracy`, arkrf/lna/accuracy.py and "
        f"accuracy_doc.py); do not edit. Run at commit {data['commit']}, {data['jobs']} jobs, "
        "on the "
        "schematic. Each run is a bench's own deck at one point as signoff composes it "
        "(arkrf.lna.benchrun), with its `.options reltol=` and the largest step of its `tran` "
        "lines changed, read by the bench's own reading code (the drop limit left out). A "
        "setting `R/D` is reltol R at the bench's own largest step over D (the record's step, "
        f"{ch['points']} points a period, for p1db, twotone and settle; 10 ns for startup); "
        "`R@S` is reltol R at a largest step of S ps. CPU is the ngspice process's user and "
        "system time, one run on a shared machine.",
        "",
        f"The benches run at reltol {ch['reltol']:g} (arkrf/lna/transient.py RELTOL, written "
        "into each transient deck as `.options`, so that the AC benches keep ngspice's "
        "default and a planted loose tolerance is a change of one constant), "
        f"{ch['points']} points a period, the P1dB levels "
        f"{', '.join(f'{x:g}' for x in ch['levels'])} "
        f"dBm, and gate-feed drop limits of {ch['p1db_limit_mv']:g} mV (p1db) and "
        f"{ch['twotone_limit_mv']:g} mV (twotone).",
        "",
    ]
    # ---- convergence --------------------------------------------------------------------
    L += ["## Convergence", "",
          "Each bench's figure at each setting. The chosen tolerance is the loosest under which "
          "the figure moves less than its bound when the tolerance is tightened tenfold and when "
          "the step is halved and cut to a third, at every point of the bench.", ""]
    choice = {}
    for bench, (name, bound, kind, points) in BENCHES.items():
        unit = "" if kind != "dB" else " dB"
        b_txt = f"{bound:g}{unit}" if kind != "relative" else f"{bound:.0%}"
        L += [f"### {bench}: `{name}`, bound {b_txt}", "",
              "| setting | " + " | ".join(f"{p} | CPU (s)" for p in points) + " |",
              "|---" * (1 + 2 * len(points)) + "|"]
        for r in TOLERANCES:
            for d in (1, 2, 3):
                s = Setting(r, d).name
                cells = []
                for p in points:
                    run = runs.get(f"conv:{bench}:{p}:{s}", {})
                    cells += [_f(fig(runs, f"conv:{bench}:{p}:{s}", name), ".4f"),
                              _f(run.get("cpu_s"), ".1f", "")]
                L.append(f"| {s} | " + " | ".join(cells) + " |")
        L += ["", "| point | tolerance | tightened tenfold | step halved | step a third | holds |",
              "|---|---|---|---|---|---|"]
        for p in points:
            for r in TOLERANCES[:-1]:
                m = moves(runs, bench, p, r)
                fmt = (lambda v: _f(v, ".2%")) if kind == "relative" else (lambda v: _f(v, ".4f"))
                L.append(f"| {p} | {r:g} | {fmt(m['tighter'])} | {fmt(m['half'])} | "
                         f"{fmt(m['third'])} | {'yes' if holds(bench, m) else 'no'} |")
        choice[bench] = loosest(runs, bench)
        L += ["", f"Loosest tolerance that holds for {bench}: "
              + (f"{choice[bench]:g}." if choice[bench] else "none of 1e-3 and 1e-4."), ""]
    if None in choice.values():
        problems.append("a bench holds its bound at no tolerance studied: "
                        + ", ".join(b for b, c in choice.items() if c is None))
        common = None
    else:
        common = min(choice.values())
    L += ["### The choice", "",
          f"One tolerance for the four benches, the tightest of their loosest: "
          f"{_f(common, 'g', 'none')}; the benches run at {ch['reltol']:g}. "
          "(Each bench's step halved and cut to a third is in the tables above: the record's "
          f"step, {ch['points']} points a period, is the largest step.)", ""]
    if common is not None and common != ch["reltol"]:
        problems.append(f"the benches run at reltol {ch['reltol']:g}, the study chooses {common:g}")
    # ---- the gate feeds -------------------------------------------------------------------
    L += ["## The gate feeds' drop", "",
          "The kit's nfet_01v8 and pfet_01v8 models carry no gate current (igcmod = igbmod = 0), "
          "so in a settled window the mean voltage across a resistor that alone feeds a gate is "
          "zero: RF (g4 - lp) and RB2 (g2 - vb2), the only two in the block "
          "(arkrf.lna.block.gate_feeds walks its instances: a net whose DC paths are one "
          "resistor and MOS gates). The worst drop is the greatest over both feeds and every read "
          "window of the run.", ""]
    limits = {}
    for bench in LINK_RUNS:
        name, bound = BENCHES[bench][:2]
        lk = link(runs, bench)
        top = steepest(lk)
        lim = limit_mv(bound, top[3])
        limits[bench] = lim
        conv = fig(runs, f"conv:{bench}:tt_27:{CONVERGED}", name)
        L += [f"### {bench}", "",
              f"Against the converged run ({CONVERGED}, `{name}` = {conv:.4f}) at tt 27 C, "
              f"each run whose worst drop reached {LINK_MIN_MV:g} mV:", "",
              "| setting | worst drop (mV) | figure's error (dB) | dB per mV |",
              "|---|---|---|---|"]
        for s, d, e, k in sorted(lk, key=lambda x: -x[3]):
            L.append(f"| {s} | {d:.3f} | {e:.4f} | {k:.4f} |")
        good = {}
        for p in BENCHES[bench][3]:
            r = runs.get(f"conv:{bench}:{p}:{Setting(ch['reltol'], 1).name}")
            if r and "error" not in r:
                good[p] = {f: r["figs"][f"drop_{f}_mv"] for f in ("rf", "rb2")}
        slow = runs.get("conv:settle:ss_rh_m40:" + Setting(ch["reltol"], 1).name)
        res = (slow or {}).get("figs", {}).get(f"residue_{bench}_mv")
        res_max = largest(res.values()) if res else None
        lim_set = ch[f"{bench}_limit_mv"]
        L += ["", f"Steepest link: {top[3]:.4f} dB/mV ({top[0]}), so a drop of {lim:g} mV moves "
              f"the figure by at most {bound:g} dB: the limit, rounded down to 0.1 mV. The bench "
              f"runs with {lim_set:g} mV.", "",
              "| beside the limit | RF (mV) | RB2 (mV) | margin to the limit (mV) |",
              "|---|---|---|---|"]
        for p, g in good.items():
            L.append(f"| chosen setting at {p}, worst | {g['rf']:+.3f} | {g['rb2']:+.3f} | "
                     f"{lim_set - largest(g.values()):.3f} |")
        if res:
            L.append(f"| settling residue in the read windows at ss_rh/-40 C after the settle "
                     f"bench's step (-40 to {ch['levels'][-1]:g} dBm) | "
                     f"{_f(largest([res[k] for k in res if k.startswith('rf')]), '.3f')} | "
                     f"{_f(largest([res[k] for k in res if k.startswith('rb2')]), '.3f')} | "
                     f"{lim_set - res_max:.3f} |")
        else:
            problems.append(f"{bench}: no settling residue read at ss_rh/-40 C")
        L.append("")
        if lim_set > lim:
            problems.append(f"{bench}: the bench's drop limit {lim_set:g} mV is above the "
                            f"study's {lim:g} mV")
        for p, g in good.items():
            if largest(g.values()) >= lim_set:
                problems.append(f"{bench}: the chosen setting's drop at {p} "
                                f"({largest(g.values()):.3f} mV) reaches the limit")
        if res_max is not None and res_max >= lim_set:
            problems.append(f"{bench}: the settling residue ({res_max:.3f} mV) reaches the limit: "
                            "subtract the fitted exponential before judging")
    # ---- the planted loose tolerance ------------------------------------------------------
    name, bound = BENCHES["p1db"][:2]
    pl = runs.get(f"link:p1db:tt_27:{setting(PLANTED).name}")
    conv = fig(runs, f"conv:p1db:tt_27:{CONVERGED}", name)
    L += ["### The planted loose tolerance", ""]
    if not pl or "error" in pl:
        problems.append(f"the planted setting {PLANTED} at tt 27 C has no run")
        L += [f"The planted setting ({PLANTED}) did not run: {(pl or {}).get('error')}", ""]
    else:
        err = pl["figs"][name] - conv
        d = pl["figs"]["drop_worst_mv"]
        L += [f"tests/cases/faults/p1db_loose_tolerance.patch sets reltol "
              f"{setting_txt(PLANTED)} in the p1db bench. At tt 27 C it reads "
              f"`{name}` = {pl['figs'][name]:.4f}, {err:+.4f} dB off the converged run "
              f"(at least {2 * bound:g} dB asked), with a worst drop of {d:.3f} mV against the "
              f"limit of {ch['p1db_limit_mv']:g} mV: the post fails it.", ""]
        if abs(err) < 2 * bound:
            problems.append(f"the planted setting moves the figure {err:+.4f} dB, less than "
                            f"twice the bound")
        if d <= ch["p1db_limit_mv"]:
            problems.append(f"the planted setting's drop ({d:.3f} mV) does not pass the limit")
    # ---- the P1dB read --------------------------------------------------------------------
    L += ["## The P1dB read", "",
          f"The reference: the p1db bench's deck with levels of -40 dBm and then 0.5 dB steps "
          f"from -14 to -6 dBm, each settled and read as the bench's, at {REF_SETTING} (tenfold "
          "tighter than the bench, half its step), read by the quadratic through the three "
          "levels around 1 dB of compression (0.5 dB apart, so its own read error is a few "
          "thousandths of a dB: the straight line between the same levels is shown beside it). "
          "Beside it, the bench's own run at the chosen setting read by the quadratic and by the "
          "straight line the landed bench used, and the bench's levels taken from the "
          "reference's own record (the read alone, the integration the same).", "",
          "| point | reference, quadratic (dBm) | reference, line | bench's levels from the "
          "reference, quadratic | the same, line | the bench's run, quadratic | off the "
          "reference (dB) | the bench's run, line |", "|---|---|---|---|---|---|---|---|"]
    for p in BENCHES["p1db"][3]:
        ref = runs.get(f"reference:p1db:{p}:{REF_SETTING}")
        own = runs.get(f"conv:p1db:{p}:{Setting(ch['reltol'], 1).name}")
        if not ref or "error" in ref or not own or "error" in own:
            problems.append(f"p1db at {p}: the reference or the bench's run failed")
            L.append(f"| {p} | failed | | | | | | |")
            continue
        rf = ref["figs"]
        sub = subset_read(rf["pin_dbm"], rf["comp_db"], ch["levels"])
        off = own["figs"]["ip1db_dbm"] - rf["ip1db_dbm"]
        L.append(f"| {p} | {rf['ip1db_dbm']:.3f} | {rf['line_dbm']:.3f} | {sub[0]:.3f} | "
                 f"{sub[1]:.3f} | {own['figs']['ip1db_dbm']:.3f} | {off:+.3f} | "
                 f"{own['figs']['line_dbm']:.3f} |")
        if abs(off) >= BENCHES["p1db"][1]:
            problems.append(f"p1db at {p}: the bench reads {off:+.3f} dB off the reference")
    # ---- time ---------------------------------------------------------------------------
    L += ["", "## CPU time of one run at tt 27 C", "",
          "Before: the landed benches' settings (commit e88eeb4: the default tolerance, 64 "
          "points a period, the p1db bench's seven levels from -40 to -6 dBm, settled 830 periods "
          "a level, the twotone bench's 900 ns), run here as variants of the present decks, "
          "which also save the gate feeds' four vectors (the landed settle bench stepped to "
          "-6 dBm, this one to -7 dBm). After: the chosen setting.", "",
          "| bench | before: CPU (s) | its figure | after: CPU (s) | its figure |",
          "|---|---|---|---|---|"]
    for bench, (name, *_r) in BENCHES.items():
        b = runs.get(f"landed:{bench}:tt_27:landed", {})
        a = runs.get(f"conv:{bench}:tt_27:{Setting(ch['reltol'], 1).name}", {})
        bf = (b.get("figs") or {}).get("line_dbm" if bench == "p1db" else name)
        L.append(f"| {bench} | {_f(b.get('cpu_s'), '.1f')} | {_f(bf, '.4f')} | "
                 f"{_f(a.get('cpu_s'), '.1f')} | {_f((a.get('figs') or {}).get(name), '.4f')} |")
    L += ["", "(The landed p1db figure is its straight-line read, as that bench printed it.)", ""]
    if errors:
        L += ["## Runs that failed", ""]
        L += [f"- {k}: {e.splitlines()[0][:300]}" for k, e in errors]
        L.append("")
    L += ["## What was not run", "",
          "- The extracted netlist: step 7a3 repeats the convergence check there (DR-31).",
          "- Mismatch samples: the samples use the same decks and tolerance.",
          "- The startup bench's slow ramp at other lengths.", ""]
    if problems:
        L += ["## Problems", ""] + [f"- {p}" for p in problems] + [""]
    return "\n".join(L), problems


def setting_txt(name: str) -> str:
    s = setting(name)
    return (f"{s.reltol:g} at a largest step of {s.step_ps:g} ps" if s.step_ps is not None
            else f"{s.reltol:g} at the step over {s.div:g}")


def subset_read(pin: list[float], comp: list[float], levels: list[float]) -> tuple[float, float]:
    """P1dB read from the reference record's levels that are the bench's own: (quadratic,
    straight line).  A bench level missing from the reference is an error."""
    from arkrf.lna.accuracy import line_point
    idx = []
    for x in levels:
        near = [i for i, p in enumerate(pin) if abs(p - x) < 0.05]
        if not near:
            raise MeasureError(f"the reference has no level at {x:g} dBm")
        idx.append(near[0])
    ps, cs = [pin[i] for i in idx], [comp[i] for i in idx]
    return st.compression_point(ps, cs)[0], line_point(ps, cs)
