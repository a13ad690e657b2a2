"""The T_min study's document and figure, docs/studies/tmin.md and tmin.svg, written from the
figures that arkrf.lna.tmin simulates and reads; `python3 -m arkrf.lna.tmin` calls them.

Nothing here simulates: the sweeps, M2's runs and the extracted device's fT come in as what
tmin.study returned; T_min at each fT is the paper's formula (tmin.t_min).
"""
from __future__ import annotations

import math
from pathlib import Path

from arkrf.lna.tmin import BUILD, C_ABS, COMMAND, DELTA, DENSITIES, DENSITY_RANGE, \
    EXTRACTED_BENCH, EXTRACTED_CELL, EXTRACTED_ROW, EXTRACTED_UA_PER_UM, FINGERS, FREQS_GHZ, \
    GAMMA, PAPER_FREQS_GHZ, ROOT, T0, VALUES, VDS_SWEEP, W_UM, Point, peak, t_min, tag


def _f(v: float, nd: int = 1) -> str:
    return f"{v:.{nd}f}"


def _tmin_cells(ft_ghz: float) -> str:
    return " | ".join(_f(t_min(f, ft_ghz)) for f in FREQS_GHZ + PAPER_FREQS_GHZ)


def _interp_ft_at_vgs(pts: dict[float, Point], vgs: float) -> float | None:
    ps = sorted(pts.values(), key=lambda p: p.vgs)
    for a, b in zip(ps, ps[1:]):
        if a.vgs <= vgs <= b.vgs:
            return a.ft_ghz + (b.ft_ghz - a.ft_ghz) * (vgs - a.vgs) / (b.vgs - a.vgs)
    return None


def _where_ft(pts: dict[float, Point], ft: float) -> str:
    """Words for the density at which a sweep reaches `ft`, log-interpolated."""
    ds = sorted(pts)
    for a, b in zip(ds, ds[1:]):
        fa, fb = pts[a].ft_ghz, pts[b].ft_ghz
        if fa <= ft <= fb:
            d = math.exp(math.log(a) + (math.log(b) - math.log(a)) * (ft - fa) / (fb - fa))
            v = pts[a].vgs + (pts[b].vgs - pts[a].vgs) * (ft - fa) / (fb - fa)
            return (f"this sweep reaches {ft:g} GHz at about {d:.0f} uA/um (Vgs about "
                    f"{v:.2f} V), read between its points")
    return f"this sweep does not reach {ft:g} GHz"


def plot(s: dict, path: Path) -> None:
    try:
        import matplotlib
    except ImportError:
        raise RuntimeError("matplotlib is missing: python3 -m pip install '.[plot]'") from None
    matplotlib.use("Agg")
    matplotlib.rcParams["svg.hashsalt"] = "arkrf-tmin"
    import matplotlib.pyplot as plt
    colour = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
    style = {-40: ":", 27: "-", 85: "--"}
    fig, ax = plt.subplots(figsize=(7.5, 5))
    bias = s["bias"]
    for run in s["sweeps"]:
        pts = s["res"][run.name]
        d = sorted(pts)
        ax.plot(d, [pts[x].ft_ghz for x in d], style.get(run.temp, "-"), marker=".",
                color=colour.get(run.process), label=f"{run.process}, {run.temp:g} C")
        pd, pf = peak({x: pts[x].ft_ghz for x in d})
        ax.plot([pd], [pf], "^", color=colour.get(run.process), ms=8, mfc="none")
    for run in s["m2"]:
        p = s["res"][run.name][bias.ua_per_um]
        ax.plot([p.density], [p.ft_ghz], "s", color=colour.get(run.process), ms=6, mfc="none")
    seen = set()
    for (corner, t), f in s["extracted"].items():
        proc = s["corners"][corner]
        if (proc, t) not in seen:  # the resistor corners share the MOS models: one mark
            seen.add((proc, t))
            ax.plot([EXTRACTED_UA_PER_UM], [f], "x", color=colour.get(proc), ms=7)
    ax.plot([], [], "^", color="k", mfc="none", label="peak of each sweep")
    ax.plot([], [], "x", color="k",
            label=f"extracted {EXTRACTED_CELL}, {EXTRACTED_UA_PER_UM:g} uA/um, Vds = VDD/2")
    ax.plot([], [], "s", color="k", mfc="none",
            label=f"M2's bias: {bias.ua_per_um:g} uA/um, Vds = {bias.vds:g} V")
    ax.axvline(bias.ua_per_um, color="0.6", lw=0.8)
    ax.set_xscale("log")
    ax.set_xlabel("drain current density (uA/um)")
    ax.set_ylabel("fT (GHz)")
    ax.set_title(f"nfet_01v8, l = 0.15 um, {FINGERS} x {W_UM:g} um, Vds = {VDS_SWEEP:g} V "
                 "(schematic sweeps)", fontsize=10)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8, loc="upper left")
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, metadata={"Date": None})
    plt.close(fig)


