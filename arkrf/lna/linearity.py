"""The linearity study (docs/studies/linearity.md): IIP3 beside IP1dB at the 15 points, each
against a memoryless cubic's relation between them, and the spread that mismatch adds to the
p1db row, from the last `signoff run signoff/lna.toml`.

    make signoff && python3 -m arkrf.lna.linearity         # `make linearity`

The hand check (architecture 2.4's twotone bench): for y = a1 x + a3 x^3 with a3 against a1,
one tone of amplitude A is amplified by a1 (1 - A^2 / A_IIP3^2), where A_IIP3^2 = 4/3 |a1/a3|
is the amplitude of each of two tones at the intercept.  So the gain at input power P falls
by cubic_compression_db(P, IIP3) = 20 log10(1 - 10^((P - IIP3)/10)), and P1dB = IIP3 - 9.64
dB.  A block whose gain falls faster than that near P1dB compresses by higher orders (a device
leaving saturation), and its IIP3 lies more than 9.64 dB above its P1dB.
"""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from arkrf.lna import bias_study, corners, transient
from arkrf.lna.corners import Point
from arkrf.measure import MeasureError
from arkrf.measure import steps as st

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "signoff" / "lna" / "spec"
DOC = ROOT / "docs" / "studies" / "linearity.md"
CUBIC_GAP_DB = -10 * math.log10(1 - 10 ** (-1 / 20))   # IIP3 - P1dB of a cubic: 9.64 dB
READ_LEVEL = 1                         # the p1db bench's level whose compression is compared:
                                       # -13 dBm, a few dB under every P1dB


def cubic_compression_db(p_dbm: float, iip3_dbm: float) -> float:
    """The gain change of a memoryless compressive cubic at input power p_dbm, in dB."""
    x = 10 ** ((p_dbm - iip3_dbm) / 10)
    if x >= 1:
        raise MeasureError(f"{p_dbm:g} dBm is at or past the intercept {iip3_dbm:g} dBm: a "
                           "cubic has no gain there")
    return 20 * math.log10(1 - x)


@dataclass(frozen=True)
class PointLin:
    point: Point
    ip1db_dbm: float
    iip3_dbm: float
    iip3_lower_dbm: float
    slopes: tuple[float, float]
    level_dbm: float            # the p1db bench's level READ_LEVEL
    compression_db: float       # its gain there less the first level's

    @property
    def gap_db(self) -> float:
        return self.iip3_dbm - self.ip1db_dbm

    @property
    def cubic_db(self) -> float:
        return cubic_compression_db(self.level_dbm, self.iip3_dbm)


def read_point(p: Point, runs: Path = RUNS) -> PointLin:
    lv = f"gain_l{READ_LEVEL}_db"
    p1 = bias_study.read_run("p1db", p, ("ip1db_dbm", "gain_l0_db", lv), runs)
    tt = bias_study.read_run("twotone", p, ("iip3_dbm", "iip3_lower_dbm", "im3_slope_low",
                                            "im3_slope_high"), runs)
    return PointLin(p, p1["ip1db_dbm"], tt["iip3_dbm"], tt["iip3_lower_dbm"],
                    (tt["im3_slope_low"], tt["im3_slope_high"]),
                    transient.LEVELS_DBM[READ_LEVEL], p1[lv] - p1["gain_l0_db"])


def read_mc(values: Path, row: str = "p1db_mc") -> list[float]:
    from arkrf.lna import p1db_study
    try:
        v = p1db_study.read_values(values).get(row, [])
    except (FileNotFoundError, ValueError) as e:
        raise MeasureError(str(e)) from None
    if not v:
        raise MeasureError(f"{values}: no {row} value (signoff's mismatch runs)")
    return v


