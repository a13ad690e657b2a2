"""The noise bench (xschem/benches/noise.sch) at tt 27 C against second computations, and the
planted fault m2_half_width.

- NF at 1 GHz against the sizing's prediction (arkrf.lna.sizing, the core's network with ideal
  bias), and each line of architecture 3.4 that both give: M2, R1, M4.
- M2's and R1's lines against their hand relations (architecture 3.1): gamma/(gm2 Rs) with
  M2's gate divider, and 1/A1.
- The bench's shares add up to F - 1, and the grouping leaves no device out.
- tests/cases/faults/m2_half_width.patch applies to the block's description and halves M2's
  fingers, nothing else (signoff's faults check runs it through the nf row).
"""
import shutil
import subprocess
from pathlib import Path

import pytest

from arkrf.lna import benchrun, corners, sizing
from arkrf.measure import __main__ as measure_cli
from arkrf.measure import read_figures

ROOT = Path(__file__).resolve().parents[1]
T27 = corners.typical()
PARTS = ["--part", "m1=xdut.xm1", "--part", "m2=xdut.xm2", "--part", "m3=xdut.xm3",
         "--part", "m4=xdut.xm4", "--part", "r1=xdut.xr1", "--part", "l_loss=rlsh",
         "--rest", "bias_loop=xdut"]


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    if not (benchrun.NETLISTS / "noise.spice").is_file():
        pytest.fail("build/xschem has no netlists: run `make netlist` first")
    d = benchrun.run("noise", T27, tmp_path_factory.mktemp("noise"))
    return d


def figures(d: Path, capsys) -> dict:
    assert measure_cli.main(["noise", str(d / "noise.txt"), *PARTS]) == 0
    return read_figures(capsys.readouterr().out)


def test_the_post_line_of_signoff_s_noise_bench_names_these_groups():
    # the test reads the bench as signoff does: the same groups
    toml = (ROOT / "signoff" / "lna.toml").read_text()
    assert " ".join(PARTS) in toml


def test_nf_and_lines_against_the_sizing(sized, bench, capsys):
    d, parts = sized
    f = figures(bench, capsys)
    pred = sizing.figures(parts, d.i1, d.ch.i2, 1e-3, d.ch.vc)
    lines = sizing.lines(pred)
    print(f"nf_1g_db = {f['nf_1g_db']:.3f} (sizing {pred.nf_1g_db:.3f})")
    for name in ("m2", "r1", "m4"):
        print(f"fm1_{name} = {f['fm1_' + name]:.4f} (sizing {lines[name]:.4f})")
    # the sizing's core has ideal bias and no bias or loop devices (0.034 of F - 1 in the
    # bench), the bench the block's own: 0.2 dB.  F - 1 doubled reads 3.9 dB against 2.4
    assert f["nf_1g_db"] == pytest.approx(pred.nf_1g_db, abs=0.2)
    for name in ("m2", "r1", "m4"):
        assert f["fm1_" + name] == pytest.approx(lines[name], rel=0.05), name


@pytest.mark.xfail(strict=True, reason="listed miss open:noise_m2_hand_line: on the block with "
                   "the pull-up M2's share reads 0.394 against the hand gamma/(gm2 k2^2 Rs) "
                   "0.353 (10 %); the hand relation takes the two paths as balanced, which the "
                   "adopted block is not at tt 27 C (cancel_db -14.6 dB)")
def test_m2_and_r1_against_their_hand_relations(sized, bench, capsys):
    d, parts = sized
    f = figures(bench, capsys)
    a1 = sizing.input_conductance(parts.m1, parts.r1) * parts.r1
    hand = sizing.hand_lines(parts, a1)
    print(f"fm1_m2 = {f['fm1_m2']:.4f} (hand gamma/(gm2 k2^2 Rs) {hand['m2']:.4f})")
    print(f"fm1_r1 = {f['fm1_r1']:.4f} (hand 1/A1 {hand['r1']:.4f}, A1 = {a1:.3f})")
    # the hand relations leave out the match's own loading and M1's output conductance
    # (a few %); a factor of 2 or a line read for another device is far outside 10 %
    assert f["fm1_m2"] == pytest.approx(hand["m2"], rel=0.10)
    assert f["fm1_r1"] == pytest.approx(hand["r1"], rel=0.10)


def test_the_shares_add_up_to_f_minus_1(bench, capsys):
    f = figures(bench, capsys)
    total = sum(v for k, v in f.items() if k.startswith("fm1_"))
    fm1 = 10 ** (f["nf_1g_db"] / 10) - 1
    print(f"fm1_total = {total:.5f} (F - 1 = {fm1:.5f})")
    assert total == pytest.approx(fm1, rel=0.01)
    assert f["nf_max_db"] >= f["nf_1g_db"]


def test_a_device_left_out_of_every_group_fails(bench, capsys):
    # no --rest: the bias and loop devices are in no group
    assert measure_cli.main(["noise", str(bench / "noise.txt"), *PARTS[:-2]]) == 1
    assert "in no group" in capsys.readouterr().err


def test_the_m2_half_width_patch_halves_m2_alone(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH: the planted fault cannot be applied")
    patch = ROOT / "tests" / "cases" / "faults" / "m2_half_width.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    (tmp_path / "arkrf" / "lna").mkdir(parents=True)
    shutil.copy(ROOT / "arkrf" / "lna" / "block.py", tmp_path / "arkrf" / "lna" / "block.py")
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    clean = (ROOT / "arkrf" / "lna" / "block.py").read_text().splitlines()
    bad = (tmp_path / "arkrf" / "lna" / "block.py").read_text().splitlines()
    diff = [(a, b) for a, b in zip(clean, bad) if a != b]
    assert len(clean) == len(bad) and len(diff) == 1
    assert 'Inst("M2", _fingers(ch.m2, ch.m2.m // 2)' in diff[0][1]


# ---- the noise study's reading ---------------------------------------------------------

@pytest.mark.parametrize("order", [0, 1])
def test_the_study_takes_the_greatest_in_either_order(order):
    from arkrf.lna import noise_study
    a, b = corners.point("tt/27"), corners.point("ff_rl/85")
    pts = [(a, {"nf_1g_db": 2.37}), (b, {"nf_1g_db": 3.47})]
    if order:
        pts.reverse()
    assert noise_study.worst(dict(pts), "nf_1g_db") == (b, 3.47)
    with pytest.raises(ValueError, match="no point"):
        noise_study.worst({}, "nf_1g_db")


def test_the_study_refuses_a_missing_run(tmp_path):
    from arkrf.lna import noise_study
    from arkrf.measure import MeasureError
    with pytest.raises(MeasureError, match="no such log"):
        noise_study.read_points(tmp_path)


def test_the_study_s_lines_hold_every_group_once():
    from arkrf.lna import noise_study
    keys = [k for _, ks in noise_study.LINES for k in ks]
    assert sorted(keys) == sorted(noise_study.SHARES)
    f = {f"fm1_{s}": 0.1 * (i + 1) for i, s in enumerate(noise_study.SHARES)}
    assert sum(noise_study.bench_lines(f).values()) == pytest.approx(sum(f.values()))
