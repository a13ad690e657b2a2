"""The extraction allowance (architecture 3.4, DR-22): L(1 GHz) and L(1.7 GHz), the gain (|S21|
in dB) that extraction will take, estimated before the layout exists from bench-only
capacitors added inside the block's subcircuit in the sp bench.

    make layout && signoff run signoff/primitives.toml -j 4 && make netlist
    python3 -m arkrf.lna.allowance --jobs 8              # `make allowance`

The capacitors, each with its source:
1. M2's wiring: the extracted 700 um device (build/signoff/primitives/netlists/nfet_m2_700u.spice,
   from `signoff run signoff/primitives.toml`) against the schematic's M2 (its line in the sp
   bench's lna subcircuit), both at M2's sizing bias at tt 27 C in one ngspice AC run: the
   differences of Cgg, Cdd and Cgd at 1 GHz give a capacitor g2-VSS, one g2-cas and one
   cas-VSS.  Magic extracted it at its default style, ngspice() (nominal capacitance), so these
   three are the same at every point.
2. The MIMs' bottom plates: each cap_mim_m3_1 of arkrf.lna.block.instances whose bottom plate
   (its second pin) is on a signal net, not VSS or VDD.  The plate is met3, larger than capm by
   capm.3 on every side; its capacitance to substrate is met3's area and perimeter values.
3. Wiring: the floorplan sketch below, each route's area and perimeter on its metal.
Area and perimeter values to substrate are Magic's (sky130A.tech, extract section,
`defaultareacap` and `defaultperimeter` of allmN, aF/um2 and aF/um), at each point's
capacitor corner: nominal for typical, variant (hrhc) for high, (hrlc) for low.

At each of the 15 points the sp bench (build/xschem/sp.spice) runs as signoff composes it
(arkrf.lna.benchrun), plain and with the capacitor lines inserted before the `.ends` that closes
`.subckt lna`.  L = plain - loaded, from S21 at 1 GHz (a sweep point) and at 1.7 GHz
(interpolated in log f between the two sweep points beside it, as arkrf.measure.sparams does at
the band's edges).  The plan's figures are the largest L(1G) and L(1.7G) over the points.  At
tt 27 C each net's capacitors also run alone, and two hand figures stand beside two of them.

A figure that cannot be known (a missing or garbled file, an unread value, a deck that fails)
raises; none is given a default.  Nothing is written outside build/allowance.
"""
from __future__ import annotations

import argparse
import hashlib
import json
import math
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from arkrf.lna import benchrun, corners
from arkrf.lna.block import Inst, instances
from arkrf.lna.corners import Point
from arkrf.lna.devices import Mim
from arkrf.measure import MeasureError, read_figures, read_wrdata
from arkrf.measure import sparams as sp
from arkrf.measure.__main__ import BAND, F_SPOT
from arkrf.spice import SpiceError, ngspice

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "allowance"
BENCH = "sp"
PRIMITIVE = "nfet_m2_700u"
SIGNOFF_DIR = ROOT / "build" / "signoff" / "primitives"
EXTRACTED = SIGNOFF_DIR / "netlists" / f"{PRIMITIVE}.spice"
REPORT = SIGNOFF_DIR / "report.json"
EXTRACT_TCL = SIGNOFF_DIR / "cells" / PRIMITIVE / "extract.tcl"
LAYOUT = f"build/mag/{PRIMITIVE}.mag"
M2_GDS = ROOT / "build" / "gds" / f"{PRIMITIVE}.gds"
F_TOP = 1.7e9                   # the band's top
HAND_M2_CGG_F = 0.12e-12        # architecture 3.4's figure for M2's gate wiring, printed beside
SUPPLIES = ("VSS", "VDD")       # AC ground: a plate or route there adds nothing


def tech_file() -> Path:
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set: the kit's Magic tech file cannot be found")
    return Path(pdk) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"


# ---- the kit's values ------------------------------------------------------------------------

# Rules in um with the kit's names: capm.3 from sky130A.tech's DRC section ("Metal3 must surround
# MiM cap by 140 (capm.3)"), the current densities from the kit's technology LEF
# (sky130_fd_sc_hd__nom.tlef, DCCURRENTDENSITY AVERAGE at Tj = 90 C, mA/um)
RULES = {
    "capm.3": 0.14,        # um, met3 (the bottom plate) beyond capm on every side
    "em.met1": 2.8,        # mA per um of width
    "em.met2": 2.8,
    "em.met3": 6.8,
    "em.met4": 6.8,
}
METALS = ("met1", "met2", "met3", "met4", "met5")
# the capacitor corner of a point (arkrf.lna.corners.Point.cap) -> sky130A.tech's variant
CAP_VARIANT = {"typical": "()", "high": "(hrhc)", "low": "(hrlc)"}


@dataclass(frozen=True)
class MetalCap:
    area: float        # aF/um2 to substrate
    fringe: float      # aF/um of edge to substrate
    source: str        # file:line of the two values