def doc(pts: list[PointLin], mc: list[float], run_commit: str, commit: str) -> str:
    typ = next(x for x in pts if x.point == corners.typical())
    least_p1 = min(pts, key=lambda x: x.ip1db_dbm)
    least_ip3 = min(pts, key=lambda x: x.iip3_dbm)
    gaps = sorted(pts, key=lambda x: x.gap_db)
    faster = [x for x in pts if x.compression_db < x.cubic_db]
    level = transient.LEVELS_DBM[READ_LEVEL]
    why = (f"At {level:g} dBm, a few dB under P1dB, the p1db bench's gain has fallen "
           "further than a cubic with the measured IIP3 would let it at "
           f"{len(faster)} of {len(pts)} points: there the compression is of higher order, "
           "the gain holding until close to P1dB and then dropping, so the small-signal "
           "cubic term that IIP3 measures is weaker than P1dB alone suggests. The p1db study "
           "probed why (studies/p1db/README.md): M2, M3 and M4 leave saturation together a "
           "few dB under P1dB.")
    others = [x for x in pts if x not in faster]
    if others:
        why += (" Not at " + ", ".join(
            f"{x.point.name} (measured {x.compression_db:+.2f} dB against the cubic's "
            f"{x.cubic_db:+.2f} dB, a gap of {x.gap_db:.1f} dB)" for x in others)
            + ": there the gain falls less than the cubic's, a term of higher order working "
            "against its compression, and the gap comes nearest the cubic's.")
    wide = gaps[-1]
    why += (f" The widest gap, {wide.gap_db:.1f} dB at {wide.point.name}, has IM3 slopes of "
            f"{wide.slopes[0]:.2f} and {wide.slopes[1]:.2f} dB/dB.")
    mean = sum(mc) / len(mc)
    sd = math.sqrt(sum((v - mean) ** 2 for v in mc) / (len(mc) - 1))
    tt = transient.TWOTONE
    run = f"`signoff run signoff/lna.toml` at commit {run_commit}"
    w = ["# Linearity of the LNA: IIP3 beside IP1dB, and P1dB under mismatch", "",
         "Generated by `python3 -m arkrf.lna.linearity` (arkrf/lna/linearity.py) at commit "
         f"{commit}; do not edit. Every figure is from {run}, on the schematic: the p1db bench (one stepped tone at "
         f"1 GHz) and the twotone bench (tones at {tt.tones[0] / 1e6:g} and "
         f"{tt.tones[1] / 1e6:g} MHz, {tt.levels_dbm[0]:g} and {tt.levels_dbm[1]:g} dBm a "
         "tone, IIP3 from the upper level and the worse IM3 product, the lower level "
         "confirming the 3:1 slope) at the 15 points, and the p1db bench over the 30 "
         "mismatch samples at tt 27 C.", "",
         "## IIP3 beside IP1dB", "",
         f"A memoryless cubic puts IIP3 {CUBIC_GAP_DB:.2f} dB above P1dB (the module's "
         "docstring). Here IIP3 lies "
         f"{gaps[0].gap_db:.1f} to {gaps[-1].gap_db:.1f} dB above IP1dB (least at "
         f"{gaps[0].point.name}, most at {gaps[-1].point.name}). {why}", "",
         f"| point | IP1dB dBm | IIP3 dBm | IIP3 at the lower level | IM3 slopes dB/dB | "
         f"IIP3 - IP1dB dB | gain change at {transient.LEVELS_DBM[READ_LEVEL]:g} dBm, "
         "measured | a cubic's, from IIP3 |",
         "|---|---|---|---|---|---|---|---|"]
    for x in pts:
        w.append(f"| {x.point.name} | {x.ip1db_dbm:.2f} | {x.iip3_dbm:.2f} | "
                 f"{x.iip3_lower_dbm:.2f} | {x.slopes[0]:.2f}, {x.slopes[1]:.2f} | "
                 f"{x.gap_db:.2f} | {x.compression_db:+.2f} | {x.cubic_db:+.2f} |")
    w += ["", f"The stretch row iip3 asks at least 0 dBm: least {least_ip3.iip3_dbm:.2f} dBm at "
          f"{least_ip3.point.name}. The binding p1db row: least {least_p1.ip1db_dbm:.2f} dBm "
          f"at {least_p1.point.name}; the twotone bench's upper level lies "
          f"{least_p1.ip1db_dbm - tt.levels_dbm[-1]:.1f} dB under it (at least "
          f"{st.TWOTONE_BELOW_P1DB:g} dB asked; `make twotone-levels` holds every point and "
          "sample).", "",
          "## P1dB under mismatch", "",
          f"The p1db bench over the 30 fixed-seed samples at tt 27 C (row p1db_mc, printed): "
          f"least {min(mc):.2f} dBm, greatest {max(mc):.2f} dBm, mean {mean:.2f} dBm, "
          f"standard deviation {sd:.3f} dB; at tt 27 C without mismatch {typ.ip1db_dbm:.2f} "
          f"dBm. Mismatch spreads the p1db row by {max(mc) - min(mc):.2f} dB over the samples "
          f"and takes at most {typ.ip1db_dbm - min(mc):.2f} dB off the figure without it; "
          "the points' own spread, process, resistor corner and temperature, is "
          f"{max(x.ip1db_dbm for x in pts) - least_p1.ip1db_dbm:.2f} dB.", ""]
    return "\n".join(w)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run-commit", help="the commit the signoff run was made at (default: "
                    "the one this document is written at)")
    a = ap.parse_args(argv)
    try:
        pts = [read_point(p) for p in corners.points()]
        mc = read_mc(RUNS / "values.csv")
    except MeasureError as e:
        print(f"arkrf.lna.linearity: {e}", file=sys.stderr)
        return 1
    from arkrf.lna import sizing
    here = sizing._commit(("arkrf", "xschem", "signoff/lna.toml", "signoff/lna.limits.toml"),
                          "in arkrf/, xschem/ or signoff/")
    DOC.write_text(doc(pts, mc, a.run_commit or here, here))
    print(f"wrote {DOC.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
