"""Run Magic on a generated cell: draw it, save .mag and GDS, and count DRC errors in the full
rule style (`drc style drc(full)`), which holds the latch-up and well-tap rules that signoff
judges with.

One Magic process a cell, in a run folder of its own.  Anything that keeps the result from being
known is an error, never a pass: a missing magic binary or kit, a Tcl error, anything Magic
writes on stderr, a missing or garbled DRC report, a time-out.
"""
from __future__ import annotations

import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from arkrf.layout import Cell

# A hang is a failure, not a pass; the 700 um device draws and checks in well under this.
TIMEOUT_S = 1800


class MagicError(RuntimeError):
    pass


@dataclass
class MagicResult:
    cell: str
    rundir: Path
    drc_count: int
    drc_errors: list[tuple[str, int]]  # (Magic's rule text, number of error areas)
    gds: Path

    @property
    def mag(self) -> Path:
        return self.rundir / f"{self.cell}.mag"


def magicrc() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set: the sky130A kit is needed to run Magic")
    rc = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise MagicError(f"the kit's magicrc is missing: {rc}")
    return rc


def magic_binary() -> str:
    exe = shutil.which(os.environ.get("MAGIC", "magic"))
    if not exe:
        raise MagicError("magic is not on PATH (set MAGIC to its path)")
    return exe


def script(cell: Cell) -> str:
    """The whole Magic script: draw, flatten a copy, DRC it in the full style, write GDS."""
    return wrap(cell.tcl(), cell.name)


def wrap(body: str, top: str) -> str:
    """Tcl that runs `body` (which draws and saves cell `top`), writes its GDS, then DRCs a
    flattened copy in the full style and writes drc.txt; any Tcl error goes to stderr."""
    return f"""drc off
if {{[catch {{
{body}
load {top}
select top cell
gds write {top}.gds
flatten {top}__flat
load {top}__flat
select top cell
drc style drc(full)
drc check
drc catchup
# errors may lie just outside the cell's box (a tap's overlap, say): list them from a box
# grown well past it
box grow c 20um
set why [drc listall why]
set n [drc list count total]
set f [open drc.txt w]
puts $f "total $n"
foreach {{msg boxes}} $why {{ puts $f "rule [llength $boxes]\\t$msg" }}
puts $f "end"
close $f
}} err]}} {{ puts stderr "ARKRF-TCL-ERROR: $err" }}
quit -noprompt
"""


def parse_drc(text: str) -> tuple[int, list[tuple[str, int]]]:
    """Read drc.txt; raise on anything that is not the expected report."""
    lines = text.splitlines()
    if not lines or lines[-1] != "end":
        raise MagicError("DRC report is cut short (no 'end' line)")
    if not lines[0].startswith("total "):
        raise MagicError(f"DRC report does not start with a total: {lines[0]!r}")
    try:
        total = int(lines[0].split()[1])
    except (IndexError, ValueError):
        raise MagicError(f"DRC total is not a count: {lines[0]!r}") from None
    errors = []
    for ln in lines[1:-1]:
        head, sep, why = ln.partition("\t")
        parts = head.split()
        if not sep or len(parts) != 2 or parts[0] != "rule" or not parts[1].isdigit():
            raise MagicError(f"DRC report line not understood: {ln!r}")
        errors.append((why, int(parts[1])))
    areas = sum(n for _, n in errors)
    if (total == 0) != (areas == 0):
        raise MagicError(f"DRC report disagrees with itself: total {total}, {areas} error areas")
    return areas, errors


def run(cell: Cell, rundir: Path) -> MagicResult:
    """Draw `cell` in Magic in `rundir` (made empty first) and DRC it in the full style."""
    exe = magic_binary()
    rc = magicrc()
    rundir = Path(rundir)
    if rundir.exists():
        shutil.rmtree(rundir)
    rundir.mkdir(parents=True)
    (rundir / "draw.tcl").write_text(script(cell))
    try:
        p = subprocess.run([exe, "-dnull", "-noconsole", "-rcfile", str(rc), "draw.tcl"],
                           cwd=rundir, stdin=subprocess.DEVNULL, capture_output=True,
                           text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MagicError(f"magic timed out after {TIMEOUT_S} s on {cell.name}") from None
    (rundir / "magic.out").write_text(p.stdout)
    (rundir / "magic.err").write_text(p.stderr)
    if p.returncode != 0:
        raise MagicError(f"magic exited {p.returncode} on {cell.name}: {p.stderr.strip()}")
    if p.stderr.strip():
        # Magic reports bad layers, usage errors and Tcl errors on stderr and goes on
        raise MagicError(f"magic reported errors on {cell.name}: {p.stderr.strip()}")
    report = rundir / "drc.txt"
    if not report.is_file():
        raise MagicError(f"magic wrote no DRC report for {cell.name}")
    count, errors = parse_drc(report.read_text())
    gds = rundir / f"{cell.name}.gds"
    if not gds.is_file():
        raise MagicError(f"magic wrote no GDS for {cell.name}")
    return MagicResult(cell.name, rundir, count, errors, gds)
