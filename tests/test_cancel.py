"""The project's own cancel check (arkrf/lna/cancel.py) and the noise bench's disabled copy.

- The verdict: a point just past -12 dB fails unless signoff/pending lists it with its figure;
  a stale figure, a row under a point that is met, a row naming no point and a missing or
  garbled input fail; the order of the points changes nothing.
- The disabled copy (arkrf.lna.block.cgonly, xschem/benches/lna_cgonly.sch) differs from the
  block in CC2's far end and the dummy (DM2 with its copy of RB2) alone, in the instance list
  and in xschem's netlists.
- At tt 27 C the bench's cancellation figures against the sizing's network with the same
  disabled run (arkrf.lna.sizing.cancellation), a second computation.
- The planted case (tests/cases/faults/cancel_unbalanced.patch) applies to the block's
  description, sets R1 to 0.7 of its value and nothing else, and fails the check at tt 27 C
  near the hand value of 20 log10(0.3/0.7) = -7.36 dB.
"""
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from arkrf import xschem
from arkrf.lna import block, cancel, corners, sizing
from arkrf.lna.devices import Requests, Res, measure
from arkrf.measure import MeasureError
from patching import patched_copy
from test_lna_schematic import _devices

ROOT = Path(__file__).resolve().parents[1]
T27 = corners.typical()
PATCH = ROOT / "tests" / "cases" / "faults" / "cancel_unbalanced.patch"
KEYS = [p.key for p in corners.points()]


def result(name: str, db: float) -> cancel.PointResult:
    return cancel.PointResult(corners.point(name), db, 90.0, 2.4, 3.1, 7.2)


# ---- the verdict --------------------------------------------------------------------------

@pytest.mark.parametrize("db, status", [(-12.01, "PASS"), (-12.0, "PASS"), (-11.99, "FAIL")])
def test_a_point_just_past_the_limit_fails_without_a_row(db, status):
    v = cancel.judge([result("tt_27", -18.0), result("ff_rl_85", db)], {}, keys=KEYS)
    assert v.status == status, v.lines
    assert v.lines[-1].startswith(f"CANCEL {status}")


@pytest.mark.parametrize("stated, status", [("-7.87", "OPEN"), ("-7.80", "OPEN"),
                                            ("-7.96", "OPEN"), ("-7.75", "FAIL"),
                                            ("-8.00", "FAIL")])
def test_a_listed_miss_is_open_only_with_its_figure(stated, status):
    rows = {"ff_rl_85": f"unmet: cancel_db {stated} dB against -12 dB"}
    v = cancel.judge([result("tt_27", -18.0), result("ff_rl_85", -7.87)], rows, keys=KEYS)
    assert v.status == status, v.lines


def test_the_limit_s_own_figure_in_a_row_is_not_the_point_s():
    # "-12 dB" in the reason is the limit, not a stated figure: a miss at -11.95 stays a fail
    rows = {"ff_rl_85": "unmet against -12 dB"}
    v = cancel.judge([result("ff_rl_85", -11.95)], rows, keys=KEYS)
    assert v.status == "FAIL"


@pytest.mark.parametrize("order", [0, 1])
def test_the_order_of_the_points_changes_nothing(order):
    rs = [result("tt_27", -18.0), result("ss_rl_85", -9.85), result("ff_rh_m40", -12.5)]
    if order:
        rs.reverse()
    v = cancel.judge(rs, {"ss_rl_85": "cancel_db -9.85 dB"}, keys=KEYS)
    assert v.status == "OPEN"
    assert v.lines[-1] == "CANCEL OPEN (2 of 3 points at or below -12 dB)"


def test_rows_under_nothing_or_no_point_fail():
    rs = [result("tt_27", -18.0)]
    assert "remove the row" in cancel.judge(rs, {"tt_27": "cancel_db -18 dB"}, keys=KEYS).lines[0]
    v = cancel.judge(rs, {"tt_99": "cancel_db -9 dB"}, keys=KEYS)
    assert v.status == "FAIL" and any("names no point" in ln for ln in v.lines)
    v = cancel.judge(rs, {"ss_rl_85": "cancel_db -9 dB"}, keys=KEYS)
    assert v.status == "FAIL" and any("not measured" in ln for ln in v.lines)
    with pytest.raises(MeasureError, match="no point"):
        cancel.judge([], {}, keys=KEYS)


