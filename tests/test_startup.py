"""The startup bench's post and study (arkrf/lna/startup.py, arkrf/lna/startup_study.py;
architecture 2.1, DR-7, DR-11, DR-19).

- Synthetic records (op.txt, slow.txt, fast.txt as the deck writes them): each ratio by hand;
  the least and the greatest found whichever ramp and value hold them; a value moving just
  under and just over the settling tolerance; an unsettled value left undecided (fails) or
  decided by a settled ratio under the row's limit (prints); an operating-point value just
  under and just over its floor; a missing file, a NaN, a short record and a missing vector.
- The row's limit is the locked table's; a garbled table fails.
- The bench's operating point is the sp bench's: both run at tt 27 C, the reference's
  current and OUT's level agree.
- The planted fault (tests/cases/faults/reference_held_dead.patch) applies to the sheet as it
  is, removes the start-up and adds the pull-down; the study's copy removes exactly MS1-MS3.
"""
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from arkrf import xschem
from arkrf.lna import benchrun, corners, startup, startup_study
from arkrf.measure import MeasureError, read_figures, read_wrdata
from arkrf.spice import ngspice
from patching import patched_copy

ROOT = Path(__file__).resolve().parents[1]
LIVE = {w.name: (1e-4 if w.unit == "A" else 0.8) for w in startup.WATCH}
LIMIT = 0.9


def write(path: Path, names: list[str], rows: list[list[float]], scale: str = "time"):
    lines = [" ".join([scale, *names])]
    lines += [" ".join(f"{x:.12e}" for x in r) for r in rows]
    path.write_text("\n".join(lines) + "\n")


def records(d: Path, settled=None, before=None, op=None, end_ns=None, skip=()):
    """op.txt with LIVE (or op), and each ramp's record ending at `settled` (a dict of ratio by
    'ramp name'), the point CHECK_NS earlier at `before` (default the same)."""
    settled, before, op = settled or {}, before or {}, {**LIVE, **(op or {})}
    d.mkdir(parents=True, exist_ok=True)
    watch = [w for w in startup.WATCH if w.name not in skip]
    names = [w.vector for w in watch]
    # op.txt: an op plot has no scale of its own; ngspice writes a node's level first
    write(d / "op.txt", names, [[op["vref"]] + [op[w.name] for w in watch]], scale="xdut.vref")
    for ramp, ramp_ns in startup.RAMPS_NS.items():
        end = (end_ns or (ramp_ns + startup.HOLD_NS)) * 1e-9
        t = [1e-11, end - startup.CHECK_NS * 1e-9, end]
        rows = []
        for i, tt in enumerate(t):
            row = [tt]
            for w in watch:
                r_end = settled.get(f"{ramp} {w.name}", 1.0)
                r_before = before.get(f"{ramp} {w.name}", r_end)
                r = 0.0 if i == 0 else (r_before if i == 1 else r_end)
                sign = -1 if w.vector.endswith("pfet_01v8[id]") else 1   # a pfet's id < 0
                row.append(sign * r * op[w.name])
            rows.append(row)
        write(d / f"{ramp}.txt", names, rows)
    return d


def test_ratios_by_hand(tmp_path):
    f = startup.ratios(records(tmp_path, {"slow beta": 0.95, "fast out": 1.02}), limit=LIMIT)
    assert f["startup_slow_beta"] == pytest.approx(0.95)
    assert f["startup_fast_out"] == pytest.approx(1.02)
    assert f["startup_fast_tail"] == pytest.approx(1.0)      # the pfet's negative id
    assert f["iref_ratio"] == pytest.approx(0.95)
    assert f["iref_ratio_max"] == pytest.approx(1.02)
    assert f["startup_unsettled"] == 0
    assert len([k for k in f if k.startswith(("startup_slow_", "startup_fast_"))]) == \
        2 * len(startup.WATCH)


@pytest.mark.parametrize("low, high", [("slow vb2", "fast m4"), ("fast m4", "slow vb2")])
def test_least_and_greatest_in_either_order(tmp_path, low, high):
    f = startup.ratios(records(tmp_path, {low: 0.91, high: 1.3}), limit=LIMIT)
    assert f["iref_ratio"] == pytest.approx(0.91)
    assert f["iref_ratio_max"] == pytest.approx(1.3)
    assert f[f"startup_{low.replace(' ', '_')}"] == pytest.approx(0.91)


