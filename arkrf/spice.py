"""Run an ngspice deck in a run folder of its own: batch mode, the deck's own `set
num_threads=1`, its printed output returned.  Used by the studies and the tests."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

TIMEOUT_S = 600   # a bound on a hung run; every deck here finishes in seconds


class SpiceError(RuntimeError):
    """ngspice failed: a non-zero exit, an error line, or no run at all."""


def ngspice(deck: str, rundir: Path, init: tuple[str, ...] = ()) -> str:
    """Write `deck` to rundir/deck.sp, run it, return what ngspice printed on stdout.
    init: lines of a .spiceinit that ngspice reads from rundir before the deck (its start-up
    settings).  ngspice goes on after many errors, so any line starting 'Error' fails here, as
    does a non-zero exit or a time-out."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / "deck.sp").write_text(deck)
    if init:
        (rundir / ".spiceinit").write_text("\n".join(init) + "\n")
    try:
        p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=rundir, capture_output=True,
                           text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{rundir}/deck.sp: ngspice ran past {TIMEOUT_S} s") from None
    out = p.stdout + p.stderr
    if p.returncode != 0 or re.search(r"^\s*Error", out, re.M | re.I):
        raise SpiceError(f"{rundir}/deck.sp: ngspice failed (exit {p.returncode}):\n"
                         f"{out[-3000:]}")
    return p.stdout