def render(s: dict, plot_path: Path, commit: str, dirty: list[str]) -> str:
    """The document's text.  s: what tmin.study returned; plot_path: where plot wrote the
    figure (the document links it by name); commit and dirty: the commit and the paths
    changed beside it, as tmin.main read them from git."""
    bias, temps, processes = s["bias"], s["temps"], s["processes"]
    corners, res, ext = s["corners"], s["res"], s["extracted"]
    sweeps = {(r.process, r.temp): r for r in s["sweeps"]}
    m2runs = {(r.process, r.temp): r for r in s["m2"]}
    cols = [(p, t) for p in processes for t in temps]
    shares = {p: [c for c, q in corners.items() if q == p] for p in processes}
    fhead = " | ".join(f"{f:g} GHz" for f in FREQS_GHZ + PAPER_FREQS_GHZ)
    fline = "|---" * len(FREQS_GHZ + PAPER_FREQS_GHZ)
    tt = res[sweeps[("tt", 27.0)].name] if ("tt", 27.0) in sweeps else None
    build_rel = BUILD.relative_to(ROOT)
    L = []
    w = L.append
    w(f"<!-- Generated by `{COMMAND}` (arkrf/lna/tmin.py); do not edit: run it again. -->")
    w(f"Generated by `{COMMAND}`; edit arkrf/lna/tmin.py or its deck, not this file.")
    w("")
    w("# T_min of the amplifying transistor from fT")
    w("")
    state = "a clean work tree" if not dirty else (
        "a work tree with uncommitted changes (" + ", ".join(dirty) + ")")
    w(f"Figures from commit {commit}, {state}. The schematic sweeps are ngspice runs of "
      f"studies/tmin/ft_density.sp, one folder a run under {build_rel}/ (each holds deck.sp and "
      "ngspice.out); every table names its runs. The extracted figures are from `signoff run "
      f"signoff/primitives.toml` (SIGNOFF {s['report'].get('verdict', '?')}), read from "
      f"{VALUES.relative_to(ROOT)}; the study checked that the bench, layout and schematic of "
      f"{EXTRACTED_CELL} that the run hashed are byte-equal to the work tree's, so the values "
      "belong to this tree's layout.")
    w("")
    w("What the study is: architecture section 2.5; the formula and its constants: the paper, "
      "section 3.")
    w("")
    w("## Method")
    w("")
    w(f"- Device: kit subcircuit sky130_fd_pr__nfet_01v8, l = 0.15 um, {FINGERS} fingers of "
      f"w = {W_UM:g} um (`m = {FINGERS}`, {FINGERS * W_UM:g} um), as the transistor primitive "
      "writes it. Schematic only: no gate resistance (the kit's models set rgatemod = 0) and no "
      "junction areas, so these are upper bounds on the drawn device's fT.")
    w(f"- Bias: drain current density {DENSITY_RANGE[0]:g} to {DENSITY_RANGE[1]:g} uA/um "
      f"({len(DENSITIES)} points: {', '.join(tag(d) for d in DENSITIES)}), Vds = "
      f"{VDS_SWEEP:g} V, source and body at 0. One DC sweep of the gate in 1 mV steps gives "
      "each density's Vgs; the study checks each operating point's current against the "
      "density's (1 %).")
    w("- fT: where the short-circuit current gain |id/ig| falls through 1 (AC, 10 MHz to "
      "1 THz, 50 points a decade), the drain held at AC ground by its DC source, as the "
      "primitives' ft bench does it. Beside it, the hand figure gm / (2 pi Cgg) from the "
      "operating point, Cgg = cgg + cgso + cgdo.")
    corner_words = "; ".join(f"{p}: {', '.join(shares[p])}" for p in processes)
    w(f"- Corners: the LNA's locked specification has {len(corners)} corners ({corner_words}), "
      f"each at {', '.join(f'{t:g}' for t in temps)} C. A lone nfet sees only the MOS process: "
      "the resistor and capacitor corners do not enter it. So ss_rh and ss_rl share the ss "
      "models and share fT in this study, as do ff_rl and ff_rh with ff. "
      f"{len(cols)} sweep runs (MOS process tt, ss, ff at each temperature), in parallel, "
      "one ngspice thread each.")
    w(f"- M2's bias: `arkrf.lna.sizing.m2_bias()` gave {bias.ua_per_um:.4g} uA/um, "
      f"Vds = {bias.vds:g} V, width {bias.width_um:g} um (the sizing's branch current over "
      "M2's width, and the cascode node's level; the cancellation study, "
      f"docs/studies/cancellation.md, from the same commit). One extra run of the same "
      f"deck at that density and Vds at each process and temperature ({len(cols)} runs).")
    w("")
    w(f"![fT against current density]({plot_path.name})")
    w("")
    w("Triangles: the greatest fT of each sweep. Squares: M2's bias (its own Vds). Crosses: "
      f"the extracted {EXTRACTED_CELL} (signoff run). Plot: {plot_path.name}, from the same "
      "runs.")
    w("")
    w(f"## fT (GHz) against drain current density, Vds = {VDS_SWEEP:g} V (schematic)")
    w("")
    w("Runs: " + ", ".join(f"{sweeps[c].name}" for c in cols) + ".")
    w("")
    w("| uA/um | " + " | ".join(f"{p} {t:g} C" for p, t in cols) + " | Vgs at tt 27 C (V) |")
    w("|---" * (len(cols) + 2) + "|")
    for d in map(float, DENSITIES):
        row = [_f(res[sweeps[c].name][d].ft_ghz) for c in cols]
        vg = f"{tt[d].vgs:.3f}" if tt else "-"
        w(f"| {tag(d)} | " + " | ".join(row) + f" | {vg} |")
    w("")
    if tt:
        w(f"### Hand check at tt, 27 C (run {sweeps[('tt', 27.0)].name})")
        w("")
        w("| uA/um | Vgs (V) | Id (uA) | gm (mS) | Cgg (fF) | fT, gain crossing (GHz) | "
          "gm / (2 pi Cgg) (GHz) | ratio |")
        w("|---|---|---|---|---|---|---|---|")
        for d in map(float, DENSITIES):
            p = tt[d]
            w(f"| {tag(d)} | {p.vgs:.3f} | {p.id_ua:.1f} | {p.gm_ms:.3f} | {p.cgg_ff:.2f} | "
              f"{_f(p.ft_ghz)} | {_f(p.ft_op_ghz)} | {p.ft_op_ghz / p.ft_ghz:.3f} |")
        ratios = [p.ft_op_ghz / p.ft_ghz for r in s["sweeps"] for p in res[r.name].values()]
        w("")
        w(f"Over all {len(ratios)} points of the {len(s['sweeps'])} sweeps, gm / (2 pi Cgg) "
          f"over the crossing's fT lies between {min(ratios):.3f} and {max(ratios):.3f}.")
        w("")
    w("## Peak fT of each sweep")
    w("")
    w("| process | temp (C) | run | peak fT (GHz) | at uA/um | Vgs (V) | fT at 20 uA/um (GHz) |")
    w("|---|---|---|---|---|---|---|")
    edge = []
    for c in cols:
        pts = res[sweeps[c].name]
        d, f = peak({x: p.ft_ghz for x, p in pts.items()})
        if d in (min(pts), max(pts)):
            edge.append(f"{c[0]} {c[1]:g} C")
        w(f"| {c[0]} | {c[1]:g} | {sweeps[c].name} | {_f(f)} | {tag(d)} | {pts[d].vgs:.3f} | "
          f"{_f(pts[20.0].ft_ghz) if 20.0 in pts else '-'} |")
    w("")
    if edge:
        w(f"At {', '.join(edge)} the greatest fT is at an end of the sweep: it is the greatest "
          f"over {DENSITY_RANGE[0]:g} to {DENSITY_RANGE[1]:g} uA/um, and the device's own peak "
          "may lie beyond it.")
    else:
        w("Every peak lies inside the sweep, not at an end.")
    w("")
    w(f"## fT at M2's bias: {bias.ua_per_um:g} uA/um, Vds = {bias.vds:g} V (schematic)")
    w("")
    w(f"| process | temp (C) | run | Vgs (V) | fT (GHz) | gm / (2 pi Cgg) (GHz) | "
      f"fT at the same density, Vds = {VDS_SWEEP:g} V (GHz) |")
    w("|---|---|---|---|---|---|---|")
    for c in cols:
        p = res[m2runs[c].name][bias.ua_per_um]
        same = res[sweeps[c].name].get(float(bias.ua_per_um))
        w(f"| {c[0]} | {c[1]:g} | {m2runs[c].name} | {p.vgs:.3f} | {_f(p.ft_ghz)} | "
          f"{_f(p.ft_op_ghz)} | {_f(same.ft_ghz) if same else 'not a sweep point'} |")
    w("")
    w(f"## fT of the extracted {EXTRACTED_CELL} ({EXTRACTED_UA_PER_UM:g} uA/um, Vds = VDD/2)")
    w("")
    w(f"Figure `{EXTRACTED_BENCH}.ft_ghz` of the signoff row {EXTRACTED_ROW}, commit {commit}. "
      "Beside it, the schematic sweep's fT of the small device at the same density and the "
      "same MOS process.")
    w("")
    w(f"| corner | MOS | temp (C) | extracted fT (GHz) | schematic, {FINGERS} x {W_UM:g} um (GHz) "
      "| extracted / schematic |")
    w("|---|---|---|---|---|---|")
    for (corner, t), f in ext.items():
        p = corners[corner]
        sch = res[sweeps[(p, t)].name][EXTRACTED_UA_PER_UM].ft_ghz
        w(f"| {corner} | {p} | {t:g} | {_f(f)} | {_f(sch)} | {f / sch:.3f} |")
    w("")
    w("## T_min (K)")
    w("")
    w(f"T_min = {T0:g} (2/sqrt 5) (f/fT) sqrt(gamma delta (1 - |c|^2)) K, gamma = {GAMMA:g}, "
      f"delta = {DELTA:g}, |c| = {C_ABS:g} (the paper, section 3): "
      f"{t_min(1.0, 1.0):.1f} K x f/fT. The band is 0.5 to 1.7 GHz; 2 and 10 GHz are the "
      "frequencies of the paper's trend figure, for comparison only.")
    w("")
    w(f"### (a) At M2's bias, {bias.ua_per_um:g} uA/um, Vds = {bias.vds:g} V (schematic)")
    w("")
    w(f"| process | temp (C) | run | stands for | fT (GHz) | {fhead} |")
    w(f"|---|---|---|---|---{fline}|")
    for c in cols:
        f = res[m2runs[c].name][bias.ua_per_um].ft_ghz
        w(f"| {c[0]} | {c[1]:g} | {m2runs[c].name} | {', '.join(shares[c[0]])} | {_f(f)} | "
          f"{_tmin_cells(f)} |")
    w("")
    over = [f"{c[0]} {c[1]:g} C ({_f(t_min(1.7, res[m2runs[c].name][bias.ua_per_um].ft_ghz))} K)"
            for c in cols if t_min(1.7, res[m2runs[c].name][bias.ua_per_um].ft_ghz) > 50]
    w("The primitives' ft_m2 row takes T_min(1.7 GHz) <= 50 K as its goal (README, "
      "Specification: fT >= 22.9 GHz). " + (
        f"At M2's bias the schematic alone is over 50 K at {', '.join(over)}."
        if over else "At M2's bias every schematic point is under 50 K at 1.7 GHz."))
    w("")
    ratio = [f / res[sweeps[(corners[c], t)].name][EXTRACTED_UA_PER_UM].ft_ghz
             for (c, t), f in ext.items()]
    lo_ft = min(res[m2runs[c].name][bias.ua_per_um].ft_ghz for c in cols) * min(ratio)
    w(f"Not run: the extracted device at M2's bias. Scaling the least fT of (a) by the least "
      f"extracted/schematic ratio at {EXTRACTED_UA_PER_UM:g} uA/um ({min(ratio):.3f}) would "
      f"give about {_f(lo_ft)} GHz, T_min(1.7 GHz) about {_f(t_min(1.7, lo_ft))} K: an "
      "estimate, not a figure.")
    w("")
    w(f"### (b) At the peak fT of each sweep, Vds = {VDS_SWEEP:g} V (schematic)")
    w("")
    w(f"| process | temp (C) | run | stands for | peak fT (GHz) | at uA/um | {fhead} |")
    w(f"|---|---|---|---|---|---{fline}|")
    for c in cols:
        pts = res[sweeps[c].name]
        d, f = peak({x: p.ft_ghz for x, p in pts.items()})
        w(f"| {c[0]} | {c[1]:g} | {sweeps[c].name} | {', '.join(shares[c[0]])} | {_f(f)} | "
          f"{tag(d)} | {_tmin_cells(f)} |")
    w("")
    w(f"### (c) The extracted {EXTRACTED_CELL}, {EXTRACTED_UA_PER_UM:g} uA/um, Vds = VDD/2")
    w("")
    w(f"From the signoff run's values (commit {commit}).")
    w("")
    w(f"| corner | temp (C) | fT (GHz) | {fhead} |")
    w(f"|---|---|---{fline}|")
    for (corner, t), f in ext.items():
        w(f"| {corner} | {t:g} | {_f(f)} | {_tmin_cells(f)} |")
    worst = min(ext.items(), key=lambda kv: kv[1])
    w("")
    w(f"Worst point of (c): {worst[0][0]} at {worst[0][1]:g} C, fT = {_f(worst[1])} GHz, "
      f"T_min(1.7 GHz) = {_f(t_min(1.7, worst[1]))} K.")
    w("")
    w("### Hand check")
    w("")
    k = 2 / math.sqrt(5)
    r = math.sqrt(GAMMA * DELTA * (1 - C_ABS ** 2))
    w(f"2/sqrt 5 = {k:.3f}; sqrt({GAMMA:g} x {DELTA:g} x (1 - {C_ABS:g}^2)) = {r:.3f}. At 1 GHz "
      f"and fT = 39 GHz: 290 x {k:.3f} x (1/39) x {r:.3f} = {290 * k * r / 39:.1f} K; the "
      f"function gives {t_min(1.0, 39.0):.2f} K (tests/test_tmin.py holds them within 0.1 K).")
    w("")
    w("## Against the paper and the architecture")
    w("")
    w("- Formula and constants: the paper, section 3, states the estimate and gamma = 2, "
      "delta = 4, |c| = 0.395 for a typical short-channel process; the same are used here. "
      "Gamma here is the channel thermal-noise coefficient; the paper's text names it the "
      "body-effect coefficient, a slip (architecture section 2.5).")
    w("- The trend figure (the paper's Figure 2, \"CMOS Minimum Noise Trends\") plots this "
      "estimate at 2 GHz and 10 GHz for published processes. The copy of the paper on hand holds "
      "only its caption, not its data points, so the 2 and 10 GHz columns above cannot be "
      "compared with the figure's points, only stated beside it.")
    tt_ext = ext.get(("tt", 27.0))
    w("- What the paper's LNA reached (the paper, section 5): under 50 K from 600 to 1400 MHz "
      "in simulation with layout parasitics, in 0.18 um, about 180 K at mid-band without "
      "cancellation, and it expects 20 to 30 K at band centre in 0.13 um. Those are whole-LNA "
      "noise temperatures, and T_min is a bound for one transistor at its optimum source "
      "impedance, so they compare only as a floor: "
      + (f"here T_min(1 GHz) of the extracted 700 um device at tt, 27 C is "
         f"{_f(t_min(1.0, tt_ext))} K, " if tt_ext else "")
      + f"and {_f(t_min(1.0, worst[1]))} K at its worst point ({worst[0][0]}, {worst[0][1]:g} C). "
      "Nothing here simulates the LNA; its NF rows are open.")
    if tt:
        d, f = peak({x: p.ft_ghz for x, p in tt.items()})
        w(f"- Bias density: the paper found the minimum noise and the greatest transconductance "
          f"at about 20 uA/um in its 0.18 um process (section 5). Here, at tt, 27 C, fT at "
          f"20 uA/um is {_f(tt[20.0].ft_ghz)} GHz and fT keeps rising to {_f(f)} GHz at "
          f"{tag(d)} uA/um (Vgs = {tt[d].vgs:.2f} V). The T_min estimate falls as fT rises, "
          "so by this formula alone the best density is where fT peaks, at or above the top "
          "of this sweep, not near 20 uA/um; the formula holds "
          "gamma and delta fixed, and the paper's minimum at 20 uA/um came from a noise "
          "simulation, which this study does not run. M2's chosen "
          f"{bias.ua_per_um:g} uA/um at Vds = {bias.vds:g} V costs fT against the peak; "
          "see (a) against (b).")
        arch = [(0.7, 21.0), (0.8, 39.0), (1.1, 60.0)]
        cells = []
        for vgs, ref in arch:
            got = _interp_ft_at_vgs(tt, vgs)
            cells.append(f"Vgs = {vgs:g} V: {ref:g} GHz there, "
                         + (f"{_f(got)} GHz here" if got is not None else
                            "outside this sweep's Vgs range"))
        w("- The architecture's sweep note (section 2.5; a 10 um device, Vds = 0.9 V, tt, "
          "27 C) against this sweep at tt, 27 C, read between sweep points linearly in Vgs: "
          + "; ".join(cells) + ". This sweep does not reproduce the note's 21 and 39 GHz. "
          "The architecture's hand value T_min(1 GHz) = 674/39 = 17 K uses the 39 GHz; "
          + _where_ft(tt, 39.0) + ".")
    w("")
    w("## What was not done")
    w("")
    w("- No noise simulation: T_min here is the paper's estimate from fT alone, with its "
      "constants, not ngspice's noise parameters of the device.")
    w("- (a) and (b) are schematic figures of a 14 um device: no gate resistance, no junction "
      "or wiring capacitance. Only (c) is extracted, and only at 20 uA/um, Vds = VDD/2, not at "
      "M2's chosen bias.")
    w("")
    return "\n".join(L)
