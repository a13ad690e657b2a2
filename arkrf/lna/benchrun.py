"""Run one of the LNA's xschem benches at points of the 15, as signoff composes its decks: the
point's model lines (arkrf.lna.corners.header), then the bench's netlist with its cells as
xschem wrote it (build/xschem/BENCH.spice, `make netlist`), with the kit's ngspice start-up
that signoff gives sky130 (KIT_INIT).  For what signoff does not run: the cancel check's
disabled run and the settling study.
"""
from __future__ import annotations

from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from arkrf.lna import corners
from arkrf.lna.corners import Point
from arkrf.measure import MeasureError
from arkrf.spice import SpiceError, ngspice

ROOT = Path(__file__).resolve().parents[2]
NETLISTS = ROOT / "build" / "xschem"
# The kit's BSIM compatibility mode (its libs.tech/ngspice/spinit) and no model checks, as
# signoff starts ngspice for sky130: without hsa the noise bench's NF at ff_rl/85 C read 3.451
# against signoff's 3.465 dB
KIT_INIT = ("set ngbehavior=hsa", "set ng_nomodcheck")


def deck(bench: str, p: Point, netlists: Path = NETLISTS) -> str:
    f = Path(netlists) / f"{bench}.spice"
    if not f.is_file():
        raise MeasureError(f"{f}: no netlist of bench {bench} (run `make netlist` first)")
    return (f"* bench {bench} at {p.name} (arkrf.lna.benchrun)\n" + corners.header(p)
            + f.read_text())


def run(bench: str, p: Point, rundir: Path, netlists: Path = NETLISTS) -> Path:
    """Run the bench at p in rundir (its files land there); ngspice's output in run.log."""
    rundir = Path(rundir)
    try:
        out = ngspice(deck(bench, p, netlists), rundir, KIT_INIT)
    except SpiceError as e:
        raise MeasureError(str(e)) from None
    (rundir / "run.log").write_text(out)
    return rundir


def _run(args) -> Path:
    return run(*args)


def run_points(bench: str, points: list[Point], build: Path, jobs: int = 1,
               netlists: Path = NETLISTS) -> dict[Point, Path]:
    """One run a point in build/BENCH/<point key>, `jobs` at a time."""
    items = [(bench, p, Path(build) / bench / p.key, netlists) for p in points]
    if jobs <= 1 or len(items) == 1:
        return {it[1]: _run(it) for it in items}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        return {it[1]: d for it, d in zip(items, pool.map(_run, items))}
