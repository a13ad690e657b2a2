"""Run a hand-case deck of tests/cases/measure in a run folder of its own."""
import re
import subprocess
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases" / "measure"


def run_case(name: str, rundir: Path, **fill) -> Path:
    """Fill the deck's {key} fields, run it in ngspice (one thread, batch) in rundir, and
    return rundir.  ngspice goes on after many errors, so any 'Error' it prints fails here."""
    text = (CASES / f"{name}.sp").read_text()
    for k, v in fill.items():
        assert "{" + k + "}" in text, f"{name}.sp has no field {{{k}}}"
        text = text.replace("{" + k + "}", str(v))
    left = re.findall(r"\{[a-z_0-9]+\}", text)
    assert not left, f"{name}.sp: fields left unfilled: {left}"
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / "deck.sp").write_text(text)
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=rundir, capture_output=True, text=True,
                       timeout=600)
    out = p.stdout + p.stderr
    assert p.returncode == 0 and not re.search(r"^\s*Error", out, re.M | re.I), out[-3000:]
    return rundir
