"""scripts/time_generators.sh fails when it cannot read a figure: the DRC count or the number
of extracted devices.  Magic is replaced by a stand-in that writes what the script reads
(a GDS, a clean DRC report) and then fails, or writes nothing, on the extraction step."""
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

FAKE = """#!/usr/bin/env bash
# stand-in for magic: draw.tcl writes a GDS and a clean DRC report; ext.tcl does as MODE says
[[ $1 == --version ]] && { echo "fake magic"; exit 0; }
script=${@: -1}
case $script in
draw.tcl)
    top=$(sed -n 's/^gds write \\(.*\\)\\.gds$/\\1/p' draw.tcl | head -n1)
    : > "$top.gds"
    printf 'total 0\\nend\\n' > drc.txt ;;
ext.tcl)
    case $MODE in
    fail) exit 1 ;;
    none) ;;
    zero) echo "* no devices" > devices.spice ;;
    good) for i in 1 2 3; do echo "X$i d g s b sky130_fd_pr__nfet_01v8 w=3.5 l=0.15"; done > devices.spice ;;
    esac ;;
esac
exit 0
"""


def run(tmp_path, mode):
    fake = tmp_path / "magic"
    fake.write_text(FAKE)
    fake.chmod(0o755)
    env = {**os.environ, "MAGIC": str(fake), "MODE": mode, "RUNS": "1",
           "OUT": str(tmp_path / "timing"), "PYTHONPATH": str(ROOT)}
    return subprocess.run(["bash", str(ROOT / "scripts" / "time_generators.sh")], env=env,
                          capture_output=True, text=True, timeout=300)


@pytest.mark.parametrize("mode, why", [("fail", "device extraction failed"),
                                       ("none", "wrote no netlist")])
def test_unreadable_device_count_fails(tmp_path, mode, why):
    p = run(tmp_path, mode)
    assert p.returncode != 0
    assert why in p.stderr
    assert not (tmp_path / "timing" / "table.txt").read_text().strip()


@pytest.mark.parametrize("mode, count", [("zero", "0"), ("good", "3")])
def test_a_readable_count_is_written(tmp_path, mode, count):
    p = run(tmp_path, mode)
    assert p.returncode == 0, p.stderr
    rows = (tmp_path / "timing" / "table.txt").read_text().split("\n")
    assert [r.split()[-1] for r in rows if r] == [count, count]
