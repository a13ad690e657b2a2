"""python3 -m arkrf.measure: the figures a bench prints, as `name = value`, from the hand cases'
files; a figure that cannot be known prints nothing and exits 1.  One run goes through
ngspice's `shell`, the way a bench calls it."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from arkrf.measure import read_figures
from spice import run_case
from test_measure_steps import HAND_IIP3, HAND_P1DB, P1DB_STEPS, TWOTONE_STEPS

ROOT = Path(__file__).resolve().parents[1]
ENV = {**os.environ, "PYTHONPATH": str(ROOT)}


def cli(*args, cwd):
    return subprocess.run([sys.executable, "-m", "arkrf.measure", *map(str, args)], cwd=cwd,
                          capture_output=True, text=True, env=ENV, timeout=120)


def steps_args(s):
    return ["--tones", *s.tones, "--grid", s.grid_hz, "--levels", *s.levels_dbm, "--settle",
            s.settle, "--window", s.window, "--windows", s.windows, "--points", s.points]


@pytest.fixture(scope="module")
def att(tmp_path_factory):
    return run_case("attenuator", tmp_path_factory.mktemp("att"), temp=27)


def test_sp_figures(att):
    p = cli("sp", "fwd.txt", "rev.txt", "--port1", "p1", "--port2", "p2", cwd=att)
    assert p.returncode == 0, p.stderr
    f = read_figures(p.stdout, ["gain_min_db", "gain_1g_db", "s11_max_db", "s22_max_db",
                                "mu_min"])
    assert len(f) == 5
    assert f["gain_min_db"] == pytest.approx(-6.0, abs=0.01)
    assert f["s11_max_db"] == pytest.approx(-52.0, abs=0.1)


def test_through_ngspice_shell(att, tmp_path):
    for n in ("fwd.txt", "rev.txt"):
        shutil.copy(att / n, tmp_path / n)
    (tmp_path / "deck.sp").write_text(
        "* a bench's last step: its figures from the files it wrote\n.control\n"
        "shell python3 -m arkrf.measure sp fwd.txt rev.txt --port1 p1 --port2 p2 "
        "--band 5e8 1.7e9\n.endc\n.end\n")
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                       text=True, env=ENV, timeout=120)
    assert read_figures(p.stdout, ["gain_min_db"])["gain_min_db"] == pytest.approx(-6.0, abs=0.01)


def test_noise_figures(tmp_path):
    for name, disable in (("en", ""), ("dis", "cdis g2 0 1")):
        d = run_case("cancel", tmp_path / name, gm2=0.06, cc="1f", cgate=0, cc_to="g2", disable=disable)
        shutil.copy(d / "noise.txt", tmp_path / f"{name}.txt")
    p = cli("noise", "en.txt", "--disabled", "dis.txt", "--m1", "onoise_rm1", "--part",
            "m1=rm1", "--part", "r1=r1", "--part", "m2=rm2", cwd=tmp_path)
    assert p.returncode == 0, p.stderr
    f = read_figures(p.stdout, ["nf_1g_db", "nf_max_db", "nf_1g_nocancel_db",
                                "nf_1g_cgonly_db", "cancel_k", "cancel_residual", "cancel_db",
                                "fm1_m1", "fm1_r1", "fm1_m2"])
    assert f["cancel_k"] == pytest.approx(0.5 * 300.15, rel=1e-3)
    assert f["nf_max_db"] >= f["nf_1g_db"]
    # the hand case at balance (tests/test_measure_noise.py): R1 adds 1/A1 = 0.25 and M2
    # gamma/(gm2 Rs) = 0.667 at 300.15 K over 290 K; M1 cancels
    assert f["fm1_r1"] == pytest.approx(0.25 * 300.15 / 290, rel=1e-3)
    assert f["fm1_m2"] == pytest.approx(2 / 3 * 300.15 / 290, rel=1e-3)
    assert f["fm1_m1"] < 1e-9
    assert 10 ** (f["nf_1g_db"] / 10) - 1 == pytest.approx(f["fm1_r1"] + f["fm1_m2"] + f["fm1_m1"],
                                                          rel=1e-6)


def test_enabled_run_alone_prints_nf_and_shares(tmp_path):
    d = run_case("cancel", tmp_path / "en", gm2=0.06, cc="1f", cgate=0, cc_to="g2", disable="")
    p = cli("noise", "noise.txt", "--part", "r1=r1", "--rest", "others=rm1", cwd=d)
    # rm2 is in no group: every part must be counted somewhere
    assert p.returncode == 1 and p.stdout == "" and "rm2 is in no group" in p.stderr
    p = cli("noise", "noise.txt", "--part", "r1=r1", "--part", "m=rm1,rm2", cwd=d)
    assert p.returncode == 0, p.stderr
    f = read_figures(p.stdout, ["nf_1g_db", "nf_max_db", "fm1_r1", "fm1_m"])
    assert "cancel_db" not in f and "nf_1g_cgonly_db" not in f
    p = cli("noise", "noise.txt", "--m1", "onoise_rm1", cwd=d)
    assert p.returncode == 1 and "both --disabled and --m1" in p.stderr
    # garbled groups fail: no path, a group twice, two paths to --rest, a device in two groups
    for args, words in ((["--part", "r1="], "NAME=PATH"),
                        (["--part", "m=rm1", "--part", "m=rm2", "--part", "r1=r1"], "twice"),
                        (["--part", "r1=r1", "--rest", "m=rm1,rm2"], "one PATH"),
                        (["--part", "r1=r1", "--part", "m=rm1,rm2", "--part", "x=rm2"],
                         "in groups")):
        p = cli("noise", "noise.txt", *args, cwd=d)
        assert p.returncode == 1 and p.stdout == "" and words in p.stderr, (args, p.stderr)


def test_p1db_and_twotone_figures(tmp_path):
    d = run_case("cubic", tmp_path / "p1", stimulus=P1DB_STEPS.ngspice("x", source="port"))
    p = cli("p1db", "tran.txt", "--vin", "x", "--vout", "y", "--source", "port",
            *steps_args(P1DB_STEPS), cwd=d)
    assert p.returncode == 0, p.stderr
    f = read_figures(p.stdout, ["ip1db_dbm", "p1db_gain_db", "out_mean_l7_w1_v"])
    assert abs(f["ip1db_dbm"] - HAND_P1DB) < 0.2
    assert len([k for k in f if k.startswith("out_mean_")]) == 16   # 8 levels x 2 windows
    d = run_case("cubic", tmp_path / "tt", stimulus=TWOTONE_STEPS.ngspice("x", source="port"))
    p = cli("twotone", "tran.txt", "--vin", "x", "--vout", "y", "--source", "port",
            "--ip1db", f["ip1db_dbm"], *steps_args(TWOTONE_STEPS), cwd=d)
    assert p.returncode == 0, p.stderr
    assert abs(read_figures(p.stdout, ["iip3_dbm"])["iip3_dbm"] - HAND_IIP3) < 0.2


def test_failure_prints_no_figure(tmp_path, att):
    p = cli("sp", "fwd.txt", "missing.txt", "--port1", "p1", "--port2", "p2", cwd=att)
    assert p.returncode == 1 and p.stdout == ""
    assert "no such ngspice output file" in p.stderr
    p = cli("sp", "fwd.txt", "rev.txt", "--port1", "p1", "--port2", "p2", "--band", 5e8, 2e10,
            cwd=att)
    assert p.returncode == 1 and p.stdout == "" and "does not cover" in p.stderr


@pytest.fixture(scope="module")
def feed(tmp_path_factory):
    """The gate-feed hand case: 1 uA into 1 kohm, +1 mV in every window."""
    return run_case("gatefeed", tmp_path_factory.mktemp("feed"), r=1000, i="1u",
                    stimulus=P1DB_STEPS.ngspice("x", source="port"))


def p1db_feed(d, *extra):
    return cli("p1db", "tran.txt", "--vin", "x", "--vout", "y", "--source", "port",
               *steps_args(P1DB_STEPS), *extra, cwd=d)


@pytest.mark.parametrize("limit, ok", [(1.01, True), (0.99, False)])
def test_the_gate_feed_drop_just_either_side_of_the_limit(feed, limit, ok):
    p = p1db_feed(feed, "--feed", "rf=g,a", "--drop-limit", limit)
    if ok:
        assert p.returncode == 0, p.stderr
        f = read_figures(p.stdout, ["gatefeed_drop_rf_l0_w0_mv", "gatefeed_drop_rf_mv",
                                    "gatefeed_worst_mv", "gatefeed_limit_mv", "ip1db_dbm"])
        assert f["gatefeed_drop_rf_mv"] == pytest.approx(1.0, rel=0.01)
        assert f["gatefeed_limit_mv"] == limit
        assert len([k for k in p.stdout.split() if k.startswith("gatefeed_drop_rf_l")]) == 16
    else:
        assert p.returncode == 1 and p.stdout == ""
        assert "gate feed rf: mean drop +1.000 mV" in p.stderr


def test_the_gate_feed_read_the_other_way_round_is_negative(feed):
    p = p1db_feed(feed, "--feed", "rf=a,g")
    assert p.returncode == 0, p.stderr
    assert read_figures(p.stdout, ["gatefeed_drop_rf_mv"])["gatefeed_drop_rf_mv"] == \
        pytest.approx(-1.0, rel=0.01)


def test_a_missing_or_garbled_gate_feed_fails(feed, tmp_path):
    for args, words in ((["--feed", "rf=g,nonet", "--drop-limit", 2], "no vector 'v(nonet)'"),
                        (["--feed", "rf=g", "--drop-limit", 2], "NODE_A,NODE_B"),
                        (["--drop-limit", 2], "no --feed")):
        p = p1db_feed(feed, *args)
        assert p.returncode == 1 and p.stdout == "" and words in p.stderr, (args, p.stderr)
    # a record cut inside its last window is garbled: no figure
    lines = (feed / "tran.txt").read_text().splitlines()
    (tmp_path / "tran.txt").write_text("\n".join(lines[:-5]) + "\n" + lines[-5][:20] + "\n")
    p = p1db_feed(tmp_path, "--feed", "rf=g,a", "--drop-limit", 2)
    assert p.returncode == 1 and p.stdout == ""