@pytest.mark.parametrize("moved, settled", [(0.0049, True), (0.0051, False)])
def test_settling_just_past_its_tolerance(tmp_path, moved, settled):
    rec = records(tmp_path, {"fast branch": 1.0}, {"fast branch": 1.0 - moved})
    if settled:
        f = startup.ratios(rec, limit=LIMIT)
        assert f["startup_fast_branch"] == pytest.approx(1.0)
    else:
        # every settled ratio holds the limit: the unsettled one leaves the least undecided
        with pytest.raises(MeasureError, match="undecided"):
            startup.ratios(rec, limit=LIMIT)


def test_an_unsettled_value_beside_a_dead_reference_is_decided(tmp_path):
    # a dead reference (settled, at 1e-6 of its live value) decides the row whatever the
    # drifting ones do; the drifting one prints no ratio
    rec = records(tmp_path, {"slow beta": 1e-6, "slow m4": 0.05}, {"slow m4": 0.03})
    f = startup.ratios(rec, limit=LIMIT)
    assert f["iref_ratio"] == pytest.approx(1e-6)
    assert "startup_slow_m4" not in f and f["startup_unsettled"] == 1


@pytest.mark.parametrize("least, ok", [(0.8999, True), (0.9001, False)])
def test_undecided_just_either_side_of_the_limit(tmp_path, least, ok):
    rec = records(tmp_path, {"slow vc": least, "fast out": 0.5}, {"fast out": 0.4})
    if ok:
        assert startup.ratios(rec, limit=LIMIT)["iref_ratio"] == pytest.approx(least)
    else:
        with pytest.raises(MeasureError, match="undecided"):
            startup.ratios(rec, limit=LIMIT)


@pytest.mark.parametrize("name, value, ok", [("beta", 1.01e-6, True), ("beta", 0.99e-6, False),
                                             ("out", 0.0101, True), ("out", 0.0099, False)])
def test_a_dead_operating_point_fails(tmp_path, name, value, ok):
    rec = records(tmp_path, op={name: value})
    if ok:
        startup.ratios(rec, limit=LIMIT)
    else:
        with pytest.raises(MeasureError, match="dead operating point"):
            startup.ratios(rec, limit=LIMIT)