def metal_caps(tech: Path | None = None) -> dict[str, dict[str, MetalCap]]:
    """{cap corner: {met1..met5: MetalCap}} from the extract section of Magic's tech file: the
    `defaultareacap allmN metalN V` and `defaultperimeter allmN metalN V` lines under the
    `variants` line in force."""
    tech = Path(tech) if tech is not None else tech_file()
    if not tech.is_file():
        raise MeasureError(f"{tech}: no such file (Magic's sky130A tech file)")
    found: dict[tuple[str, str, str], tuple[float, int]] = {}
    in_extract, variants = False, ("*",)
    for n, line in enumerate(tech.read_text(errors="replace").splitlines(), 1):
        w = line.split()
        if not w or w[0].startswith("#"):
            continue
        if line.startswith("extract"):
            in_extract = True
            continue
        if in_extract and line.startswith("end"):
            break
        if not in_extract:
            continue
        if w[0] == "variants":
            variants = tuple(v.strip() for v in " ".join(w[1:]).split(","))
            continue
        if w[0] not in ("defaultareacap", "defaultperimeter") or len(w) < 4:
            continue
        m = re.fullmatch(r"allm([1-5])", w[1])
        if not m or w[2] != f"metal{m.group(1)}":
            continue
        if len(w) != 4:
            raise MeasureError(f"{tech}:{n}: {w[0]} of {w[1]} has {len(w)} fields, expected 4: "
                               f"{line.strip()!r}")
        try:
            v = float(w[3])
        except ValueError:
            raise MeasureError(f"{tech}:{n}: {w[0]} of {w[1]} is {w[3]!r}, not a number "
                               "(aF/um2 or aF/um)") from None
        if not (math.isfinite(v) and v > 0):
            raise MeasureError(f"{tech}:{n}: {w[0]} of {w[1]} is {v}, not a positive value")
        for var in variants:
            found[(var, f"met{m.group(1)}", w[0])] = (v, n)
    out: dict[str, dict[str, MetalCap]] = {}
    for corner, var in CAP_VARIANT.items():
        out[corner] = {}
        for metal in METALS:
            got = []
            for key in ("defaultareacap", "defaultperimeter"):
                hit = found.get((var, metal, key)) or found.get(("*", metal, key))
                if hit is None:
                    raise MeasureError(f"{tech}: no `{key} allm{metal[3]} metal{metal[3]}` "
                                       f"under variant {var} (capacitor corner {corner}) in "
                                       "the extract section")
                got.append(hit)
            (a, na), (p, np_) = got
            out[corner][metal] = MetalCap(a, p, f"{tech.name}:{na},{np_}")
    return out


# ---- the floorplan sketch --------------------------------------------------------------------

@dataclass(frozen=True)
class Footprint:
    name: str
    w_um: float
    h_um: float
    source: str
    rows: int = 0      # a transistor's rows in the primitive generator (0: not a transistor)


# Cells as the sketch places them (um, with their rings).  M2's is the drawn primitive's; the
# others the primitive generator's bounding box at the block's sizes (not drawn by the build).
FOOTPRINTS = (
    Footprint("M2", 24.33, 51.05, "build/gds/nfet_m2_700u.gds bounding box (make layout)"),
    Footprint("M3", 19.08, 26.04, "arkrf.primitives.mosfet, 100 x 3.5/0.15, rows 4", 4),
    Footprint("M1", 15.33, 7.47, "arkrf.primitives.mosfet, 25 x 3.5/0.15, rows 1", 1),
    Footprint("M4", 12.29, 12.31, "arkrf.primitives.mosfet, pfet 16 x 7.505/0.15, rows 1", 1),
    Footprint("CC2", 70.84, 70.84, "W = L = 70.56 um, plate + 2 x capm.3"),
    Footprint("CC4", 38.86, 38.86, "W = L = 38.58 um, plate + 2 x capm.3"),
    Footprint("CSH", 70.84, 70.84, "W = L = 70.56 um, plate + 2 x capm.3"),
    Footprint("R1", 6.0, 8.0, "hand: two 2.85 x 3.13 um bars with their heads"),
)

# The sketch (um, x to the right, y up; the signal runs left to right, bias apart above):
#
#   y 84-123  CC4 (x 32-71)                 M4 (x 79-91, y 81-93)     RSN, the loop: above
#   y 73-81   R1 (x 40-46)  M1 (x 48-63)    M3 (x 75.6-94.7, y 53-79)  OUT -> pin, x 172, y 80
#   y 0-71    CC2 (x 0-71), IN pin on its   M2 (x 73-97.3, y 0-51)     CSH (x 99-170, y 0-71),
#             left edge                                                 RSH at its lower right
#
# X is CC2's bottom plate itself: IN lands on its left edge and M1's source sits above its top
# edge.  Widths: 1 um, or what a DC current needs at the LEF's density (em.metN), rounded up.


@dataclass(frozen=True)
class Route:
    net: str           # the block's net name (IN is node X)
    layer: str         # met1 .. met5
    width_um: float
    length_um: float
    source: str        # where the length comes from
    needs: str = ""    # the instance it reaches: the row counts only if the block has it
    dc_ma: float = 0.0  # the DC current it carries, which sets its least width (em.metN)


ROUTES = (
    Route("IN", "met3", 1.0, 6.0, "CC2's plate, top edge (y 70.84), up to M1's source bus "
          "(y 74) and 3 um along it", dc_ma=2.5),
    Route("y", "met3", 1.0, 5.0, "M1's drain bus (y 80.5) up to CC4's plate (y 84)"),
    Route("y", "met1", 1.0, 6.0, "M1's drain bus across to R1's head (x 46)", dc_ma=2.5),
    Route("g2", "met4", 1.0, 5.0, "CC2's top plate, right edge (x 70.7), to M2's gate spine "
          "(x 74, y 24.6)"),
    Route("g2", "met1", 0.5, 10.0, "RB2's end to M2's gate spine, RB2 beside M2's lower left"),
    Route("cas", "met2", 4.0, 8.0, "M2's drain spine (top, y 51) to M3's source spine (y 53), "
          "with a 4 um jog", dc_ma=11.0),
    Route("OUT", "met3", 2.0, 5.0, "M3's drain spine (top, y 79) to M4's drain (y 81)",
          dc_ma=11.0),
    Route("OUT", "met4", 2.0, 82.0, "the M3-M4 node (x 90) right to the OUT pin (x 172) along "
          "CSH's top edge"),
    Route("OUT", "met4", 2.0, 5.0, "down onto CSH's top plate", "CSH"),
    Route("OUT", "met1", 0.5, 20.0, "to RSN, the DC loop's sense resistor, above M4", "RSN"),
    Route("g4", "met4", 1.0, 10.0, "CC4's top plate, right edge (x 70.7), to M4's gate spine "
          "(x 80, y 87)"),
    Route("g4", "met1", 0.5, 10.0, "RF's end to M4's gate spine, RF beside M4", "RF"),
    Route("sh", "met3", 1.0, 5.0, "CSH's bottom plate to RSH at its lower right", "CSH"),
)


