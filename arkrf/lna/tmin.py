"""The T_min study (architecture section 2.5; the paper, section 3).

    python3 -m arkrf.lna.tmin            # runs the decks, reads the extracted fT, writes the doc

T_min = 290 (2/sqrt 5) (f/fT) sqrt(gamma delta (1 - |c|^2)) K, gamma = 2, delta = 4,
|c| = 0.395, from the fT that ngspice finds for nfet_01v8 (l = 0.15 um, 4 x 3.5 um fingers)
against drain current density at each MOS process and temperature of the LNA's locked
corners (studies/tmin/ft_density.sp), at M2's chosen bias (arkrf.lna.sizing.m2_bias), and
from the extracted 700 um instance nfet_m2_700u as `signoff run signoff/primitives.toml` left
it in build/signoff/primitives/spec/values.csv (run `make layout` and that first).

Every figure that cannot be known (a deck that fails, a figure missing, printed twice or not
a number, a values.csv row missing or garbled) raises; none is given a default.
"""
from __future__ import annotations

import argparse
import csv
import hashlib
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from arkrf.lna.corners import points as lna_points
from arkrf.measure import MeasureError, read_figures
from arkrf.spice import SpiceError, ngspice

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "studies" / "tmin" / "ft_density.sp"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
SIGNOFF_DIR = ROOT / "build" / "signoff" / "primitives"
VALUES = SIGNOFF_DIR / "spec" / "values.csv"
BUILD = ROOT / "build" / "tmin"
DOC = ROOT / "docs" / "studies" / "tmin.md"
PLOT = ROOT / "docs" / "studies" / "tmin.svg"
COMMAND = "python3 -m arkrf.lna.tmin"

# the paper's constants, section 3 ("typical short channel process")
GAMMA, DELTA, C_ABS = 2.0, 4.0, 0.395
T0 = 290.0

DENSITY_RANGE = (1.0, 100.0)                                       # uA/um
DENSITIES = (1, 2, 3, 4, 5, 7, 10, 14, 20, 30, 40, 50, 70, 100)    # about 1.4x apart
VDS_SWEEP = 0.9                    # V, VDD/2, as the primitives' ft benches
FINGERS, W_UM = 4, 3.5             # the primitive's finger width, l = 0.15 um
FREQS_GHZ = (0.5, 1.0, 1.7)        # the band's edges and its 1 GHz noise row
PAPER_FREQS_GHZ = (2.0, 10.0)      # the paper's trend figure (Figure 2)

# the extracted 700 um device: its signoff row, the density and Vds its bench sets
EXTRACTED_ROW, EXTRACTED_BENCH, EXTRACTED_CELL = "ft_m2", "ft_nfet_m2_700u", "nfet_m2_700u"
EXTRACTED_UA_PER_UM = 20.0


def t_min(f_ghz: float, ft_ghz: float, gamma: float = GAMMA, delta: float = DELTA,
          c: float = C_ABS) -> float:
    """Minimum noise temperature in K (the paper, section 3).  gamma is the channel
    thermal-noise coefficient (the paper's text calls it the body-effect coefficient, a slip),
    delta the gate-noise coefficient, c the gate/drain noise correlation."""
    for name, v in (("f_ghz", f_ghz), ("ft_ghz", ft_ghz), ("gamma", gamma), ("delta", delta)):
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
            raise ValueError(f"{name} = {v!r}: must be a positive finite number")
    if not (isinstance(c, (int, float)) and 0 <= abs(c) < 1):
        raise ValueError(f"c = {c!r}: the correlation's magnitude must lie in [0, 1)")
    return T0 * 2 / math.sqrt(5) * (f_ghz / ft_ghz) * math.sqrt(gamma * delta * (1 - c * c))


def check_density(ua_per_um: float, name: str = "ua_per_um") -> float:
    lo, hi = DENSITY_RANGE
    if not (isinstance(ua_per_um, (int, float)) and math.isfinite(ua_per_um)
            and lo <= ua_per_um <= hi):
        raise ValueError(f"{name} = {ua_per_um!r}: the study sweeps {lo:g} to {hi:g} uA/um")
    return float(ua_per_um)


def peak(ft_by_density: dict[float, float]) -> tuple[float, float]:
    """(density, fT) of the greatest fT of a sweep."""
    if not ft_by_density:
        raise ValueError("ft_by_density = {}: no point to pick a peak from")
    for d, ft in ft_by_density.items():
        check_density(d, "density")
        if not (math.isfinite(ft) and ft > 0):
            raise ValueError(f"ft_ghz = {ft!r} at {d:g} uA/um: must be a positive finite number")
    d = max(ft_by_density, key=ft_by_density.__getitem__)
    return d, ft_by_density[d]


# --- the deck ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    name: str            # its folder under build/tmin
    process: str         # MOS process: tt, ss, ff
    temp: float          # C
    vds: float           # V
    densities: tuple[float, ...]


