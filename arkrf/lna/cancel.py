"""The project's own check `cancel` (architecture 2.4, DR-25): M1's noise cancels at every
point of the 15 on the schematic.

    make netlist && python3 -m arkrf.lna.cancel --jobs 8      # `make cancel`

At each point it runs the noise bench (build/xschem/noise.spice, the one signoff runs) and its
disabled run (noise_cgonly.spice: the block's disabled copy, arkrf.lna.block.cgonly), and
prints what arkrf.measure.noise gives from the two: cancel_db (M1's noise power at the load,
enabled over disabled), cancel_k, nf_1g_db, nf_1g_nocancel_db and nf_1g_cgonly_db.  The limit
is LIMIT_DB: -12 dB leaves M1's residual within its budget line of 0.03 of F - 1
(architecture 3.4).  The check exists only on the schematic: the disabled run has no
extracted twin, so signoff cannot judge it.

Open items are read as signoff reads its own: a point that misses fails the check unless
signoff/pending has a row `open:cancel:POINT` (POINT a point's key, ss_rl_85) whose reason
states the point's figure as `cancel_db X dB` within FIGURE_TOL_DB; a row under which nothing misses, a
row naming no point, a row whose figure is stale, a run that fails and a figure that cannot
be read all fail it.  The last line is CANCEL PASS, CANCEL OPEN (every miss listed, exit 0)
or CANCEL FAIL (exit 1).
"""
from __future__ import annotations

import argparse
import math
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from arkrf.lna import benchrun, corners
from arkrf.lna.corners import Point
from arkrf.measure import MeasureError, read_wrdata
from arkrf.measure import noise as nz

ROOT = Path(__file__).resolve().parents[2]
PENDING = ROOT / "signoff" / "pending"
BUILD = ROOT / "build" / "cancel"
LIMIT_DB = -12.0
FIGURE_TOL_DB = 0.1          # a pending row's stated figure against the run's
KEY = "open:cancel"
M1 = ["onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8"]   # M1's noise: all of the device's
F0 = 1e9


@dataclass(frozen=True)
class PointResult:
    point: Point
    cancel_db: float
    cancel_k: float
    nf_db: float
    nf_nocancel_db: float
    nf_cgonly_db: float


def measure_point(p: Point, build: Path = BUILD, netlists: Path = benchrun.NETLISTS) -> PointResult:
    en = benchrun.run("noise", p, Path(build) / p.key / "enabled", netlists)
    dis = benchrun.run("noise_cgonly", p, Path(build) / p.key / "disabled", netlists)
    c = nz.cancellation(nz.noise_run(read_wrdata(en / "noise.txt")),
                        nz.noise_run(read_wrdata(dis / "noise_cgonly.txt")), M1, F0)
    if not math.isfinite(c.cancel_db):
        raise MeasureError(f"{p.name}: cancel_db is {c.cancel_db}")
    return PointResult(p, c.cancel_db, c.cancel_k, c.nf_db, c.nf_nocancel_db, c.nf_cgonly_db)


def _measure(args) -> PointResult:
    return measure_point(*args)


def measure_points(points: list[Point], build: Path = BUILD, jobs: int = 1,
                   netlists: Path = benchrun.NETLISTS) -> list[PointResult]:
    items = [(p, build, netlists) for p in points]
    if jobs <= 1:
        return [_measure(it) for it in items]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(_measure, items))


# ---- the verdict ------------------------------------------------------------------------------

_DB = re.compile(r"cancel_db\s+(-?\d+(?:\.\d+)?)\s*dB\b")


def pending_rows(text: str) -> dict[str, str]:
    """The check's rows of a pending file: point key -> reason."""
    rows: dict[str, str] = {}
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if key != KEY and not key.startswith(KEY + ":"):
            continue
        point = key[len(KEY) + 1:]
        if not point:
            raise MeasureError(f"pending line {n}: {key} names no point (open:cancel:POINT)")
        if point in rows:
            raise MeasureError(f"pending line {n}: {key} is listed twice")
        rows[point] = reason.strip()
    return rows


@dataclass(frozen=True)
class Verdict:
    status: str              # PASS, OPEN or FAIL
    lines: list[str]


def judge(results: list[PointResult], rows: dict[str, str], limit: float = LIMIT_DB,
          keys: list[str] | None = None) -> Verdict:
    """Each point met (cancel_db <= limit), open (a miss with its row) or failed; keys: every
    point's key, for rows that name no point (the 15 of the limits file by default)."""
    if not results:
        raise MeasureError("no point was measured")
    keys = keys if keys is not None else [p.key for p in corners.points()]
    lines, fail, open_ = [], 0, 0
    for r in results:
        k = r.point.key
        figs = (f"cancel_db = {r.cancel_db:.2f} dB, cancel_k = {r.cancel_k:.1f} K, nf_1g_db = "
                f"{r.nf_db:.3f}, nf_1g_nocancel_db = {r.nf_nocancel_db:.3f}, nf_1g_cgonly_db = "
                f"{r.nf_cgonly_db:.3f}")
        if r.cancel_db <= limit:
            if k in rows:
                fail += 1
                lines.append(f"{k}: {figs}: met, but pending lists {KEY}:{k}: remove the row")
            else:
                lines.append(f"{k}: {figs}: met")
            continue
        if k not in rows:
            fail += 1
            lines.append(f"{k}: {figs}: FAIL, above {limit:g} dB and not in signoff/pending")
            continue
        stated = [float(x) for x in _DB.findall(rows[k])]
        if not any(abs(x - r.cancel_db) <= FIGURE_TOL_DB for x in stated):
            fail += 1
            lines.append(f"{k}: {figs}: FAIL, above {limit:g} dB; its pending row states "
                         f"{', '.join(f'{x:g} dB' for x in stated) or 'no figure'}, not "
                         f"{r.cancel_db:.2f} dB")
            continue
        open_ += 1
        lines.append(f"{k}: {figs}: open, above {limit:g} dB (signoff/pending {KEY}:{k})")
    measured = {r.point.key for r in results}
    for k in rows:
        if k not in keys:
            fail += 1
            lines.append(f"{KEY}:{k}: names no point of the limits file")
        elif k not in measured:
            fail += 1
            lines.append(f"{KEY}:{k}: that point was not measured")
    status = "FAIL" if fail else "OPEN" if open_ else "PASS"
    met = sum(r.cancel_db <= limit for r in results)
    lines.append(f"CANCEL {status} ({met} of {len(results)} points at or below {limit:g} dB)")
    return Verdict(status, lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=1)
    ap.add_argument("--pending", type=Path, default=PENDING)
    ap.add_argument("--build", type=Path, default=BUILD)
    ap.add_argument("--points", nargs="+", help="point keys (default: the 15)")
    a = ap.parse_args(argv)
    try:
        pts = [corners.point(k) for k in a.points] if a.points else corners.points()
        if not a.pending.is_file():
            raise MeasureError(f"{a.pending}: no pending file")
        rows = pending_rows(a.pending.read_text())
        results = measure_points(pts, a.build, a.jobs)
        v = judge(results, rows)
    except (MeasureError, ValueError, FileNotFoundError, RuntimeError) as e:
        print(f"cancel: {e}")
        print("CANCEL FAIL (the check could not run)")
        return 1
    print("\n".join(v.lines))
    return 1 if v.status == "FAIL" else 0


if __name__ == "__main__":
    sys.exit(main())
