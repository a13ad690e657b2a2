"""A copy of the project's sources with a planted patch applied, for the tests of the faults."""
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def patched_copy(tmp_path: Path, patch: Path) -> Path:
    """arkrf/, xschem/ and signoff/ (the limits file whose points the code reads) copied into
    tmp_path/copy, the patch applied there with `patch -p1`; its first line must say it is a
    deliberate test bug."""
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH: the planted case cannot be applied")
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    copy = tmp_path / "copy"
    for d in ("arkrf", "xschem", "signoff"):
        shutil.copytree(ROOT / d, copy / d, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    return copy