@dataclass(frozen=True)
class Point:
    density: float       # uA/um
    vgs: float           # V
    id_ua: float
    gm_ms: float
    cgg_ff: float        # cgg + cgso + cgdo
    ft_ghz: float        # current gain crossing 1

    @property
    def ft_op_ghz(self) -> float:
        """The hand figure beside the simulated one: gm / (2 pi Cgg) at the operating point."""
        return self.gm_ms * 1e-3 / (2 * math.pi * self.cgg_ff * 1e-15) / 1e9


def tag(density: float) -> str:
    """The density as the deck's figure names spell it (ngspice's foreach word)."""
    return f"{density:g}"


def deck(run: Run, pdk_root: str | None = None) -> str:
    for d in run.densities:
        check_density(d, "density")
    if not (0 < run.vds <= 1.8):
        raise ValueError(f"vds = {run.vds!r}: must lie in (0, 1.8] V for nfet_01v8")
    if run.process not in ("tt", "ss", "ff"):
        raise ValueError(f"process = {run.process!r}: the MOS corners are tt, ss, ff")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set: the deck needs the kit's sky130.lib.spice")
    lib = f"{pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice"
    return DECK.read_text().format(
        lib=lib, process=run.process, temp=run.temp, vds=run.vds, fingers=FINGERS,
        wtot_um=FINGERS * W_UM, densities=" ".join(tag(d) for d in run.densities))


def parse(text: str, densities: tuple[float, ...], source: str = "deck") -> dict[float, Point]:
    """The deck's figures at each density; any missing, doubled or garbled figure raises."""
    keys = ("vgs_v", "id_ua", "gm_ms", "cgg_ff", "ft_ghz")
    names = [f"{k}_d{tag(d)}" for d in densities for k in keys]
    try:
        fig = read_figures(text, names)
    except MeasureError as e:
        raise MeasureError(f"{source}: {e}") from None
    out = {}
    for d in densities:
        p = Point(d, *(fig[f"{k}_d{tag(d)}"] for k in keys))
        want = d * FINGERS * W_UM
        # a failed meas would leave the last density's gate voltage in place: the current shows it
        if abs(p.id_ua / want - 1) > 0.01:
            raise MeasureError(f"{source}: id_ua_d{tag(d)} = {p.id_ua:g}, not the {want:g} uA "
                               "that the density sets")
        for k in ("gm_ms", "cgg_ff", "ft_ghz"):
            if not getattr(p, k) > 0:
                raise MeasureError(f"{source}: {k}_d{tag(d)} = {getattr(p, k)!r}, not positive")
        out[d] = p
    return out


def simulate(run: Run, build: Path = BUILD) -> dict[float, Point]:
    rundir = build / run.name
    text = deck(run)
    try:
        out = ngspice(text, rundir)
    except SpiceError as e:
        raise MeasureError(str(e)) from None
    (rundir / "ngspice.out").write_text(out)
    return parse(out, run.densities, str(rundir / "ngspice.out"))


# --- the corners, the extracted device -----------------------------------------------------

def lna_corners(path: Path = LIMITS) -> tuple[dict[str, str], tuple[float, ...]]:
    """{corner: MOS process} of the LNA's locked table and the temperatures its rows run at,
    from the same reading of the table as the sizing's (arkrf.lna.corners)."""
    try:
        pts = lna_points(path)
    except (OSError, ValueError) as e:
        raise MeasureError(f"{path}: {e}") from None
    procs = {p.corner: p.process for p in pts}
    temps = tuple(sorted({p.temp for p in pts}))
    return procs, temps