def test_pending_rows_are_read_strictly():
    text = ("# comment\nopen:cancel:ss_rl_85   unmet: cancel_db -9.85 dB\n"
            "open:cancelled_thing   another project's row\nlna:spec:nf   not built\n")
    assert cancel.pending_rows(text) == {"ss_rl_85": "unmet: cancel_db -9.85 dB"}
    with pytest.raises(MeasureError, match="names no point"):
        cancel.pending_rows("open:cancel   no point\n")
    with pytest.raises(MeasureError, match="twice"):
        cancel.pending_rows("open:cancel:tt_27 a\nopen:cancel:tt_27 b\n")


def test_a_missing_input_fails_the_check(tmp_path):
    p = subprocess.run([sys.executable, "-m", "arkrf.lna.cancel", "--pending",
                        str(tmp_path / "none")], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 1 and p.stdout.splitlines()[-1].startswith("CANCEL FAIL")
    with pytest.raises(MeasureError, match="make netlist"):
        cancel.measure_point(T27, tmp_path / "build", netlists=tmp_path)


# ---- the disabled copy -------------------------------------------------------------------

@pytest.fixture(scope="module")
def design(sized):
    return sized


def test_the_copy_differs_in_cc2_s_far_end_and_the_dummy_alone(design):
    insts = block.instances(design[0])
    copy = block.cgonly(insts)
    by, cby = {i.name: i for i in insts}, {i.name: i for i in copy}
    assert set(cby) - set(by) == {"DM2", "DRB2"} and set(by) <= set(cby)
    changed = [n for n in by if (by[n].dev, by[n].pins) != (cby[n].dev, cby[n].pins)]
    assert changed == ["CC2"]
    assert cby["CC2"].pins == ("g2d", "IN") and by["CC2"].pins == ("g2", "IN")
    assert cby["DM2"].dev == by["M2"].dev and cby["DM2"].pins == ("dd2", "g2d", "VSS", "VSS")
    assert cby["DRB2"].dev == by["RB2"].dev and set(cby["DRB2"].pins[:2]) == {"g2d", "vb2"}
    # g2d and dd2 are new nets of the copy alone
    nets = {n for i in insts for n in i.pins}
    assert not nets & set(block.CGONLY_NETS)


def test_the_copy_refuses_a_block_it_does_not_know(design):
    insts = [i for i in block.instances(design[0]) if i.name != "RB2"]
    with pytest.raises(ValueError, match="no RB2"):
        block.cgonly(insts)


def _subckt(text: str, name: str) -> str:
    start = text.index(f".subckt {name} ")
    return text[start:text.index(".ends", start)]


def test_xschem_s_netlists_differ_in_the_same_way(tmp_path):
    out = tmp_path / "x"
    lna = _devices(xschem.netlist(ROOT / "xschem" / "lna.sch", out, top_subckt=True).read_text())
    bench = xschem.netlist(ROOT / "xschem" / "benches" / "noise_cgonly.sch", out,
                           top_subckt=False).read_text()
    cg = _devices(_subckt(bench, block.CGONLY))
    assert set(cg) - set(lna) == {"XDM2", "XDRB2"}
    assert [k for k in lna if lna[k] != cg[k]] == ["XCC2"]
    assert cg["XCC2"]["nets"] == ["g2d", "IN"]
    assert cg["XDM2"]["p"] == lna["XM2"]["p"] and cg["XDRB2"]["p"] == lna["XRB2"]["p"]
    # the bench holds g2 and the dummy's drain, and measures the disabled run's noise
    assert "cg2 xdut.g2 0 1u" in bench and "vdd2 xdut.dd2 0 dc 0" in bench
    assert "alter vdd2 dc = vcas" in bench


# ---- second computations at tt 27 C ------------------------------------------------------

@pytest.fixture(scope="module")
def bench_t27(tmp_path_factory):
    if not (cancel.benchrun.NETLISTS / "noise_cgonly.spice").is_file():
        pytest.fail("build/xschem has no netlists: run `make netlist` first")
    return cancel.measure_point(T27, tmp_path_factory.mktemp("cancel"))


def test_cancellation_against_the_sizing_s_network(design, bench_t27):
    h = sizing.cancellation(design[1])
    b = bench_t27
    for name, v, hv in (("cancel_db", b.cancel_db, h.cancel_db), ("cancel_k", b.cancel_k, h.cancel_k),
                        ("nf_1g_db", b.nf_db, h.nf_db),
                        ("nf_1g_nocancel_db", b.nf_nocancel_db, h.nf_nocancel_db),
                        ("nf_1g_cgonly_db", b.nf_cgonly_db, h.nf_cgonly_db)):
        print(f"{name} = {v:.3f} (sizing's network {hv:.3f})")
    # the network has ideal bias and M1's channel noise alone; the bench the block's bias and
    # all of M1's noise.  A factor of 2 in M1's noise power is 3 dB of cancel_db; a swapped
    # sense (enabled over disabled read the other way) turns -18 dB into +18 dB
    assert b.cancel_db == pytest.approx(h.cancel_db, abs=1.5)
    assert b.cancel_k == pytest.approx(h.cancel_k, rel=0.10)
    assert b.nf_nocancel_db == pytest.approx(h.nf_nocancel_db, abs=0.2)
    assert b.nf_cgonly_db == pytest.approx(h.nf_cgonly_db, abs=0.3)
    assert b.cancel_db <= cancel.LIMIT_DB


# ---- the planted case ----------------------------------------------------------------------

def _patched_copy(tmp_path: Path) -> Path:
    return patched_copy(tmp_path, PATCH)


def test_the_planted_case_changes_r1_alone_to_0_7_of_its_value(design, tmp_path):
    copy = _patched_copy(tmp_path)
    clean = (ROOT / "arkrf" / "lna" / "block.py").read_text().splitlines()
    bad = (copy / "arkrf" / "lna" / "block.py").read_text().splitlines()
    diff = [(a, b) for a, b in zip(clean, bad) if a != b]
    assert len(clean) == len(bad) and len(diff) == 1 and 'Inst("R1"' in diff[0][1]
    r1 = design[0].r1
    data = measure(Requests(res=[r1, Res(2.85, 1.815, 2)]), T27, tmp_path / "r")
    ratio = data.res[1].r / data.res[0].r
    print(f"r1_ratio = {ratio:.4f} (0.7)")
    assert ratio == pytest.approx(0.7, abs=0.005)
    assert 'Res(2.85, 1.815, 2)' in diff[0][1]


def test_the_planted_case_fails_the_check(tmp_path):
    copy = _patched_copy(tmp_path)
    env = {**os.environ, "PYTHONPATH": str(copy)}
    subprocess.run([sys.executable, "-m", "arkrf.lna.schematic"], cwd=copy, env=env, check=True,
                   capture_output=True)
    for sch in ("noise", "noise_cgonly"):
        # the copy's own netlister, which reads the copy's xschem/ folder
        subprocess.run([sys.executable, "-m", "arkrf.xschem", "netlist",
                        f"xschem/benches/{sch}.sch", "build/xschem"], cwd=copy, env=env,
                       check=True, capture_output=True)
    pending = tmp_path / "pending"
    pending.write_text("# no listed miss\n")
    r = cancel.measure_point(T27, tmp_path / "run", netlists=copy / "build" / "xschem")
    clean = cancel.measure_point(T27, tmp_path / "clean")
    # by hand the fault leaves 0.3/0.7 of the common-gate path's M1 noise uncancelled; the
    # clean block's own residual r0 adds to it at some phase, so the planted residual lies
    # between |0.3/0.7 - r0| and 0.3/0.7 + r0 (R1's Y level and M1's Vds move too: 0.5 dB)
    r0 = 10 ** (clean.cancel_db / 20)
    lo, hi = (20 * math.log10(abs(0.3 / 0.7 - r0)), 20 * math.log10(0.3 / 0.7 + r0))
    print(f"planted_cancel_db = {r.cancel_db:.2f} (hand {lo:.2f} to {hi:.2f}, the clean block "
          f"{clean.cancel_db:.2f})")
    assert lo - 0.5 <= r.cancel_db <= hi + 0.5
    v = cancel.judge([r], {}, keys=KEYS)
    assert v.status == "FAIL"