def route_c(r: Route, mc: dict[str, MetalCap]) -> float:
    """F: area x area value + perimeter x fringe value, to substrate."""
    if r.layer not in mc:
        raise ValueError(f"route {r.net}: layer = {r.layer!r}, not one of {', '.join(METALS)}")
    if not (r.width_um > 0 and r.length_um > 0):
        raise ValueError(f"route {r.net} on {r.layer}: width {r.width_um} um, length "
                         f"{r.length_um} um: both must be positive")
    em = f"em.{r.layer}"
    if r.dc_ma and (em not in RULES or r.width_um < r.dc_ma / RULES[em]):
        raise ValueError(f"route {r.net} on {r.layer}: width {r.width_um} um carries "
                         f"{r.dc_ma} mA, above {RULES.get(em, 0)} mA/um (rule {em})")
    m = mc[r.layer]
    return (m.area * r.width_um * r.length_um
            + m.fringe * 2 * (r.width_um + r.length_um)) * 1e-18


def plate_c(mim: Mim, mc: dict[str, MetalCap]) -> float:
    """F: a cap_mim_m3_1's met3 bottom plate to substrate, capm.3 larger on every side."""
    e = RULES["capm.3"]
    w, l = mim.w + 2 * e, mim.l + 2 * e
    m = mc["met3"]
    return mim.n * (m.area * w * l + m.fringe * 2 * (w + l)) * 1e-18


# ---- M2's extraction -------------------------------------------------------------------------

@dataclass(frozen=True)
class M2Extraction:
    """Capacitances at 1 GHz (F) of the extracted cell and the schematic's M2 at one bias; d(x)
    = extracted - schematic."""
    vgs: float
    vds: float
    id_ext: float
    id_sch: float
    cgg_ext: float
    cgg_sch: float
    cdd_ext: float
    cdd_sch: float
    cgd_ext: float     # -Im(Y_gd)/omega: the gate's current for the drain's drive
    cgd_sch: float
    cdg_ext: float     # -Im(Y_dg)/omega: the drain's current for the gate's drive
    cdg_sch: float
    source: str
    file_g: float      # the extracted file's capacitor lines at G, summed (hand)
    file_d: float      # and at D

    @property
    def d_cgg(self) -> float:
        return self.cgg_ext - self.cgg_sch

    @property
    def d_cdd(self) -> float:
        return self.cdd_ext - self.cdd_sch

    @property
    def d_cgd(self) -> float:
        return self.cgd_ext - self.cgd_sch

    @property
    def d_cdg(self) -> float:
        return self.cdg_ext - self.cdg_sch


def _rel(p: Path) -> str:
    p = Path(p)
    return str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p)


_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
_ENDS = re.compile(r"^\s*\.ends\b\s*(\S*)", re.I)


def subckt_lines(text: str, name: str, source: str) -> list[str]:
    """The lines between `.subckt name` and the `.ends` that closes it."""
    lines = text.splitlines()
    starts = [i for i, ln in enumerate(lines) if (m := _SUBCKT.match(ln)) and
              m.group(1).lower() == name.lower()]
    if len(starts) != 1:
        raise MeasureError(f"{source}: `.subckt {name}` found {len(starts)} times, not once")
    for j in range(starts[0] + 1, len(lines)):
        if _SUBCKT.match(lines[j]):
            raise MeasureError(f"{source}:{j + 1}: a `.subckt` inside `.subckt {name}`")
        if m := _ENDS.match(lines[j]):
            if m.group(1) and m.group(1).lower() != name.lower():
                raise MeasureError(f"{source}:{j + 1}: `.subckt {name}` is closed by "
                                   f"`.ends {m.group(1)}`")
            return lines[starts[0] + 1:j]
    raise MeasureError(f"{source}: no `.ends` closes `.subckt {name}`")


def _devices(body: list[str]) -> list[list[str]]:
    """Element lines (continuations joined), split in words."""
    out: list[list[str]] = []
    for ln in body:
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += s[1:].split()
        else:
            out.append(s.split())
    return out


def _params(words: list[str]) -> dict[str, str]:
    return {k.lower(): v for k, v in (w.split("=", 1) for w in words if "=" in w)}


def m2_line(bench_text: str, source: str) -> list[str]:
    """The words of M2's line in the bench's lna subcircuit, after checking it is the extracted
    primitive's device: nfet_01v8, 200 fingers of 3.5 um, l 0.15 um."""
    rows = [w for w in _devices(subckt_lines(bench_text, "lna", source)) if w[0].upper() == "XM2"]
    if len(rows) != 1:
        raise MeasureError(f"{source}: XM2 found {len(rows)} times in the lna subcircuit")
    w = rows[0]
    p = _params(w)
    got = (w[5] if len(w) > 5 else "?", p.get("w"), p.get("l"), p.get("m"))
    try:
        same = (got[0] == "sky130_fd_pr__nfet_01v8" and float(got[1]) == 3.5
                and float(got[2]) == 0.15 and int(got[3]) == 200)
    except (TypeError, ValueError):
        same = False
    if not same:
        raise MeasureError(f"{source}: XM2 is {got[0]} w={got[1]} l={got[2]} m={got[3]}, not the "
                           f"extracted {PRIMITIVE} (200 x w=3.5 l=0.15): its extraction does "
                           "not apply")
    return w