def read_extracted(path: Path, corners: list[str], temps: tuple[float, ...]
                   ) -> dict[tuple[str, float], float]:
    """fT in GHz of the extracted 700 um device at every (corner, temp), from signoff's
    values.csv.  Every point must be there once, a positive number in GHz from the layout."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; run `make layout && signoff run "
                           "signoff/primitives.toml` first")
    with path.open(newline="") as f:
        rows = list(csv.reader(f))
    head = ["row", "where", "value", "unit", "netlist"]
    if not rows or rows[0] != head:
        raise MeasureError(f"{path}: header {rows[0] if rows else None!r}, expected {head}")
    out: dict[tuple[str, float], float] = {}
    for n, r in enumerate(rows[1:], start=2):
        if not r or r[0] != EXTRACTED_ROW:
            continue
        if len(r) != len(head):
            raise MeasureError(f"{path}, line {n}: {len(r)} cells, expected {len(head)}: {r!r}")
        _, where, value, unit, netlist = r
        m = re.fullmatch(r"(\S+) temp=(-?\d+(?:\.\d+)?)", where)
        if not m:
            raise MeasureError(f"{path}, line {n}: where = {where!r} names no corner and temp")
        key = (m.group(1), float(m.group(2)))
        try:
            v = float(value)
        except ValueError:
            raise MeasureError(f"{path}, line {n}: value = {value!r} is not a number") from None
        if not (math.isfinite(v) and v > 0):
            raise MeasureError(f"{path}, line {n}: value = {value!r} is not a positive fT")
        if unit != "GHz" or netlist != "layout":
            raise MeasureError(f"{path}, line {n}: unit {unit!r}, netlist {netlist!r}; "
                               "expected GHz from the layout (extracted)")
        if key in out:
            raise MeasureError(f"{path}, line {n}: {EXTRACTED_ROW} at {where} given twice")
        out[key] = v
    missing = [f"{c} temp={t:g}" for c in corners for t in temps if (c, float(t)) not in out]
    if missing:
        raise MeasureError(f"{path}: {EXTRACTED_ROW} missing at {', '.join(missing)}")
    return {(c, float(t)): out[(c, float(t))] for c in corners for t in temps}


def check_report_inputs(report: Path = SIGNOFF_DIR / "report.json") -> dict:
    """The signoff run's report, after checking that the files it hashed for the 700 um device
    (its bench, layout and schematic) are the work tree's: the values are this tree's."""
    if not report.is_file():
        raise MeasureError(f"{report}: no such file; run signoff first")
    try:
        rep = json.loads(report.read_text())
        inputs = rep["inputs"]
    except (ValueError, KeyError) as e:
        raise MeasureError(f"{report}: not a signoff report ({e})") from None
    for rel in (f"benches/{EXTRACTED_BENCH}.sp", f"build/mag/{EXTRACTED_CELL}.mag",
                f"build/spice/{EXTRACTED_CELL}.spice"):
        p = ROOT / rel
        if rel not in inputs:
            raise MeasureError(f"{report}: the run hashed no {rel}")
        if not p.is_file() or hashlib.sha256(p.read_bytes()).hexdigest() != inputs[rel]:
            raise MeasureError(f"{rel} differs from what the signoff run read; run "
                               "`make layout && signoff run signoff/primitives.toml` again")
    return rep


def uncommitted(status: str, outputs: set[str]) -> list[str]:
    """The paths of `git status --porcelain` (two status letters, a space, the path), less
    the study's own outputs."""
    paths = [ln[3:] for ln in status.splitlines() if ln.strip()]
    return [p for p in paths if p not in outputs]


def git(*args: str) -> str:
    p = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if p.returncode:
        raise RuntimeError(f"git {' '.join(args)}: {p.stderr.strip()}")
    # only the trailing newline: a status line's leading space is part of its format
    return p.stdout.rstrip("\n")


# --- the study -----------------------------------------------------------------------------

def _simulate(args: tuple[Run, Path]) -> dict[float, Point]:
    return simulate(*args)


def study(jobs: int, build: Path = BUILD) -> dict:
    from arkrf.lna.sizing import m2_bias
    bias = m2_bias()
    check_density(bias.ua_per_um, "m2_bias().ua_per_um")
    corners, temps = lna_corners()
    processes = list(dict.fromkeys(corners.values()))
    sweeps = [Run(f"sweep_{p}_{t:g}", p, t, VDS_SWEEP, tuple(map(float, DENSITIES)))
              for p in processes for t in temps]
    m2 = [Run(f"m2_{p}_{t:g}", p, t, bias.vds, (bias.ua_per_um,))
          for p in processes for t in temps]
    runs = sweeps + m2
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(_simulate, [(r, build) for r in runs]))
    res = dict(zip([r.name for r in runs], results))
    extracted = read_extracted(VALUES, list(corners), temps)
    report = check_report_inputs()
    return dict(bias=bias, corners=corners, temps=temps, processes=processes, sweeps=sweeps,
                m2=m2, res=res, extracted=extracted, report=report)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=9,
                    help="ngspice runs at once, one thread each (default 9)")
    ap.add_argument("--doc", type=Path, default=DOC)
    ap.add_argument("--plot", type=Path, default=PLOT)
    a = ap.parse_args(argv)
    if a.jobs < 1:
        ap.error(f"--jobs = {a.jobs}: at least 1")
    commit = git("rev-parse", "--short", "HEAD")
    outputs = {str(p.resolve().relative_to(ROOT)) for p in (a.doc, a.plot)}
    dirty = uncommitted(git("status", "--porcelain", "--untracked-files=all"), outputs)
    from arkrf.lna import tmin_doc     # the writer imports this module: not above
    s = study(a.jobs)
    tmin_doc.plot(s, a.plot)
    text = tmin_doc.render(s, a.plot, commit, dirty)
    a.doc.parent.mkdir(parents=True, exist_ok=True)
    a.doc.write_text(text)
    print(f"wrote {a.doc} and {a.plot} (commit {commit})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
