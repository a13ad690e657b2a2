"""Run an ngspice deck in a run folder of its own (one thread, batch), for the tests."""
import re
import subprocess
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases" / "measure"


def ngspice(deck: str, rundir: Path) -> str:
    """Write `deck` to rundir/deck.sp, run it, return what ngspice printed.  ngspice goes on
    after many errors, so any 'Error' it prints fails here, as does a non-zero exit."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / "deck.sp").write_text(deck)
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=rundir, capture_output=True, text=True,
                       timeout=600)
    out = p.stdout + p.stderr
    assert p.returncode == 0 and not re.search(r"^\s*Error", out, re.M | re.I), out[-3000:]
    return p.stdout


def run_case(name: str, rundir: Path, **fill) -> Path:
    """Fill the {key} fields of the hand-case deck tests/cases/measure/NAME.sp, run it in
    rundir and return rundir."""
    text = (CASES / f"{name}.sp").read_text()
    for k, v in fill.items():
        assert "{" + k + "}" in text, f"{name}.sp has no field {{{k}}}"
        text = text.replace("{" + k + "}", str(v))
    left = re.findall(r"\{[a-z_0-9]+\}", text)
    assert not left, f"{name}.sp: fields left unfilled: {left}"
    ngspice(text, rundir)
    return Path(rundir)