def test_missing_garbled_and_short_records_fail(tmp_path):
    rec = records(tmp_path / "a")
    (rec / "fast.txt").unlink()
    with pytest.raises(MeasureError, match="no such"):
        startup.ratios(rec, limit=LIMIT)
    rec = records(tmp_path / "b")
    text = (rec / "slow.txt").read_text().splitlines()
    text[-1] = text[-1].replace(text[-1].split()[2], "nan", 1)
    (rec / "slow.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):
        startup.ratios(rec, limit=LIMIT)
    rec = records(tmp_path / "c", end_ns=startup.RAMPS_NS["fast"] + startup.HOLD_NS - 100)
    with pytest.raises(MeasureError, match="record runs"):
        startup.ratios(rec, limit=LIMIT)
    rec = records(tmp_path / "d", skip=("vc",))
    with pytest.raises(MeasureError, match="no vector"):
        startup.ratios(rec, limit=LIMIT)


def test_the_post_prints_nothing_but_the_reason_on_a_failure(tmp_path):
    rec = records(tmp_path, op={"beta": 0.0})
    p = subprocess.run([shutil.which("python3") or "python3", "-m", "arkrf.lna.startup",
                        str(rec)], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 1 and p.stdout == "" and "dead operating point" in p.stderr


def test_the_limit_is_the_locked_table_s(tmp_path):
    assert startup.row_min() == 0.9
    bad = tmp_path / "limits.toml"
    bad.write_text("[[spec]]\nname = 'startup'\nmin = \n")
    with pytest.raises(MeasureError):
        startup.row_min(limits=bad)
    bad.write_text("[[spec]]\nname = 'gain'\nmin = 15\n")
    with pytest.raises(MeasureError, match="no row 'startup'"):
        startup.row_min(limits=bad)


# ---- the bench against the sp bench, and the planted fault -----------------------------------

def test_the_operating_point_is_the_sp_bench_s(tmp_path):
    p = corners.typical()
    sp = benchrun.run("sp", p, tmp_path / "sp")
    su = benchrun.run("startup", p, tmp_path / "startup")
    s = read_figures((sp / "run.log").read_text(), ["iref_ua", "vout_v"])
    f = startup.ratios(su)
    op = {w.name: abs(float(read_wrdata(su / "op.txt")[w.vector][0]))
          for w in startup.WATCH}
    print(f"startup_op_beta_ua = {op['beta'] * 1e6:.4f} (sp bench's iref_ua {s['iref_ua']:.4f})")
    print(f"startup_op_out_v = {op['out']:.5f} (sp bench's vout_v {s['vout_v']:.5f})")
    assert op["beta"] * 1e6 == pytest.approx(s["iref_ua"], rel=1e-3)
    assert op["out"] == pytest.approx(s["vout_v"], abs=1e-4)
    assert f["iref_ratio"] >= 0.9 and f["startup_unsettled"] == 0


def test_the_fault_patch_applies_and_removes_the_start_up(tmp_path):
    copy = patched_copy(tmp_path, ROOT / "tests" / "cases" / "faults" /
                        "reference_held_dead.patch")
    text = (copy / "xschem" / "lna.sch").read_text()
    for name in startup_study.START_UP:
        assert f"name={name} " not in text
    assert "lab=st}" not in text
    assert "name=RDEAD W=0.35 L=175" in text and "lab=nref}" in text
    # xschem netlists the patched sheet: no net is left undriven
    net = xschem.netlist(copy / "xschem" / "lna.sch", tmp_path / "net", top_subckt=True)
    assert "XRDEAD VSS nref VSS" in net.read_text()


def test_the_study_s_copy_removes_exactly_the_start_up():
    net = (ROOT / "build" / "xschem" / "startup.spice")
    if not net.is_file():
        pytest.fail(f"{net}: no startup netlist (make netlist)")
    text = net.read_text()
    bare = startup_study.without_start_up(text)
    gone = set(text.splitlines()) - set(bare.splitlines())
    assert {ln.split()[0] for ln in gone if not ln.startswith("+")} == {"XMS1", "XMS2", "XMS3"}
    with pytest.raises(MeasureError, match="each must be there once"):
        startup_study.without_start_up(bare)


def test_the_study_reads_the_reference_as_the_post_does(tmp_path):
    r = startup_study.reference(records(tmp_path / "a", {"slow beta": 1e-5, "fast beta": 0.97}))
    assert (r.slow, r.fast) == (pytest.approx(1e-5), pytest.approx(0.97)) and not r.starts
    # a reference that has not settled after one ramp is no figure
    rec = records(tmp_path / "b", {"fast beta": 0.95}, {"fast beta": 0.9})
    with pytest.raises(MeasureError):
        startup_study.reference(rec)


def test_the_faulted_copy_s_operating_point_is_the_live_one(tmp_path):
    # The planted fault's reference has other DC states.  With the bench's start of the
    # iteration (NODESET) its operating point at tt/-40 C is the live one: the block's beta
    # less RDEAD's pull (66 uA in settling attempt 2's copy), not the intermediate state that
    # the unguided iteration found there (5.8 uA) nor the dead one (under 1 uA)
    net = ROOT / "build" / "xschem" / "startup.spice"
    if not net.is_file():
        pytest.fail(f"{net}: no startup netlist (make netlist)")
    text = startup_study.without_start_up(net.read_text())
    assert ".nodeset v(xdut.nref)=1 v(xdut.pref)=0.45" in text
    lines = text.splitlines()
    ends = next(i for i, ln in enumerate(lines) if i > lines.index(".subckt lna IN OUT VDD VSS")
                and ln.strip() == ".ends")
    lines.insert(ends, "XRDEAD VSS nref VSS sky130_fd_pr__res_high_po W=0.35 L=175 mult=1 m=1")
    deck = "\n".join(lines) + "\n"
    a, b = deck.index(".control"), deck.index(".endc")
    deck = (deck[:a] + ".control\nop\nlet q = @m.xdut.xmn2.msky130_fd_pr__nfet_01v8[id]\n"
            'echo "beta_ua = $&q"\n' + deck[b:])
    p = corners.point("tt_m40")
    out = ngspice(corners.header(p) + deck, tmp_path, benchrun.KIT_INIT)
    beta = read_figures(out, ["beta_ua"])["beta_ua"] * 1e6
    print(f"faulted_op_beta_ua = {beta:.2f} (tt/-40 C)")
    assert beta > 30