def check_extracted(path: Path = EXTRACTED) -> str:
    """The extracted cell's text, after checking it holds 200 devices of w 3.5, l 0.15."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no extracted netlist of {PRIMITIVE}; run `make layout` and "
                           "`signoff run signoff/primitives.toml -j 4` first")
    text = path.read_text(errors="replace")
    devs = [w for w in _devices(subckt_lines(text, PRIMITIVE, str(path)))
            if w[0][0] in "xXmM"]
    good = 0
    for w in devs:
        p = _params(w)
        try:
            ok = (len(w) > 5 and w[5] == "sky130_fd_pr__nfet_01v8" and float(p["w"]) == 3.5
                  and float(p["l"]) == 0.15)
        except (KeyError, ValueError):
            raise MeasureError(f"{path}: device line {' '.join(w)!r} has no readable w and l") \
                from None
        good += ok
    if good != 200 or len(devs) != 200:
        raise MeasureError(f"{path}: {len(devs)} devices, {good} of them nfet_01v8 3.5/0.15; "
                           "expected 200")
    return text


def signoff_run(report: Path = REPORT, tcl: Path = EXTRACT_TCL, root: Path = ROOT) -> str:
    """The signoff run that extracted the cell, in words: its report's version and verdict, the
    pex item of the cell, and the extraction style its Magic script set.  The layout it
    extracted must be the one built now (report.json's input hash against the file)."""
    report, tcl = Path(report), Path(tcl)
    for f in (report, tcl):
        if not f.is_file():
            raise MeasureError(f"{f}: no such file; run `signoff run signoff/primitives.toml -j 4`")
    try:
        r = json.loads(report.read_text())
        pex = next(i["text"] for i in r["checks"]["pex"]["items"] if i["name"] == PRIMITIVE)
        digest = r["inputs"][LAYOUT]
        version, verdict = r["version"], r["verdict"]
    except (ValueError, KeyError, StopIteration, TypeError) as e:
        raise MeasureError(f"{report}: cannot read the run's version, verdict, {PRIMITIVE}'s pex "
                           f"item or {LAYOUT}'s hash ({type(e).__name__}: {e})") from None
    mag = Path(root) / LAYOUT
    if not mag.is_file():
        raise MeasureError(f"{mag}: no such file (run `make layout`)")
    if hashlib.sha256(mag.read_bytes()).hexdigest() != digest:
        raise MeasureError(f"{mag} differs from the layout that {report} extracted: run "
                           "`signoff run signoff/primitives.toml -j 4` again")
    style = re.search(r"^\s*extract\s+style\s+(\S+)", tcl.read_text(), re.M)
    style = (f"extract style {style.group(1)}" if style else
             "no `extract style`: Magic's first style, ngspice() (nominal capacitance)")
    return (f"signoff {version} run of signoff/primitives.toml (verdict {verdict}; pex: {pex}; "
            f"{tcl.name}: {style}; {LAYOUT} sha256 {digest[:12]})")


def wiring_at(text: str, port: str, source: str) -> float:
    """F: the extracted cell's capacitor lines with one end on `port` (the file's own figure,
    read by hand)."""
    tot = 0.0
    for w in _devices(subckt_lines(text, PRIMITIVE, source)):
        if w[0][0] in "cC":
            if len(w) != 4:
                raise MeasureError(f"{source}: capacitor line {' '.join(w)!r}: expected "
                                   "`Cname a b value`")
            try:
                v = float(w[3])
            except ValueError:
                raise MeasureError(f"{source}: capacitor {w[0]} = {w[3]!r}, not a number") \
                    from None
            if port in w[1:3]:
                tot += v
    return tot


def m2_deck(sch: list[str], vgs: float, vds: float, p: Point, extracted: Path) -> str:
    """Two copies each of the extracted cell and the schematic's M2, gate and drain at DC
    sources, source and body at ground; one copy driven at the gate, one at the drain."""
    w = 2 * math.pi * F_SPOT
    lines = [f"* M2 extracted against the schematic (arkrf.lna.allowance) at {p.name}",
             corners.header(p).rstrip(), f".include {extracted}"]
    ctl = ["set num_threads=1", "op"]
    ac = []
    for dev in ("ext", "sch"):
        for drv in ("g", "d"):
            k = f"{dev}_{drv}"
            lines += [f"vg_{k} g_{k} 0 dc {vgs:.6g}" + (" ac 1" if drv == "g" else ""),
                      f"vd_{k} d_{k} 0 dc {vds:.6g}" + (" ac 1" if drv == "d" else "")]
            if dev == "ext":
                lines.append(f"xe_{k} d_{k} g_{k} 0 0 {PRIMITIVE}")
            else:
                lines.append(" ".join([f"xs_{k}", f"d_{k}", f"g_{k}", "0", "0"] + sch[5:]))
            # a source's current runs into its + node from the circuit: into the device is minus
            ctl += [f"let id_{k} = -i(vd_{k})", f'echo "id_{k} = $&id_{k}"']
            ac += [f"let cg_{k} = imag(-i(vg_{k}))/{w:.9g}",
                   f"let cd_{k} = imag(-i(vd_{k}))/{w:.9g}",
                   f'echo "cg_{k} = $&cg_{k}"', f'echo "cd_{k} = $&cd_{k}"']
    # capacitances in F at 1 GHz: Im(current into the terminal per volt of drive) / omega
    ctl += [f"ac lin 1 {F_SPOT:g} {F_SPOT:g}"] + ac
    lines += [".control", *ctl, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def m2_extraction(vgs: float, vds: float, build: Path = BUILD,
                  bench: Path | None = None, extracted: Path = EXTRACTED) -> M2Extraction:
    bench = Path(bench) if bench is not None else benchrun.NETLISTS / f"{BENCH}.spice"
    if not bench.is_file():
        raise MeasureError(f"{bench}: no netlist of bench {BENCH} (run `make netlist` first)")
    sch = m2_line(bench.read_text(), str(bench))
    text = check_extracted(extracted)
    run = (signoff_run() if Path(extracted) == EXTRACTED else
           "not signoff's file: no run to name")
    p = corners.typical()
    rundir = Path(build) / "m2"
    try:
        out = ngspice(m2_deck(sch, vgs, vds, p, Path(extracted)), rundir, benchrun.KIT_INIT)
    except SpiceError as e:
        raise MeasureError(str(e)) from None
    (rundir / "ngspice.out").write_text(out)
    names = [f"{q}_{dev}_{drv}" for q in ("id", "cg", "cd") for dev in ("ext", "sch")
             for drv in ("g", "d")]
    try:
        f = read_figures(out, names)
    except MeasureError as e:
        raise MeasureError(f"{rundir / 'ngspice.out'}: {e}") from None
    m = M2Extraction(vgs, vds, f["id_ext_g"], f["id_sch_g"], f["cg_ext_g"], f["cg_sch_g"],
                     f["cd_ext_d"], f["cd_sch_d"], -f["cg_ext_d"], -f["cg_sch_d"],
                     -f["cd_ext_g"], -f["cd_sch_g"],
                     f"{_rel(Path(extracted))} against XM2 of {_rel(bench)}, AC at 1 GHz, tt 27 "
                     f"C, Vgs {vgs:.4g} V, Vds {vds:.4g} V ({_rel(rundir / 'deck.sp')}); {run}",
                     wiring_at(text, "G", str(extracted)), wiring_at(text, "D", str(extracted)))
    if abs(m.id_ext / m.id_sch - 1) > 0.02:
        raise MeasureError(f"{rundir}: the extracted cell carries {m.id_ext * 1e3:.4g} mA, the "
                           f"schematic's M2 {m.id_sch * 1e3:.4g} mA: not one bias")
    # a wiring capacitor is reciprocal: the two transcapacitances' differences must agree
    if abs(m.d_cgd - m.d_cdg) > 0.1 * abs(m.d_cgd) + 1e-15:
        raise MeasureError(f"{rundir}: the gate-drain difference is {m.d_cgd * 1e15:.2f} fF seen "
                           f"from the gate, {m.d_cdg * 1e15:.2f} fF from the drain: not one "
                           "capacitor")
    for n in ("d_cgg", "d_cdd"):
        if not getattr(m, n) > 0:
            raise MeasureError(f"{rundir}: {n} = {getattr(m, n) * 1e15:.3g} fF: the extraction "
                               "adds no capacitance")
    return m


# ---- the capacitors ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Cap:
    name: str        # the capacitor's line name in the deck
    net: str         # the node it loads (its group in the per-net runs)
    other: str       # its far end: VSS, or cas for M2's gate-drain wiring
    c: float         # F
    what: str
    source: str


def mim_plates(insts: list[Inst]) -> list[tuple[Inst, str]]:
    """The MIMs whose bottom plate is on a signal net, with that net."""
    out = []
    for i in insts:
        if i.kind != "mim":
            continue
        if len(i.pins) != 2:
            raise ValueError(f"{i.name}: pins = {i.pins}, a MIM has two (top, bottom)")
        if i.pins[1] not in SUPPLIES:
            out.append((i, i.pins[1]))
    return out


def capacitors(m2: M2Extraction, insts: list[Inst], mc: dict[str, MetalCap],
               corner: str, routes=ROUTES) -> list[Cap]:
    """Every bench-only capacitor at one capacitor corner."""
    caps = [
        Cap("callow_m2_g", "g2", "VSS", m2.d_cgg - m2.d_cgd, "M2's extracted gate wiring, "
            "gate to S and B", m2.source),
        Cap("callow_m2_gd", "g2", "cas", m2.d_cgd, "M2's extracted gate-drain wiring",
            m2.source),
        Cap("callow_m2_d", "cas", "VSS", m2.d_cdd - m2.d_cgd, "M2's extracted drain wiring and "
            "junctions, drain to S and B", m2.source),
    ]
    m3 = mc["met3"]
    for i, net in mim_plates(insts):
        caps.append(Cap(f"callow_plate_{i.name.lower()}", net, "VSS", plate_c(i.dev, mc),
                        f"{i.name}'s bottom plate (met3, {i.dev.w:g} x {i.dev.l:g} um + capm.3)",
                        f"met3 {m3.area:g} aF/um2, {m3.fringe:g} aF/um ({m3.source}, variant "
                        f"{CAP_VARIANT[corner]})"))
    names = {i.name for i in insts}
    for k, r in enumerate(routes):
        if r.needs and r.needs not in names:
            continue
        m = mc[r.layer]
        caps.append(Cap(f"callow_w{k}_{r.net.lower()}", r.net, "VSS", route_c(r, mc),
                        f"route {r.layer} {r.width_um:g} x {r.length_um:g} um: {r.source}",
                        f"{r.layer} {m.area:g} aF/um2, {m.fringe:g} aF/um ({m.source}, variant "
                        f"{CAP_VARIANT[corner]})"))
    return caps


def cap_lines(caps: list[Cap], corner: str) -> list[str]:
    out = [f"* arkrf.lna.allowance: bench-only capacitors, capacitor corner {corner}"]
    out += [f"{c.name} {c.net} {c.other} {c.c:.6g}" for c in caps]
    return out


def insert(deck: str, lines: list[str], source: str = "deck", name: str = "lna") -> str:
    """deck with `lines` just before the `.ends` that closes `.subckt lna` (a bare `.ends`, as
    xschem writes it, or `.ends lna`).  Fails when `.subckt lna` is not there once, when nothing
    closes it, and when `.ends lna` stands anywhere else."""
    text = deck.splitlines()
    starts = [i for i, ln in enumerate(text) if (m := _SUBCKT.match(ln)) and
              m.group(1).lower() == name]
    if len(starts) != 1:
        raise MeasureError(f"{source}: `.subckt {name}` found {len(starts)} times, not once: "
                           "no single place for the capacitors")
    named = [i for i, ln in enumerate(text) if (m := _ENDS.match(ln)) and
             m.group(1).lower() == name]
    if len(named) > 1:
        raise MeasureError(f"{source}: `.ends {name}` found {len(named)} times (lines "
                           f"{', '.join(str(i + 1) for i in named)}), not once")
    end = None
    for j in range(starts[0] + 1, len(text)):
        if _SUBCKT.match(text[j]):
            raise MeasureError(f"{source}:{j + 1}: a `.subckt` before `.ends {name}`")
        if m := _ENDS.match(text[j]):
            if m.group(1) and m.group(1).lower() != name:
                raise MeasureError(f"{source}:{j + 1}: `.subckt {name}` is closed by "
                                   f"`.ends {m.group(1)}`")
            end = j
            break
    if end is None:
        raise MeasureError(f"{source}: no `.ends {name}` (nor a bare `.ends`) after "
                           f"`.subckt {name}` at line {starts[0] + 1}")
    if named and named[0] != end:
        raise MeasureError(f"{source}: `.ends {name}` at line {named[0] + 1} does not close "
                           f"`.subckt {name}` (closed at line {end + 1})")
    return "\n".join(text[:end] + list(lines) + text[end:]) + "\n"


def check_bench(bench_text: str, insts: list[Inst], caps: list[Cap], source: str) -> None:
    """The bench's lna subcircuit is the block's description: the same MIMs (name, pins, size)
    and every net a capacitor loads."""
    devs = {w[0].upper(): w for w in _devices(subckt_lines(bench_text, "lna", source))}
    for i in insts:
        if i.kind != "mim":
            continue
        w = devs.get("X" + i.name)
        if w is None:
            raise MeasureError(f"{source}: no X{i.name} in the lna subcircuit; the block has it "
                               "(run `make schematic netlist`)")
        p = _params(w)
        try:
            size = (float(p["w"]), float(p["l"]))
        except (KeyError, ValueError):
            raise MeasureError(f"{source}: X{i.name} has no readable W and L: {' '.join(w)!r}") \
                from None
        if tuple(w[1:3]) != i.pins or any(abs(a - b) > 1e-6 * b for a, b in
                                          zip(size, (i.dev.w, i.dev.l))):
            raise MeasureError(f"{source}: X{i.name} is {' '.join(w[1:3])} W={size[0]:g} "
                               f"L={size[1]:g}; the block's {i.name} is {' '.join(i.pins)} "
                               f"W={i.dev.w:g} L={i.dev.l:g} (run `make schematic netlist`)")
    nets = {n for w in devs.values() for n in w[1:] if "=" not in n}
    for c in caps:
        for n in (c.net, c.other):
            if n not in nets:
                raise MeasureError(f"{source}: {c.name} loads net {n}, which no device of the "
                                   "lna subcircuit has")


# ---- the runs -----------------------------------------------------------------------------------

@dataclass(frozen=True)
class Gain:
    s21_1g_db: float
    s21_1g7_db: float
    min_db: float


@dataclass(frozen=True)
class PointLoss:
    point: Point
    plain: Gain
    loaded: Gain

    @property
    def l_1g_db(self) -> float:
        return self.plain.s21_1g_db - self.loaded.s21_1g_db

    @property
    def l_1g7_db(self) -> float:
        return self.plain.s21_1g7_db - self.loaded.s21_1g7_db


def s21_at(f: np.ndarray, s21_db: np.ndarray, f0: float) -> float:
    """S21 (dB) at f0, linear in log f between the sweep's two points beside it."""
    if not f[0] <= f0 <= f[-1]:
        raise MeasureError(f"{f0:g} Hz is outside the sweep ({f[0]:g} to {f[-1]:g} Hz)")
    return float(np.interp(math.log(f0), np.log(f), s21_db))


def read_gain(rundir: Path) -> Gain:
    rundir = Path(rundir)
    s = sp.two_port(read_wrdata(rundir / "fwd.txt"), read_wrdata(rundir / "rev.txt"),
                    "v(p1)", "v(p2)")
    g = sp.db(s.s21)
    return Gain(float(sp.db(sp.at(s.f, s.s21, F_SPOT))), s21_at(s.f, g, F_TOP),
                sp.least(s.f, g, *BAND)[0])


def run_deck(text: str, rundir: Path) -> Gain:
    rundir = Path(rundir)
    try:
        out = ngspice(text, rundir, benchrun.KIT_INIT)
    except SpiceError as e:
        raise MeasureError(str(e)) from None
    (rundir / "run.log").write_text(out)
    return read_gain(rundir)


def _run(args) -> Gain:
    return run_deck(*args)


def run_all(items: list[tuple[str, Path]], jobs: int) -> list[Gain]:
    if jobs <= 1 or len(items) == 1:
        return [_run(it) for it in items]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(_run, items))


def worst(rows: list[PointLoss], what: str) -> PointLoss:
    """The row of the largest loss `what` (l_1g_db or l_1g7_db)."""
    if not rows:
        raise MeasureError("no point was measured")
    bad = [r.point.name for r in rows if not math.isfinite(getattr(r, what))]
    if bad:
        raise MeasureError(f"{what} is not a number at {', '.join(bad)}")
    return max(rows, key=lambda r: getattr(r, what))


# ---- hand figures ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Hand:
    what: str
    l_1g_db: float
    l_1g7_db: float
    relation: str
    nets: tuple[str, ...]      # the per-net runs it stands beside (their sum)


def port_s(rundir: Path, f0: float) -> tuple[complex, complex]:
    """S11 and S22 of a plain sp run at f0, real and imaginary parts each linear in log f."""
    rundir = Path(rundir)
    s = sp.two_port(read_wrdata(rundir / "fwd.txt"), read_wrdata(rundir / "rev.txt"),
                    "v(p1)", "v(p2)")
    lf = np.log(s.f)

    def at(x):
        return complex(np.interp(math.log(f0), lf, x.real), np.interp(math.log(f0), lf, x.imag))
    return at(s.s11), at(s.s22)


def _node_loss(s: complex, f: float, r: float, c_series: float, dc: float) -> float:
    """dB lost at a port's inner node when dc is added there.  The port's reflection s gives the
    node's own admittance Y behind the series capacitor c_series; the node's voltage goes as
    1/|Ys + Y| for a current into it (the source or load Ys: r in series with c_series)."""
    w = 2 * math.pi * f
    zc = 1 / (1j * w * c_series)
    y_node = 1 / (r * (1 + s) / (1 - s) - zc)
    y_s = 1 / (r + zc)
    return 20 * math.log10(abs(y_s + y_node + 1j * w * dc) / abs(y_s + y_node))


def hand_input(s11: tuple[complex, complex], bench, dc_in: float, dc_g2: float, cc2: float,
               cin2: float) -> Hand:
    """X's share: the added capacitance at IN, and g2's seen through CC2, against X's own
    admittance (from S11), for both paths; and g2's divider on the common-source path, which
    carries half of the signal at balance (architecture 3: about 2 gm2 vX into the load when
    gm4 R1 = gm2 Rs): its share scales by (CC2 + Cin) / (CC2 + Cin + dC)."""
    seen = dc_in + dc_g2 * (cc2 / (cc2 + cin2)) ** 2
    r = (cc2 + cin2) / (cc2 + cin2 + dc_g2)
    div = -20 * math.log10(0.5 * (1 + r))
    l1, l7 = (_node_loss(s, f, bench.rs, bench.c_in, seen) + div
              for s, f in zip(s11, (F_SPOT, F_TOP)))
    return Hand("input", l1, l7, f"X: 20 log10 |Ys + Y_X + j w dC_X| / |Ys + Y_X|, Y_X from "
                f"S11, dC_X = {dc_in * 1e15:.1f} fF at IN + g2's {dc_g2 * 1e15:.1f} fF x "
                f"(CC2/(CC2 + Cin))^2; g2's divider -20 log10((1 + (CC2 + Cin)/(CC2 + Cin + "
                f"dC))/2) = {div:.4f} dB, CC2 {cc2 * 1e12:.3g} pF, Cin {cin2 * 1e12:.3g} pF",
                ("IN", "g2"))


def hand_output(s22: tuple[complex, complex], bench, dc_out: float) -> Hand:
    """OUT's pole: the added capacitance against OUT's own admittance (from S22) and the load."""
    l1, l7 = (_node_loss(s, f, bench.r_load, bench.c_out, dc_out)
              for s, f in zip(s22, (F_SPOT, F_TOP)))
    return Hand("OUT", l1, l7, f"20 log10 |YL + Y_OUT + j w dC| / |YL + Y_OUT|, Y_OUT from "
                f"S22, dC = {dc_out * 1e15:.1f} fF", ("OUT",))


def cc2_value(d) -> float:
    """F: CC2 at the nominal capacitor corner, as the kit's model makes it: sw_cap_mim_ca
    (2 fF/um2) x (W + sw_cap_mim_dw)(L + sw_cap_mim_dw), sw_cap_mim_dw = 0.15 um
    (libs.tech/combined/continuous/parameters_cap_nom.spice)."""
    return 2e-15 * (d.cc2.w + 0.15) * (d.cc2.l + 0.15) * d.cc2.n


# ---- the estimate ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Estimate:
    m2: M2Extraction
    caps: dict[str, list[Cap]]          # by capacitor corner
    routes: tuple[Route, ...]
    footprints: list[tuple[Footprint, str]]   # each with its check against the build
    points: list[PointLoss]
    worst_1g: PointLoss
    worst_1g7: PointLoss
    by_net: dict[str, PointLoss]        # tt 27 C, each net's capacitors alone
    hands: list[Hand]                   # each beside the per-net runs it checks


def m2_footprint(gds: Path = M2_GDS) -> tuple[float, float]:
    gds = Path(gds)
    if not gds.is_file():
        raise MeasureError(f"{gds}: no GDS of {PRIMITIVE} (run `make layout`)")
    import klayout.db as db
    lay = db.Layout()
    lay.read(str(gds))
    b = lay.top_cell().dbbox()
    return round(b.width(), 3), round(b.height(), 3)


def _generated(i: Inst, rows: int) -> tuple[float, float]:
    from arkrf.primitives.mosfet import Mosfet
    f = i.dev
    x0, y0, x1, y1 = Mosfet(i.name.lower(), f.model, w=f.w, l=f.l, fingers=f.m, rows=rows,
                            straps="both").cell().bbox()
    return round((x1 - x0) / 1000, 3), round((y1 - y0) / 1000, 3)


def _same(a: tuple[float, float], fp: Footprint) -> bool:
    return abs(a[0] - fp.w_um) < 0.01 and abs(a[1] - fp.h_um) < 0.01


def check_footprints(insts: list[Inst]) -> list[tuple[Footprint, str]]:
    """M2's footprint against the drawn cell (a stale sketch fails); the other transistors' and
    the MIMs' against the block's sizes (a note when they differ: the routes stand as sketched)."""
    by = {i.name: i for i in insts}
    out = []
    for fp in FOOTPRINTS:
        note = "sketch"
        if fp.name not in by:
            note = "not in the block"
        elif fp.name == "M2":
            w, h = m2_footprint()
            if abs(w - fp.w_um) > 0.01 or abs(h - fp.h_um) > 0.01:
                raise MeasureError(f"{M2_GDS}: {PRIMITIVE} is {w:g} x {h:g} um; the sketch "
                                   f"places {fp.w_um:g} x {fp.h_um:g} um (FOOTPRINTS)")
            note = f"drawn {w:g} x {h:g} um"
        elif by[fp.name].kind == "mim":
            m = by[fp.name].dev
            side = m.w + 2 * RULES["capm.3"], m.l + 2 * RULES["capm.3"]
            note = (f"block {side[0]:.2f} x {side[1]:.2f} um"
                    + ("" if _same(side, fp) else ": differs from the sketch, whose routes stand"))
        elif fp.rows:
            try:
                got = _generated(by[fp.name], fp.rows)
                note = (f"block {got[0]:g} x {got[1]:g} um"
                        + ("" if _same(got, fp) else
                           ": differs from the sketch, whose routes stand"))
            except ValueError as e:
                note = f"the generator refuses the block's {fp.name}: {e}"
        out.append((fp, note))
    return out


def estimate(d, jobs: int = 1, points: list[Point] | None = None, build: Path = BUILD,
             by_net: bool = True) -> Estimate:
    """The allowance of design d (arkrf.lna.sizing.Design) at `points` (the 15 by default)."""
    build = Path(build)
    points = points if points is not None else corners.points()
    insts = instances(d)
    bench = benchrun.NETLISTS / f"{BENCH}.spice"
    if not bench.is_file():
        raise MeasureError(f"{bench}: no netlist of bench {BENCH} (run `make netlist` first)")
    bench_text = bench.read_text()
    mcs = metal_caps()
    m2 = m2_extraction(d.vgs["m2"], d.ch.vc, build, bench)
    caps = {k: capacitors(m2, insts, mcs[k], k) for k in CAP_VARIANT}
    for cs in caps.values():
        check_bench(bench_text, insts, cs, str(bench))
    fps = check_footprints(insts)

    items, keys = [], []
    for p in points:
        plain = benchrun.deck(BENCH, p)
        loaded = insert(plain, cap_lines(caps[p.cap], p.cap), str(bench))
        items += [(plain, build / p.key / "plain"), (loaded, build / p.key / "loaded")]
        keys += [(p, "plain"), (p, "loaded")]
    nets: list[str] = []
    tt = corners.typical()
    if by_net:
        plain_tt = benchrun.deck(BENCH, tt)
        for c in caps[tt.cap]:
            if c.net not in nets:
                nets.append(c.net)
        for n in nets:
            lines = cap_lines([c for c in caps[tt.cap] if c.net == n], tt.cap)
            items.append((insert(plain_tt, lines, str(bench)), build / "by_net" / n))
        items.append((plain_tt, build / "by_net" / "plain"))
    gains = run_all(items, jobs)
    got = dict(zip(keys, gains))
    rows = [PointLoss(p, got[(p, "plain")], got[(p, "loaded")]) for p in points]
    nets_loss = {}
    hands = []
    if by_net:
        base = gains[-1]
        for n, g in zip(nets, gains[len(keys):-1]):
            nets_loss[n] = PointLoss(tt, base, g)
        from arkrf.lna.sizing import Bench
        t = caps[tt.cap]
        s11, s22 = zip(*(port_s(build / "by_net" / "plain", f) for f in (F_SPOT, F_TOP)))
        # the gate-drain wiring counts twice at g2: the cascode node's gain taken as -1
        dc_g2 = sum(c.c * (2 if c.other == "cas" else 1) for c in t if c.net == "g2")
        hands += [hand_input(s11, Bench(), sum(c.c for c in t if c.net == "IN"), dc_g2,
                             cc2_value(d), m2.cgg_sch + m2.cgd_sch),
                  hand_output(s22, Bench(), sum(c.c for c in t if c.net == "OUT"))]
    return Estimate(m2, caps, ROUTES, fps, rows, worst(rows, "l_1g_db"),
                    worst(rows, "l_1g7_db"), nets_loss, hands)


# ---- the report --------------------------------------------------------------------------------

def report(e: Estimate, log=print) -> None:
    m = e.m2
    log(f"# M2's extraction: {m.source}")
    log(f"m2_id_ma = {m.id_ext * 1e3:.4f} (extracted), {m.id_sch * 1e3:.4f} (schematic)")
    log(f"m2_cgg_pf = {m.cgg_ext * 1e12:.4f} (extracted), {m.cgg_sch * 1e12:.4f} (schematic)")
    log(f"m2_extra_cgg_ff = {m.d_cgg * 1e15:.2f} (hand: the file's capacitors at G add to "
        f"{m.file_g * 1e15:.2f} fF; architecture 3.4 quotes {HAND_M2_CGG_F * 1e15:.0f} fF)")
    log(f"m2_extra_cgd_ff = {m.d_cgd * 1e15:.2f} (from the drain's side {m.d_cdg * 1e15:.2f})")
    log(f"m2_extra_cdd_ff = {m.d_cdd * 1e15:.2f} (hand: the file's capacitors at D add to "
        f"{m.file_d * 1e15:.2f} fF; the rest is the drawn rows' junctions)")
    log("# the floorplan's footprints (um)")
    for fp, note in e.footprints:
        log(f"footprint[{fp.name}] = {fp.w_um:g} x {fp.h_um:g} ({fp.source}; {note})")
    log("# the floorplan's routes: net, layer, width um, length um, source")
    for r in e.routes:
        log(f"route[{r.net}] = {r.layer}, {r.width_um:g}, {r.length_um:g}, {r.source}"
            + (f"; {r.dc_ma:g} mA DC" if r.dc_ma else "")
            + (f" (only with {r.needs})" if r.needs else ""))
    for corner, cs in e.caps.items():
        log(f"# capacitors at capacitor corner {corner} (fF): name, net, to, value, source")
        for c in cs:
            log(f"{c.name} = {c.c * 1e15:.2f} ({c.net} to {c.other}: {c.what}; {c.source})")
        tot: dict[str, float] = {}
        for c in cs:
            tot[c.net] = tot.get(c.net, 0.0) + c.c
        log("added_ff[" + corner + "] = " + ", ".join(f"{n} {v * 1e15:.1f}"
                                                      for n, v in tot.items()))
    log("# per point (dB): S21 at 1 GHz and 1.7 GHz plain/loaded, L, band minimum plain/loaded")
    for r in e.points:
        log(f"{r.point.key}: s21_1g_db = {r.plain.s21_1g_db:.3f}/{r.loaded.s21_1g_db:.3f}, "
            f"s21_1g7_db = {r.plain.s21_1g7_db:.3f}/{r.loaded.s21_1g7_db:.3f}, "
            f"l_1g_db = {r.l_1g_db:.3f}, l_1g7_db = {r.l_1g7_db:.3f}, "
            f"gain_min_db = {r.plain.min_db:.3f}/{r.loaded.min_db:.3f}")
    if e.by_net:
        log("# tt 27 C, each net's capacitors alone (dB)")
        for n, r in e.by_net.items():
            log(f"l_1g_db[{n}] = {r.l_1g_db:.4f}, l_1g7_db[{n}] = {r.l_1g7_db:.4f}")
        for h in e.hands:
            rs = [e.by_net[n] for n in h.nets if n in e.by_net]
            sim = (f"{sum(r.l_1g_db for r in rs):.4f} / {sum(r.l_1g7_db for r in rs):.4f}"
                   if len(rs) == len(h.nets) else "not run")
            log(f"hand_l_db[{h.what}] = {h.l_1g_db:.4f} / {h.l_1g7_db:.4f} at 1 / 1.7 GHz, "
                f"simulated {sim} (l_db of {' + '.join(h.nets)}; {h.relation})")
    w1, w7 = e.worst_1g, e.worst_1g7
    log(f"l_1g_db = {w1.l_1g_db:.3f} ({w1.point.name}, the largest of {len(e.points)} points)")
    log(f"l_1g7_db = {w7.l_1g7_db:.3f} ({w7.point.name}, the largest of {len(e.points)} points)")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=1)
    ap.add_argument("--build", type=Path, default=BUILD)
    ap.add_argument("--points", nargs="+", help="point keys (default: the 15)")
    a = ap.parse_args(argv)
    try:
        from arkrf.lna import sizing
        d, _ = sizing.size(build=a.build / "sizing")
        pts = [corners.point(k) for k in a.points] if a.points else corners.points()
        e = estimate(d, a.jobs, pts, a.build)
    except (MeasureError, ValueError, FileNotFoundError, RuntimeError) as ex:
        print(f"allowance: {ex}", file=sys.stderr)
        return 1
    report(e)
    return 0


if __name__ == "__main__":
    sys.exit(main())
