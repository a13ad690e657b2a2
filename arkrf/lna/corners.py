"""The 15 corner-temperature points of the LNA's locked specification, and the model header
of an ngspice deck at one of them.

The points come from signoff/lna.limits.toml: its corners, each at the temperatures its rows'
`at = {temp = [...]}` name (-40, 27 and 85 C), so the sizing predicts at the points signoff
judges.  The header
includes the kit's files the way the kit's own `.lib` sections do, with the MOS process, the
resistor corner and the capacitor corner chosen apart (architecture section 2.3).
"""
from __future__ import annotations

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "lna.limits.toml"
RES = {"typical": "nom", "high": "high", "low": "low"}     # parameters_res_* names
RESCAP = {"typical": "typical", "high": "high", "low": "low"}


@dataclass(frozen=True)
class Point:
    corner: str     # the limits file's corner name: tt, ss_rh, ...
    process: str    # tt, ss, ff
    res: str        # typical, high, low
    cap: str
    temp: float     # C
    vdd: float = 1.8

    @property
    def name(self) -> str:
        return f"{self.corner}/{self.temp:g}"

    @property
    def key(self) -> str:
        """A name fit for a file or a figure: ss_rl_85, ff_rh_m40."""
        t = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"{self.corner}_{t}"


def points(limits: Path = LIMITS) -> list[Point]:
    """Every corner of the limits file at every temperature its rows name: 15 points for the
    LNA (5 corners at -40, 27 and 85 C)."""
    if not limits.is_file():
        raise FileNotFoundError(f"{limits}: the locked limits file is missing")
    data = tomllib.loads(limits.read_text())
    corners = data.get("corner") or []
    if not corners:
        raise ValueError(f"{limits}: no [[corner]] table")
    temps = sorted({float(t) for row in data.get("spec", [])
                    for t in (row.get("at") or {}).get("temp", [])})
    if not temps:
        raise ValueError(f"{limits}: no row names its temperatures (at = {{temp = [...]}})")
    out = []
    for c in corners:
        for key in ("name", "process"):
            if key not in c:
                raise ValueError(f"{limits}: a corner has no {key!r}: {c}")
        res, cap = c.get("res", "typical"), c.get("cap", "typical")
        for what, v in (("res", res), ("cap", cap)):
            if v not in RES:
                raise ValueError(f"{limits}: corner {c['name']}: {what} = {v!r}, not one of "
                                 f"{sorted(RES)}")
        for t in temps:
            out.append(Point(c["name"], c["process"], res, cap, t, float(c.get("vdd", 1.8))))
    return out


def typical(limits: Path = LIMITS) -> Point:
    return next(p for p in points(limits) if p.corner == "tt" and p.temp == 27)


def point(name: str, limits: Path = LIMITS) -> Point:
    """A point by its name, 'ss_rl/85' or its key 'ss_rl_85'."""
    for p in points(limits):
        if name in (p.name, p.key):
            return p
    raise ValueError(f"point {name!r}: not one of the limits file's points "
                     f"({', '.join(p.key for p in points(limits))})")


def header(p: Point) -> str:
    """The model lines of a deck at point p (kit files under $PDK_ROOT), its temperature and
    VDD as `.param vdd`."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set: the kit's models cannot be found")
    base = Path(pdk) / "sky130A" / "libs.tech" / "combined"
    if not base.is_dir():
        raise FileNotFoundError(f"{base}: no sky130A combined models under PDK_ROOT")
    inc = [f"continuous/parameters_fet_{p.process}.spice",
           f"continuous/parameters_res_{RES[p.res]}.spice",
           f"continuous/parameters_cap_{'nom' if p.cap == 'typical' else p.cap}.spice",
           "continuous/models_global.spice", "continuous/models_fet.spice",
           "continuous/models_bjt.spice", "continuous/models_diodes.spice",
           "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
           f"corners/{p.process}.spice", f"corners/{p.process}/specialized_cells.spice",
           f"rescap/res_{RESCAP[p.res]}__cap_{RESCAP[p.cap]}.spice",
           f"rescap/res_{RESCAP[p.res]}__cap_{RESCAP[p.cap]}__lin.spice"]
    lines = [f"* models at {p.process}, res {p.res}, cap {p.cap}, {p.temp:g} C, VDD {p.vdd:g} V",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for f in inc:
        path = base / f
        if not path.is_file():
            raise FileNotFoundError(f"{path}: a model file of point {p.name} is missing")
        lines.append(f".include {path}")
    lines += [f".temp {p.temp:g}", f".param vdd={p.vdd:g}"]
    return "\n".join(lines) + "\n"
