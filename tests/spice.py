"""The tests' ngspice runner (arkrf.spice) and the hand-case decks of the measurement code."""
import re
from pathlib import Path

from arkrf.spice import ngspice

CASES = Path(__file__).resolve().parent / "cases" / "measure"

__all__ = ["ngspice", "run_case"]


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
