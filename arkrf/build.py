"""Draw primitive instances in Magic and write their schematics.

    python3 -m arkrf.build [--jobs N] [--out build] [CELL ...]

One Magic process a cell, each in its own run folder build/layout/CELL/, several at a time.
Writes build/mag/*.mag (the cell and its subcells), build/gds/CELL.gds, build/spice/CELL.spice
and build/layout/drc.txt (the full-style DRC count of each cell).  Exits 1 when a cell cannot
be drawn or has a DRC error.
"""
from __future__ import annotations

import argparse
import os
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from arkrf import magic
from arkrf.instances import BY_NAME, INSTANCES


def draw(name: str, out: str) -> tuple[str, int, list, str]:
    inst = BY_NAME[name]
    out_p = Path(out)
    try:
        res = magic.run(inst.cell(), out_p / "layout" / name)
    except (magic.MagicError, ValueError) as e:
        return name, -1, [], str(e)
    for mag in res.rundir.glob("*.mag"):
        if not mag.name.endswith("__flat.mag"):
            shutil.copy(mag, out_p / "mag" / mag.name)
    shutil.copy(res.gds, out_p / "gds" / res.gds.name)
    (out_p / "spice" / f"{name}.spice").write_text(inst.spice())
    return name, res.drc_count, res.drc_errors, ""


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*", help="instances to draw (default: all)")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--out", default="build")
    a = ap.parse_args(argv)
    names = a.cells or [i.name for i in INSTANCES]
    unknown = [n for n in names if n not in BY_NAME]
    if unknown:
        print(f"unknown instance: {', '.join(unknown)}", file=sys.stderr)
        return 2
    out = Path(a.out)
    for d in ("mag", "gds", "spice", "layout"):
        (out / d).mkdir(parents=True, exist_ok=True)
    bad = 0
    lines = []
    with ProcessPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        for name, count, errors, err in ex.map(draw, names, [str(out)] * len(names)):
            if err:
                bad += 1
                lines.append(f"{name}\tERROR\t{err}")
            else:
                bad += count != 0
                why = "; ".join(f"{w} x{n}" for w, n in errors)
                lines.append(f"{name}\t{count}\t{why}")
    report = "\n".join(lines) + "\n"
    (out / "layout" / "drc.txt").write_text("cell\tfull-style DRC errors\n" + report)
    sys.stdout.write(report)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
